import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import extblock  # noqa: E402


def write_gds(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for (layer, datatype), box in shapes:
        top.shapes(layout.layer(layer, datatype)).insert(db.Box(*box))
    layout.write(str(path))


def area_and_bbox(path, layer):
    layout = db.Layout()
    layout.read(str(path))
    shapes = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*layer)))
    return shapes.area(), shapes.bbox()


def test_block_covers_the_resistor_implant_only(tmp_path):
    source, target = tmp_path / "in.gds", tmp_path / "out.gds"
    resistor_implant = (0, 0, 2000, 10000)
    tie_implant = (5000, 0, 6000, 1000)
    write_gds(source, [(extblock.PSD, resistor_implant), (extblock.PSD, tie_implant), (extblock.POLYRES, (500, 1000, 1500, 9000))])
    assert extblock.add_extblock(source, target) == 1
    area, bbox = area_and_bbox(target, extblock.EXTBLOCK)
    assert bbox == db.Box(*resistor_implant)
    assert area == 2000 * 10000


def test_layout_without_resistor_fails(tmp_path):
    source = tmp_path / "in.gds"
    write_gds(source, [(extblock.PSD, (0, 0, 1000, 1000))])
    with pytest.raises(ValueError):
        extblock.add_extblock(source, tmp_path / "out.gds")


def test_missing_file_fails(tmp_path):
    with pytest.raises(RuntimeError):
        extblock.add_extblock(tmp_path / "none.gds", tmp_path / "out.gds")
