import klayout.db as db
import pytest

from cells.arrays import layout as arrays
from cells.bitcell8t import layout as bitcell8t
from cells.wl_driver import layout as wl_driver
from nousel.benches import wordline as deck
from nousel.netlist import render_cell
from nousel.tech import gds_layer
from nousel.templates import place_array
from nousel.wells import nwell_shapes

SIZES = wl_driver.SIZES.read_text()


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    path = tmp_path_factory.mktemp("wl_driver") / "wl_driver.gds"
    driver = wl_driver.Driver()
    cell = driver.draw()
    cell.export(path)
    return driver, cell, path


def _sizes(tmp_path, old, new):
    assert old in SIZES
    path = tmp_path / "sizes.toml"
    path.write_text(SIZES.replace(old, new))
    return path


def test_wordlines_meet_the_array_rows(built):
    driver, cell, _ = built
    ports = {net: box for net, layer, box in cell.ports if layer == "Metal3"}
    cell8t, _ = bitcell8t.draw(labels=False)
    array = place_array(cell8t, driver.rows, 1, "array8x1_8t")
    rows = {net: box for net, layer, box in array.ports if net.startswith("wl[")}
    assert len(rows) == driver.rows
    for index in range(driver.rows):
        port, row = ports[f"wl[{index}]"], rows[f"wl[{index}]"]
        assert (port[1], port[3]) == (row[1], row[3])
        assert port[2] == driver.width


def test_every_port_is_labelled(built):
    _, cell, _ = built
    ports = {net for net, _, _ in cell.ports}
    assert ports == set(wl_driver.table().ports)


def test_netlist_counts_the_fingers():
    text = render_cell(wl_driver.table())
    assert "Xpdrv3 wl[3] g3 vppn vppn sg13_lv_pmos w=4.8u" in text
    assert "Xpkick kick bn vdd vdd sg13_lv_pmos w=9.6u" in text
    assert "Xcb vppn kick cap_cmim w=7.2u l=7.2u" in text
    assert text.count("sg13_lv_pmos") == 2 * 8 + 4


def test_vppn_wells_are_found(built):
    driver, _, path = built
    wells = nwell_shapes(path, "wl_driver", driver.well_probes)
    assert len(wells) == 5
    layout = db.Layout()
    layout.read(str(path))
    region = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*gds_layer("NWell")))).merged()
    # the vdd well of the boost strip is the only n-well off vppn
    assert region.count() == 6


def test_width_that_does_not_split_into_fingers_fails(tmp_path):
    path = _sizes(tmp_path, "p = 4.80\np_fingers = 6", "p = 4.80\np_fingers = 7")
    with pytest.raises(ValueError, match="does not split into 7 fingers"):
        wl_driver.load(path)


def test_row_taller_than_the_pitch_fails(tmp_path):
    path = _sizes(tmp_path, "p = 4.80\np_fingers = 6", "p = 9.60\np_fingers = 6")
    with pytest.raises(ValueError, match="row pitch"):
        wl_driver.Driver(path)


def test_deck_is_as_written():
    assert deck.render(deck.DECK.read_text()) == deck.DECK.read_text()


def test_deck_without_loads_fails():
    with pytest.raises(ValueError, match="LOADS"):
        deck.render("title\n.end\n")
