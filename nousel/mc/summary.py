import math
from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Summary:
    """Statistics of the samples that gave a figure, and the failing count of all samples."""

    count: int
    mean: float
    sigma: float
    bound: float
    least: float
    least_seed: int
    failing: int
    missing: int


def fails(outcome, limit):
    return outcome.value is None or outcome.value < limit


def summarise(outcomes, limit):
    figures = [(outcome.value, outcome.seed) for outcome in outcomes if outcome.value is not None]
    missing = len(outcomes) - len(figures)
    failing = sum(fails(outcome, limit) for outcome in outcomes)
    if not figures:
        return Summary(0, math.nan, math.nan, math.nan, math.nan, None, failing, missing)

    values = np.array([value for value, _ in figures])
    mean = float(values.mean())
    sigma = float(values.std(ddof=1)) if len(values) > 1 else math.nan
    least, seed = min(figures)
    return Summary(len(figures), mean, sigma, mean - 3 * sigma, least, seed, failing, missing)
