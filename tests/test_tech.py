import pytest

from nousel.tech import GRID, RULES, RuleError, check_grid, check_min, gds_layer, placement_grid, routing_grid
from nousel.templates import via1, via2


def test_every_rule_names_its_section():
    for rule in RULES.values():
        assert rule.section.split()[0].replace(".", "").isdigit(), rule.name
        assert rule.value > 0


def test_contacted_pitch_of_the_plan():
    # Gat.a plus two Cnt.f plus Cnt.a
    assert RULES["Gat.a"].value + 2 * RULES["Cnt.f"].value + RULES["Cnt.a"].value == 510


def test_layer_map():
    assert gds_layer("Metal1") == (8, 0)
    assert gds_layer("Metal1", "pin") == (8, 2)
    assert gds_layer("Metal2", "label") == (10, 25)
    with pytest.raises(KeyError):
        gds_layer("nokit")


def test_grid_checks():
    assert check_grid(155, "width") == 155
    with pytest.raises(RuleError):
        check_grid(153, "width")
    assert check_min(160, "M1.a", "width") == 160
    with pytest.raises(RuleError) as error:
        check_min(155, "M1.a", "width")
    assert error.value.rule == "M1.a"


def test_track_pitches():
    assert GRID == {"placement": 5, "Metal1": 340, "Metal2": 410, "Metal3": 410}


def test_placement_grid_is_the_drawing_grid():
    grid = placement_grid()
    assert grid.mn([10, 5]).tolist() == [2, 1]
    assert grid.mn([12, 5])[0] is None


@pytest.mark.parametrize("lower,upper,via,vertical,horizontal",
                         [("Metal1", "Metal2", via1, "Metal2", "Metal1"),
                          ("Metal2", "Metal3", via2, "Metal2", "Metal3")])
def test_routing_grids(lower, upper, via, vertical, horizontal):
    grid = routing_grid(lower, upper, via)
    route = grid.route(mn=[[0, 0], [0, 2], [3, 2]], via_tag=[False, True, False])
    rects = [item for item in route if hasattr(item, "layer") and item.layer[0] != "via"]
    layers = [item.layer[0] for item in rects]
    assert layers == [vertical, horizontal]
    assert rects[0].xy.tolist() == [[0, 0], [0, 2 * GRID[horizontal]]]
    assert rects[1].xy.tolist() == [[0, 2 * GRID[horizontal]], [3 * GRID[vertical], 2 * GRID[horizontal]]]
