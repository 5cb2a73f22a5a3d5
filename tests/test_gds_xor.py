import collections
import copy
import json
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
WRITER = ROOT / "src" / "gds_klayout.py"
SMALL = ROOT / "tests" / "cases" / "writers" / "small.json"
CELLS = ["INV_X1", "TAP"]


# COMPARISON
def read_layout(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no layout at {path}")
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path} has {len(tops)} top cells, expected 1")
    return layout, tops[0]


def layer_contents(layout, top):
    regions = {}
    labels = collections.Counter()
    shape_counts = collections.Counter()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        # A Region built from texts is not empty though it has no area, so texts stay out of it.
        shapes = top.begin_shapes_rec(index)
        shapes.shape_flags = db.Shapes.SBoxes | db.Shapes.SPolygons | db.Shapes.SPaths
        regions[key] = db.Region(shapes)
        shape_counts[key] = regions[key].count()

        texts = top.begin_shapes_rec(index)
        texts.shape_flags = db.Shapes.STexts
        while not texts.at_end():
            text = texts.shape().text.transformed(texts.trans())
            labels[(text.string, key, text.x, text.y)] += 1
            texts.next()
    return regions, labels, shape_counts


def compare_layouts(path_a, path_b):
    """Differences between two layouts as readable lines, empty when they match."""
    layout_a, top_a = read_layout(path_a)
    layout_b, top_b = read_layout(path_b)
    problems = []
    if top_a.name != top_b.name:
        problems.append(f"top cell {top_a.name} against {top_b.name}")
    if abs(layout_a.dbu - layout_b.dbu) > 1e-12:
        problems.append(f"dbu {layout_a.dbu} against {layout_b.dbu}")
        return problems

    regions_a, labels_a, counts_a = layer_contents(layout_a, top_a)
    regions_b, labels_b, counts_b = layer_contents(layout_b, top_b)
    for key in sorted(set(regions_a) | set(regions_b)):
        xor = regions_a.get(key, db.Region()) ^ regions_b.get(key, db.Region())
        if not xor.is_empty():
            problems.append(f"layer {key[0]}/{key[1]}: XOR of {xor.area()} nm2 around {xor.bbox()}")
        if counts_a[key] != counts_b[key]:
            problems.append(f"layer {key[0]}/{key[1]}: {counts_a[key]} shapes against {counts_b[key]}")
    for label in sorted((labels_a - labels_b).elements()):
        problems.append(f"label {label} only in {path_a}")
    for label in sorted((labels_b - labels_a).elements()):
        problems.append(f"label {label} only in {path_b}")
    return problems


def run_writer(dump_path, gds_path):
    return subprocess.run(
        [sys.executable, str(WRITER), str(dump_path), str(gds_path)],
        capture_output=True,
        text=True,
        timeout=120,
    )


def write_reference(dump_path, gds_path):
    result = run_writer(dump_path, gds_path)
    assert result.returncode == 0, f"gds_klayout.py failed on {dump_path}: {result.stderr}"
    return gds_path


def write_dump(path, dump):
    path.write_text(json.dumps(dump))
    return path


@pytest.fixture
def small():
    return json.loads(SMALL.read_text())


# GENERATED CELLS
@pytest.mark.parametrize("name", CELLS)
def test_pixgen_gds_matches_dump(name, tmp_path):
    dump_path = ROOT / "build" / "dump" / f"{name}.json"
    gds_path = ROOT / "build" / "gds" / f"{name}.gds"
    assert dump_path.is_file(), f"missing {dump_path}, run pixgen --dump first"
    assert gds_path.is_file(), f"missing {gds_path}, run pixgen first"
    assert json.loads(dump_path.read_text())["cell"] == name

    reference = write_reference(dump_path, tmp_path / f"{name}.gds")
    assert compare_layouts(gds_path, reference) == []


# REFERENCE WRITER
def test_reference_writer_keeps_every_shape(small, tmp_path):
    layout, top = read_layout(write_reference(SMALL, tmp_path / "small.gds"))
    assert top.name == "SMALL"
    assert layout.dbu == pytest.approx(0.001, abs=1e-15)

    written = collections.Counter()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each(db.Shapes.SBoxes | db.Shapes.SPolygons):
            box = shape.polygon.bbox()
            assert shape.polygon.is_box()
            written[((info.layer, info.datatype), (box.left, box.bottom, box.right, box.top))] += 1
    expected = collections.Counter((tuple(shape["layer"]), tuple(shape["box"])) for shape in small["shapes"])
    assert written == expected


def test_identical_dumps_compare_equal(small, tmp_path):
    first = write_reference(SMALL, tmp_path / "first.gds")
    second = write_reference(write_dump(tmp_path / "copy.json", small), tmp_path / "second.gds")
    assert compare_layouts(first, second) == []


def test_largest_coordinates_are_accepted(small, tmp_path):
    small["shapes"].append({"layer": [8, 0], "box": [-(2**31), -(2**31), 2**31 - 1, 2**31 - 1]})
    result = run_writer(write_dump(tmp_path / "wide.json", small), tmp_path / "wide.gds")
    assert result.returncode == 0, result.stderr


_DELETE = object()


def _garble(dump, path, value):
    node = dump
    for key in path[:-1]:
        node = node[key]
    if value is _DELETE:
        del node[path[-1]]
    else:
        node[path[-1]] = value


GARBLED = {
    "box_three_numbers": (["shapes", 0, "box"], [0, 0, 10]),
    "box_float": (["shapes", 0, "box"], [0.0, 0, 10, 10]),
    "box_bool": (["shapes", 0, "box"], [True, 0, 10, 10]),
    "box_empty_width": (["shapes", 0, "box"], [10, 0, 10, 10]),
    "box_empty_height": (["shapes", 0, "box"], [0, 10, 10, 10]),
    "box_past_int32_max": (["shapes", 0, "box"], [0, 0, 2**31, 10]),
    "box_past_int32_min": (["shapes", 0, "box"], [-(2**31) - 1, 0, 10, 10]),
    "layer_name": (["shapes", 0, "layer"], "Metal1"),
    "layer_negative": (["shapes", 0, "layer"], [-1, 0]),
    "layer_past_limit": (["shapes", 0, "layer"], [32768, 0]),
    "shape_extra_key": (["shapes", 0, "net"], "A"),
    "missing_shapes": (["shapes"], _DELETE),
    "missing_cell": (["cell"], _DELETE),
    "cell_blank": (["cell"], "IN V"),
    "unknown_key": (["colour"], "red"),
    "dbu_wrong": (["dbu_um"], 0.01),
    "dbu_integer": (["dbu_um"], 1),
    "width_zero": (["width"], 0),
    "label_empty_text": (["labels", 0, "text"], ""),
    "label_float_x": (["labels", 0, "x"], 1.5),
    "label_missing_y": (["labels", 0, "y"], _DELETE),
    "access_not_pair": (["pins", 0, "access", 0], [1, 2, 3]),
    "pins_not_list": (["pins"], {"name": "A"}),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_dump_fails(case, small, tmp_path):
    path, value = GARBLED[case]
    _garble(small, path, value)
    out = tmp_path / "out.gds"
    result = run_writer(write_dump(tmp_path / "garbled.json", small), out)
    assert result.returncode != 0
    assert "gds_klayout" in result.stderr
    assert not out.exists()


@pytest.mark.parametrize(
    "text",
    ['{"cell": "SMALL", "dbu_um": 0.001,', "not json at all", "", "[]", '{"cell": "A", "cell": "B"}', "NaN"],
)
def test_unreadable_dump_fails(text, tmp_path):
    dump_path = tmp_path / "broken.json"
    dump_path.write_text(text)
    result = run_writer(dump_path, tmp_path / "out.gds")
    assert result.returncode != 0
    assert "gds_klayout" in result.stderr
    assert not (tmp_path / "out.gds").exists()


def test_missing_dump_fails(tmp_path):
    result = run_writer(tmp_path / "absent.json", tmp_path / "out.gds")
    assert result.returncode != 0
    assert "gds_klayout" in result.stderr


def test_unwritable_output_fails(tmp_path):
    result = run_writer(SMALL, tmp_path / "absent" / "out.gds")
    assert result.returncode != 0
    assert "gds_klayout" in result.stderr
    assert not (tmp_path / "absent").exists()


def test_writer_without_arguments_fails():
    result = subprocess.run([sys.executable, str(WRITER)], capture_output=True, text=True, timeout=120)
    assert result.returncode != 0


# COMPARISON CATCHES DIFFERENCES
def _both_orders(tmp_path, changed):
    original = write_reference(SMALL, tmp_path / "original.gds")
    modified = write_reference(write_dump(tmp_path / "modified.json", changed), tmp_path / "modified.gds")
    return compare_layouts(original, modified), compare_layouts(modified, original)


@pytest.mark.parametrize("axis", [0, 1])
def test_shape_moved_by_5nm_gives_xor(axis, small, tmp_path):
    changed = copy.deepcopy(small)
    box = changed["shapes"][2]["box"]
    box[axis] += 5
    box[axis + 2] += 5
    forward, backward = _both_orders(tmp_path, changed)
    assert any("8/0: XOR" in line for line in forward), forward
    assert any("8/0: XOR" in line for line in backward), backward


def test_shape_on_another_layer_gives_xor(small, tmp_path):
    changed = copy.deepcopy(small)
    changed["shapes"][4]["layer"] = [5, 0]
    forward, backward = _both_orders(tmp_path, changed)
    for problems in (forward, backward):
        assert any("1/0: XOR" in line for line in problems), problems
        assert any("5/0: XOR" in line for line in problems), problems


def test_repeated_shape_is_counted(small, tmp_path):
    changed = copy.deepcopy(small)
    changed["shapes"].append(copy.deepcopy(changed["shapes"][0]))
    forward, backward = _both_orders(tmp_path, changed)
    assert any("8/0: 3 shapes against 4" in line for line in forward), forward
    assert any("8/0: 4 shapes against 3" in line for line in backward), backward


@pytest.mark.parametrize(
    "field, value",
    [("x", 255), ("y", 1195), ("text", "B"), ("layer", [10, 25])],
)
def test_changed_label_is_reported(field, value, small, tmp_path):
    changed = copy.deepcopy(small)
    changed["labels"][0][field] = value
    forward, backward = _both_orders(tmp_path, changed)
    for problems in (forward, backward):
        assert sum(line.startswith("label ") for line in problems) == 2, problems
        assert not any("XOR" in line for line in problems), problems


def test_missing_label_is_reported(small, tmp_path):
    changed = copy.deepcopy(small)
    del changed["labels"][1]
    forward, backward = _both_orders(tmp_path, changed)
    assert forward == [f"label ('VSS', (8, 25), 480, 0) only in {tmp_path / 'original.gds'}"]
    assert backward == [f"label ('VSS', (8, 25), 480, 0) only in {tmp_path / 'original.gds'}"]


def test_renamed_cell_is_reported(small, tmp_path):
    changed = copy.deepcopy(small)
    changed["cell"] = "OTHER"
    forward, backward = _both_orders(tmp_path, changed)
    assert forward == ["top cell SMALL against OTHER"]
    assert backward == ["top cell OTHER against SMALL"]


def test_missing_layout_fails(tmp_path):
    reference = write_reference(SMALL, tmp_path / "small.gds")
    with pytest.raises(FileNotFoundError):
        compare_layouts(reference, tmp_path / "absent.gds")
    with pytest.raises(FileNotFoundError):
        compare_layouts(tmp_path / "absent.gds", reference)


def test_garbled_layout_fails(tmp_path):
    reference = write_reference(SMALL, tmp_path / "small.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(reference.read_bytes()[:50])
    with pytest.raises(RuntimeError):
        compare_layouts(reference, garbled)
