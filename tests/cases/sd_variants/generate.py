#!/usr/bin/env python3
"""Writes every source/drain orientation of a cell's reference netlist, and the variant whose PMOS source is on the
ground net, for the S/D orientation study."""
import argparse
import json
import sys
from pathlib import Path


class VariantError(Exception):
    pass


# READING
def read_cell(path):
    """Returns (lines, cell name, device indices), where lines are the physical lines and each device index points
    at the first line of a MOS statement."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise VariantError(f"{path}: {error.strerror}") from error
    lines = text.splitlines()
    name = None
    ended = False
    devices = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("+"):
            continue
        keyword = words[0].upper()
        if keyword == ".SUBCKT":
            if name is not None:
                raise VariantError(f"{path}:{number}: a second .SUBCKT, but the study takes one flat cell")
            if len(words) < 2:
                raise VariantError(f"{path}:{number}: .SUBCKT without a name")
            name = words[1]
        elif keyword == ".ENDS":
            if name is None or ended:
                raise VariantError(f"{path}:{number}: .ENDS without .SUBCKT")
            ended = True
        elif keyword == ".END":
            continue
        elif keyword.startswith("M"):
            if name is None or ended:
                raise VariantError(f"{path}:{number}: device {words[0]} outside the .SUBCKT")
            # The four nets and the model must be on the statement's first line, where they are swapped
            if len(words) < 6 or "=" in "".join(words[1:6]):
                raise VariantError(f"{path}:{number}: device {words[0]} needs drain, gate, source, bulk and model")
            devices.append(number - 1)
        else:
            raise VariantError(f"{path}:{number}: {words[0]} is not a MOS device, but the study takes flat MOS cells")
    if name is None:
        raise VariantError(f"{path}: no .SUBCKT")
    if not ended:
        raise VariantError(f"{path}: .SUBCKT {name} has no .ENDS")
    return lines, name, devices


# VARIANTS
def with_nets(line, drain, source):
    words = line.split()
    words[1], words[3] = drain, source
    return " ".join(words)


def flipped(line):
    words = line.split()
    return with_nets(line, words[3], words[1])


def orientation_variants(lines, name, devices):
    """One variant per subset of devices, as (file stem, flipped device names, lines). Bit i of the index flips
    device i in file order, so index 0 is the reference as written."""
    digits = len(str(2 ** len(devices) - 1))
    for index in range(2 ** len(devices)):
        flips = [d for bit, d in enumerate(devices) if index >> bit & 1]
        text = list(lines)
        for d in flips:
            text[d] = flipped(lines[d])
        names = [lines[d].split()[0] for d in flips]
        note = "source and drain swapped on " + ", ".join(names) if names else "the reference as written"
        yield f"{name}_sd{index:0{digits}d}", names, insert_note(text, note)


def pmos_on_ground(lines, name, devices, power, ground, pmos_model):
    """The first PMOS in file order whose source is on the power net, with that source moved to the ground net, or
    None when no PMOS has its source on the power net."""
    for d in devices:
        words = lines[d].split()
        if words[5].lower() == pmos_model.lower() and words[3] == power:
            text = list(lines)
            text[d] = with_nets(lines[d], words[1], ground)
            note = f"{words[0]} source moved from {power} to {ground}, a deliberate mismatch"
            return f"{name}_pmos_source_on_{ground.lower()}", words[0], insert_note(text, note)
    return None


def insert_note(lines, note):
    # After the first line, which a SPICE reader may take as the title
    return lines[:1] + [f"* S/D study variant written by tests/cases/sd_variants/generate.py: {note}"] + lines[1:]


# MAIN
def generate(cdl, out, power="VDD", ground="VSS", pmos_model="sg13_lv_pmos"):
    lines, name, devices = read_cell(cdl)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    manifest = {"cell": name, "reference": str(cdl), "devices": [lines[d].split()[0] for d in devices],
                "variants": []}
    for stem, flips, text in orientation_variants(lines, name, devices):
        (out / f"{stem}.cdl").write_text("\n".join(text) + "\n")
        manifest["variants"].append({"file": f"{stem}.cdl", "flipped": flips, "expect": "match"})
    failing = pmos_on_ground(lines, name, devices, power, ground, pmos_model)
    if failing:
        stem, device, text = failing
        (out / f"{stem}.cdl").write_text("\n".join(text) + "\n")
        manifest["variants"].append({"file": f"{stem}.cdl", "device": device, "expect": "mismatch",
                                     "source_net": power, "moved_to": ground})
    (out / "manifest.json").write_text(json.dumps(manifest, indent=2) + "\n")
    return manifest


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cdl", help="the cell's reference netlist")
    parser.add_argument("--out", required=True, help="folder for the variants and manifest.json")
    parser.add_argument("--power", default="VDD")
    parser.add_argument("--ground", default="VSS")
    parser.add_argument("--pmos-model", default="sg13_lv_pmos")
    args = parser.parse_args(argv)
    try:
        manifest = generate(args.cdl, args.out, args.power, args.ground, args.pmos_model)
    except VariantError as error:
        print(f"generate: {error}", file=sys.stderr)
        return 2
    failing = sum(1 for v in manifest["variants"] if v["expect"] == "mismatch")
    orientations = len(manifest["variants"]) - failing
    print(f"{manifest['cell']}: S/D variants {orientations}, PMOS source on {args.ground} {failing}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
