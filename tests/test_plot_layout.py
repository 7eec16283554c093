"""Layout plot"""

import klayout.db as db
import pytest

from lyncet import plot_layout


def write_gds(path, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")
    metal = layout.layer(68, 20)
    for box in boxes:
        top.shapes(metal).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def test_plot_of_a_small_block(tmp_path):
    gds = write_gds(tmp_path / "block.gds", [(0, 0, 4, 2), (0, 3, 4, 6)])
    png = tmp_path / "plots" / "block.png"
    width, height = plot_layout.render(gds, png, width=200)
    assert (width, height) == pytest.approx((4, 6))
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    # 200 pixels wide, aspect of the block with its half-micron margin
    assert int.from_bytes(png.read_bytes()[16:20], "big") == 200
    assert int.from_bytes(png.read_bytes()[20:24], "big") == round(200 * 7 / 5)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        plot_layout.render(tmp_path / "absent.gds", tmp_path / "out.png")
    assert not (tmp_path / "out.png").exists()


def test_empty_layout_fails(tmp_path):
    gds = write_gds(tmp_path / "empty.gds", [])
    with pytest.raises(ValueError):
        plot_layout.render(gds, tmp_path / "out.png")
