import klayout.db as db
import pytest

from nousel.layout import CellLayout
from nousel.route import TRACK_PITCH, channel_height, route
from nousel.tech import gds_layer
from nousel.tech.rules import rule


def _route(pins, height=None, extents=None):
    cell = CellLayout("channel")
    top = channel_height(pins, extents) if height is None else height
    return cell, route(cell, pins, 0, top, extents)


@pytest.mark.parametrize("upper, lower", [("b", "a"), ("a", "b")])
def test_top_pin_net_lies_above_bottom_pin_net(upper, lower):
    # the lower net starts further left, so plain left-edge order would put it on the top track
    pins = [(lower, 0, "bottom"), (lower, 1000, "bottom"), (upper, 1000, "top"), (upper, 2000, "top")]
    _, tracks = _route(pins)
    assert tracks[upper] - tracks[lower] == TRACK_PITCH


def test_constraint_cycle_fails():
    pins = [("a", 0, "top"), ("b", 0, "bottom"), ("b", 2000, "top"), ("a", 2000, "bottom")]
    with pytest.raises(ValueError, match="nets a, b form a cycle"):
        channel_height(pins)


def test_close_pins_on_one_side_fail():
    pins = [("a", 0, "top"), ("b", 300, "top"), ("a", 2000, "bottom"), ("b", 4000, "bottom")]
    with pytest.raises(ValueError, match="nets a and b .* closer than the Metal2 pitch"):
        channel_height(pins)


def test_low_channel_fails():
    pins = [("a", 0, "bottom"), ("a", 3000, "top"), ("b", 1000, "bottom"), ("b", 4000, "top"),
            ("c", 2000, "bottom"), ("c", 5000, "top")]
    assert channel_height(pins) == 3 * TRACK_PITCH
    with pytest.raises(ValueError, match=f"a, b, c need 3 tracks and {3 * TRACK_PITCH} nm"):
        _route(pins, height=1000)


def test_single_pin_net_fails():
    with pytest.raises(ValueError, match="nets with a single pin: c$"):
        channel_height([("a", 0, "top"), ("a", 1000, "bottom"), ("c", 3000, "top")])


def test_single_pin_net_with_an_extent_runs_to_it():
    cell, tracks = _route([("a", 3000, "top")], extents={"a": (0, 3200)})
    assert list(tracks) == ["a"]
    assert cell.extents(["Metal3"])["Metal3"][0] == 0


def test_aligned_pins_get_a_straight_wire():
    cell, tracks = _route([("a", 500, "top"), ("a", 500, "bottom")], height=2000)
    assert tracks == {}
    assert cell.extents(["Metal2", "Metal3"]) == {"Metal2": (400, 0, 600, 2000)}


def test_close_pins_of_one_net_share_a_via(tmp_path):
    cell, tracks = _route([("a", 500, "top"), ("a", 615, "bottom"), ("b", 2000, "top"), ("b", 3000, "bottom")])
    path = tmp_path / "close.gds"
    cell.export(path)
    layout = db.Layout()
    layout.read(str(path))
    assert len(list(_region(layout, "Via2").each())) == 3
    metal2 = _region(layout, "Metal2")
    assert metal2.space_check(rule("Mn.b")).is_empty()
    assert len([polygon for polygon in metal2.each() if polygon.bbox().left < 1000]) == 1


def _region(layout, name):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*gds_layer(name)))).merged()


def _owners(polygon, probes):
    return {net for net, x, y in probes if polygon.inside(db.Point(x, y))}


def test_drawn_channel_keeps_the_metal_rules(tmp_path):
    # b, c and d share the top track with exactly Mn.b between their ends, and f is short of Mn.d
    pins = [("a", 0, "bottom"), ("a", 2500, "top"), ("a", 1000, "through"),
            ("b", 0, "top"), ("b", 1500, "bottom"),
            ("c", 2000, "bottom"), ("c", 3000, "bottom"),
            ("d", 5000, "top"), ("d", 6000, "bottom"),
            ("s", 7000, "top"), ("s", 7000, "bottom"),
            ("e", 8000, "through"), ("e", 9000, "through"),
            ("f", 10000, "top"), ("f", 10000, "through")]
    extents = {"a": (-1000, 0), "d": (3355, 6500)}
    cell, tracks = _route(pins, extents=extents)
    top = channel_height(pins, extents)
    assert top == 2 * TRACK_PITCH
    assert tracks["b"] == tracks["c"] == tracks["d"] == tracks["e"] == tracks["f"] > tracks["a"]
    path = tmp_path / "channel.gds"
    cell.export(path)
    layout = db.Layout()
    layout.read(str(path))

    # one net per merged shape, and Mn.b between shapes
    edge = {"bottom": 1, "top": top - 1}
    metal2 = [(net, x, edge[side]) for net, x, side in pins if side != "through"]
    metal3 = [(net, x, tracks[net]) for net, x, side in pins if net in tracks]
    for name, probes in (("Metal2", metal2), ("Metal3", metal3)):
        region = _region(layout, name)
        owners = [_owners(polygon, probes) for polygon in region.each()]
        assert all(len(nets) == 1 for nets in owners)
        assert set().union(*owners) == {net for net, _, _ in probes}
        assert region.space_check(rule("Mn.b")).is_empty()
    assert all(polygon.area() >= rule("Mn.d") for polygon in _region(layout, "Metal3").each())

    # via2 enclosure, plain on two sides and endcap on the other two
    plain, endcap = rule("Vn.c"), rule("Vn.c1")
    vias = list(_region(layout, "Via2").each())
    assert len(vias) == len({(net, x) for net, x, side in pins if net in tracks and side != "through"})
    for name in ("Metal2", "Metal3"):
        metal = _region(layout, name)
        for via in vias:
            box = via.bbox()
            assert box.width() == rule("Vn.a")
            pads = (box.enlarged(plain, endcap), box.enlarged(endcap, plain))
            assert any((db.Region(pad) - metal).is_empty() for pad in pads)
