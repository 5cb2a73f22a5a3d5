import json
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from kitdrc import DrcError, call_runner, counts, deck_tables, split_by_band

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import routing_suite as suite  # noqa: E402

PIXGEN = ROOT / "build" / "cmake" / "pixgen"
TEMPLATE = ROOT / "tech" / "template.toml"
CELL_GDS = ROOT / "build" / "gds"
TAP_GDS = CELL_GDS / "TAP.gds"
CELLS = {
    "INV_X1": ROOT / "cells" / "INV_X1",
    "NAND2_X1": ROOT / "cells" / "NAND2_X1",
    "MUX2_X1": ROOT / "tests" / "cases" / "routing" / "MUX2_X1",
}
ROUTED = ("INV_X1", "NAND2_X1")                  # drawn by make cells, bars and pins included
SUITE_RUN = ROOT / "build" / "routing_suite"     # MUX2_X1 routed by make routing-suite
PLACED = "MUX2_X1_PLACED"                         # MUX2_X1's first placement of the least width, unrouted
MOVED = "MUX2_X1_PAD"                             # that placement with one pad a grid step inside Gat.b
TOP = "PLACEMENT_STUDY"
ROW_GAP = 30000                                   # nm between rows, past the 20 um of LU.a and LU.b
DRC_PARTS = 3                                     # klayout processes of the runner call

# LAYERS
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
BOUNDARY = (189, 4)


def nm(value):
    return round(value * 1000)


def template():
    data = tomllib.loads(TEMPLATE.read_text())
    return {
        "site": nm(data["site"]["width"]),
        "height": nm(data["site"]["height"]),
        "grid": nm(data["grid"]["manufacturing"]),
        "gate": nm(data["devices"]["gate_length"]),
        "row_y": nm(data["contact_row"]["y"]),
        "pad": nm(data["contact_row"]["pad"]),
        "gat_b": nm(data["rules"]["gat_b"]),
        "tap": nm(data["site"]["width"]) * data["tap"]["sites"],
    }


TEMPLATE_VALUES = template()


def require(path, target):
    if not path.is_file():
        pytest.fail(f"{path} is missing, run make {target} first")
    return path


def run_pixgen(cell, *options):
    require(PIXGEN, "pixgen")
    return subprocess.run([str(PIXGEN), "--template", str(TEMPLATE), "--cell", str(CELLS[cell]), *options],
                          capture_output=True, text=True)


# PIXGEN RUNS
MINIMUM_LINE = re.compile(r"(\S+): minimum ([1-9]\d*) sites, z3 rlimit \d+, \d+(?:\.\d+)? s")
DRAWN_LINE = re.compile(r"  placement: minimum ([1-9]\d*) sites, drawn ([1-9]\d*) sites, .*")


@pytest.fixture(scope="module")
def minimum_sites():
    sites = {}
    for cell in ROUTED:
        result = run_pixgen(cell, "--minimum")
        if result.returncode != 0:
            pytest.fail(f"pixgen --minimum on {cell} exited with {result.returncode}: {result.stderr.strip()}")
        match = MINIMUM_LINE.fullmatch(result.stdout.strip())
        if not match or match[1] != cell:
            pytest.fail(f"pixgen --minimum on {cell} printed '{result.stdout.strip()}'")
        sites[cell] = int(match[2])
    return sites


def drawn_sites(stdout):
    """(minimum, drawn) sites from the placement line that pixgen prints for a routed cell."""
    found = [DRAWN_LINE.fullmatch(line) for line in stdout.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise DrcError(f"pixgen printed {len(found)} placement lines, one expected:\n{stdout}")
    return int(found[0][1]), int(found[0][2])


PRINTED = ("MUX2_X1: 12 sites, 5.760 x 2.940 um, 16.9344 um2\n"
           "  placement: minimum 9 sites, drawn 12 sites, 2 of 64 placements routed (2 with Metal2), placement 21 "
           "kept, z3 rlimit 603471413\n"
           "  pin A0: 2 access points (3.600, 1.260) (4.080, 1.260)\n")


def test_drawn_sites_reads_the_placement_line():
    assert drawn_sites(PRINTED) == (9, 12)


@pytest.mark.parametrize("stdout", [
    "",
    PRINTED.replace("  placement:", "placement:"),
    PRINTED.replace("drawn 12 sites", "drawn twelve sites"),
    PRINTED + PRINTED.splitlines()[1] + "\n",
])
def test_drawn_sites_refuses_a_missing_garbled_or_second_line(stdout):
    with pytest.raises(DrcError, match="placement lines, one expected"):
        drawn_sites(stdout)


# ROUTING SUITE RUN
def read_suite_run(run, pixgen=PIXGEN):
    """GDS, least sites of `pixgen --minimum` and the (least, drawn) sites printed by the layout run of
    MUX2_X1 in a routing suite run, which must have read the same pixgen, template and case files."""
    try:
        found = suite.routed_run(run, CELLS["MUX2_X1"], pixgen)
    except suite.SuiteError as error:
        raise DrcError(str(error)) from error
    printed = drawn_sites(found["output"])
    reported = found["layout"]["minimum_sites"], found["layout"]["sites"]
    if printed != reported:
        raise DrcError(f"the layout run of MUX2_X1 printed {printed} (least, drawn) sites and reported {reported}")
    return found["gds"], found["minimum"]["minimum_sites"], printed


REPORTS = {
    "minimum": {"cell": "MUX2_X1", "devices": 12, "fingers": 12, "minimum_sites": 9, "rlimit": 97739071,
                "seconds": 12.8},
    "layout": {"cell": "MUX2_X1", "sites": 12, "minimum_sites": 9, "metal2_shapes": 6,
               "pins": [{"name": "A0", "access": 2}], "seconds": 247.0},
}


def fake_suite_run(folder):
    """A finished routing suite run of MUX2_X1, with stand-ins for pixgen and the GDS."""
    folder.mkdir(parents=True, exist_ok=True)
    pixgen = folder / "pixgen"
    pixgen.write_bytes(b"pixgen build\n")
    run = folder / "run"
    (run / "MUX2_X1").mkdir(parents=True)
    (run / "gds").mkdir()
    gds = run / "gds" / "MUX2_X1.gds"
    gds.write_bytes(b"routed MUX2_X1\n")
    for name, figures in REPORTS.items():
        (run / "MUX2_X1" / f"{name}.json").write_text(json.dumps(figures))
    (run / "MUX2_X1" / "layout.log").write_text(f"$ pixgen --cell tests/cases/routing/MUX2_X1\n{PRINTED}exit 0\n")
    suite.write_record(run / "MUX2_X1", suite.source_digests(pixgen, CELLS["MUX2_X1"]), gds)
    return run, pixgen


def test_suite_run_is_read(tmp_path):
    run, pixgen = fake_suite_run(tmp_path)
    assert read_suite_run(run, pixgen) == (run / "gds" / "MUX2_X1.gds", 9, (9, 12))


def test_missing_suite_run_fails(tmp_path):
    pixgen = fake_suite_run(tmp_path)[1]
    with pytest.raises(DrcError, match="record.json is missing, so the routing suite has not finished"):
        read_suite_run(tmp_path / "elsewhere", pixgen)


@pytest.mark.parametrize("name, text, message", [
    ("layout.json", None, "cannot be read"),
    ("minimum.json", None, "cannot be read"),
    ("layout.json", '{"cell": "MUX2_X1", "sites":', "cannot be read"),
    ("layout.json", json.dumps({**REPORTS["layout"], "sites": "12"}), "no whole figure sites"),
    ("minimum.json", json.dumps({**REPORTS["minimum"], "cell": "MUX2_X2"}), "is of cell 'MUX2_X2'"),
    ("layout.json", json.dumps({"cell": "MUX2_X1", "error": "MUX2_X1: net X cannot be joined", "seconds": 1.0}),
     "layout run of MUX2_X1 failed: MUX2_X1: net X cannot be joined"),
    ("record.json", '{"sources": {"pixgen": 3}, "gds": null}', "record.json is garbled"),
    ("layout.log", f"$ pixgen\n{PRINTED}", "not the log of a layout run that ended with exit 0"),
    ("layout.log", f"$ pixgen\n{PRINTED}exit 1\n", "not the log of a layout run that ended with exit 0"),
    ("layout.log", "$ pixgen\nexit 0\n", "0 placement lines, one expected"),
])
def test_missing_or_garbled_suite_output_fails(tmp_path, name, text, message):
    run, pixgen = fake_suite_run(tmp_path)
    path = run / "MUX2_X1" / name
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    with pytest.raises(DrcError, match=re.escape(message)):
        read_suite_run(run, pixgen)


def test_printed_width_unlike_the_report_fails(tmp_path):
    run, pixgen = fake_suite_run(tmp_path)
    (run / "MUX2_X1" / "layout.json").write_text(json.dumps({**REPORTS["layout"], "sites": 13}))
    with pytest.raises(DrcError, match=re.escape("printed (9, 12) (least, drawn) sites and reported (9, 13)")):
        read_suite_run(run, pixgen)


def test_suite_gds_changed_since_the_run_fails(tmp_path):
    run, pixgen = fake_suite_run(tmp_path)
    (run / "gds" / "MUX2_X1.gds").write_bytes(b"another MUX2_X1\n")
    with pytest.raises(DrcError, match="is not the GDS that the routing suite's run of MUX2_X1 wrote"):
        read_suite_run(run, pixgen)


# A copy that differs only in its title line still counts as another cell source.
def test_suite_run_of_another_cell_source_is_stale(tmp_path):
    run, pixgen = fake_suite_run(tmp_path)
    other = tmp_path / "other" / "MUX2_X1"
    shutil.copytree(CELLS["MUX2_X1"], other)
    netlist = other / "MUX2_X1.cdl"
    netlist.write_text("* another title\n" + netlist.read_text().partition("\n")[2])
    suite.write_record(run / "MUX2_X1", suite.source_digests(pixgen, other), run / "gds" / "MUX2_X1.gds")
    with pytest.raises(DrcError, match=re.escape("read another MUX2_X1/MUX2_X1.cdl than the present one, so it "
                                                 "is stale")):
        read_suite_run(run, pixgen)


def test_suite_run_of_another_pixgen_is_stale(tmp_path):
    run, pixgen = fake_suite_run(tmp_path)
    pixgen.write_bytes(b"pixgen rebuilt\n")
    with pytest.raises(DrcError, match="read another pixgen than the present one"):
        read_suite_run(run, pixgen)


@pytest.fixture(scope="module")
def suite_run():
    try:
        return read_suite_run(SUITE_RUN), None
    except DrcError as error:
        return None, str(error)


def routed_mux2(suite_run):
    found, error = suite_run
    if error:
        pytest.fail(error)
    return found


@pytest.fixture(scope="module")
def drawn(suite_run, tmp_path_factory):
    """{row: (GDS path, None) or (None, message)}.

    INV_X1 and NAND2_X1 are the cells themselves, which pixgen draws at the least width with their fixed
    routing. MUX2_X1 is taken as the routing suite routed it, at the least width that routes, and its first
    placement of the least width is drawn here unrouted, for the moved pad."""
    placements = {}
    for cell in ROUTED:
        gds = CELL_GDS / f"{cell}.gds"
        placements[cell] = (gds, None) if gds.is_file() else (None, f"{gds} is missing, run make cells first")

    found, error = suite_run
    placements["MUX2_X1"] = (found[0], None) if found else (None, error)

    gds = tmp_path_factory.mktemp("placements") / f"{PLACED}.gds"
    result = run_pixgen("MUX2_X1", "--placement-only", "--gds", str(gds))
    if result.returncode != 0 or not gds.is_file():
        placements[PLACED] = (None, f"pixgen --placement-only on MUX2_X1 exited with {result.returncode}: "
                                    f"{result.stderr.strip()}")
    else:
        placements[PLACED] = (gds, None)
    return placements


def placement_gds(drawn, row):
    gds, error = drawn[row]
    if error:
        pytest.fail(error)
    return gds


def boundary_of(gds, cell):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    assert top is not None and [other.name for other in layout.top_cells()] == [cell]
    boundary = top.bbox_per_layer(layout.layer(*BOUNDARY))
    return boundary.left, boundary.bottom, boundary.right, boundary.top


@pytest.mark.parametrize("cell", ROUTED)
def test_drawn_width_is_the_minimum(drawn, minimum_sites, cell):
    width = minimum_sites[cell] * TEMPLATE_VALUES["site"]
    assert boundary_of(placement_gds(drawn, cell), cell) == (0, 0, width, TEMPLATE_VALUES["height"])


def test_placement_is_drawn_at_the_minimum(drawn, suite_run):
    width = routed_mux2(suite_run)[1] * TEMPLATE_VALUES["site"]
    assert boundary_of(placement_gds(drawn, PLACED), "MUX2_X1") == (0, 0, width, TEMPLATE_VALUES["height"])


def test_routed_width_is_the_one_printed(suite_run):
    """MUX2_X1 is drawn at the width pixgen prints, no narrower than the model's least width."""
    gds, minimum, (least, sites) = routed_mux2(suite_run)
    assert least == minimum <= sites
    assert boundary_of(gds, "MUX2_X1") == (0, 0, sites * TEMPLATE_VALUES["site"], TEMPLATE_VALUES["height"])


# MOVED PAD
def boxes(cell, layer):
    found = []
    for shape in cell.each_shape(layer):
        if not shape.is_box():
            raise DrcError(f"{cell.name} has a shape on layer {shape.layer_info} that is not a box: {shape}")
        found.append(shape.box)
    return found


def closest_pad(layout, cell):
    """(pad, gate line, gap) in nm of the pad nearest to a gate line it does not touch."""
    values = TEMPLATE_VALUES
    poly = boxes(cell, layout.layer(*GATPOLY))
    pads = [box for box in poly if box.width() == box.height() == values["pad"]
            and box.center().y == values["row_y"]]
    lines = [box for box in poly if box.width() == values["gate"] and box.height() > values["pad"]]
    pairs = []
    for pad in pads:
        for line in lines:
            if line.bottom >= pad.top or line.top <= pad.bottom:
                continue
            gap = max(line.left - pad.right, pad.left - line.right)
            if gap > 0:
                pairs.append((gap, pad.left, pad, line))
    if not pairs:
        raise DrcError(f"{cell.name} has no pad beside a gate line")
    gap, _, pad, line = min(pairs, key=lambda pair: pair[:2])
    return pad, line, gap


def move_pad(layout, source):
    """Copy of a placement with its closest pad, pad contact and Metal1 cover one grid step inside Gat.b."""
    pad, line, gap = closest_pad(layout, source)
    step = gap - (TEMPLATE_VALUES["gat_b"] - TEMPLATE_VALUES["grid"])
    if step < TEMPLATE_VALUES["grid"]:
        raise DrcError(f"{source.name} draws a pad {gap} nm from a gate line, already within Gat.b")
    shift = db.Trans(step if line.left > pad.right else -step, 0)

    copy = layout.create_cell(MOVED)
    copy.copy_shapes(source)
    for layer in (GATPOLY, CONT, METAL1):
        index = layout.layer(*layer)
        for shape in list(copy.each_shape(index)):
            if shape.bbox().inside(pad):
                shape.transform(shift)
    return copy, pad.transformed(shift), line


# STUDY LAYOUT
def load_cell(layout, path, name, source_name=None):
    source_name = source_name or name
    source = db.Layout()
    source.read(str(path))
    if source.cell(source_name) is None:
        raise DrcError(f"{path} has no cell {source_name}")
    cell = layout.create_cell(name)
    cell.copy_tree(source.cell(source_name))
    return cell


def build_study(placements):
    """Stacked rows of TAP, placement, TAP, with the band in um of each row and the moved pad and its line."""
    values = TEMPLATE_VALUES
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    tap = load_cell(layout, TAP_GDS, "TAP")
    cells = {name: load_cell(layout, path, name, "MUX2_X1" if name == PLACED else None)
             for name, path in placements.items()}
    cells[MOVED], pad, line = move_pad(layout, cells[PLACED])

    bands = {}
    pitch = values["height"] + ROW_GAP
    for row, (name, cell) in enumerate(cells.items()):
        y = row * pitch
        width = cell.bbox_per_layer(layout.layer(*BOUNDARY)).width()
        for x, placed in ((0, tap), (values["tap"], cell), (values["tap"] + width, tap)):
            top.insert(db.CellInstArray(placed.cell_index(), db.Trans(x, y)))
        bands[name] = ((y - ROW_GAP / 2) / 1000, (y + pitch - ROW_GAP / 2) / 1000)
    return layout, bands, (pad, line)


# DRC RUN
# Every rule the runner runs counts, and no rule is waived: the FEOL and BEOL tables, the extra rules
# (sg13g2_maximal), forbidden layers, off-grid, angle and pin checks. --no_density leaves out the chip fill
# rules (AFil.g, GFil.g, Mn.j), which give one marker over the whole layout that belongs to no cell. Flat
# mode, because TAP sits in every row and a deep marker in TAP would belong to no single row.
RUNNER_OPTIONS = ["--no_density", "--run_mode=flat"]
REQUIRED_RULES = ("Act.b", "Gat.a", "Gat.b", "Gat.c", "Gat.d", "Cnt.a", "Cnt.b", "Cnt.d", "NW.b", "pSD.c",
                  "LU.a", "M1.b", "M1.d", "V1.a")


def run_drc(gds, run_dir):
    parts = [*deck_tables("feol"), *deck_tables("beol"), *deck_tables("forbidden"), *deck_tables("geometry"),
             *deck_tables("pin"), "sg13g2_maximal"]
    return call_runner(gds, TOP, run_dir, RUNNER_OPTIONS, DRC_PARTS, parts, REQUIRED_RULES)


@pytest.fixture(scope="module")
def study(drawn, tmp_path_factory):
    placements = {row: placement_gds(drawn, row) for row in (*CELLS, PLACED)}
    require(TAP_GDS, "cells")
    base = tmp_path_factory.mktemp("placement_drc")
    try:
        layout, bands, moved = build_study(placements)
        gds = base / f"{TOP}.gds"
        layout.write(str(gds))
        by_row = split_by_band(run_drc(gds, base / "drc"), bands)
    except DrcError as error:
        pytest.fail(str(error))
    return by_row, bands, moved


def local(box, bands, row):
    x0 = TEMPLATE_VALUES["tap"] / 1000
    y0 = bands[row][0] + ROW_GAP / 2000
    return tuple(round(value, 3) for value in (box[0] - x0, box[1] - x0, box[2] - y0, box[3] - y0))


def describe(found, bands, row):
    return "; ".join(f"{rule} at {', '.join(str(local(box, bands, row)) for box in places)} um"
                     for rule, places in sorted(found.items()) if places)


# DRC RESULTS
@pytest.mark.parametrize("cell", CELLS)
def test_placement_is_clean(study, cell):
    by_row, bands, _ = study
    found = by_row[cell]
    assert counts(found) == {}, f"{cell} in cell coordinates (x0, x1, y0, y1): {describe(found, bands, cell)}"


def test_unrouted_placement_breaks_only_m1_d(study):
    """Without routing, each gate contact of the MUX2_X1 placement has only its small Metal1 cover
    (0.16 x 0.26 um), below M1.d, and a strap drawn apart beside a pad is as small. Every other rule holds
    at the model's least width."""
    by_row, bands, _ = study
    found = counts(by_row[PLACED])
    assert found.pop("M1.d", 0) > 0 and found == {}, describe(by_row[PLACED], bands, PLACED)


def test_pad_one_step_inside_gat_b_fails(study):
    by_row, bands, (pad, line) = study
    drawn = counts(by_row[PLACED])
    moved = counts(by_row[MOVED])
    assert "Gat.b" not in drawn
    assert moved.pop("Gat.b", 0) > 0 and moved == drawn, describe(by_row[MOVED], bands, MOVED)

    left, right = (line.right, pad.left) if line.right <= pad.left else (pad.right, line.left)
    reach = TEMPLATE_VALUES["gat_b"]
    assert right - left == reach - TEMPLATE_VALUES["grid"]
    for box in by_row[MOVED]["Gat.b"]:
        x0, x1, y0, y1 = (nm(value) for value in local(box, bands, MOVED))
        assert left <= x0 and x1 <= right, local(box, bands, MOVED)
        assert pad.bottom - reach <= y0 < pad.top and pad.bottom < y1 <= pad.top + reach, local(box, bands, MOVED)


# RUNNER FAILURES
SILENT_RUNNER = """
import pathlib, sys
options = dict(argument[2:].split("=", 1) for argument in sys.argv[1:] if "=" in argument)
run_dir, top = pathlib.Path(options["run_dir"]), options["topcell"]
for part in ("gatpoly", "metal1", "forbidden", "offgrid", "pin", "sg13g2_maximal"):
    (run_dir / f"{top}_{top}_{part}.log").write_text("KLayout DRC run completed in 0.1 seconds\\n")
(run_dir / "drc_run_0.log").write_text("done\\n")
"""


def fake_kit(folder, runner):
    drc = folder / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc"
    for group, deck in (("feol", "5_8_gatpoly"), ("beol", "5_16_metal1"), ("forbidden", "3_2_forbidden"),
                        ("geometry", "3_1_offgrid"), ("pin", "7_4_pin")):
        (drc / "rule_decks" / group).mkdir(parents=True)
        (drc / "rule_decks" / group / f"{deck}.drc").write_text("")
    (drc / "run_drc.py").write_text(runner)
    return folder


def test_missing_report_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path / "pdk", SILENT_RUNNER)))
    with pytest.raises(DrcError, match="no DRC report"):
        run_drc(tmp_path / f"{TOP}.gds", tmp_path / "drc")


def test_missing_part_fails(tmp_path, monkeypatch):
    runner = SILENT_RUNNER.replace('"pin", ', "")
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path / "pdk", runner)))
    with pytest.raises(DrcError, match="no log of DRC part pin"):
        run_drc(tmp_path / f"{TOP}.gds", tmp_path / "drc")
