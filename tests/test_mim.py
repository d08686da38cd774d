import pytest

from nousel.netlist import load_sizes, render_cell
from nousel.tech import RuleError, rule
from nousel.templates import least_mim_side, mim, mim_capacitance, via3, via4


def layers(drawing):
    return {rect.layer[0] for rect in drawing.elements.values()}


def test_capacitance_by_hand():
    # 1.5 fF/um2 over 25 um2 and 0.04 fF/um over 20 um of edge
    assert mim_capacitance(5000, 5000) == pytest.approx(38.3, rel=1e-9)
    assert mim_capacitance(20000, 5000) == pytest.approx(152.0, rel=1e-9)


def test_least_side_for_40_ff():
    side = least_mim_side(40)
    assert side == 5115
    assert mim_capacitance(side - 5, side - 5) < 40 <= mim_capacitance(side, side)


@pytest.mark.parametrize("w,l,name", [(1135, 5000, "MIM.a"), (5000, 1135, "MIM.a"), (1140, 1140, "MIM.f"),
                                      (75000, 75005, "MIM.g")])
def test_size_out_of_range_names_the_rule(w, l, name):
    with pytest.raises(RuleError) as error:
        mim.draw({"w": w, "l": l})
    assert error.value.rule == name


def test_off_grid_size_names_grid():
    with pytest.raises(RuleError) as error:
        mim.draw({"w": 5002, "l": 5000})
    assert error.value.rule == "grid"


@pytest.mark.parametrize("side", [1145, 5000, 20000])
def test_both_terminals_on_metal5_without_lower_metal(side):
    drawing = mim.draw({"w": side, "l": side})
    assert layers(drawing) == {"Metal5", "MIM", "TopVia1", "TopMetal1"}
    assert {pin.layer[0] for pin in drawing.pins.values()} == {"Metal5"}

    mim_box = next(rect.xy for rect in drawing.elements.values() if rect.layer[0] == "MIM")
    assert (mim_box[1] - mim_box[0]).tolist() == [side, side]
    plate, pad = drawing.pins["minus"].xy, drawing.pins["plus"].xy
    assert (mim_box[0] - plate[0]).min() >= rule("MIM.c")
    assert pad[0][0] - plate[1][0] >= rule("Mn.e")


def test_netlist_line_of_a_mim(tmp_path):
    table = tmp_path / "boost.toml"
    table.write_text('cell = "boost"\nports = ["vppn", "kick"]\n'
                     'device.cb = { kind = "mim", pins = { plus = "vppn", minus = "kick" }, w = 5.0, l = 5.0 }\n')
    lines = render_cell(load_sizes(table)).splitlines()
    assert lines[1:] == [".subckt boost vppn kick", "Xcb vppn kick cap_cmim w=5u l=5u", ".ends boost"]


def test_netlist_mim_below_minimum_names_mim_a(tmp_path):
    table = tmp_path / "small.toml"
    table.write_text('cell = "small"\nports = ["a", "b"]\n'
                     'device.cb = { kind = "mim", pins = { plus = "a", minus = "b" }, w = 1.0, l = 5.0 }\n')
    with pytest.raises(RuleError) as error:
        load_sizes(table)
    assert error.value.rule == "MIM.a"


@pytest.mark.parametrize("template,expected", [(via3, {"Metal3", "Via3", "Metal4"}),
                                               (via4, {"Metal4", "Via4", "Metal5"})])
def test_upper_vias(template, expected):
    assert layers(template.draw()) == expected
