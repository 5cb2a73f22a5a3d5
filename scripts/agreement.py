#!/usr/bin/env python3
import argparse
import functools
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "tech" / "template.toml"
CPSAT = ROOT / "solver" / "cpsat_place.py"
CELLS = [ROOT / "cells" / "INV_X1", ROOT / "cells" / "NAND2_X1", ROOT / "tests" / "cases" / "placement" / "MUX2_X1"]

# RESULT LINES
SECONDS = r"(?P<seconds>\d+(?:\.\d+)?) s"
RESULT_LINES = {
    "z3": re.compile(r"(?P<name>\S+): minimum (?P<sites>[1-9]\d*) sites, z3 rlimit (?P<rlimit>\d+), " + SECONDS),
    "CP-SAT": re.compile(r"(?P<name>\S+): minimum (?P<sites>[1-9]\d*) sites \((?P<nm>\d+) nm\), "
                         r"CP-SAT (?P<status>[A-Z_]+), deterministic time (?P<dtime>\d+(?:\.\d+)?), " + SECONDS),
    "pixenum": re.compile(r"(?P<name>\S+): minimum (?P<sites>[1-9]\d*) sites \((?P<nm>\d+) nm\), "
                          r"(?P<orders>\d+) orders visited, " + SECONDS),
}
CPSAT_STOP = re.compile(r"CP-SAT (?P<status>[A-Z_]+) at deterministic time (?P<dtime>\d+(?:\.\d+)?)")


class AgreementError(Exception):
    def __init__(self, message, found=None):
        super().__init__(message)
        self.found = found  # what a failed run still told, for the table


def last_line(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "no message"


def executable(path, label, cell):
    if not path.is_file() or not os.access(path, os.X_OK):
        raise AgreementError(f"{cell.name}: {label} is missing at {path}")


def call(command, label, cell):
    # No timeout, because pixgen is bounded by the z3 rlimit, CP-SAT by its deterministic time and pixenum
    # by its finite enumeration.
    try:
        result = subprocess.run([str(part) for part in command], capture_output=True, text=True)
    except OSError as error:
        raise AgreementError(f"{cell.name}: {label} cannot run: {error}") from error
    if result.returncode != 0:
        stop = CPSAT_STOP.search(result.stderr)
        raise AgreementError(f"{cell.name}: {label} exited with {result.returncode}: {last_line(result.stderr)}",
                             stop.groupdict() if stop else None)
    return result.stdout


def result_line(solver, label, cell, stdout):
    lines = [line.strip() for line in stdout.splitlines() if line.strip()]
    if not lines:
        raise AgreementError(f"{cell.name}: {label} printed no result line")
    if len(lines) > 1:
        raise AgreementError(f"{cell.name}: {label} printed {len(lines)} lines, expected one result line")
    match = RESULT_LINES[solver].fullmatch(lines[0])
    if not match:
        raise AgreementError(f"{cell.name}: {label} printed a garbled result line '{lines[0]}'")
    if match["name"] != cell.name:
        raise AgreementError(f"{cell.name}: {label} reports cell {match['name']}")
    return match.groupdict()


# SOLVERS
def run_z3(build, template, cell, scratch):
    pixgen = build / "pixgen"
    executable(pixgen, "pixgen", cell)
    stdout = call([pixgen, "--template", template, "--cell", cell, "--minimum"], "pixgen", cell)
    return result_line("z3", "pixgen", cell, stdout)


def run_cpsat(build, template, cell, scratch, solver=CPSAT):
    pixgen = build / "pixgen"
    executable(pixgen, "pixgen", cell)
    problem = scratch / f"{cell.name}.json"
    call([pixgen, "--template", template, "--cell", cell, "--dump-problem", problem], "pixgen --dump-problem", cell)
    if not problem.is_file():
        raise AgreementError(f"{cell.name}: pixgen --dump-problem wrote no problem file")

    if not solver.is_file():
        raise AgreementError(f"{cell.name}: {solver.name} is missing at {solver}")
    stdout = call([sys.executable, solver, problem], solver.name, cell)
    found = result_line("CP-SAT", solver.name, cell, stdout)
    if found["status"] != "OPTIMAL":
        raise AgreementError(f"{cell.name}: {solver.name} status {found['status']} is not OPTIMAL", found)
    return found


def run_pixenum(build, template, cell, scratch):
    pixenum = build / "pixenum"
    executable(pixenum, "pixenum", cell)
    stdout = call([pixenum, "--template", template, "--cell", cell], "pixenum", cell)
    return result_line("pixenum", "pixenum", cell, stdout)


# VERDICT
def verdict(name, sites):
    values = list(sites.values())
    if len(set(values)) == 1:
        return f"{name}: agree at {values[0]} sites"
    for odd, odd_sites in sites.items():
        others = [solver for solver in sites if solver != odd]
        if len({sites[solver] for solver in others}) == 1:
            common = sites[others[0]]
            side = "narrower" if odd_sites < common else "wider"
            return f"{name}: {odd} {side} than {' and '.join(others)} ({odd_sites} against {common} sites)"
    figures = ", ".join(f"{solver} {value}" for solver, value in sites.items())
    return f"{name}: all three differ ({figures} sites)"


# TABLE
HEADER = ("cell", "z3 sites", "z3 rlimit", "z3 time", "CP-SAT sites", "CP-SAT status", "deterministic time",
          "CP-SAT time", "pixenum sites", "pixenum nm", "orders visited", "pixenum time")
SUITE_HEADER = ("cell", "z3 sites", "z3 rlimit", "z3 time", "CP-SAT sites", "CP-SAT status", "deterministic time")


def seconds(found):
    return f"{found['seconds']} s" if "seconds" in found else "-"


def row(name, z3, cpsat, enum):
    z3, cpsat, enum = z3 or {}, cpsat or {}, enum or {}
    return (name, z3.get("sites", "-"), z3.get("rlimit", "-"), seconds(z3),
            cpsat.get("sites", "-"), cpsat.get("status", "-"), cpsat.get("dtime", "-"), seconds(cpsat),
            enum.get("sites", "-"), enum.get("nm", "-"), enum.get("orders", "-"), seconds(enum))


def suite_row(name, z3, cpsat):
    z3, cpsat = z3 or {}, cpsat or {}
    return (name, z3.get("sites", "-"), z3.get("rlimit", "-"), seconds(z3),
            cpsat.get("sites", "-"), cpsat.get("status", "-"), cpsat.get("dtime", "-"))


def print_table(rows, header=HEADER):
    widths = [max(len(str(line[k])) for line in [header, *rows]) for k in range(len(header))]
    for line in [header, *rows]:
        print("  ".join(str(value).rjust(width) if k else str(value).ljust(width)
                        for k, (value, width) in enumerate(zip(line, widths))).rstrip())


# CELLS
def solve_cell(solvers, build, template, cell, scratch):
    """What each solver found, what it still told when it failed, and its error."""
    found, shown, errors = {}, {}, {}
    for solver, run in solvers.items():
        try:
            found[solver] = shown[solver] = run(build, template, cell, scratch)
        except AgreementError as error:
            errors[solver] = str(error)
            shown[solver] = error.found
    return found, shown, errors


def least_sites(found, solvers):
    if any(solver not in found for solver in solvers):
        return None
    return {solver: int(found[solver]["sites"]) for solver in solvers}


def netlist_body(path):
    """A CDL file without its title line where pixgen reads that line as a comment, as it does every line
    that starts with * other than *.PININFO."""
    text = path.read_bytes()
    title, _, body = text.partition(b"\n")
    title = title.lstrip(b" \t").lower()
    return body if title.startswith(b"*") and not title.startswith(b"*.pininfo") else text


# A suite cell is solved again unless a named cell of the same name has the same cell source and the same
# netlist below the title line, which is all that pixgen reads of the folder.
def same_cell(named, cell):
    if named.name != cell.name:
        return False
    toml = f"{cell.name}.cell.toml"
    cdl = cell / f"{cell.name}.cdl"
    try:
        return ((named / toml).read_bytes() == (cell / toml).read_bytes()
                and netlist_body(named / cdl.name) == netlist_body(cdl))
    except OSError:
        return False


# Every folder in the suite is a cell and must hold NAME.cdl and NAME.cell.toml.
def suite_cells(folder):
    if not folder.is_dir():
        raise AgreementError(f"suite folder {folder} is missing")
    cells = sorted(entry for entry in folder.iterdir() if entry.is_dir() and not entry.name.startswith("."))
    if not cells:
        raise AgreementError(f"suite folder {folder} holds no cell folders")
    for cell in cells:
        for part in (f"{cell.name}.cdl", f"{cell.name}.cell.toml"):
            if not (cell / part).is_file():
                raise AgreementError(f"suite cell {cell.name} has no {part}")
    return cells


# A suite cell that fails or disagrees is printed as a listed miss and leaves the exit status alone. The
# figures of a named cell that is the same cell are used again rather than solved twice.
def run_suite(cells, solvers, arguments, scratch, solved):
    rows, verdicts, misses, shared = [], [], [], []
    for cell in cells:
        named = next((path for path in solved if same_cell(path, cell)), None)
        if named:
            found, shown, errors = solved[named]
            shared.append(f"{cell.name}: figures of {named} above, the same cell source and netlist")
        else:
            found, shown, errors = solve_cell(solvers, arguments.build, arguments.template, cell, scratch)
        rows.append(suite_row(cell.name, shown.get("z3"), shown.get("CP-SAT")))
        misses += [errors[solver] for solver in solvers if solver in errors]
        sites = least_sites(found, solvers)
        if sites and len(set(sites.values())) > 1:
            misses.append(verdict(cell.name, sites))
        elif sites:
            verdicts.append(verdict(cell.name, sites))

    print()
    print(f"suite {arguments.suite}: {len(cells)} cells, z3 and CP-SAT")
    print_table(rows, SUITE_HEADER)
    print()
    for line in shared + verdicts:
        print(line)
    for line in misses:
        print(f"miss: {line}")


def main():
    parser = argparse.ArgumentParser(description="Compare the least cell width of z3 (pixgen), CP-SAT and pixenum.")
    parser.add_argument("--build", type=Path, required=True, help="folder holding pixgen and pixenum")
    parser.add_argument("--template", type=Path, default=TEMPLATE)
    parser.add_argument("--cpsat", type=Path, default=CPSAT, help="CP-SAT solver script")
    parser.add_argument("--suite", type=Path, metavar="DIR",
                        help="folder of cell folders for z3 and CP-SAT alone, where a disagreement is a listed miss")
    parser.add_argument("cells", nargs="*", type=Path, metavar="CELLDIR")
    arguments = parser.parse_args()
    cells = arguments.cells or CELLS
    suite = []
    if arguments.suite is not None:
        try:
            suite = suite_cells(arguments.suite.resolve())
        except AgreementError as error:
            print(f"agreement: {error}", file=sys.stderr)
            return 1
    cpsat = functools.partial(run_cpsat, solver=arguments.cpsat.resolve())
    solvers = {"z3": run_z3, "CP-SAT": cpsat, "pixenum": run_pixenum}

    rows, verdicts, errors, solved = [], [], [], {}
    disagree = False
    with tempfile.TemporaryDirectory(prefix="agreement-") as scratch:
        for cell in cells:
            cell = cell.resolve()
            found, shown, failed = solve_cell(solvers, arguments.build, arguments.template, cell, Path(scratch))
            solved[cell] = found, shown, failed
            errors += failed.values()
            rows.append(row(cell.name, shown.get("z3"), shown.get("CP-SAT"), shown.get("pixenum")))
            sites = least_sites(found, solvers)
            if sites:
                verdicts.append(verdict(cell.name, sites))
                disagree |= len(set(sites.values())) > 1

        print_table(rows)
        print()
        for line in verdicts:
            print(line)

        if suite:
            run_suite(suite, {"z3": run_z3, "CP-SAT": cpsat}, arguments, Path(scratch), solved)

    for error in errors:
        print(f"agreement: {error}", file=sys.stderr)
    return 1 if disagree or errors else 0


if __name__ == "__main__":
    sys.exit(main())
