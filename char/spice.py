import os
import re
import subprocess
import time
from pathlib import Path


class SpiceError(Exception):
    pass


OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# Tighter than ngspice's defaults, because the tables must agree with a fresh simulation within 2 ps
OPTIONS = ".option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17 trtol=1"


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (folder / "models" / "cornerMOSlv.lib").is_file():
        raise SpiceError(f"no ngspice models of ihp-sg13g2 under {folder}")
    return folder


def spiceinit():
    folder = kit_folder()
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in OSDI:
        path = folder / "osdi" / name
        if not path.is_file():
            raise SpiceError(f"no OSDI model {path}")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


def header(corner):
    models = kit_folder() / "models"
    process = corner["process"]
    lines = [
        f".lib {models / 'cornerMOSlv.lib'} mos_{process}",
        f".lib {models / 'cornerRES.lib'} res_{corner.get('res', 'typ')}",
        f".lib {models / 'cornerCAP.lib'} cap_{corner.get('cap', 'typ')}",
        f".temp {corner['temp']}",
        ".option seed=1",
        OPTIONS,
    ]
    return "\n".join(lines) + "\n"


def subckt_ports(netlist, cell):
    """Port order of the cell's .subckt line in an extracted netlist."""
    try:
        text = Path(netlist).read_text()
    except OSError:
        raise SpiceError(f"{cell}: no extracted netlist {netlist} (run signoff extract)") from None
    # Join continuation lines first, because long port lists are folded
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise SpiceError(f"{cell}: {netlist} holds no .subckt {cell}")
    return match.group(1).split()


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|could not find|unknown (sub)?circuit|singular matrix|"
                        r"timestep too small|too many iterations", re.IGNORECASE)


class Worker:
    """One run folder, reused by one worker for its runs in turn."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(spiceinit())
        self.runs = 0
        self.seconds = 0.0

    def run(self, deck, outputs):
        """Run one deck in batch mode; every output file must be written afresh, and the log must hold no error."""
        for name in outputs:
            (self.folder / name).unlink(missing_ok=True)
        (self.folder / "run.sp").write_text(deck)
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        start = time.monotonic()
        try:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=self.folder, capture_output=True,
                                    text=True, errors="replace", env=environment)
        except OSError as error:
            raise SpiceError(f"ngspice could not be started ({error.strerror})") from None
        self.seconds += time.monotonic() - start
        self.runs += 1
        log = result.stdout + result.stderr
        (self.folder / "run.log").write_text(log)
        bad = [line.strip() for line in log.splitlines() if ERROR_LINE.search(line)]
        if result.returncode != 0 or bad:
            reason = bad[0] if bad else f"exit code {result.returncode}"
            raise SpiceError(f"ngspice failed ({reason}); see {self.folder / 'run.log'}")
        for name in outputs:
            if not (self.folder / name).is_file():
                raise SpiceError(f"ngspice wrote no {name}; see {self.folder / 'run.log'}")
        return log


PRINTED = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


def printed_values(log, names):
    """Values that the deck printed as 'name = number'; each name exactly once."""
    found = {}
    for line in log.splitlines():
        match = PRINTED.match(line)
        if match and match.group(1).lower() in names:
            key = match.group(1).lower()
            if key in found:
                raise SpiceError(f"{key} printed twice")
            try:
                found[key] = float(match.group(2))
            except ValueError:
                raise SpiceError(f"{key} is not a number ('{match.group(2)}')") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"ngspice printed no {', '.join(missing)}")
    return found
