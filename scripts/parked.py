#!/usr/bin/env python3
"""Benches that park VIN near each calibrated threshold: trigger (loop stability) and ripple (supply ripple).

Each runs the whole chain at least twice under signoff's header and netlist. The first run calibrates
with the co-simulated logic and ramps VIN up and down, which gives every threshold and the final trim
codes. The later runs apply those codes as constant levels and park VIN around each threshold. The
trigger bench's parked run then crawls VIN slowly across each threshold and back, which bounds each
slice's static hysteresis at VIN from above.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import measure

ROOT = Path(__file__).resolve().parent.parent
RAMP_UP, RAMP_DOWN, RAMP_END = 11.5e-6, 15.0e-6, 18.5e-6  # 0.36 to 0.78 V and back, 0.12 mV/ns
SETTLE = 30e-9  # the move onto a parking level takes 20 ns
PARK_START = 0.7e-6
SUPPLY = "vsupply {node} 0 pwl(0 0 0.5u {{vdd}})"


class BenchError(Exception):
    pass


# DECKS

def header_lines():
    try:
        return [f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: run this through signoff") from None


def calibration_deck(vdd):
    harness = (ROOT / "benches" / "harness.spice").read_text().replace("$ROOT", str(ROOT))
    measures = "\n".join(f".meas tran code_{i}_{b} find v(trim_{i}_{b}) at={RAMP_END - 10e-9:.6g}"
                         for i in range(7) for b in range(7))
    return "\n".join([
        "* calibration and ramps", *header_lines(), ".param t_reset=0.7u",
        f'.include "{ROOT}/spice/plexflash.spice"', harness,
        SUPPLY.format(node="vdd"),
        f"vsignal vin_source 0 pwl(0 0.33 {RAMP_UP - 100e-9:.6g} 0.33 {RAMP_UP:.6g} 0.36 {RAMP_DOWN:.6g} 0.78 {RAMP_END:.6g} 0.36)",
        "rsignal vin_source vin 100", "cvin vin 0 0.5p", measures,
        ".control", "save vin t0 t1 t2 t3 t4 t5 t6 cal_done " + " ".join(f"trim_{i}_{b}" for i in range(7) for b in range(7)),
        f"tran 1n {RAMP_END:.6g} 0 1n", "set wr_singlescale", "set wr_vecnames",
        "wrdata ramps.txt vin t0 t1 t2 t3 t4 t5 t6 cal_done", "rusage time tranpoints traniter", ".endc", ".end", ""])


def parked_deck(codes, schedule, end, supply, data="parked.txt"):
    """A run with the trim codes held constant and VIN following schedule, a list of (time, volts)."""
    trims = []
    for i, code in enumerate(codes):
        for b in range(7):
            trims.append(f"vtrim_{i}_{b} trim_{i}_{b} 0 {{vdd*{(code >> b) & 1}}}")
    ports = ["vin", "vrefl", "vrefh", *(f"t{i}" for i in range(7)), "0", *(["0"] * 7),
             *(f"trim_{i}_{b}" for i in range(7) for b in range(7)), "vdd", "0", "plexflash"]
    points = " ".join(f"{moment:.9g} {volts:.6f}" for moment, volts in schedule)
    return "\n".join([
        "* parked input", *header_lines(), f'.include "{ROOT}/spice/plexflash.spice"',
        supply, "vrefl_source vrefl 0 0.33", "vrefh_source vrefh 0 0.81", *trims,
        f"vsignal vin_source 0 pwl({points})", "rsignal vin_source vin 100", "cvin vin 0 0.5p",
        "xdut " + " ".join(ports[:14]), *wrap(ports[14:]),
        "vload vdd_load 0 {vdd}", *(f"xload{i} t{i}_b t{i} vdd_load 0 sg13g2_inv_1" for i in range(7)),
        ".control", "save vin t0 t1 t2 t3 t4 t5 t6", f"tran 1n {end:.9g} 0 1n", "set wr_singlescale", "set wr_vecnames",
        f"wrdata {data} vin t0 t1 t2 t3 t4 t5 t6", "rusage time tranpoints traniter", ".endc", ".end", ""])


def wrap(words, width=90):
    lines, line = [], "+"
    for word in words:
        if len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line += " " + word
    return lines + [line]


def simulate(deck, folder, name):
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    bad = [line for line in (done.stdout + done.stderr).splitlines()
           if re.search(r"(?i)^\s*error|timestep too small|simulation\(s\) aborted|failed", line)]
    if done.returncode or bad:
        raise BenchError(f"ngspice failed on {name}.sp: {bad[0] if bad else done.returncode}")
    return done.stdout


# FIRST RUN

def calibrated(folder, vdd):
    """Thresholds (rising, falling) per slice and the trim codes after calibration."""
    text = simulate(calibration_deck(vdd), folder, "calibration")
    codes = []
    for i in range(7):
        code = 0
        for b in range(7):
            match = re.search(rf"(?m)^code_{i}_{b}\s*=\s*(\S+)", text)
            if not match:
                raise BenchError(f"no measure code_{i}_{b} in the calibration run")
            code |= (float(match[1]) > vdd / 2) << b
        codes.append(code)
    table = measure.read_table(folder / "ramps.txt", ["vin", "cal_done", *measure.BITS])
    if measure.value_at(table["time"], table["cal_done"], RAMP_UP) < vdd / 2:
        raise BenchError("calibration did not finish")
    rising, _ = measure.ramp_thresholds(table, vdd / 2, RAMP_UP, RAMP_DOWN, 1)
    falling, _ = measure.ramp_thresholds(table, vdd / 2, RAMP_DOWN, RAMP_END, -1)
    if len(rising) != 7 or len(falling) != 7:
        raise BenchError("a comparator did not switch on the calibrated ramps")
    return [(rising[i], falling[i]) for i in range(7)], codes


# SECOND RUN

def park_schedule(levels, start, dwell, reset=None):
    """VIN moves to each (slice, volts) level in 20 ns and stays dwell; with reset, it first visits that level."""
    schedule, moment, windows = [(0.0, levels[0][1]), (start, levels[0][1])], start, []
    for index, volts, *rest in levels:
        if reset is not None:
            away = rest[0]
            schedule += [(moment + 20e-9, away), (moment + reset, away)]
            moment += reset
        schedule += [(moment + 20e-9, volts), (moment + dwell, volts)]
        windows.append((index, moment + SETTLE, moment + dwell))
        moment += dwell
    return schedule, windows, moment


def trigger(folder, vdd, thresholds, codes):
    """Switchings with VIN parked on each threshold and 0.03 LSB either side, 0.5 us each, and the hysteresis bounds."""
    offset, dwell = 0.03 * measure.LSB, 0.5e-6
    middles = [(up + down) / 2 for up, down in thresholds]
    levels = []
    for i, middle in enumerate(middles):
        levels += [(i, middle - offset), (i, middle), (i, middle + offset)]
    schedule, _, park_end = park_schedule(levels, PARK_START, dwell)

    # A slice may keep its output until VIN leaves its levels, by up to half the hysteresis that the
    # hysteresis row allows (0.05 LSB), so the parked run ends with VIN past the top threshold by more.
    schedule += [(park_end + 20e-9, middles[-1] + RELEASE_OFFSET), (park_end + RELEASE_DWELL, middles[-1] + RELEASE_OFFSET)]
    park_end += RELEASE_DWELL
    crawls, windows, end = triangle_schedule(middles, park_end)
    supply = SUPPLY.format(node="vdd")
    simulate(parked_deck(codes, schedule + crawls, end, supply), folder, "parked")
    table = measure.read_table(folder / "parked.txt", ["vin", *measure.BITS])
    figures = trigger_figure(table, vdd, PARK_START, park_end)
    bounds = hysteresis_bounds(table, vdd, windows)
    figures["hysteresis_lsb"] = max(bounds.values())
    values = " ".join(f"{bounds[i]:.4f}" for i in range(len(bounds)))
    note = (f"# hysteresis_lsb by slice 0 to {len(bounds) - 1}: {values} (upper bounds: rising minus falling VIN "
            f"on a {CRAWL_SLOPE * 1e-6:.4g} mV/ns crawl, which adds twice the output's lag)")
    return figures, [note]


def trigger_figure(table, vdd, start, stop):
    """VIN rises through every threshold while parked, so each output may switch up once and no more."""
    measure.require_window(table, start, stop)
    extra = silent = 0
    for name in measure.BITS:
        found = measure.crossings(table["time"], table[name], vdd / 2, start, stop)
        extra += max(0, len(found) - 1)
        silent += not any(edge > 0 for _, edge in found)
    return {"extra_transitions": extra, "silent_outputs": silent}


RELEASE_OFFSET = 0.2 * measure.LSB
RELEASE_DWELL = 100e-9


# HYSTERESIS CRAWLS

# A slice whose hysteresis exceeds twice the band never switches on its crawls and has no bound, so
# the band is half the hysteresis row's limit.
CRAWL_BAND = 0.05 * measure.LSB
CRAWL_SLOPE = 0.015e6  # V/s
CRAWL_HOLD = 30e-9


def triangle_schedule(middles, start):
    """VIN moves in 20 ns to the top of each slice's band, crawls down across it and back up, slice 6 first.

    Returns the (time, volts) points, one (slice, fall, turn, stop) window per slice and the end.
    """
    crawl = 2 * CRAWL_BAND / CRAWL_SLOPE
    schedule, windows, moment = [], [], start
    for index in reversed(range(len(middles))):
        low, high = middles[index] - CRAWL_BAND, middles[index] + CRAWL_BAND
        fall = moment + 20e-9
        turn = fall + crawl + CRAWL_HOLD
        stop = turn + crawl + CRAWL_HOLD
        schedule += [(fall, high), (fall + crawl, low), (turn, low), (turn + crawl, high), (stop, high)]
        windows.append((index, fall, turn, stop))
        moment = stop
    return schedule, windows, moment


def hysteresis_bounds(table, vdd, windows):
    """Upper bounds on each slice's static hysteresis at VIN, in LSB, from its crawls down and back up.

    A bound is the highest VIN on the way up before the output rose minus the lowest VIN before it fell.
    The output lags a moving VIN, so the bound exceeds the static hysteresis by about twice the crawl
    slope times the output's delay. A slice that did not fall and then rise exactly once, the rise on
    the way up, has no bound (infinite).
    """
    bounds = {}
    for index, fall, turn, stop in windows:
        measure.require_window(table, fall, stop)
        found = measure.crossings(table["time"], table[measure.BITS[index]], vdd / 2, fall, stop)
        # An output left low by the parked run rises on the move to the band's top.
        while found and found[0][1] > 0:
            found.pop(0)
        if len(found) != 2 or found[1][0] < turn:
            bounds[index] = math.inf
            continue
        lowest = extreme(table, fall, found[0][0], min)
        highest = extreme(table, turn, found[1][0], max)
        bounds[index] = (highest - lowest) / measure.LSB
    return bounds


def extreme(table, start, stop, pick):
    time, vin = table["time"], table["vin"]
    inside = [volts for moment, volts in zip(time, vin) if start < moment < stop]
    return pick([measure.value_at(time, vin, start), measure.value_at(time, vin, stop), *inside])


RIPPLE_OFFSETS_LSB = (0.3, 0.35, 0.4)
RIPPLE_STAGES = (RIPPLE_OFFSETS_LSB[:1], RIPPLE_OFFSETS_LSB[1:])


def ripple(folder, vdd, thresholds, codes):
    """Largest offset from a threshold at which a 20 mV, 10 MHz ripple on VDD still moves the output.

    Below a threshold VIN sits under the rising one by each offset, above it over the falling one, for two
    ripple periods, after a visit 1 LSB further out that sets the output's state. The figure is the next
    offset tried past the largest one that moved the output, so it bounds the shift from above. The
    offsets past the nearest one run in a second parked run, only if the nearest one moved an output:
    the further VIN sits from a threshold, the less the ripple can move it.
    """
    worst = RIPPLE_OFFSETS_LSB[0]
    for stage, stage_offsets in enumerate(RIPPLE_STAGES):
        levels = []
        for i, (up, down) in enumerate(thresholds):
            for lsb in stage_offsets:
                levels.append((i, up - lsb * measure.LSB, up - 1.0 * measure.LSB))
                levels.append((i, down + lsb * measure.LSB, down + 1.0 * measure.LSB))
        schedule, windows, end = park_schedule(levels, PARK_START, 200e-9, reset=100e-9)
        supply = SUPPLY.format(node="vdd_ramp") + "\nvripple vdd vdd_ramp sin(0 0.02 10meg 0.6u)"
        data = f"parked_{stage}.txt"
        simulate(parked_deck(codes, schedule, end, supply, data), folder, f"parked_{stage}")
        offsets = [lsb for _ in range(7) for lsb in stage_offsets for _side in (0, 1)]
        table = measure.read_table(folder / data, ["vin", *measure.BITS])
        worst = max(worst, ripple_figure(table, vdd, windows, offsets)["shift_lsb"])
        if worst == RIPPLE_OFFSETS_LSB[0]:
            break
    return {"shift_lsb": worst}


def ripple_figure(table, vdd, windows, offsets):
    """The next offset tried past the largest one at which the parked slice's output moved."""
    worst = RIPPLE_OFFSETS_LSB[0]
    for (index, start, stop), lsb in zip(windows, offsets, strict=True):
        if measure.crossings(table["time"], table[measure.BITS[index]], vdd / 2, start, stop):
            larger = [value for value in RIPPLE_OFFSETS_LSB if value > lsb]
            worst = max(worst, larger[0] if larger else float("inf"))
    return {"shift_lsb": worst}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["trigger", "ripple"])
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        vdd = float(os.environ["SIGNOFF_VDD"])
        thresholds, codes = calibrated(folder, vdd)
        if args.bench == "trigger":
            figures, notes = trigger(folder, vdd, thresholds, codes)
        else:
            figures, notes = ripple(folder, vdd, thresholds, codes), []
    except (BenchError, measure.MeasureError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("# trim codes " + " ".join(map(str, codes)))
    for note in notes:
        print(note)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
