#!/usr/bin/env python3
"""Figures of the quantizer's transient benches, read from the waveforms that a deck writes with wrdata."""

import argparse
import math
import sys
from pathlib import Path

LSB = 0.06
THRESHOLDS = [0.39 + 0.06 * i for i in range(7)]
BITS = [f"t{i}" for i in range(7)]


class MeasureError(Exception):
    pass


# WAVEFORM FILES

def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, as lists keyed by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    # The first column is the scale: time, or the swept source of a DC run.
    header = ["time"] + [_bare(word) for word in lines[0][1:]]
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    columns = {name: [] for name in header}
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} values for {len(header)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: not a finite number")
        for name, value in zip(header, values):
            columns[name].append(value)
    time = columns["time"]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return columns


def require_window(table, start, stop):
    """Fail unless the record covers start to stop; a run that stopped early must not read as a figure."""
    time = table["time"]
    slack = max(1e-12, 1e-9 * abs(stop))
    if time[-1] < stop - slack:
        raise MeasureError(f"record ends at {time[-1]:g} s, before the window that ends at {stop:g} s")
    if time[0] > start + slack:
        raise MeasureError(f"record starts at {time[0]:g} s, after the window that starts at {start:g} s")


def _bare(word):
    """v(xdut.t0) and t0 both name the column t0."""
    word = word.lower()
    if word.startswith("v(") and word.endswith(")"):
        word = word[2:-1]
    return word.rsplit(".", 1)[-1]


# CROSSINGS AND CODES

def crossings(time, values, level, start=-math.inf, stop=math.inf):
    """(time, +1 rising or -1 falling) of each crossing of level within [start, stop], linearly interpolated."""
    found = []
    for k in range(1, len(time)):
        below, now = values[k - 1] < level, values[k] < level
        if below != now and start <= time[k] and time[k - 1] <= stop:
            share = (level - values[k - 1]) / (values[k] - values[k - 1])
            moment = time[k - 1] + share * (time[k] - time[k - 1])
            if start <= moment <= stop:
                found.append((moment, 1 if below else -1))
    return found


def value_at(time, values, moment):
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"no sample at {moment:g} s")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= moment:
            low = middle
        else:
            high = middle
    if time[high] == time[low]:
        return values[high]
    share = (moment - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def states(table, level, start, stop):
    """The thermometer states held between start and stop, as (time, bits), one entry per change."""
    events = sorted((moment, index, edge) for index, name in enumerate(BITS)
                    for moment, edge in crossings(table["time"], table[name], level, start, stop))
    bits = [int(value_at(table["time"], table[name], start) > level) for name in BITS]
    found = [(start, tuple(bits))]
    for moment, index, edge in events:
        bits[index] = int(edge > 0)
        if moment == found[-1][0]:
            found[-1] = (moment, tuple(bits))
        else:
            found.append((moment, tuple(bits)))
    return found


def is_thermometer(bits):
    return all(bits[k] >= bits[k + 1] for k in range(len(bits) - 1))


def code_faults(sequence, direction):
    """Missing codes, steps that are not one code in the ramp's direction, and bubbles, for one ramp."""
    codes = [sum(bits) for _, bits in sequence if is_thermometer(bits)]
    bubbles = sum(not is_thermometer(bits) for _, bits in sequence)
    missing = 8 - len(set(codes))
    wrong_steps = sum(later - earlier != direction for earlier, later in zip(codes, codes[1:]))
    return missing + wrong_steps + bubbles


def ramp_thresholds(table, level, start, stop, edge):
    """VIN at each comparator's crossings of one direction in a ramp window; extra counts the crossings beyond one."""
    thresholds, extra = {}, 0
    for index, name in enumerate(BITS):
        found = crossings(table["time"], table[name], level, start, stop)
        wanted = [moment for moment, sign in found if sign == edge]
        extra += len(found) - 1 if found else 0
        if wanted:
            thresholds[index] = value_at(table["time"], table["vin"], wanted[0])
    return thresholds, extra


def worst_error_lsb(thresholds):
    return max(abs(volts - THRESHOLDS[index]) / LSB for index, volts in thresholds.items())


# BENCHES

class Figures(dict):
    """Figures by name, with comment lines printed ahead of some of them."""

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.notes = {}


def chain(table, vdd, raw, up, down):
    """Figures of the chain bench. raw, up and down are (start, stop) windows of the three ramps."""
    for window in (raw, up, down):
        require_window(table, *window)
    level = vdd / 2
    faults = 0
    if value_at(table["time"], table["cal_done"], up[0]) < level:
        faults += 1

    errors = []
    for (start, stop), edge in ((up, 1), (down, -1)):
        thresholds, extra = ramp_thresholds(table, level, start, stop, edge)
        faults += extra + 7 - len(thresholds)
        faults += code_faults(states(table, level, start, stop), edge)
        if thresholds:
            errors.append(worst_error_lsb(thresholds))

    raw_errors, uncrossed = untrimmed_errors(table, level, *raw)
    figures = Figures(code_faults=faults, cal_error_lsb=max(errors) if errors else math.inf,
                      raw_error_lsb=max(raw_errors))
    if uncrossed:
        slices = " ".join(map(str, uncrossed))
        figures.notes["raw_error_lsb"] = f"raw_error_lsb is a lower bound: slices {slices} did not cross the untrimmed ramp"
    return figures


def untrimmed_errors(table, level, start, stop):
    """Threshold error of each comparator on the rising untrimmed ramp (LSB), and the comparators that did not cross it.

    A comparator low throughout has its threshold above the ramp's top, one high throughout below
    its bottom, so its error is at least the distance from that end.
    """
    thresholds, _ = ramp_thresholds(table, level, start, stop, 1)
    time = table["time"]
    inside = [volts for moment, volts in zip(time, table["vin"]) if start <= moment <= stop]
    inside += [value_at(time, table["vin"], start), value_at(time, table["vin"], stop)]
    bottom, top = min(inside), max(inside)
    errors, uncrossed = [], []
    for index, name in enumerate(BITS):
        if index in thresholds:
            errors.append(abs(thresholds[index] - THRESHOLDS[index]) / LSB)
            continue
        # With no rising crossing, a comparator high at the top was high throughout.
        if value_at(time, table[name], stop) > level:
            errors.append(max(0.0, THRESHOLDS[index] - bottom) / LSB)
        elif value_at(time, table[name], start) <= level:
            errors.append(max(0.0, top - THRESHOLDS[index]) / LSB)
        else:
            raise MeasureError(f"comparator {index} fell on the rising untrimmed ramp and never rose, "
                               f"so neither end bounds its threshold")
        uncrossed.append(index)
    return errors, uncrossed


def sine(table, vdd, window):
    require_window(table, *window)
    sequence = states(table, vdd / 2, *window)
    codes = {sum(bits) for _, bits in sequence if is_thermometer(bits)}
    return {"codes": len(codes), "bubbles": sum(not is_thermometer(bits) for _, bits in sequence)}


def latency(table, vdd, steps, source="vin", thresholds=THRESHOLDS):
    """steps: (slice, edge, start, stop). The delay runs from the source crossing the slice's threshold to T crossing VDD/2."""
    for _, _, start, stop in steps:
        require_window(table, start, stop)
    worst = 0.0
    for index, edge, start, stop in steps:
        given = [moment for moment, sign in crossings(table["time"], table[source], thresholds[index], start, stop) if sign == edge]
        seen = [moment for moment, sign in crossings(table["time"], table[BITS[index]], vdd / 2, start, stop) if sign == edge]
        if not given:
            raise MeasureError(f"{source} never crossed threshold {index} between {start:g} and {stop:g} s")
        # An output that never followed is at least as late as its window is long.
        delay = seen[0] - given[0] if seen and seen[0] >= given[0] else stop - given[0]
        worst = max(worst, delay)
    return {"latency_ns": worst * 1e9}


def input_resistance(table, start, dwell, count, settle=2e-9):
    """Smallest incremental resistance between adjacent levels of a VIN staircase, and the input
    current on the first and last level. Each level is read settle before it ends."""
    levels = []
    for k in range(count):
        moment = start + (k + 1) * dwell - settle
        require_window(table, moment, moment)
        levels.append((value_at(table["time"], table["vin"], moment), value_at(table["time"], table["iin"], moment)))
    resistances = []
    for (v0, i0), (v1, i1) in zip(levels, levels[1:]):
        if v1 <= v0 or i1 <= i0:
            raise MeasureError(f"VIN or the input current did not rise between {v0:.4f} and {v1:.4f} V")
        resistances.append((v1 - v0) / (i1 - i0))
    return {"rin_kohm": min(resistances) / 1e3, "iin_low_ua": levels[0][1] * 1e6, "iin_high_ua": levels[-1][1] * 1e6}


def transitions(table, vdd, windows):
    """Crossings of VDD/2 beyond one per comparator in each window; a comparator that never switched counts one."""
    for window in windows:
        require_window(table, *window)
    extra = 0
    for start, stop in windows:
        for name in BITS:
            found = len(crossings(table["time"], table[name], vdd / 2, start, stop))
            extra += abs(found - 1)
    return {"extra_transitions": extra}


TRIM_LOW = (63, 60, 64, 59, 62, 56, 61, 55, 32, 48, 31, 47, 0, 127)
TRIM_HIGH = (63, 67, 64, 68, 65, 71, 66, 72, 95, 79, 96, 80, 0, 127)
TRIM_RISING = (1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 1)
CARRIES_LOW = ((62, 63), (61, 62), (59, 60), (55, 56), (47, 48), (31, 32), (63, 64))
CARRIES_HIGH = ((64, 65), (65, 66), (67, 68), (71, 72), (79, 80), (95, 96), (63, 64))


def trim(table, vdd, windows):
    """Range and largest step of the trim, from one VIN ramp a code pair, in the given windows.

    Slices 0 to 3 step through TRIM_LOW and read the carries into each bit just below code 64,
    slices 4 to 6 step through TRIM_HIGH and read those just above. A ramp rises where
    TRIM_RISING is set and falls elsewhere. A threshold at code 0 or 127 that lies beyond its
    rising ramp counts as the ramp's end, so the range is then a lower bound.
    """
    if len(windows) != len(TRIM_LOW):
        raise MeasureError(f"{len(windows)} windows for {len(TRIM_LOW)} code pairs")
    level = vdd / 2
    thresholds, ends = {}, {}
    for window, low, high, rising in zip(windows, TRIM_LOW, TRIM_HIGH, TRIM_RISING):
        require_window(table, *window)
        edge = 1 if rising else -1
        found, _ = ramp_thresholds(table, level, window[0], window[1], edge)
        inside = [volts for moment, volts in zip(table["time"], table["vin"]) if window[0] <= moment <= window[1]]
        ends[low] = (min(inside), max(inside))
        for index in range(7):
            code = low if index < 4 else high
            before = value_at(table["time"], table[BITS[index]], window[0]) > level
            if index in found and before != rising:
                thresholds[index, code] = found[index]
            elif code not in (0, 127):
                raise MeasureError(f"comparator {index} did not switch {'up from low' if rising else 'down from high'} at code {code}")
    ranges, steps = [], []
    for index in range(7):
        middle = thresholds[index, 64]
        up = thresholds.get((index, 0), ends[0][1]) - middle
        down = middle - thresholds.get((index, 127), ends[127][0])
        ranges.append(min(up, down) / LSB)
        for lower, upper in CARRIES_LOW if index < 4 else CARRIES_HIGH:
            steps.append((abs(thresholds[index, lower] - thresholds[index, upper]) / LSB, index, upper))
    largest = max(steps)
    return {"range_lsb": min(ranges), "step_lsb": largest[0], "step_slice": largest[1], "step_code": largest[2]}


# COMMAND LINE

def _window(text):
    try:
        start, stop = (float(part) for part in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not START:STOP in seconds") from None
    if stop <= start:
        raise argparse.ArgumentTypeError(f"{text!r} ends before it starts")
    return start, stop


def _step(text):
    try:
        index, edge, start, stop = text.split(":")
        return int(index), {"up": 1, "down": -1}[edge], float(start), float(stop)
    except (ValueError, KeyError):
        raise argparse.ArgumentTypeError(f"{text!r} is not SLICE:up|down:START:STOP") from None


def _levels(text):
    try:
        start, dwell, count = text.split(":")
        start, dwell, count = float(start), float(dwell), int(count)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not START:DWELL:COUNT") from None
    if dwell <= 0 or count < 2:
        raise argparse.ArgumentTypeError(f"{text!r} needs a positive dwell and two levels or more")
    return start, dwell, count


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["chain", "sine", "latency", "bank_step", "spike", "trim", "zin"])
    parser.add_argument("waves", help="wrdata file")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--raw", type=_window)
    parser.add_argument("--up", type=_window)
    parser.add_argument("--down", type=_window)
    parser.add_argument("--window", type=_window, action="append", default=[])
    parser.add_argument("--step", type=_step, action="append", default=[])
    parser.add_argument("--levels", type=_levels)
    args = parser.parse_args(argv)

    try:
        if args.bench == "chain":
            if not (args.raw and args.up and args.down):
                parser.error("chain needs --raw, --up and --down")
            figures = chain(read_table(args.waves, ["vin", "cal_done", *BITS]), args.vdd, args.raw, args.up, args.down)
        elif args.bench == "trim":
            if len(args.window) != len(TRIM_LOW):
                parser.error(f"trim needs {len(TRIM_LOW)} --window START:STOP, one a code pair in order")
            figures = trim(read_table(args.waves, ["vin", *BITS]), args.vdd, args.window)
        elif args.bench == "sine":
            if len(args.window) != 1:
                parser.error("sine needs one --window")
            figures = sine(read_table(args.waves, BITS), args.vdd, args.window[0])
        elif args.bench == "latency":
            if not args.step:
                parser.error("latency needs --step")
            figures = latency(read_table(args.waves, ["vin", *BITS]), args.vdd, args.step)
        elif args.bench == "zin":
            if not args.levels:
                parser.error("zin needs --levels START:DWELL:COUNT")
            figures = input_resistance(read_table(args.waves, ["vin", "iin"]), *args.levels)
        elif args.bench == "bank_step":
            # Each step is centred on its slice's own trip point, so the overdrive crosses zero.
            if not args.step:
                parser.error("bank_step needs --step")
            figures = latency(read_table(args.waves, ["overdrive", *BITS]), args.vdd, args.step, "overdrive", [0.0] * 7)
        else:
            if not args.window:
                parser.error("spike needs --window")
            figures = transitions(read_table(args.waves, BITS), args.vdd, args.window)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    notes = getattr(figures, "notes", {})
    for name, value in figures.items():
        if name in notes:
            print(f"# {notes[name]}")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
