from nousel.tech.layers import LAYERS, gds_layer
from nousel.tech.rules import RULES, Rule, RuleError, rule, check_grid, check_min
from nousel.tech.grids import GRID, placement_grid, routing_grid

__all__ = [
    "LAYERS",
    "gds_layer",
    "RULES",
    "Rule",
    "RuleError",
    "rule",
    "check_grid",
    "check_min",
    "GRID",
    "placement_grid",
    "routing_grid",
]
