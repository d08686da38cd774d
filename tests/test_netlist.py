import tomllib
from pathlib import Path

import pytest

from nousel.netlist import cell_sizes, load_sizes, render_cell
from nousel.tech import RuleError

CASES = Path(__file__).parent / "cases" / "sizes"


def test_width_below_minimum_names_act_a():
    with pytest.raises(RuleError) as error:
        load_sizes(CASES / "narrow.toml")
    assert error.value.rule == "Act.a"


def test_width_off_grid_names_grid():
    with pytest.raises(RuleError) as error:
        load_sizes(CASES / "offgrid.toml")
    assert error.value.rule == "grid"


def test_garbled_table_fails():
    with pytest.raises(tomllib.TOMLDecodeError):
        load_sizes(CASES / "garbled.toml")


def test_missing_table_fails():
    with pytest.raises(FileNotFoundError):
        load_sizes(CASES / "absent.toml")


@pytest.mark.parametrize("cell,devices", [("bitcell8t", 8), ("bitcell6t", 6)])
def test_schematic_follows_the_size_table(cell, devices):
    text = render_cell(cell_sizes(cell))
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert len(lines) == devices
    assert text.splitlines()[1].startswith(f".subckt {cell} bl blb wl")
    assert " m=" not in text


def test_8t_pass_devices_sit_between_access_and_storage():
    table = cell_sizes("bitcell8t")
    assert (table["p3"].d, table["p3"].g, table["p3"].s) == ("pn", "cal", "dn")
    assert (table["n3"].d, table["n3"].g, table["n3"].s) == ("bl", "wl", "pn")
    assert (table["p1"].d, table["p1"].g, table["p1"].s) == ("pn", "dnb", "vdd")
