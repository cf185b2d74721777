"""Track-and-hold layout"""

import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
PORTS = {"inp", "inn", "outp", "outn", "trk", "trk_b", "vbp", "vdd", "vss"}
INNER = {"holdp", "holdn", "wellp", "welln", "gatep", "gaten"}
GRID = 0.005


def load_script():
    spec = importlib.util.spec_from_file_location("tha_layout", ROOT / "layout" / "tha.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def script():
    return load_script()


@pytest.fixture(scope="module")
def layout(tmp_path_factory, script):
    path = tmp_path_factory.mktemp("gds") / "tha.gds"
    script.draw(str(path))
    result = db.Layout()
    result.read(str(path))
    return result


def region(layout, layer):
    index = layout.find_layer(*layer)
    assert index is not None, f"layer {layer} is not drawn"
    return db.Region(layout.top_cell().begin_shapes_rec(index))


def connected(layout, script, joins, cuts_on_capm=False):
    """A netlist extraction over the joined layer pairs, with labels naming the nets."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, layout.top_cell(), []))
    layers = {}
    for name in {name for pair in joins for name in pair}:
        layers[name] = l2n.make_layer(layout.layer(*script.LAYERS[name]), name)

    # via3 joins met4 to the capm inside a unit and to met3 outside it
    if cuts_on_capm:
        capm, via3 = l2n.make_layer(layout.layer(*script.LAYERS["capm"]), "capm"), layers["via3"]
        layers["via3_in"] = via3 & capm
        layers["via3_out"] = via3 - capm
        layers["capm"] = capm
        l2n.register(layers["via3_in"], "via3_in")
        l2n.register(layers["via3_out"], "via3_out")
        joins = [pair for pair in joins if "via3" not in pair]
        joins += [("met3", "via3_out"), ("via3_out", "met4"), ("met4", "via3_in"), ("via3_in", "capm")]
    for name, layer in list(layers.items()):
        l2n.connect(layer)
        if name in script.LABELS:
            text = l2n.make_text_layer(layout.layer(*script.LABELS[name]), name + "_label")
            l2n.connect(layer, text)
    for a, b in joins:
        l2n.connect(layers[a], layers[b])
    l2n.extract_netlist()
    return l2n, layers


def net_name(l2n, layer, box):
    net = l2n.probe_net(layer, box.center().to_dtype(1).to_itype(1))
    return net.expanded_name() if net else None


def test_halves_are_mirrored(layout, script):
    # The interleaved arrays and current sources join the two halves, and each joining
    # net must cross the axis, where the mirror image of a wire would short it to the
    # other half's. Those crossings are drawn on different layers in three short bands
    # (the hold nets under the hold array, the output bars in the current source row and
    # the gate nets above the coupling array), and only their layers are left out there.
    mirror = db.Trans(db.Trans.M90)
    dbu = layout.dbu
    assert len(script.CROSSINGS) == 3
    excluded = {}
    for low, high, layers in script.CROSSINGS:
        assert high - low <= 2.6, f"the crossing band at {low} um is {high - low:.2f} um tall"
        assert set(layers) <= {"met1", "via", "met2", "via2", "met3", "via3", "met4"}
        band = db.Region(db.Box(-100000, int(low / dbu), 100000, int(high / dbu)))
        for name in layers:
            excluded[name] = excluded.get(name, db.Region()) + band
    for name, number in script.LAYERS.items():
        if name == "boundary" or layout.find_layer(*number) is None:
            continue
        shapes = region(layout, number)
        difference = shapes ^ shapes.transformed(mirror)
        if name in excluded:
            difference -= excluded[name]
        assert difference.is_empty(), f"{name} differs between the halves at {difference.bbox()}"


def test_crossing_wires_do_differ(layout):
    shapes = region(layout, (69, 20))
    assert not (shapes ^ shapes.transformed(db.Trans(db.Trans.M90))).is_empty()


def test_every_port_is_labelled_on_metal(layout, script):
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
    # one neutralization unit a side, and 24 hold and 24 coupling units:
    # four a side of each, sixteen dummies around each array
    assert sorted(sizes.values()) == [2, 24, 24]
    assert all(width == height for width, height in sizes)


def test_capacitor_centroids_lie_on_the_axis(layout, script):
    joins = [("met2", "via2"), ("via2", "met3"), ("met3", "via3"), ("via3", "met4"), ("met1", "via"), ("via", "met2")]
    l2n, layers = connected(layout, script, joins, cuts_on_capm=True)
    units = {}
    for polygon in region(layout, script.LAYERS["capm"]).each():
        box = polygon.bbox()
        size = round(box.width() * layout.dbu, 3)
        units.setdefault((size, net_name(l2n, layers["capm"], box)), []).append(box.center().to_dtype(layout.dbu))
    print({key: len(centres) for key, centres in units.items()})

    for size, nets in ((script.HOLD_UNIT, ("holdp", "holdn")), (script.COUPLING_UNIT, ("gatep", "gaten"))):
        assert len(units.get((size, "vss"), [])) == 16, f"{size} um dummies"
        centroids = []
        for net in nets:
            centres = units.get((size, net), [])
            assert len(centres) == 4, f"{len(centres)} units of {size} um on {net}"
            x = sum(point.x for point in centres) / 4
            y = sum(point.y for point in centres) / 4
            print(f"{net}: centroid at ({x:.4f}, {y:.4f})")
            assert abs(x) <= GRID, f"{net} centroid is {x:.4f} um off the axis"
            centroids.append(y)
        assert abs(centroids[0] - centroids[1]) <= GRID


def test_device_sizes_follow_the_schematic(script):
    # LVS merges parallel fingers, so a finger count that differs from the schematic passes there
    devices = {"SWITCH": "Xswp", "DUMMY": "Xdmp", "FOLLOWER": "Xsfp", "REPLICA": "Xrepp", "SOURCE": "Xcsrcp",
               "EXTRA": "Xextp", "REPLICA_SOURCE": "Xcrepp"}
    schematic = {}
    for line in (ROOT / "cells" / "tha.sp").read_text().splitlines():
        words = line.split("$")[0].split()
        if words and not words[0].startswith("*"):
            schematic[words[0]] = words
    for constant, device in devices.items():
        parameters = dict(word.split("=", 1) for word in schematic[device] if "=" in word)
        drawn = getattr(script, constant)
        print(f"{constant}: drawn {drawn}, {device} w={parameters['w']} l={parameters['l']} nf={parameters.get('nf', 1)}")
        assert drawn["w"] == pytest.approx(float(parameters["w"]))
        assert drawn["l"] == pytest.approx(float(parameters["l"]))
        assert drawn["nf"] == int(parameters.get("nf", 1))


def test_switch_gates_are_contacted_at_both_ends(layout, script):
    poly = region(layout, script.LAYERS["poly"])
    licon = region(layout, script.LAYERS["licon"])
    fingers = poly & region(layout, script.LAYERS["diff"]) & region(layout, script.LAYERS["nsdm"])
    contacts = licon & poly
    expected = 2 * (script.SWITCH["nf"] + script.DUMMY["nf"])
    assert fingers.count() == expected

    # the two ends of a finger must meet in metal, not only through the poly
    joins = [("licon", "li"), ("li", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2")]
    l2n, layers = connected(layout, script, joins)
    dbu = layout.dbu
    for finger in fingers.each():
        box = finger.bbox()
        ends = []
        for above in (False, True):
            found = [
                cut.bbox() for cut in contacts.each()
                if box.left <= cut.bbox().center().x <= box.right
                and (cut.bbox().bottom >= box.top if above else cut.bbox().top <= box.bottom)
                and abs(cut.bbox().center().y - (box.top if above else box.bottom)) < 1.0 / dbu
            ]
            assert found, f"finger at {box.to_dtype(dbu)} has no poly contact {'above' if above else 'below'}"
            ends.append(net_name(l2n, layers["licon"], found[0]))
        print(f"finger at x = {box.center().x * dbu:.3f}: ends on {ends}")
        assert ends[0] is not None and ends[0] == ends[1]
        assert ends[0] in ("trk", "trk_b")
