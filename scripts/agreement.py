#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "tech" / "template.toml"
CELLS = [ROOT / "cells" / "INV_X1", ROOT / "cells" / "NAND2_X1", ROOT / "tests" / "cases" / "placement" / "MUX2_X1"]

# RESULT LINES
SECONDS = r"(?P<seconds>\d+(?:\.\d+)?) s"
RESULT_LINES = {
    "pixgen": re.compile(r"(?P<name>\S+): minimum (?P<sites>[1-9]\d*) sites, z3 rlimit (?P<rlimit>\d+), " + SECONDS),
    "pixenum": re.compile(r"(?P<name>\S+): minimum (?P<sites>[1-9]\d*) sites \((?P<nm>\d+) nm\), "
                          r"(?P<orders>\d+) orders visited, " + SECONDS),
}
OPTIONS = {"pixgen": ["--minimum"], "pixenum": []}


class AgreementError(Exception):
    pass


def last_line(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "no message"


def run(program, build, template, cell):
    path = build / program
    if not path.is_file() or not os.access(path, os.X_OK):
        raise AgreementError(f"{cell.name}: {program} is missing at {path}")

    # No timeout, because pixgen is bounded by the z3 rlimit and pixenum by its finite enumeration.
    command = [str(path), "--template", str(template), "--cell", str(cell), *OPTIONS[program]]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise AgreementError(f"{cell.name}: {program} cannot run: {error}") from error
    if result.returncode != 0:
        raise AgreementError(f"{cell.name}: {program} exited with {result.returncode}: {last_line(result.stderr)}")

    lines = [line.strip() for line in result.stdout.splitlines() if line.strip()]
    if not lines:
        raise AgreementError(f"{cell.name}: {program} printed no result line")
    if len(lines) > 1:
        raise AgreementError(f"{cell.name}: {program} printed {len(lines)} lines, expected one result line")
    match = RESULT_LINES[program].fullmatch(lines[0])
    if not match:
        raise AgreementError(f"{cell.name}: {program} printed a garbled result line '{lines[0]}'")
    if match["name"] != cell.name:
        raise AgreementError(f"{cell.name}: {program} reports cell {match['name']}")
    return match.groupdict()


def verdict(name, z3_sites, enum_sites):
    if z3_sites == enum_sites:
        return f"{name}: agree at {z3_sites} sites"
    side = "narrower" if z3_sites < enum_sites else "wider"
    return f"{name}: z3 {side} than pixenum ({z3_sites} against {enum_sites} sites)"


# TABLE
HEADER = ("cell", "z3 sites", "z3 rlimit", "z3 time", "pixenum sites", "pixenum nm", "orders visited", "pixenum time")


def row(name, z3, enum):
    z3, enum = z3 or {}, enum or {}
    z3_time = f"{z3['seconds']} s" if z3 else "-"
    enum_time = f"{enum['seconds']} s" if enum else "-"
    return (name, z3.get("sites", "-"), z3.get("rlimit", "-"), z3_time,
            enum.get("sites", "-"), enum.get("nm", "-"), enum.get("orders", "-"), enum_time)


def print_table(rows):
    widths = [max(len(str(line[k])) for line in [HEADER, *rows]) for k in range(len(HEADER))]
    for line in [HEADER, *rows]:
        print("  ".join(str(value).rjust(width) if k else str(value).ljust(width)
                        for k, (value, width) in enumerate(zip(line, widths))).rstrip())


def main():
    parser = argparse.ArgumentParser(description="Compare the least cell width of pixgen (z3) and pixenum.")
    parser.add_argument("--build", type=Path, required=True, help="folder holding pixgen and pixenum")
    parser.add_argument("--template", type=Path, default=TEMPLATE)
    parser.add_argument("cells", nargs="*", type=Path, metavar="CELLDIR")
    arguments = parser.parse_args()
    cells = arguments.cells or CELLS

    rows, verdicts, errors = [], [], []
    disagree = False
    for cell in cells:
        cell = cell.resolve()
        found = {}
        for program in ("pixgen", "pixenum"):
            try:
                found[program] = run(program, arguments.build, arguments.template, cell)
            except AgreementError as error:
                errors.append(str(error))
        rows.append(row(cell.name, found.get("pixgen"), found.get("pixenum")))
        if len(found) == 2:
            z3_sites, enum_sites = int(found["pixgen"]["sites"]), int(found["pixenum"]["sites"])
            verdicts.append(verdict(cell.name, z3_sites, enum_sites))
            disagree |= z3_sites != enum_sites

    print_table(rows)
    print()
    for line in verdicts:
        print(line)
    for error in errors:
        print(f"agreement: {error}", file=sys.stderr)
    return 1 if disagree or errors else 0


if __name__ == "__main__":
    sys.exit(main())
