#!/usr/bin/env python3
"""S/D orientation and shared-diffusion study: the kit's KLayout LVS deck and pixcmp on every variant."""
import argparse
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

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "tech" / "template.toml"
GENERATOR = ROOT / "tests" / "cases" / "sd_variants" / "generate.py"
DRIVER = ROOT / "scripts" / "kit_lvs_variants.rb"
DECK = Path("ihp-sg13g2") / "libs.tech" / "klayout" / "tech" / "lvs" / "sg13g2.lvs"
SHARED = ROOT / "tests" / "cases" / "shared_diffusion"

# STUDY LAYOUTS
# Each cell sits between two TAP cells, because a cell without ties leaves its NWell and substrate on unnamed nets
# and no variant could match.
CELLS = ("INV_X1", "NAND2_X1", "TAP")
GARBLED = {"INV_X1": [ROOT / "tests" / "cases" / "sd_variants" / "INV_X1_garbled.cdl"]}
SHARED_CELL = "SERIES2"
SHARED_NETLISTS = [SHARED / "SERIES2" / "SERIES2.cdl", SHARED / "SERIES2_reversed.cdl"]

MATCH, MISMATCH, ERROR = "match", "mismatch", "error"

# LISTED MISSES
# A variant that misses its expectation for a known reason stays in the study, is printed, and does not fail it. A
# listed variant that meets its expectation fails the study, so that the list stays true.
LISTED_MISSES = {
    ("TAP", "TAP_sd0"): "the kit's deck extracts an empty netlist from a layout without devices, so its report holds "
                        "no compared circuit and its log says that the netlists don't match",
}


class StudyError(Exception):
    pass


# LAYOUT
def layers():
    try:
        with open(TEMPLATE, "rb") as stream:
            table = tomllib.load(stream)["layers"]
        return {name: tuple(table[name]) for name in ("Activ", "GatPoly", "Cont", "pSD", "prBoundary")}
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{TEMPLATE}: no layer table: {error}") from error


def between_taps(cell_gds, tap_gds, cell, out):
    """Writes a flat top cell named after the cell, holding TAP, the cell and TAP side by side."""
    for path in (tap_gds, cell_gds):
        if not Path(path).is_file():
            raise StudyError(f"{path} is missing")
    layout = db.Layout()
    layout.read(str(tap_gds))
    tap = layout.cell("TAP")
    if tap is None:
        raise StudyError(f"{tap_gds} has no cell TAP")
    tap.name = "TAP_tie"
    placed = tap
    if cell != "TAP":
        layout.read(str(cell_gds))
        placed = layout.cell(cell)
        if placed is None:
            raise StudyError(f"{cell_gds} has no cell {cell}")
        placed.name = f"{cell}_placed"
    boundary = layout.layer(*layers()["prBoundary"])
    tap_width = tap.bbox_per_layer(boundary).width()
    cell_width = placed.bbox_per_layer(boundary).width()
    if tap_width <= 0 or cell_width <= 0:
        raise StudyError(f"{cell} or TAP has no prBoundary")
    top = layout.create_cell(cell)
    for cell_index, x in ((tap.cell_index(), 0), (placed.cell_index(), tap_width),
                          (tap.cell_index(), tap_width + cell_width)):
        top.insert(db.CellInstArray(cell_index, db.Trans(x, 0)))
    top.flatten(True)
    options = db.SaveLayoutOptions()
    options.add_cell(top.cell_index())
    layout.write(str(out), options)


def shared_diffusions(gds, cell):
    """Counts the source/drain regions without a contact that lie between two channels, as (NMOS, PMOS)."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise StudyError(f"{gds} has no cell {cell}")
    numbers = layers()

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*numbers[name])))

    activ, poly, contacts, psd = (region(name) for name in ("Activ", "GatPoly", "Cont", "pSD"))
    channels = activ & poly
    diffusions = (activ - poly).merged()
    shared = diffusions.interacting(channels, 2).not_interacting(contacts)
    pmos = shared.interacting(psd)
    return shared.count() - pmos.count(), pmos.count()


# VERDICTS
def read_report(path):
    """The compare result of an LVS report: circuit statuses, the names of nets in pairs that are not matched, and the
    messages of error entries. None when the report is missing or cannot be read."""
    if not Path(path).is_file():
        return None
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(path))
    except RuntimeError:
        return None
    xref = lvs.xref()
    if xref is None:
        return None
    good = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
    circuits, nets = [], set()
    for pair in xref.each_circuit_pair():
        circuits.append(pair.status() in good)
        for net in xref.each_net_pair(pair):
            if net.status() not in good:
                nets.update(side.name for side in (net.first(), net.second()) if side is not None and side.name)
    errors = [entry.message for entry in lvs.each_log_entry() if entry.severity == db.Severity.Error]
    return {"circuits": circuits, "nets": sorted(nets), "errors": errors}


def deck_verdict(entry, report, log_text):
    """Verdict of one compare from the deck's report and log, as (verdict, nets, detail). The deck's exit status is
    never used: it is the same for a mismatch and for a bad input."""
    if "error" in entry:
        return ERROR, [], entry["error"]
    if report is None:
        return ERROR, [], "the report is missing or cannot be read"
    if not report["circuits"]:
        return ERROR, [], "the report holds no compared circuit"
    if log_text is None:
        return ERROR, [], "the deck log is missing"
    said_match = "Netlists match" in log_text
    said_mismatch = "Netlists don't match" in log_text
    if said_match == said_mismatch:
        return ERROR, [], "the deck log gives no single verdict"
    matched = all(report["circuits"]) and not report["errors"]
    if matched and said_match:
        return MATCH, [], ""
    if not matched and said_mismatch:
        return MISMATCH, report["nets"], "; ".join(report["errors"])
    return ERROR, report["nets"], "the report and the deck log disagree"


PIXCMP_NET = re.compile(r"^net (\S+) of [AB] ")


def pixcmp_verdict(returncode, stdout, stderr):
    lines = [line.strip() for line in stdout.splitlines() if line.strip()]
    first = lines[0] if lines else ""
    if returncode == 0 and first.startswith("pixcmp: match"):
        return MATCH, [], ""
    if returncode == 1 and first == "pixcmp: mismatch":
        nets = sorted({m.group(1) for m in map(PIXCMP_NET.match, lines[1:]) if m})
        return MISMATCH, nets, ""
    if returncode in (2, 3):
        return ERROR, [], (stderr.strip().splitlines() or [f"exit {returncode}"])[-1]
    return ERROR, [], f"exit {returncode} with first line '{first}'"


def caught(verdict, nets, names):
    """The PMOS-on-ground variant counts only as a mismatch whose report names both the PMOS source net and the net
    it was moved to."""
    upper = {net.upper() for net in nets}
    return verdict == MISMATCH and all(name.upper() in upper for name in names)


def judge(variant):
    """The misses of one variant against its expectation, as a list of sentences (empty when it met it)."""
    misses = []
    expect, deck, own = variant["expect"], variant["deck"], variant["pixcmp"]
    if deck != expect:
        misses.append(f"the kit's deck gave {deck}, expected {expect}")
    elif expect == MISMATCH and not caught(deck, variant["deck_nets"], variant["names"]):
        misses.append(f"the kit's report names {', '.join(variant['deck_nets']) or 'no net'}, "
                      f"not {' and '.join(variant['names'])}")
    if own != deck:
        misses.append(f"pixcmp gave {own}, the kit's deck {deck}")
    return misses


# RUNS
def run(command, what):
    try:
        return subprocess.run([str(part) for part in command], capture_output=True, text=True)
    except OSError as error:
        raise StudyError(f"{what} cannot run: {error}") from error


def prepare(name, folder, gds_dir, pixgen):
    """Writes the study layout and the variants of one case, and returns the case with its variant list."""
    folder.mkdir(parents=True)
    layout = folder / f"{name}.gds"
    variants = []
    if name == SHARED_CELL:
        cell_gds = folder / f"{name}_cell.gds"
        result = run([pixgen, "--template", TEMPLATE, "--cell", SHARED / name, "--gds", cell_gds], "pixgen")
        if result.returncode != 0:
            raise StudyError(f"pixgen on {name} exited with {result.returncode}: {result.stderr.strip()}")
        between_taps(cell_gds, gds_dir / "TAP.gds", name, layout)
        for netlist in SHARED_NETLISTS:
            variants.append({"file": str(netlist), "expect": MATCH, "kind": "device lines in order"
                             if netlist.parent.name == name else "device lines reversed"})
    else:
        between_taps(gds_dir / f"{name}.gds", gds_dir / "TAP.gds", name, layout)
        cell = ROOT / "cells" / name / f"{name}.cdl"
        result = run([sys.executable, GENERATOR, cell, "--out", folder / "variants"], "generate.py")
        if result.returncode != 0:
            raise StudyError(f"generate.py on {cell} exited with {result.returncode}: {result.stderr.strip()}")
        manifest = json.loads((folder / "variants" / "manifest.json").read_text())
        for v in manifest["variants"]:
            entry = {"file": str(folder / "variants" / v["file"]), "expect": v["expect"]}
            if v["expect"] == MISMATCH:
                entry.update(kind=f"{v['device']} source on {v['moved_to']}", names=[v["source_net"], v["moved_to"]])
            else:
                entry["kind"] = ("flipped " + ", ".join(v["flipped"])) if v["flipped"] else "reference"
            variants.append(entry)
        for garbled in GARBLED.get(name, []):
            variants.append({"file": str(garbled), "expect": ERROR, "kind": "garbled"})
    for v in variants:
        v.setdefault("names", [])
    return {"name": name, "layout": layout, "folder": folder, "variants": variants}


def compare_case(case, deck, pixcmp):
    folder = case["folder"]
    listing = folder / "variants.txt"
    listing.write_text("".join(v["file"] + "\n" for v in case["variants"]))
    start = time.monotonic()
    result = run(["klayout", "-b", "-r", DRIVER, "-rd", f"deck={deck}", "-rd", f"layout={case['layout']}",
                  "-rd", f"topcell={case['name']}", "-rd", f"variants={listing}", "-rd", f"out={folder / 'lvs'}"],
                 "klayout")
    case["klayout_seconds"] = time.monotonic() - start
    (folder / "klayout.log").write_text(result.stdout + result.stderr)
    results_file = folder / "lvs" / "results.json"
    if result.returncode != 0 or not results_file.is_file():
        raise StudyError(f"{case['name']}: klayout exited with {result.returncode} and no results, "
                         f"see {folder / 'klayout.log'}")
    results = json.loads(results_file.read_text())
    if "extraction_error" in results:
        raise StudyError(f"{case['name']}: the kit's deck could not extract the layout: {results['extraction_error']}")
    entries = {Path(e["variant"]).resolve(): e for e in results["variants"]}
    extracted = Path(results["extracted"])
    if not extracted.is_file():
        raise StudyError(f"{case['name']}: the kit's deck wrote no extracted netlist")
    case["extracted"] = extracted
    for v in case["variants"]:
        entry = entries.get(Path(v["file"]).resolve())
        if entry is None:
            v.update(deck=ERROR, deck_nets=[], deck_detail="no result from the driver")
        else:
            log = Path(entry.get("log", ""))
            log_text = log.read_text() if "log" in entry and log.is_file() else None
            v["deck"], v["deck_nets"], v["deck_detail"] = deck_verdict(entry, read_report(entry.get("report", "")),
                                                                      log_text)
        own = run([pixcmp, extracted, v["file"]], "pixcmp")
        v["pixcmp"], v["pixcmp_nets"], v["pixcmp_detail"] = pixcmp_verdict(own.returncode, own.stdout, own.stderr)
        v["misses"] = judge(v)
        v["listed"] = LISTED_MISSES.get((case["name"], Path(v["file"]).stem))
    return case


def failures(cases, listed=None):
    """The misses that fail the study: every miss not listed, and every listed variant that no longer misses."""
    listed = LISTED_MISSES if listed is None else listed
    found = []
    for case in cases:
        for v in case["variants"]:
            key = (case["name"], Path(v["file"]).stem)
            if v["misses"] and key not in listed:
                found.append(f"{key[0]} {key[1]}: {'; '.join(v['misses'])}")
            elif not v["misses"] and key in listed:
                found.append(f"{key[0]} {key[1]}: meets its expectation but is a listed miss")
    return found


# REPORT
def run_name():
    commit = run(["git", "-C", ROOT, "describe", "--always", "--dirty=, with local changes"], "git").stdout.strip()
    cores = len(os.sched_getaffinity(0))
    return f"make sd-study on commit {commit or 'unknown'}, {cores} cores, {time.strftime('%Y-%m-%d')}"


def summary_rows(cases):
    rows = []
    for case in cases:
        variants = case["variants"]
        rows.append({
            "case": case["name"],
            "variants": len(variants),
            "match": sum(v["deck"] == MATCH for v in variants),
            "mismatch": sum(v["deck"] == MISMATCH for v in variants),
            "error": sum(v["deck"] == ERROR for v in variants),
            "agree": sum(v["pixcmp"] == v["deck"] for v in variants),
            "misses": sum(bool(v["misses"]) for v in variants),
            "listed": sum(bool(v["misses"]) and bool(v.get("listed")) for v in variants),
            "seconds": case["klayout_seconds"],
        })
    return rows


def markdown(cases, shared, run_name, seconds):
    lines = ["# S/D orientation and shared-diffusion study", "",
             f"Written by scripts/sd_study.py from the run: {run_name}. The study took {seconds:.0f} s, with the "
             "KLayout processes run side by side.", "",
             "| case | variants | kit deck match | mismatch | error | pixcmp agrees | misses (listed) "
             "| KLayout process |",
             "|---|---|---|---|---|---|---|---|"]
    for row in summary_rows(cases):
        lines.append(f"| {row['case']} | {row['variants']} | {row['match']} | {row['mismatch']} | {row['error']} | "
                     f"{row['agree']} | {row['misses']} ({row['listed']}) | {row['seconds']:.1f} s |")
    lines += ["", "| case | variant | expected | kit deck | nets named by the kit's report | pixcmp "
              "| nets named by pixcmp |",
              "|---|---|---|---|---|---|---|"]
    for case in cases:
        for v in case["variants"]:
            lines.append(f"| {case['name']} | {Path(v['file']).stem} ({v['kind']}) | {v['expect']} | {v['deck']} | "
                         f"{', '.join(v['deck_nets'])} | {v['pixcmp']} | {', '.join(v['pixcmp_nets'])} |")
    lines += ["", f"Uncontacted shared diffusions between two channels in the {SHARED_CELL} layout: "
              f"{shared[0]} NMOS, {shared[1]} PMOS.", ""]
    misses = [f"- {case['name']} {Path(v['file']).stem}: {'; '.join(v['misses'])}"
              + (f" (listed: {v['listed']})" if v.get("listed") else "")
              for case in cases for v in case["variants"] if v["misses"]]
    lines += ["Misses:", ""] + (misses or ["- none"]) + [""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"), help="folder with the cells' GDS")
    parser.add_argument("--pixgen", default=str(ROOT / "build" / "cmake" / "pixgen"))
    parser.add_argument("--pixcmp", default=str(ROOT / "build" / "cmake" / "pixcmp"))
    parser.add_argument("--out", default=str(ROOT / "build" / "sd_study"))
    parser.add_argument("--cases", nargs="+", default=list(CELLS) + [SHARED_CELL])
    parser.add_argument("--jobs", type=int, default=min(4, len(os.sched_getaffinity(0))))
    parser.add_argument("--report", help="the Markdown summary (default OUT/sd_study.md)")
    parser.add_argument("--run-name", help="the run that the Markdown summary names (default: commit and cores)")
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise StudyError("PDK_ROOT is not set")
        deck = Path(pdk_root) / DECK
        for path, what in ((deck, "the kit's LVS deck"), (Path(args.pixcmp), "pixcmp"), (Path(args.pixgen), "pixgen")):
            if not path.is_file():
                raise StudyError(f"{what} is missing at {path}")
        if shutil.which("klayout") is None:
            raise StudyError("klayout is not on PATH")
        unknown = set(args.cases) - set(CELLS) - {SHARED_CELL}
        if unknown:
            raise StudyError(f"unknown cases: {', '.join(sorted(unknown))}")

        out = Path(args.out)
        shutil.rmtree(out, ignore_errors=True)
        cases = [prepare(name, out / name, Path(args.gds), args.pixgen) for name in args.cases]
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            cases = list(pool.map(lambda case: compare_case(case, deck, args.pixcmp), cases))
        shared = (shared_diffusions(out / SHARED_CELL / f"{SHARED_CELL}_cell.gds", SHARED_CELL)
                  if SHARED_CELL in args.cases else (0, 0))
    except StudyError as error:
        print(f"sd_study: {error}", file=sys.stderr)
        return 2

    seconds = time.monotonic() - start
    for row in summary_rows(cases):
        print(f"{row['case']}: {row['variants']} variants, kit deck {row['match']} match, {row['mismatch']} mismatch, "
              f"{row['error']} error, pixcmp agrees on {row['agree']}, {row['misses']} misses "
              f"({row['listed']} listed), KLayout {row['seconds']:.1f} s")
    for case in cases:
        for v in case["variants"]:
            if v["misses"] and v.get("listed"):
                print(f"listed miss {case['name']} {Path(v['file']).stem}: {'; '.join(v['misses'])} ({v['listed']})")
    failed = failures(cases)
    if SHARED_CELL in args.cases and min(shared) < 1:
        failed.append(f"{SHARED_CELL}: the layout has {shared[0]} NMOS and {shared[1]} PMOS uncontacted shared "
                      "diffusions, and the case needs one in each row")
    for line in failed:
        print(f"MISS {line}")
    print(f"sd_study: {sum(len(c['variants']) for c in cases)} compares in {len(cases)} KLayout processes, "
          f"{seconds:.0f} s, {'no miss outside the list' if not failed else f'{len(failed)} misses outside the list'}")

    (out / "summary.json").write_text(json.dumps(
        [{**{k: str(v) for k, v in case.items() if k in ("name", "layout", "extracted")},
          "klayout_seconds": case["klayout_seconds"], "variants": case["variants"]} for case in cases], indent=2))
    Path(args.report or out / "sd_study.md").write_text(markdown(cases, shared, args.run_name or run_name(), seconds))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
