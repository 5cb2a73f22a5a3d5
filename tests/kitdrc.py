import concurrent.futures
import os
import pathlib
import re
import subprocess
import xml.etree.ElementTree as ET

import klayout.db as db
import pytest


class DrcError(Exception):
    pass


def python_exe():
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE is not set")
    return python


def runner_script():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise DrcError("PDK_ROOT is not set")
    script = pathlib.Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    if not script.is_file():
        raise DrcError(f"no DRC runner at {script}")
    return script


# RESULT DATABASE
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE]-?\d+)?"
COORDINATE = re.compile(f"({NUMBER}),({NUMBER})")
TRANSFORM = re.compile(f"[rm]\\d+ \\*{NUMBER} {NUMBER},{NUMBER}")


def cell_references(root):
    references = {}
    for cell in root.iterfind("cells/cell"):
        name = cell.findtext("name", "").strip()
        variant = cell.findtext("variant", "").strip()
        references[f"{name}:{variant}" if variant else name] = [
            (ref.findtext("parent", "").strip(), ref.findtext("trans", "").strip())
            for ref in cell.iterfind("references/ref")]
    return references


def top_transform(references, top, cell, report):
    """Transformation of the cell a marker is reported in into the top cell of the report."""
    trans = db.DCplxTrans()
    chain = [cell]
    while chain[-1] != top:
        places = references.get(chain[-1])
        if not places:
            raise DrcError(f"{report} has a marker in cell '{chain[-1]}', which is not placed in {top}")

        # A cell placed more than once holds one marker for several places, which no single row pair owns.
        if len(places) != 1:
            raise DrcError(f"{report} lists cell {chain[-1]} at {len(places)} places")
        parent, text = places[0]
        if not TRANSFORM.fullmatch(text):
            raise DrcError(f"{report} has a garbled placement '{text}' of cell {chain[-1]}")
        if parent in chain:
            raise DrcError(f"{report} places cell {chain[-1]} inside itself")
        trans = db.DCplxTrans.from_s(text) * trans
        chain.append(parent)
    return trans


def read_markers(report, required):
    """Markers of a DRC report as {rule: [(x_min, x_max, y_min, y_max), ...]} in top cell coordinates."""
    report = pathlib.Path(report)
    if not report.is_file():
        raise DrcError(f"no DRC report at {report}")
    try:
        root = ET.parse(report).getroot()
    except ET.ParseError as error:
        raise DrcError(f"cannot parse {report}: {error}") from error
    if root.tag != "report-database":
        raise DrcError(f"{report} is not a report database (root {root.tag})")

    markers = {}
    for name in root.iterfind("categories/category/name"):
        markers[name.text.strip()] = []
    for rule in required:
        if rule not in markers:
            raise DrcError(f"{report} has no category {rule}, so the rule did not run")
    top = root.findtext("top-cell", "").strip()
    if not top:
        raise DrcError(f"{report} names no top cell")
    references = cell_references(root)

    for item in root.iterfind("items/item"):
        category = item.findtext("category", "").strip().strip("'")
        if category not in markers:
            raise DrcError(f"{report} has a marker of unlisted category '{category}'")
        trans = top_transform(references, top, item.findtext("cell", "").strip(), report)
        points = []
        for value in item.iterfind("values/value"):
            points += [trans * db.DPoint(float(x), float(y))
                       for x, y in COORDINATE.findall(value.text or "")]
        if not points:
            raise DrcError(f"{report} has a {category} marker without coordinates")
        xs = [point.x for point in points]
        ys = [point.y for point in points]
        markers[category].append((min(xs), max(xs), min(ys), max(ys)))
    return markers


def counts(markers):
    return {rule: len(found) for rule, found in markers.items() if found}


# RUNNER CALLS
def report_path(run_dir, top, report="full"):
    return pathlib.Path(run_dir) / f"{top}_{top}_{report}.lyrdb"


def check_parts(run_dir, prefix, required):
    """Fail unless every rule deck part of a runner call finished."""
    run_dir = pathlib.Path(run_dir)
    logs = {path.name[len(prefix) + 1:-len(".log")]: path for path in run_dir.glob(f"{prefix}_*.log")}
    for part in required:
        if part not in logs:
            raise DrcError(f"no log of DRC part {part} in {run_dir}")
    for part, path in sorted(logs.items()):
        lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
        if not lines or "completed in" not in lines[-1]:
            raise DrcError(f"DRC part {part} did not finish, see {path}")

    runner_logs = list(run_dir.glob("drc_run_*.log"))
    if len(runner_logs) != 1:
        raise DrcError(f"expected one runner log in {run_dir}, found {len(runner_logs)}")
    text = runner_logs[0].read_text(errors="replace")
    if "exception" in text or "Traceback" in text:
        raise DrcError(f"a DRC part failed, see {runner_logs[0]}")


def call_runner(gds, top, run_dir, options, processes, parts, rules, report="full"):
    """Markers of one runner call on a layout, once its parts, report and exit code agree."""
    run_dir.mkdir(parents=True)

    # Keep --mp above 1, because a single-part run ignores --run_dir and writes under the working folder.
    command = [python_exe(), str(runner_script()), f"--path={gds}", f"--topcell={top}", f"--run_dir={run_dir}",
               *options, f"--mp={processes}", "--density_thr=1"]
    result = subprocess.run(command, capture_output=True, text=True, cwd=run_dir)
    (run_dir / "runner.out").write_text(result.stdout + result.stderr)

    check_parts(run_dir, f"{top}_{top}", parts)
    markers = read_markers(report_path(run_dir, top, report), rules)

    # The runner returns 1 for violations, so only a code that disagrees with the report is a crash.
    expected = 1 if counts(markers) else 0
    if result.returncode != expected:
        raise DrcError(f"DRC runner returned {result.returncode} for {counts(markers)}, see {run_dir}")
    return markers


# The extra rules (LU.a among them) run only when no table is named, so a layout of rows takes the FEOL and
# extra rules from one call and Metal1, the only BEOL layer of the rows, from a second one.
def row_calls(feol_rules):
    return {
        "feol": (["--no_density", "--no_beol"], "full", ("latchup", "sg13g2_maximal"), feol_rules),
        "metal1": (["--table=metal1"], "metal1", ("metal1",), ("M1.a", "M1.b")),
    }


def call_side_by_side(gds, top, base, calls, processes):
    """Markers of several runner calls on one layout as {call: markers}, each call in its own folder."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(calls)) as pool:
        futures = {name: pool.submit(call_runner, gds, top, pathlib.Path(base) / name, options, processes, parts,
                                     rules, report)
                   for name, (options, report, parts, rules) in calls.items()}
        results = {}
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except DrcError as error:
                raise DrcError(f"{name}: {error}") from error
    return results


# TEST REPORTS
def write_report(path, categories, items, cells=()):
    category_text = "".join(f"<category><name>{name}</name><categories/></category>" for name in categories)
    cell_text = "".join(
        f"<cell><name>{name}</name><variant/><references>"
        + "".join(f"<ref><parent>{parent}</parent><trans>{trans}</trans></ref>" for parent, trans in places)
        + "</references></cell>"
        for name, places in [("TOP", []), *cells])
    item_text = "".join(
        f"<item><category>'{item[0]}'</category><cell>{item[2] if len(item) > 2 else 'TOP'}</cell>"
        f"<values><value>{item[1]}</value></values></item>"
        for item in items)
    path.write_text(f"<?xml version='1.0' encoding='utf-8'?><report-database><top-cell>TOP</top-cell>"
                    f"<categories>{category_text}</categories><cells>{cell_text}</cells>"
                    f"<items>{item_text}</items></report-database>")
    return path


# RULE DECK PARTS
def deck_tables(group):
    """Part names the runner gives the tables of one rule deck folder (feol, beol, geometry, ...)."""
    folder = runner_script().parent / "rule_decks" / group
    names = []
    for path in sorted(folder.glob("*.drc")):
        words = path.stem.split("_")
        names.append("_".join(words[2:]) if len(words) >= 3 else path.stem)
    if not names:
        raise DrcError(f"no rule decks in {folder}")
    return names


# MARKER BANDS
def split_by_band(markers, bands, tolerance=0.0005):
    """Markers as {name: {rule: [box, ...]}}, by the band (y_min, y_max) in um holding each box."""
    split = {name: {rule: [] for rule in markers} for name in bands}
    for rule, boxes in markers.items():
        for box in boxes:
            holders = [name for name, (bottom, top) in bands.items()
                       if bottom - tolerance <= box[2] and box[3] <= top + tolerance]
            if len(holders) != 1:
                raise DrcError(f"{rule} marker at y {box[2]} to {box[3]} lies in {len(holders)} bands")
            split[holders[0]][rule].append(box)
    return split
