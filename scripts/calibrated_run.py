#!/usr/bin/env python3
"""Benches that need a calibrated quantizer, on one run per corner: spike, sine, latency and power.

Calibration by the co-simulated logic takes 10.6 us of every whole-chain run, so the benches that
need a calibrated quantizer share one run at each corner. It starts from the VDD ramp, calibrates,
and then plays each bench's stimulus in turn, every part starting 200 ns or more after VIN last
moved, when every trigger has settled:

    0 to 0.5 us      VDD ramps up; rst_n rises at 0.7 us; cal_done rises about 10.6 us later
    11.5 to 18.5 us  spike: VIN ramps from 0.36 to 0.78 V and back at 0.12 mV/ns, with a 30 mV,
                     2 ns spike against every output edge 1 ns after it. The ramps also give the
                     calibrated thresholds, and the trim codes are read at 18.49 us (the trigger
                     and ripple benches of scripts/parked.py start from both)
    18.8 to 19.8 us  sine: two periods of a full-scale 2 MHz sine about 0.57 V
    20.2 to 23.0 us  latency: a 2-LSB step centred on each threshold, up for 200 ns and down, 400 ns
                     apart
    23.2 to 25.2 us  power: VIN at midscale (0.57 V, threshold 3), average supply current; the run
                     ends 50 ns later

Whichever bench comes first runs it in a folder of its own under build/, keyed by everything that
the simulation reads; the others wait for it and take its deck, log and record. A run that fails
is not kept, so each bench that needs it runs it again and fails in the same way.
"""

import argparse
import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import measure

ROOT = Path(__file__).resolve().parent.parent
SHARED = ROOT / "build" / "shared_calibration"
NAME = "calibrated"
RECORD = f"{NAME}.txt"
SHARED_FILES = (f"{NAME}.sp", f"{NAME}.log", RECORD, "stdout.txt")

T_RESET = 0.7e-6
RAMP_UP, RAMP_DOWN, RAMP_END = 11.5e-6, 15.0e-6, 18.5e-6  # 0.36 to 0.78 V and back, 0.12 mV/ns
SPIKE_GATE = (11.45e-6, 18.55e-6)
SINE_START, SINE_END = 18.8e-6, 19.8e-6                   # two periods at 2 MHz
STEPS_START, STEP_PERIOD = 20.2e-6, 400e-9
POWER_START, POWER_END = 23.2e-6, 25.2e-6
END = POWER_END + 50e-9  # a measure that ends on the last time point may find no point there
CODE_TIME = RAMP_END - 10e-9


class BenchError(Exception):
    pass


# DECK

def vin_points():
    """(time, volts) of VIN's base: the ramps, the levels around the sine, the steps and midscale."""
    points = [(0.0, 0.33), (11.4e-6, 0.33), (RAMP_UP, 0.36), (RAMP_DOWN, 0.78), (RAMP_END, 0.36),
              (RAMP_END + 100e-9, 0.57), (SINE_END, 0.57), (SINE_END + 50e-9, 0.33)]
    # Step i runs from 0.06 V under threshold i to 0.06 V over it in 0.2 ns, holds 200 ns, returns,
    # and the base moves on to the next threshold 250 to 300 ns after the step.
    for i, threshold in enumerate(measure.THRESHOLDS):
        start, low, high = STEPS_START + i * STEP_PERIOD, threshold - 0.06, threshold + 0.06
        points += [(start, low), (start + 0.2e-9, high), (start + 200e-9, high), (start + 200.2e-9, low),
                   (start + 250e-9, low)]
        points.append((start + 300e-9, low + 0.06 if i < 6 else 0.57))
    points.append((END, 0.57))
    return points


def latency_steps():
    """(slice, edge, start, stop) windows of the latency part, as measure.latency takes them."""
    steps = []
    for i in range(7):
        start = STEPS_START + i * STEP_PERIOD
        steps += [(i, 1, start - 10e-9, start + 190e-9), (i, -1, start + 190e-9, start + 240e-9)]
    return steps


def header_lines():
    try:
        return [f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: run this through signoff") from None


def deck():
    harness = (ROOT / "benches" / "harness.spice").read_text().replace("$ROOT", str(ROOT))
    shaper = (ROOT / "benches" / "spike_shaper.spice").read_text()
    trims = [f"trim_{i}_{b}" for i in range(7) for b in range(7)]
    points = " ".join(f"{moment:.10g} {volts:.4f}" for moment, volts in vin_points())
    sine = (f"0.24*sin({2 * 3.141592653589793 * 2e6:.10g}*(time-{SINE_START:g}))"
            f"*u(time-{SINE_START:g})*u({SINE_END:g}-time)")
    spike = f"0.03*(v(spike_down)-v(spike_up))*u(time-{SPIKE_GATE[0]:g})*u({SPIKE_GATE[1]:g}-time)"
    return "\n".join([
        "* calibrated run: start-up, calibration, then spike, sine, latency and power (scripts/calibrated_run.py)",
        *header_lines(), f".param t_reset={T_RESET:g}",
        f'.include "{ROOT}/spice/plexflash.spice"', harness, shaper,
        "vsupply vdd 0 pwl(0 0 0.5u {vdd})",
        f"vbase vin_base 0 pwl({points})",
        f"bsignal vin_source vin_base v = {sine} + {spike}",
        "rsignal vin_source vin 100", "cvin vin 0 0.5p",
        f".meas tran done_level find v(cal_done) at={RAMP_UP - 50e-9:.6g}",
        *(f".meas tran code_{name[5:]} find v({name}) at={CODE_TIME:.6g}" for name in trims),
        f".meas tran supply_current avg i(vsupply) from={POWER_START:.6g} to={POWER_END:.6g}",
        ".control", "save vin t0 t1 t2 t3 t4 t5 t6 cal_done vsupply#branch " + " ".join(trims),
        f"tran 0.5n {END:.6g} 0 1n", "set wr_singlescale", "set wr_vecnames",
        f"wrdata {RECORD} vin t0 t1 t2 t3 t4 t5 t6 cal_done", "rusage time tranpoints traniter", ".endc", ".end", ""])


# SHARED RUN

def simulate(text, folder, name):
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    bad = [line for line in (done.stdout + done.stderr).splitlines()
           if re.search(r"(?i)^\s*error|timestep too small|simulation\(s\) aborted|failed", line)]
    if done.returncode or bad:
        raise BenchError(f"ngspice failed on {name}.sp: {bad[0] if bad else done.returncode}")
    return done.stdout


def run_key(text):
    """A digest of the deck and of every file that it reads, without comment lines (the netlist's
    title names the bench) and without the include lines' paths, which name the bench's folder."""
    digest = hashlib.sha256()
    for line in text.splitlines():
        if not line.startswith(".include"):
            digest.update(line.encode() + b"\n")
    for path in (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], ROOT / "spice" / "plexflash.spice"):
        lines = Path(path).read_text().splitlines()
        digest.update(b"".join(line.encode() + b"\n" for line in lines if not line.startswith("*")))
    digest.update((ROOT / "build" / "cosim" / "cal_fsm_cosim.so").read_bytes())
    return digest.hexdigest()[:16]


def shared_simulation(text, folder):
    """The run's standard output and a note of where it ran. Its files land in folder."""
    try:
        key = run_key(text)
    except (KeyError, OSError) as error:
        raise BenchError(f"cannot key the calibrated run: {error}") from None
    SHARED.mkdir(parents=True, exist_ok=True)
    with open(SHARED / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        place = SHARED / key
        if (place / "stdout.txt").exists():
            origin = "read from the run of another bench"
        else:
            work = SHARED / f"{key}.partial"
            shutil.rmtree(work, ignore_errors=True)
            work.mkdir()
            try:
                stdout = simulate(text, work, NAME)
            except BenchError:
                for name in SHARED_FILES[:2]:  # the deck and the log, for the bench's own folder
                    if (work / name).exists():
                        shutil.copyfile(work / name, folder / name)
                raise
            (work / "stdout.txt").write_text(stdout)
            shutil.rmtree(place, ignore_errors=True)
            work.rename(place)
            origin = "run here"
        for name in SHARED_FILES:
            (folder / name).unlink(missing_ok=True)
            try:
                os.link(place / name, folder / name)
            except OSError:
                shutil.copyfile(place / name, folder / name)
    return (folder / "stdout.txt").read_text(), f"# calibrated run {key}: {origin}"


def measured(stdout, name):
    match = re.search(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", stdout)
    if not match:
        raise BenchError(f"no measure {name} in the calibrated run")
    try:
        return float(match[1])
    except ValueError:
        raise BenchError(f"measure {name} reads {match[1]!r}, not a number") from None


def calibrated_run(folder, vdd):
    """The run's standard output, its record and a note, once calibration is seen to have finished."""
    stdout, origin = shared_simulation(deck(), folder)
    if measured(stdout, "done_level") < vdd / 2:
        raise BenchError("calibration did not finish before the first part")
    table = measure.read_table(folder / RECORD, ["vin", "cal_done", *measure.BITS])
    return stdout, table, origin


def trim_codes(stdout, vdd):
    """Each slice's trim code at the end of the ramps."""
    return [sum((measured(stdout, f"code_{i}_{b}") > vdd / 2) << b for b in range(7)) for i in range(7)]


# BENCHES

def figures(bench, stdout, table, vdd):
    if bench == "spike":
        return measure.transitions(table, vdd, [(RAMP_UP, RAMP_DOWN), (RAMP_DOWN, RAMP_END)])
    if bench == "sine":
        return measure.sine(table, vdd, (SINE_START, SINE_END))
    if bench == "latency":
        return measure.latency(table, vdd, latency_steps())
    # the supply current flows out of vsupply's positive node, so it reads negative
    return {"power_mw": -measured(stdout, "supply_current") * vdd * 1e3}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["spike", "sine", "latency", "power"])
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        vdd = float(os.environ["SIGNOFF_VDD"])
        stdout, table, origin = calibrated_run(folder, vdd)
        values = figures(args.bench, stdout, table, vdd)
    except (BenchError, measure.MeasureError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(origin)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
