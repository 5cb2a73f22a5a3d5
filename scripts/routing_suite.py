#!/usr/bin/env python3
import argparse
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "tech" / "template.toml"
CASES = ROOT / "tests" / "cases" / "routing"
TAP = ROOT / "cells" / "TAP"
RUN = ROOT / "build" / "routing_suite"
CONFIG = ROOT / "signoff" / "routing_suite.toml"
KIT_LEF = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
KIT_SITE = 0.48
CHECKS = ("drc", "lvs", "abutment")

# The kit has no OAI22, so its dual AOI22 stands in with the same devices.
NEAREST = {
    "INV_X4": "sg13g2_inv_4",
    "BUF_X2": "sg13g2_buf_2",
    "NOR2_X1": "sg13g2_nor2_1",
    "NOR3_X1": "sg13g2_nor3_1",
    "NAND3_X1": "sg13g2_nand3_1",
    "NAND4_X1": "sg13g2_nand4_1",
    "AOI21_X1": "sg13g2_a21oi_1",
    "OAI21_X1": "sg13g2_o21ai_1",
    "AOI22_X1": "sg13g2_a22oi_1",
    "OAI22_X1": "sg13g2_a22oi_1",
    "AND2_X1": "sg13g2_and2_1",
    "OR2_X1": "sg13g2_or2_1",
    "XOR2_X1": "sg13g2_xor2_1",
    "XNOR2_X1": "sg13g2_xnor2_1",
    "MUX2_X1": "sg13g2_mux2_1",
    "EBUFN_X2": "sg13g2_ebufn_2",
    "HITLATCH_X1": "sg13g2_dlhrq_1",
    "DLHQ_X1": "sg13g2_dlhq_1",
}

COLUMNS = ("cell", "devices", "least sites (z3)", "drawn sites", "nearest kit cell", "kit sites", "worst pin",
           "access points", "Metal2 shapes", "z3 rlimit", "pixgen s", "DRC", "LVS", "abutment")


class SuiteError(Exception):
    pass


# KIT WIDTHS
def read_kit_widths(path, site=KIT_SITE):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SuiteError(f"kit LEF {path} cannot be read: {error}") from error
    widths = {}
    for macro in re.finditer(r"^\s*MACRO\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        name, body = macro.group(1), macro.group(2)
        size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.M)
        if not size:
            raise SuiteError(f"kit LEF {path}: MACRO {name} has no SIZE")
        try:
            width = float(size.group(1))
        except ValueError as error:
            raise SuiteError(f"kit LEF {path}: MACRO {name} has SIZE {size.group(1)}") from error
        sites = width / site
        if width <= 0 or abs(sites - round(sites)) > 1e-6:
            raise SuiteError(f"kit LEF {path}: {name} is {width} um wide, not a whole number of {site} um sites")
        widths[name] = round(sites)
    if not widths:
        raise SuiteError(f"kit LEF {path} holds no MACRO")
    return widths


def kit_sites(widths, cell):
    if cell not in widths:
        raise SuiteError(f"{cell} is not in the kit LEF")
    return widths[cell]


# PIXGEN FIGURES
def worst_pin(pins):
    if not pins:
        raise SuiteError("no signal pin, so there is no worst pin")
    worst = pins[0]
    for pin in pins[1:]:
        if pin["access"] < worst["access"]:
            worst = pin
    return worst


def whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


def read_pixgen_report(path, required):
    try:
        figures = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise SuiteError(f"pixgen report {path} cannot be read: {error}") from error
    if not isinstance(figures, dict):
        raise SuiteError(f"pixgen report {path} is not a JSON object")
    if "error" in figures:
        if not isinstance(figures["error"], str) or not figures["error"]:
            raise SuiteError(f"pixgen report {path} has an empty error")
        return figures
    for key in required:
        if not whole(figures.get(key)) or figures[key] < 0:
            raise SuiteError(f"pixgen report {path} has no whole figure {key}")
    if not isinstance(figures.get("seconds"), (int, float)):
        raise SuiteError(f"pixgen report {path} has no seconds")
    return figures


def read_pins(figures, path):
    pins = figures.get("pins")
    if not isinstance(pins, list):
        raise SuiteError(f"pixgen report {path} has no pin list")
    for pin in pins:
        if not isinstance(pin, dict) or not isinstance(pin.get("name"), str) or not whole(pin.get("access")):
            raise SuiteError(f"pixgen report {path} has a garbled pin {pin!r}")
    return pins


MINIMUM_FIGURES = ("devices", "fingers", "minimum_sites", "rlimit")
LAYOUT_FIGURES = ("sites", "minimum_sites", "metal2_shapes")


def last_line(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "no message"


def shown(path):
    """A path as the project names it, so that messages stay short."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def run_pixgen(pixgen, cell, folder, name, required, extra):
    report = folder / f"{name}.json"
    command = [shown(pixgen), "--template", shown(TEMPLATE), "--cell", shown(cell), "--report", shown(report),
               *map(shown, extra)]
    # No timeout, because z3 is bounded by the template's rlimit and the router by its round counts.
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise SuiteError(f"{cell.name}: pixgen cannot run: {error}") from error
    (folder / f"{name}.log").write_text(f"$ {' '.join(command)}\n{result.stdout}{result.stderr}"
                                        f"exit {result.returncode}\n")
    if result.returncode not in (0, 1):
        raise SuiteError(f"{cell.name}: pixgen {name} exited with {result.returncode}: {last_line(result.stderr)}")
    figures = read_pixgen_report(report, required)
    if (result.returncode == 0) == ("error" in figures):
        raise SuiteError(f"{cell.name}: pixgen {name} exited with {result.returncode} but its report "
                         f"{'holds' if 'error' in figures else 'lacks'} an error")
    return figures


def generate(pixgen, case, run):
    folder = run / case.name
    folder.mkdir(parents=True)
    sources = source_digests(pixgen, case)
    row = run_case(pixgen, case, run, folder)
    outputs = (run / "gds" / f"{case.name}.gds", run / "lef" / f"{case.name}.lef") if row.get("routed") else ()
    write_record(folder, sources, *outputs)
    return row


def run_case(pixgen, case, run, folder):
    row = {"cell": case.name, "misses": []}
    minimum = run_pixgen(pixgen, case, folder, "minimum", MINIMUM_FIGURES, ["--minimum"])
    if "error" in minimum:
        row["misses"].append(f"least width not found: {minimum['error']}")
    else:
        row.update(devices=minimum["devices"], fingers=minimum["fingers"], least=minimum["minimum_sites"],
                   rlimit=minimum["rlimit"])

    gds, lef = run / "gds" / f"{case.name}.gds", run / "lef" / f"{case.name}.lef"
    layout = run_pixgen(pixgen, case, folder, "layout", LAYOUT_FIGURES, ["--gds", gds, "--lef", lef])
    row["seconds"] = layout.get("seconds")
    if "error" in layout:
        row["misses"].append(f"does not route: {layout['error']}")
        return row
    if not gds.is_file() or not lef.is_file():
        raise SuiteError(f"{case.name}: pixgen exited with 0 but wrote no {gds.name} or {lef.name}")
    pins = read_pins(layout, folder / "layout.json")
    worst = worst_pin(pins)
    row.update(routed=True, sites=layout["sites"], metal2=layout["metal2_shapes"], worst=worst,
               access=sum(pin["access"] for pin in pins))
    if "least" in row:
        if layout["minimum_sites"] != row["least"]:
            row["misses"].append(f"the layout run's least width is {layout['minimum_sites']} sites, "
                                 f"--minimum gives {row['least']}")
        if row["sites"] != row["least"]:
            row["misses"].append(f"drawn in {row['sites']} sites, its least width is {row['least']}")
    return row


# RUN RECORD
# The record is written last, so a case folder without one holds an unfinished run.
RECORD = "record.json"


def digest(path):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise SuiteError(f"{shown(path)} cannot be read: {error}") from error


def source_digests(pixgen, case, template=TEMPLATE):
    """sha256 of pixgen, the template and every file of the case folder."""
    files = {"pixgen": pixgen, "template": template}
    try:
        files.update((f"{case.name}/{path.name}", path) for path in sorted(case.iterdir()) if path.is_file())
    except OSError as error:
        raise SuiteError(f"case folder {shown(case)} cannot be read: {error}") from error
    return {name: digest(path) for name, path in files.items()}


def write_record(folder, sources, gds=None, lef=None):
    record = {"sources": sources, "gds": gds and digest(gds), "lef": lef and digest(lef)}
    (folder / RECORD).write_text(json.dumps(record, indent=1) + "\n")


def read_record(path):
    try:
        record = json.loads(Path(path).read_text())
    except FileNotFoundError as error:
        raise SuiteError(f"{shown(path)} is missing, so the routing suite has not finished this case "
                         "(make routing-suite)") from error
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise SuiteError(f"{shown(path)} cannot be read: {error}") from error
    sources = record.get("sources") if isinstance(record, dict) else None
    if (not isinstance(sources, dict) or not sources
            or not all(isinstance(value, str) for value in sources.values())
            or not all(isinstance(record.get(key), (str, type(None))) for key in ("gds", "lef"))):
        raise SuiteError(f"{shown(path)} is garbled")
    return record


def routed_run(run, case, pixgen, template=TEMPLATE):
    """The GDS, the two pixgen reports and the printed output of a case that the suite routed in the run
    folder. Raises SuiteError where that run is missing, unfinished, garbled or did not route the case, and
    where pixgen, the template or the case files have changed since."""
    folder = Path(run) / case.name
    record = read_record(folder / RECORD)
    now = source_digests(pixgen, case, template)
    changed = sorted(name for name in set(now) | set(record["sources"]) if now.get(name) != record["sources"].get(name))
    if changed:
        raise SuiteError(f"the routing suite's run of {case.name} in {shown(folder)} read another "
                         f"{', '.join(changed)} than the present one, so it is stale (make routing-suite)")

    reports = {}
    for name, required in (("minimum", MINIMUM_FIGURES), ("layout", LAYOUT_FIGURES)):
        figures = read_pixgen_report(folder / f"{name}.json", required)
        if figures.get("cell") != case.name:
            raise SuiteError(f"pixgen report {shown(folder / f'{name}.json')} is of cell {figures.get('cell')!r}")
        if "error" in figures:
            raise SuiteError(f"the routing suite's {name} run of {case.name} failed: {figures['error']}")
        reports[name] = figures

    gds = Path(run) / "gds" / f"{case.name}.gds"
    if record["gds"] is None or not gds.is_file() or digest(gds) != record["gds"]:
        raise SuiteError(f"{shown(gds)} is not the GDS that the routing suite's run of {case.name} wrote")
    log = folder / "layout.log"
    try:
        lines = log.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise SuiteError(f"{shown(log)} cannot be read: {error}") from error
    if len(lines) < 2 or not lines[0].startswith("$ ") or lines[-1] != "exit 0":
        raise SuiteError(f"{shown(log)} is not the log of a layout run that ended with exit 0")
    return {"gds": gds, **reports, "output": "".join(line + "\n" for line in lines[1:-1])}


# SIGNOFF VERDICTS
def mentions(text, cell):
    return re.search(r"(?<![A-Za-z0-9_])" + re.escape(cell) + r"(?![A-Za-z0-9_])", text) is not None


def own_cell(item, cells):
    for cell in cells:
        if item["name"] == cell or item["name"].startswith(cell + "/"):
            return cell
    return None


def grades(item, routed, tap):
    """The cells that an item judges, each with the grade it gives when it fails. A row check names only the
    first place of a fault, so the cells it names fail and no other cell in its rows is cleared either."""
    cells = (*routed, tap)
    cell = own_cell(item, cells)
    if cell:
        return {cell: "fail"}
    named = {cell: "fail" for cell in cells if mentions(item["name"], cell) or mentions(item["text"], cell)}
    return {**{cell: "row fail" for cell in cells}, **named}


def signoff_verdicts(path, routed, tap, checks=CHECKS):
    """Per cell and check, the verdict and the misses of every routed case and the tap, and the row faults
    that no single cell owns. Raises SuiteError where the report cannot stand as a judgement of every
    routed case."""
    try:
        report = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise SuiteError(f"signoff report {path} cannot be read: {error}") from error
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise SuiteError(f"signoff report {path} has no checks")
    verdict = report.get("verdict")
    if verdict == "ERROR":
        raise SuiteError(f"signoff report {path} has the verdict ERROR")
    if verdict not in ("PASS", "PARTIAL", "OPEN", "FAIL"):
        raise SuiteError(f"signoff report {path} has the verdict {verdict!r}")

    cells = (*routed, tap)
    verdicts = {cell: {} for cell in cells}
    misses = {cell: [] for cell in cells}
    rows = []
    failed, held = 0, 0
    for check in checks:
        entry = report["checks"].get(check)
        if not isinstance(entry, dict) or not isinstance(entry.get("items"), list) or not entry["items"]:
            raise SuiteError(f"signoff report {path} has no items of {check}")
        judged, uncleared = set(), {cell: [] for cell in cells}
        for item in entry["items"]:
            if not isinstance(item, dict) or not all(isinstance(item.get(key), str)
                                                     for key in ("name", "status", "text")):
                raise SuiteError(f"signoff report {path}: {check} has a garbled item {item!r}")
            status = item["status"]
            if status == "error":
                raise SuiteError(f"signoff {check} could not judge {item['name']}: {item['text']}")
            if status not in ("pass", "fail", "open"):
                raise SuiteError(f"signoff report {path}: {check} item {item['name']} has status {status!r}")
            judged.add(own_cell(item, cells))
            graded = grades(item, routed, tap)
            if status == "pass":
                for cell in graded:
                    verdicts[cell].setdefault(check, "pass")
                continue
            failed += status == "fail"
            held += status == "open"
            if own_cell(item, cells) is None:
                rows.append(f"{check} {item['name']} fails: {item['text']}")
            for cell, grade in graded.items():
                if verdicts[cell].get(check) != "fail":
                    verdicts[cell][check] = grade
                if grade == "fail":
                    misses[cell].append(f"{check} {item['name']} fails: {item['text']}")
                else:
                    uncleared[cell].append(item["name"])
        for cell, names in uncleared.items():
            if names:
                misses[cell].append(f"{check} not cleared, because rows that hold it fail ({', '.join(names)})")
        # Abutment judges rows of every cell at once, so only the other checks name each cell.
        if check != "abutment":
            absent = [cell for cell in cells if cell not in judged]
            if absent:
                raise SuiteError(f"signoff report {path}: {check} does not judge {', '.join(absent)}")
    if (verdict == "FAIL") != (failed > 0) or (held and verdict not in ("OPEN", "FAIL")):
        raise SuiteError(f"signoff report {path} has the verdict {verdict} with {failed} failing and {held} open "
                         "items")
    return verdicts, misses, rows


def run_signoff(signoff, config, run, cells, jobs):
    """Writes the list of routed cells for the configuration and runs the decks. Returns the report's path."""
    try:
        settings = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SuiteError(f"{config} cannot be read: {error}") from error
    name = settings.get("name", config.stem)
    try:
        relative = run.resolve().relative_to(ROOT)
    except ValueError as error:
        raise SuiteError(f"the run folder {run} is outside the project, where signoff cannot name it") from error
    (run / "signoff_cells.toml").write_text("[library]\ncells = [" + ", ".join(json.dumps(c) for c in cells)
                                            + "]\n")
    report = ROOT / "build" / "signoff" / name / "report.json"
    command = [signoff, "run", shown(config), "--only", ",".join(CHECKS), "-D", f"run={relative}"]

    # signoff sizes its pool of KLayout runs by the CPUs it may use, so it is given --jobs of them.
    cpus = sorted(os.sched_getaffinity(0))[:jobs]
    started = time.time()
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                                preexec_fn=lambda: os.sched_setaffinity(0, cpus))
    except OSError as error:
        raise SuiteError(f"signoff cannot run: {error}") from error
    (run / "signoff.log").write_text(f"$ {' '.join(command)}\n{result.stdout}{result.stderr}"
                                     f"exit {result.returncode}\n")
    if result.returncode not in (0, 1):
        raise SuiteError(f"signoff exited with {result.returncode}: {last_line(result.stdout + result.stderr)}")
    if not report.is_file() or report.stat().st_mtime < started:
        raise SuiteError(f"signoff wrote no {report.relative_to(ROOT)}")
    return report


# TABLE
def cell_text(row, column):
    routed = row.get("routed", False)
    if column == "cell":
        return row["cell"]
    if column == "devices":
        if "devices" not in row:
            return "-"
        folded = row["fingers"] != row["devices"]
        return f"{row['devices']} ({row['fingers']} fingers)" if folded else str(row["devices"])
    if column == "least sites (z3)":
        return str(row.get("least", "-"))
    if column == "nearest kit cell":
        return row["kit"]
    if column == "kit sites":
        return str(row["kit_sites"])
    if column == "z3 rlimit":
        return f"{row['rlimit']:,}" if "rlimit" in row else "-"
    if column == "pixgen s":
        return f"{row['seconds']:.1f}" if isinstance(row.get("seconds"), (int, float)) else "-"
    if column in ("DRC", "LVS", "abutment"):
        return row.get("verdicts", {}).get(column.lower(), "not run")
    if not routed:
        return "-"
    if column == "drawn sites":
        return str(row["sites"])
    if column == "worst pin":
        return f"{row['worst']['name']} {row['worst']['access']}"
    if column == "access points":
        return str(row["access"])
    if column == "Metal2 shapes":
        return str(row["metal2"])
    raise KeyError(column)


def table(rows):
    lines = ["| " + " | ".join(COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
    for row in rows:
        lines.append("| " + " | ".join(cell_text(row, column) for column in COLUMNS) + " |")
    return "\n".join(lines)


def miss_lines(rows, extra):
    lines = [f"- {row['cell']}: {miss}" for row in rows for miss in row["misses"]]
    return lines + [f"- {cell}: {miss}" for cell, found in extra.items() for miss in found]


def document(rows, extra, command, steps, failure):
    routed = sum(1 for row in rows if row.get("routed"))
    clean = sum(1 for row in rows if not row["misses"])
    text = ["# Routing suite", "", f"Made by `{command}`. The least sites and the z3 rlimit come from "
            "`pixgen --minimum`, the other figures from the run that draws the cell. The verdicts are those of "
            "signoff's drc, lvs and abutment checks. signoff names an abutment fault at its first place only, so "
            "every other cell in the failing rows shows row fail and is not cleared.", "",
            f"{routed} of {len(rows)} cases routed, and {clean} have no miss.", "", table(rows), ""]
    misses = miss_lines(rows, extra)
    text += ["## Misses", ""] + (misses or ["None."]) + [""]
    if failure:
        text += ["## Failed step", "", failure, ""]
    text += ["## Steps", ""] + [f"- {step}: {seconds:.1f} s" for step, seconds in steps] + [""]
    return "\n".join(text)


# CASES
def read_cases(folder):
    if not folder.is_dir():
        raise SuiteError(f"no case folder {folder}")
    cases = []
    for case in sorted(path for path in folder.iterdir() if path.is_dir()):
        for suffix in (".cdl", ".cell.toml"):
            if not (case / f"{case.name}{suffix}").is_file():
                raise SuiteError(f"case {case.name} has no {case.name}{suffix}")
        if case.name not in NEAREST:
            raise SuiteError(f"case {case.name} names no nearest kit cell")
        cases.append(case)
    if not cases:
        raise SuiteError(f"no cases in {folder}")
    return cases


def generate_or_error(pixgen, case, run):
    try:
        return generate(pixgen, case, run)
    except SuiteError as error:
        return error


def main(argv=None):
    parser = argparse.ArgumentParser(description="Generates the routing cases and scores them with the kit's decks.")
    parser.add_argument("--pixgen", type=Path, default=ROOT / "build" / "cmake" / "pixgen")
    parser.add_argument("--jobs", type=int, default=1, help="pixgen runs at once, and CPUs given to signoff")
    parser.add_argument("--cases", type=Path, default=CASES)
    parser.add_argument("--run", type=Path, default=RUN, help="run folder, inside the project")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--signoff", default="signoff", help="the signoff command")
    parser.add_argument("--kit-lef", type=Path)
    parser.add_argument("--report", type=Path, help="a second copy of the Markdown table")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    command = "scripts/routing_suite.py " + " ".join(argv if argv is not None else sys.argv[1:])

    steps, rows, extra, failure = [], [], {}, None
    start = time.monotonic()
    try:
        if args.kit_lef is None:
            if not os.environ.get("PDK_ROOT"):
                raise SuiteError("PDK_ROOT is not set, so the kit LEF cannot be found")
            args.kit_lef = Path(os.environ["PDK_ROOT"]) / KIT_LEF
        if not args.pixgen.is_file() or not os.access(args.pixgen, os.X_OK):
            raise SuiteError(f"no pixgen at {args.pixgen}")
        widths = read_kit_widths(args.kit_lef)
        cases = read_cases(args.cases)
        rows = [{"cell": case.name, "kit": NEAREST[case.name], "kit_sites": kit_sites(widths, NEAREST[case.name]),
                 "misses": []} for case in cases]

        # GENERATION
        run = args.run.resolve()
        outputs = [run / name for name in ("gds", "lef", "signoff_cells.toml", "TAP.json", "TAP.log")]
        for old in outputs + [run / case.name for case in cases]:
            if old.is_dir():
                shutil.rmtree(old)
            elif old.exists():
                old.unlink()
        (run / "gds").mkdir(parents=True)
        (run / "lef").mkdir(parents=True)
        tap = run_pixgen(args.pixgen, TAP, run, "TAP", ("sites",),
                         ["--gds", run / "gds" / "TAP.gds", "--lef", run / "lef" / "TAP.lef"])
        if "error" in tap:
            raise SuiteError(f"TAP: {tap['error']}")
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            made = list(pool.map(lambda case: generate_or_error(args.pixgen, case, run), cases))
        for row, outcome in zip(rows, made):
            if isinstance(outcome, SuiteError):
                row["misses"].append(f"pixgen could not be judged: {outcome}")
                failure = failure or str(outcome)
            else:
                outcome.update(kit=row["kit"], kit_sites=row["kit_sites"])
                row.update(outcome)
        steps.append((f"pixgen, {len(cases)} cases on {args.jobs} workers", time.monotonic() - start))
        if failure:
            raise SuiteError(failure)

        # SIGNOFF
        routed = [row["cell"] for row in rows if row.get("routed")]
        signoff_start = time.monotonic()
        report = run_signoff(args.signoff, args.config.resolve(), run, routed + ["TAP"], args.jobs)
        steps.append(("signoff drc, lvs and abutment", time.monotonic() - signoff_start))
        verdicts, misses, row_faults = signoff_verdicts(report, routed, "TAP")
        for row in rows:
            if row.get("routed"):
                row["verdicts"] = verdicts[row["cell"]]
                row["misses"] += misses[row["cell"]]
        extra = {"TAP": misses["TAP"], "rows": row_faults}
    except SuiteError as error:
        failure = str(error)
    steps.append(("total", time.monotonic() - start))

    rows.sort(key=lambda row: (row.get("devices", 0), row["cell"]))
    text = document(rows, extra, command, steps, failure)
    if rows:
        out = args.run / "routing_suite.md"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
        if args.report:
            args.report.parent.mkdir(parents=True, exist_ok=True)
            args.report.write_text(text)
    print(table(rows) if rows else "")
    for line in miss_lines(rows, extra):
        print(line)
    for step, seconds in steps:
        print(f"{step}: {seconds:.1f} s")
    if failure:
        print(f"routing_suite: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
