import importlib.util
import pathlib

import pytest

from kitdrc import DrcError, call_side_by_side, counts, row_calls

ROOT = pathlib.Path(__file__).resolve().parent.parent
MAKE_JUNCTIONS = ROOT / "tests" / "cases" / "junctions" / "make_junctions.py"
CELL_GDS = ROOT / "build" / "gds"
CASE_MARGIN = 1.0                                 # um around a case's cells, past every overhang
DRC_PARTS = 4

spec = importlib.util.spec_from_file_location("make_junctions", MAKE_JUNCTIONS)
make_junctions = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_junctions)


def split_by_case(markers, placed):
    """Markers as {case: {rule: [box, ...]}}, by the case whose cells, with a margin, hold each box."""
    split = {case.name: {} for case in placed}
    for rule, boxes in markers.items():
        for box in boxes:
            holders = [case.name for case in placed
                       if case.box[0] - CASE_MARGIN <= box[0] and box[1] <= case.box[1] + CASE_MARGIN
                       and case.box[2] - CASE_MARGIN <= box[2] and box[3] <= case.box[3] + CASE_MARGIN]
            if len(holders) != 1:
                raise DrcError(f"{rule} marker at ({box[0]}, {box[2]}) to ({box[1]}, {box[3]}) "
                               f"lies in {len(holders)} cases")
            split[holders[0]].setdefault(rule, []).append(box)
    return split


# DRC RUN
FEOL_RULES = ("pSD.a", "pSD.b", "NW.b")


@pytest.fixture(scope="module")
def junctions(tmp_path_factory):
    base = tmp_path_factory.mktemp("junctions")
    try:
        layout, top, placed = make_junctions.build(CELL_GDS)
    except make_junctions.JunctionError as error:
        pytest.fail(f"{error}, run make cells first")
    gds = base / f"{top.name}.gds"
    layout.write(str(gds))

    found = {case.name: {} for case in placed}
    try:
        for markers in call_side_by_side(gds, top.name, base, row_calls(FEOL_RULES), DRC_PARTS).values():
            for name, rules in split_by_case(markers, placed).items():
                for rule, boxes in rules.items():
                    found[name].setdefault(rule, []).extend(boxes)
    except DrcError as error:
        pytest.fail(str(error))
    return placed, found


# RESULTS
def test_every_arrangement_is_clean(junctions):
    placed, found = junctions
    template_cases = [case for case in placed if case.expect == "clean"]
    assert len(template_cases) == 2 * len(make_junctions.ROW_KINDS) ** 2
    dirty = {case.name: counts(found[case.name]) for case in template_cases if counts(found[case.name])}
    assert dirty == {}


@pytest.mark.parametrize("variant", ["top_short", "side_long"])
def test_one_step_past_the_limit_fails(junctions, variant):
    placed, found = junctions
    cases = [case for case in placed if case.name.endswith(variant)]
    assert len(cases) == 1
    assert set(counts(found[cases[0].name])) == {cases[0].expect}


# CASE LIST
def test_cases_cover_both_rails_and_every_row_pair():
    cases = make_junctions.all_cases()
    assert len(cases) == len({case.name for case in cases}) == 128
    assert {case.rail for case in cases} == {"VDD", "VSS"}
    corner = [case for case in cases if case.name == "VDD_LT_TL"]
    assert corner and corner[0].rows == (make_junctions.Row("L", 0, "T"), make_junctions.Row("T", 0, "L"))


def test_missing_gds_fails(tmp_path):
    with pytest.raises(make_junctions.JunctionError, match="no GDS"):
        make_junctions.build(tmp_path)


def test_garbled_gds_fails(tmp_path):
    for name in ("INV_X1", "NAND2_X1", "TAP"):
        (tmp_path / f"{name}.gds").write_text("not a stream\n")
    with pytest.raises(make_junctions.JunctionError, match="cannot read"):
        make_junctions.build(tmp_path)


# MARKER SPLIT
PLACED = [make_junctions.Placed("near", (0.0, 4.0, 0.0, 5.88), "clean"),
          make_junctions.Placed("far", (16.0, 20.0, 0.0, 5.88), "clean")]


def test_markers_split_by_case_in_either_order():
    near = (1.0, 1.2, 2.8, 3.0)
    far = (17.0, 17.2, 2.8, 3.0)
    for placed in (PLACED, PLACED[::-1]):
        split = split_by_case({"pSD.a": [far, near], "NW.b": [near]}, placed)
        assert split["near"] == {"pSD.a": [near], "NW.b": [near]}
        assert split["far"] == {"pSD.a": [far]}


def test_marker_at_the_margin_passes_and_past_it_fails():
    split_by_case({"pSD.a": [(-1.0, 0.5, -1.0, 6.88)]}, PLACED)
    for box in [(-1.005, 0.5, 0.0, 1.0), (3.0, 5.005, 0.0, 1.0), (1.0, 2.0, -1.005, 1.0), (1.0, 2.0, 5.0, 6.885)]:
        with pytest.raises(DrcError, match="lies in 0 cases"):
            split_by_case({"pSD.a": [box]}, PLACED)

