import klayout.db as db
import pytest

from nousel import render


def small(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    top.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 2000, 1000))
    layout.write(str(path))
    return path


def test_picture_of_the_cell(tmp_path):
    png = render.render(small(tmp_path / "a.gds"), tmp_path / "a.png", width=200, height=100)
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_gds_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        render.render(tmp_path / "none.gds", tmp_path / "a.png")


def test_missing_cell_fails(tmp_path):
    with pytest.raises(ValueError, match="has no cell other"):
        render.render(small(tmp_path / "a.gds"), tmp_path / "a.png", cell="other")


def test_missing_layer_properties_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(ValueError, match="nokit.*no such file"):
        render.render(small(tmp_path / "a.gds"), tmp_path / "a.png")
