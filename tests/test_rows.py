import pytest

from nousel.rows import Device, draw_rows, levels
from nousel.tech.rules import RuleError, rule


def _device(name, gate, contacts, x, pad, width=1000):
    return Device(name, gate, tuple(contacts), width, x, pad)


def test_rail_contacts_have_no_pin_and_through_nets_no_pin():
    devices = [_device("m0", "g0", ("bl", "vss"), 0, 765), _device("m1", "g1", ("vss", "y"), 3000, 3255)]
    cell, lv, pins = draw_rows("rows", "nmos", devices, "vss", 6000, through={"bl"})
    assert sorted(pins) == [("g0", 765), ("g1", 3255), ("y", 3765)]
    boxes = cell.extents(["Metal2"])
    assert boxes["Metal2"][1] == 0 and boxes["Metal2"][3] == lv.top


def test_pmos_rows_sit_further_from_their_rail_than_the_contacts_need():
    for kind in ("nmos", "pmos"):
        lv = levels(kind, [500, 1500])
        assert lv.row - 1500 // 2 >= rule("pSD.c1") if kind == "nmos" else lv.row > 0
        assert lv.bar - lv.row >= 1500 // 2 + rule("Cnt.e")
        assert lv.top > lv.bar


def test_overlapping_devices_fail():
    devices = [_device("m0", "g0", ("a", "vss"), 0, 765), _device("m1", "g1", ("vss", "b"), 900, 1155)]
    with pytest.raises(ValueError, match="m1 at x = 900 nm overlaps"):
        draw_rows("rows", "nmos", devices, "vss", 6000)


def test_device_outside_the_strip_fails():
    with pytest.raises(ValueError, match="m0 at x = 5500 nm leaves the strip"):
        draw_rows("rows", "nmos", [_device("m0", "g0", ("a", "vss"), 5500, 6265)], "vss", 6000)


def test_pins_closer_than_the_metal2_pitch_fail():
    # the pad of g0 sits 300 nm from the contact of a
    with pytest.raises(RuleError, match="Mn.b"):
        draw_rows("rows", "nmos", [_device("m0", "g0", ("vss", "a"), 0, 465)], "vss", 6000)


def test_gate_bars_of_two_nets_too_close_fail():
    devices = [_device("m0", "g0", ("a", "vss"), 0, 765), _device("m1", "g1", ("vss", "b"), 1100, 1000)]
    with pytest.raises(RuleError, match="Gat.b: the gate bars of g1 and g0"):
        draw_rows("rows", "nmos", devices, "vss", 6000)


def test_two_gates_on_one_pad_fail():
    devices = [_device("m0", "g0", ("a", "b"), 0, 1700), _device("m1", "g1", ("c", "d"), 2400, 1700)]
    with pytest.raises(RuleError, match="Gat.b"):
        draw_rows("rows", "nmos", devices, "vss", 6000)


def test_one_gate_may_share_its_pad():
    devices = [_device("m0", "g0", ("a", "b"), 0, 1700), _device("m1", "g0", ("c", "d"), 2400, 1700)]
    _, _, pins = draw_rows("rows", "pmos", devices, "vdd", 6000)
    assert [pin for pin in pins if pin[0] == "g0"] == [("g0", 1700)]
