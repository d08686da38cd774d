import pytest

from cells.bitcell8t import layout as bitcell8t
from cells.column import circuit
from cells.column import layout as column

SIZES = circuit.SIZES.read_text()


@pytest.fixture(scope="module")
def built():
    block = column.Column()
    return block, block.draw()


def _sizes(tmp_path, old, new):
    assert old in SIZES
    path = tmp_path / "sizes.toml"
    path.write_text(SIZES.replace(old, new))
    return path


def test_bitlines_leave_the_top_edge_on_the_array_tracks(built):
    block, cell = built
    width = bitcell8t.draw(labels=False)[1][0]
    assert block.width - 8 * width == block.left
    # column 0 holds bl at 255 nm from its edge, column 7 is mirrored
    expected = {"bl[0]": block.left + 255, "blb[0]": block.left + 2415,
                "bl[7]": block.left + 7 * 2670 + 2415, "blb[7]": block.left + 7 * 2670 + 255}
    for net, x in expected.items():
        boxes = [box for name, layer, box in cell.ports if name == net]
        assert [layer for name, layer, box in cell.ports if name == net] == ["Metal2"]
        assert (boxes[0][0] + boxes[0][2]) // 2 == x
        assert boxes[0][3] == block.height


def test_every_port_is_labelled_on_metal(built):
    _, cell = built
    labelled = {net for net, layer, box in cell.ports if layer.startswith("Metal")}
    assert labelled == set(circuit.table().ports)


def test_inputs_and_outputs_leave_the_left_edge(built):
    _, cell = built
    for net in ("rd", "wr", "sae", "pre_n", "col_en[3]", "din[1]", "dout[0]"):
        box = next(box for name, layer, box in cell.ports if name == net)
        assert box[0] == 0


def test_columns_map_to_groups_bits_and_data_lines():
    assert column.sides(0) == ("bl[0]", "blb[0]")
    assert column.sides(5) == ("blb[5]", "bl[5]")
    assert column.data_line("bl[5]") == "dbl1"
    assert column.data_line("blb[2]") == "dblb0"
    assert (circuit.group_of(6), circuit.bit_of(6)) == (2, 1)
    table = circuit.table()
    assert table["mpnt6"].s == "dbl1" and table["mpnt6"].g == "sel2"
    assert table["mppc3"].s == "dblb0" and table["mppc3"].g == "seln3"


def test_pulse_chain_must_be_odd(tmp_path):
    with pytest.raises(ValueError, match="odd number of stages, not 4"):
        circuit.load(_sizes(tmp_path, "stages = 5", "stages = 4"))


def test_sense_devices_that_do_not_fit_fail(tmp_path):
    path = _sizes(tmp_path, "input = 2.00\ninput_fingers = 1", "input = 40.00\ninput_fingers = 20")
    with pytest.raises(ValueError, match="need .* nm of the 29440"):
        column.Column(path).device_strips()
