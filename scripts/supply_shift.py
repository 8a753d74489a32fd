#!/usr/bin/env python3
"""Calibrated thresholds at other supplies, with the trim codes of a calibration at the corner's own.

Reads a run folder of the ripple or trigger bench (signoff's header and netlist, and the trim codes
that its calibration run chose), holds those codes, and ramps VIN up and down at each supply given.
A supply that changes slowly after calibration leaves the codes where they are, so each run starts
at its own supply.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import measure
import parked

# 0.12 mV/ns; slice 6 lies above 0.78 V at 1.24 V, so the ramps reach 0.84 V
RAMP = [(0.0, 0.33), (1.0e-6, 0.33), (5.25e-6, 0.84), (9.5e-6, 0.33)]
RISE, FALL = (1.0e-6, 5.25e-6), (5.25e-6, 9.5e-6)


class ShiftError(Exception):
    pass


def trim_codes(folder):
    try:
        text = (folder / "command.log").read_text()
    except OSError as error:
        raise ShiftError(f"cannot read the bench's log: {error}") from None
    match = re.search(r"(?m)^# trim codes((?: \d+){7})\s*$", text)
    if not match:
        raise ShiftError(f"no line '# trim codes' with seven codes in {folder / 'command.log'}")
    codes = [int(word) for word in match[1].split()]
    if any(code > 127 for code in codes):
        raise ShiftError(f"a trim code is out of range: {codes}")
    return codes


def centres(table, vdd):
    """Middle of the rising and falling threshold of each slice, in V at VIN."""
    rising, _ = measure.ramp_thresholds(table, vdd / 2, *RISE, 1)
    falling, _ = measure.ramp_thresholds(table, vdd / 2, *FALL, -1)
    missing = [i for i in range(7) if i not in rising or i not in falling]
    if missing:
        raise ShiftError(f"slices {missing} did not cross on both ramps at {vdd} V")
    return [(rising[i] + falling[i]) / 2 for i in range(7)]


def shift_per_40mv(low, high, low_vdd, high_vdd):
    """Threshold shift of each slice for a 40 mV rise of VDD, in LSB."""
    return [(up - down) / (high_vdd - low_vdd) * 0.04 / measure.LSB for down, up in zip(low, high)]


def run(folder, out, vdd, codes):
    os.environ["SIGNOFF_HEADER"] = str(folder / "header.spice")
    os.environ["SIGNOFF_NETLIST"] = str(folder / "cells.spice")
    data = f"ramps_{vdd:.3f}.txt"
    lines = parked.parked_deck(codes, RAMP, RAMP[-1][0], parked.SUPPLY.format(node="vdd"), data).splitlines()
    lines.insert(3, f".param vdd={vdd}")  # after the header, whose own vdd it overrides
    name = f"supply_{vdd:.3f}"
    (out / f"{name}.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=out, capture_output=True, text=True)
    (out / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?im)^\s*error|timestep too small|aborted", done.stdout + done.stderr):
        raise ShiftError(f"ngspice failed on {name}.sp, see {out / (name + '.log')}")
    return centres(measure.read_table(out / data, ["vin", *measure.BITS]), vdd)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="a ripple or trigger bench run folder")
    parser.add_argument("--spiceinit", type=Path, required=True, help="folder of signoff's .spiceinit")
    parser.add_argument("--vdd", type=float, nargs=3, default=[1.16, 1.20, 1.24])
    args = parser.parse_args(argv)
    try:
        if not (args.spiceinit / ".spiceinit").is_file():
            raise ShiftError(f"no .spiceinit in {args.spiceinit}")
        os.environ["SPICE_USERINIT_DIR"] = str(args.spiceinit.resolve())
        codes = trim_codes(args.folder)
        out = args.folder / "supply_shift"
        out.mkdir(exist_ok=True)
        thresholds = {vdd: run(args.folder.resolve(), out, vdd, codes) for vdd in args.vdd}
    except (ShiftError, parked.BenchError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    low, high = min(args.vdd), max(args.vdd)
    print(f"# trim codes {' '.join(map(str, codes))}")
    for vdd in args.vdd:
        print(f"# thresholds at {vdd} V: " + " ".join(f"{value:.5f}" for value in thresholds[vdd]))
    for i, value in enumerate(shift_per_40mv(thresholds[low], thresholds[high], low, high)):
        print(f"shift_lsb_per_40mv_{i} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
