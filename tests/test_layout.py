"""Track-and-hold layout"""

import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
PORTS = {"inp", "inn", "outp", "outn", "trk", "trk_b", "vbp", "vdd", "vss"}
INNER = {"holdp", "holdn", "wellp", "welln", "gatep", "gaten"}

# The two outputs cross the axis to the plates of the other half between these heights
CROSSING = (56.0, 61.5)


def load_script():
    spec = importlib.util.spec_from_file_location("tha_layout", ROOT / "layout" / "tha.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "tha.gds"
    load_script().draw(str(path))
    result = db.Layout()
    result.read(str(path))
    return result


def region(layout, layer):
    index = layout.find_layer(*layer)
    assert index is not None, f"layer {layer} is not drawn"
    return db.Region(layout.top_cell().begin_shapes_rec(index))


def test_halves_are_mirrored(layout):
    script = load_script()
    mirror = db.Trans(db.Trans.M90)
    dbu = layout.dbu
    crossing = db.Region(db.Box(-100000, int(CROSSING[0] / dbu), 100000, int(CROSSING[1] / dbu)))
    for name, number in script.LAYERS.items():
        if name == "boundary" or layout.find_layer(*number) is None:
            continue
        shapes = region(layout, number)
        difference = shapes ^ shapes.transformed(mirror)
        if name in ("met2", "met3", "via2"):
            difference -= crossing
        assert difference.is_empty(), f"{name} differs between the halves at {difference.bbox()}"


def test_crossing_wires_do_differ(layout):
    shapes = region(layout, (69, 20))
    assert not (shapes ^ shapes.transformed(db.Trans(db.Trans.M90))).is_empty()


def test_every_port_is_labelled_on_metal(layout):
    script = load_script()
    found = set()
    for name, number in script.LABELS.items():
        index = layout.find_layer(*number)
        if index is None:
            continue
        for shape in layout.top_cell().shapes(index).each():
            if shape.is_text():
                found.add(shape.text.string)
    assert PORTS <= found
    assert INNER <= found


def test_unit_capacitors_are_equal(layout):
    sizes = {}
    for polygon in region(layout, (89, 44)).each():
        box = polygon.bbox()
        sizes.setdefault((box.width(), box.height()), 0)
        sizes[(box.width(), box.height())] += 1
    # four hold and four coupling units a side, and one neutralization unit a side
    assert sorted(sizes.values()) == [2, 8, 8]
    assert all(width == height for width, height in sizes)
