#!/usr/bin/env python3
"""Verilog-A model of the quantizer: block runs, parameter fit, and the model against the transistors.

The blocks run alone at the corner: the reference string, the mux and the attenuator at DC, and the
drawn comparator bank on vc ramps and steps at a few trim codes. The fitted model then calibrates in
the co-simulation harness and quantizes the ramps, and the transistor chain runs the same ramps with
the model's trim codes held as constant levels.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import measure
from parked import SUPPLY, BenchError, header_lines, parked_deck, simulate

ROOT = Path(__file__).resolve().parent.parent
LSB_VC = 0.015
SLICES = range(7)
BIT_WEIGHTS = [1 << b for b in range(7)]

RAMP_UP, RAMP_DOWN, RAMP_END = 11.5e-6, 15.0e-6, 18.5e-6  # 0.36 to 0.78 V and back, 0.12 mV/ns
HELD_START = 0.8e-6

# Trim codes of the bank's ramps, and the span of the fast ramps that place the slow ones.
CODES = (16, 112, 64)  # 64 last, where the probes follow
LOCATE_LOW, LOCATE_HIGH, LOCATE_SLOPE = 0.30, 0.75, 4e6
SLOW_SLOPE = 0.5e6
WINDOW_MARGIN = 0.012
CODE_SETTLE = 150e-9
STEP_SIZES = (0.5, 1.0, 2.0)  # LSB at vc
STEP_SLICE = 3


# DECK PIECES

def bit_sources(segments):
    """PWL trim levels shared by every slice; segments is a list of (start, code), the first at 0."""
    lines = []
    for b in range(7):
        levels = [(start, (code >> b) & 1) for start, code in segments]
        points = [f"0 {{vdd*{levels[0][1]}}}"]
        for (_, before), (start, after) in zip(levels, levels[1:]):
            points += [f"{start:.9g} {{vdd*{before}}}", f"{start + 0.2e-9:.9g} {{vdd*{after}}}"]
        lines.append(f"vbit{b} bit{b} 0 pwl({' '.join(points)})")
    return lines


def bank_deck(schedule, segments, end, data, step="1n"):
    """The drawn bank alone, vc driven through the attenuator's 5.6 kOhm following schedule."""
    points = " ".join(f"{moment:.9g} {volts:.6f}" for moment, volts in schedule)
    bits = " ".join(f"bit{b}" for b in range(7))
    return "\n".join([
        "* comparator bank", *header_lines(),
        "vsupply vdd 0 pwl(0 0 0.2u {vdd})", *bit_sources(segments),
        f"vdrive drive 0 pwl({points})",
        "xsource drive vc 0 rppd w=1u l=21.5u b=0",
        "xbank vc t0 t1 t2 t3 t4 t5 t6", *(f"+ {bits}" for _ in SLICES), "+ vdd 0 comp_bank",
        *(f"xload{i} t{i}_b t{i} vdd 0 sg13g2_inv_1" for i in SLICES),
        ".control", "save vc t0 t1 t2 t3 t4 t5 t6", f"tran 1n {end:.9g} 0 {step}",
        "set wr_singlescale", "set wr_vecnames", f"wrdata {data} vc t0 t1 t2 t3 t4 t5 t6",
        "rusage time tranpoints traniter", ".endc", ".end", ""])


# SLICE DYNAMICS
# The equations of one slice of va/plexflash_model.va, integrated with a fixed step (linearised
# backward Euler for the comparator, whose cubic limit is stiff, and exact steps for the two lags), so that the dynamic parameters can
# be fitted to the bank's step delays, ramp lags and hold.

TWIN_STEP = 0.05e-9
LN2 = math.log(2)


def twin(parameters, drive, duration):
    """Trigger state q at every step for one overdrive waveform (volts at vc against time)."""
    tau_comparator, clamp, tau_trigger, hysteresis, tau_hold = parameters
    start = drive(0.0)
    u = math.copysign(steady(abs(start) / clamp), start)
    q = p = 0.0 if start < 0 else 1.0
    history = []
    trigger_share, hold_share = 1 - math.exp(-TWIN_STEP / tau_trigger), 1 - math.exp(-TWIN_STEP / tau_hold)
    for k in range(int(round(duration / TWIN_STEP)) + 1):
        history.append(q)
        overdrive = drive(k * TWIN_STEP) + hysteresis * (q - 0.5)
        slope = -(1 + 3 * u * u) / tau_comparator
        u += TWIN_STEP * (overdrive / clamp - u - u ** 3) / tau_comparator / (1 - TWIN_STEP * slope)
        held = level((q - p) ** 2, 0.25, 0.02)
        target = held * level(q, 0.5, 0.05) + (1 - held) * level(u, 0.0, 0.05)
        q, p = q + trigger_share * (target - q), p + hold_share * (q - p)
    return history


def steady(x):
    """Root of u + u^3 = x for x >= 0."""
    u = x ** (1 / 3) if x > 1 else x
    for _ in range(40):
        u -= (u + u ** 3 - x) / (1 + 3 * u * u)
    return u


def level(x, middle, width):
    return 0.5 * (1 + math.tanh((x - middle) / width))


def twin_crossings(history):
    """Times at which q crosses one half."""
    found = []
    for k in range(1, len(history)):
        if (history[k - 1] - 0.5) * (history[k] - 0.5) < 0:
            share = (0.5 - history[k - 1]) / (history[k] - history[k - 1])
            found.append((k - 1 + share) * TWIN_STEP)
    return found


LEAD = 5e-9


def twin_delay(parameters, size):
    """Delay of a step of size volts at vc, centred on the threshold."""
    found = twin_crossings(twin(parameters, lambda moment: size / 2 if moment >= LEAD else -size / 2, LEAD + 80e-9))
    return found[0] - LEAD if found else math.inf


def twin_lag(parameters, slope):
    """Overdrive at vc at which a rising ramp of slope V/s switches the output."""
    begin = min(0.02, 150e-9 * slope)
    found = twin_crossings(twin(parameters, lambda moment: -begin + slope * moment, 2 * begin / slope))
    return -begin + slope * found[0] if found else math.inf


def twin_hold(parameters):
    """Time from the output's switching to its return when the 2-LSB step is undone HOLD_PROBE later."""
    def drive(moment):
        return LSB_VC if LEAD <= moment < LEAD + HOLD_PROBE else -LSB_VC
    found = twin_crossings(twin(parameters, drive, LEAD + 150e-9))
    return found[1] - found[0] if len(found) >= 2 else math.inf


def nelder_mead(cost, start, scale, rounds=200):
    """Minimum of cost near start; scale gives each coordinate's first step."""
    points = [list(start)]
    for k, step in enumerate(scale):
        point = list(start)
        point[k] += step
        points.append(point)
    values = [cost(point) for point in points]
    for _ in range(rounds):
        order = sorted(range(len(points)), key=values.__getitem__)
        points, values = [points[k] for k in order], [values[k] for k in order]
        centre = [sum(column) / (len(points) - 1) for column in zip(*points[:-1])]
        worst = points[-1]
        reflected = [c + (c - w) for c, w in zip(centre, worst)]
        value = cost(reflected)
        if value < values[0]:
            expanded = [c + 2 * (c - w) for c, w in zip(centre, worst)]
            expanded_value = cost(expanded)
            points[-1], values[-1] = (expanded, expanded_value) if expanded_value < value else (reflected, value)
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = [c + 0.5 * (w - c) for c, w in zip(centre, worst)]
            contracted_value = cost(contracted)
            if contracted_value < values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                best = points[0]
                points = [best] + [[b + 0.5 * (p - b) for b, p in zip(best, point)] for point in points[1:]]
                values = [values[0]] + [cost(point) for point in points[1:]]
    best = min(range(len(points)), key=values.__getitem__)
    return points[best], values[best]


# INPUT NETWORK AT DC

def network_deck(vdd):
    """String, mux and attenuator: copy i calibrates on tap i, copy 7 passes VIN. Two DC sweeps."""
    lines = ["* input network at DC", *header_lines(), "vsupply vdd 0 {vdd}", "vsignal vin 0 0.57"]
    for copy in range(8):
        calibrating = copy < 7
        lines += [f"vrefl_source{copy} vrefl_ideal{copy} 0 0.33", f"rrefl{copy} vrefl_ideal{copy} vrefl{copy} 5",
                  f"vrefh_source{copy} vrefh_ideal{copy} 0 0.81", f"rrefh{copy} vrefh_ideal{copy} vrefh{copy} 5"]
        taps = " ".join(f"tap{i}_{copy}" for i in SLICES)
        cal = "vdd" if calibrating else "0"
        selects = " ".join("vdd" if i == copy else "0" for i in SLICES)
        lines += [f"xstring{copy} vrefl{copy} vrefh{copy} {taps} {cal} vdd 0 ref_string",
                  f"xmux{copy} vin a{copy} {taps} {cal} {selects} vdd 0 cal_mux",
                  f"xatt{copy} a{copy} vc{copy} vdd 0 attenuator"]
    columns = " ".join([*(f"vc{copy}" for copy in range(8)), *(f"vrefl{copy} vrefh{copy}" for copy in SLICES),
                        *(f"i(vrefh_source{copy})" for copy in SLICES), "i(vsignal)"])
    return "\n".join([
        *lines, ".control", "set wr_singlescale", "set wr_vecnames",
        "dc vsignal 0.33 0.81 0.01", f"wrdata network_vin.txt {columns}",
        f"dc vsupply {vdd - 0.02:.4f} {vdd + 0.02:.4f} 0.01", "wrdata network_vdd.txt vc7",
        "rusage time", ".endc", ".end", ""])


def line_fit(xs, ys):
    """Slope and intercept of the least-squares line."""
    count = len(xs)
    if count < 2:
        raise BenchError("a line needs two points")
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise BenchError("a line needs two distinct abscissae")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def network_parameters(vin_table, vdd_table, vdd):
    """Gain, share, offset, input resistance and open level of the VIN path, and the taps as fractions."""
    vin, vc = vin_table["time"], vin_table["vc7"]
    share, _ = line_fit(vdd_table["time"], vdd_table["vc7"])
    gain, intercept = line_fit(vin, vc)
    offset = intercept - share * vdd
    middle = min(range(len(vin)), key=lambda k: abs(vin[k] - 0.57))
    # The source's current flows out of its positive node, into the quantizer.
    conductance, intercept = line_fit(vin, [-current for current in vin_table["i(vsignal)"]])
    if conductance <= 0:
        raise BenchError(f"input conductance {conductance:g} S is not positive")
    parameters = {"gain": gain, "share": share, "offset": offset, "r_in": 1 / conductance,
                  "open_share": -intercept / conductance / vdd}
    strings = []
    for i in SLICES:
        low, high = vin_table[f"vrefl{i}"][middle], vin_table[f"vrefh{i}"][middle]
        at_a = (vin_table[f"vc{i}"][middle] - share * vdd - offset) / gain
        parameters[f"fraction{i}"] = (at_a - low) / (high - low)
        current = -vin_table[f"i(vrefh_source{i})"][middle]
        if current <= 0:
            raise BenchError(f"no string current with tap {i} selected")
        strings.append((high - low) / current)
    parameters["r_string"] = sum(strings) / len(strings)
    return parameters


# COMPARATOR BANK

BANK_START = 0.35e-6  # the bank has started up from the supply ramp by then
STEP_SLOT, HOLD_SLOT, HOLD_PROBE = 300e-9, 200e-9, 15e-9
CRAWL_SPAN, CRAWL_SLOPE = 4e-3, 0.03e6  # the chain's ramp at vc


def ramp_schedule(windows, slope, start):
    """Per code: move to the window's bottom with the code change, settle, ramp up and back down.

    Returns the schedule, the code segments and one (code, up, turn, down) tuple per code.
    """
    schedule, segments, spans = [(0.0, windows[0][1])], [], []
    moment = start
    for code, low, high in windows:
        segments.append((0.0 if not segments else moment, code))
        if schedule[-1][0] < moment:
            schedule.append((moment, schedule[-1][1]))
        schedule.append((moment + 20e-9, low))
        up = moment + CODE_SETTLE
        turn = up + (high - low) / slope
        down = turn + (high - low) / slope
        schedule += [(up, low), (turn, high), (down, low)]
        spans.append((code, up, turn, down))
        moment = down
    return schedule, segments, spans


def ramp_trips(table, vdd, spans):
    """Rising and falling trip points at vc, {(code, slice): (rising, falling)}, one of each per ramp."""
    trips = {}
    for code, up, turn, down in spans:
        measure.require_window(table, up, down)
        for i in SLICES:
            found = measure.crossings(table["time"], table[measure.BITS[i]], vdd / 2, up, down)
            rising = [moment for moment, edge in found if edge > 0 and moment <= turn]
            falling = [moment for moment, edge in found if edge < 0 and moment >= turn]
            if len(found) != 2 or len(rising) != 1 or len(falling) != 1:
                raise BenchError(f"slice {i} at code {code}: {len(found)} switchings on its ramp, not one up and one down")
            trips[code, i] = tuple(measure.value_at(table["time"], table["vc"], moment) for moment in (rising[0], falling[0]))
    return trips


def locate_windows(trips):
    """The slow ramps' windows, from the fast ramps' trip points at each code."""
    windows = []
    for code in CODES:
        points = [volts for (at, _), pair in trips.items() if at == code for volts in pair]
        windows.append((code, min(points) - WINDOW_MARGIN, max(points) + WINDOW_MARGIN))
    return windows


def probe_schedule(centre, start):
    """Steps, hold probes and a crawl about slice STEP_SLICE's trip point at code 64.

    Returns the schedule and the probes as (kind, size or direction, start, edge time, end).
    """
    schedule, probes, moment = [], [], start
    for size in STEP_SIZES:
        half = size * LSB_VC / 2
        edge = moment + 100e-9
        schedule += [(moment, schedule[-1][1] if schedule else centre - half), (moment + 20e-9, centre - half),
                     (edge, centre - half), (edge + 0.2e-9, centre + half),
                     (edge + 100e-9, centre + half), (edge + 100.2e-9, centre - half)]
        probes += [("step", size, edge - 50e-9, edge, edge + 100e-9),
                   ("step", -size, edge + 50e-9, edge + 100e-9, edge + 200e-9)]
        moment += STEP_SLOT
    half = LSB_VC
    for direction in (1, -1):
        edge = moment + 100e-9
        schedule += [(moment, schedule[-1][1]), (moment + 20e-9, centre - direction * half),
                     (edge, centre - direction * half), (edge + 0.2e-9, centre + direction * half),
                     (edge + HOLD_PROBE, centre + direction * half),
                     (edge + HOLD_PROBE + 0.2e-9, centre - direction * half)]
        probes.append(("hold", direction, edge - 50e-9, edge, moment + HOLD_SLOT))
        moment += HOLD_SLOT
    low, high = centre - CRAWL_SPAN, centre + CRAWL_SPAN
    schedule += [(moment, schedule[-1][1]), (moment + 20e-9, low), (moment + 50e-9, low)]
    turn = moment + 50e-9 + (high - low) / CRAWL_SLOPE
    end = turn + (high - low) / CRAWL_SLOPE
    schedule += [(turn, high), (end, low)]
    probes.append(("crawl", 0, moment + 50e-9, turn, end))
    return schedule, probes, end


def probe_figures(table, vdd, probes):
    """Step delays by size (mean of both edges), the hold (mean of both directions) and the crawl's half width."""
    time, bit = table["time"], table[measure.BITS[STEP_SLICE]]
    delays, holds, plain = {}, [], {}
    for kind, size, start, edge, end in probes:
        measure.require_window(table, start, end)
        found = measure.crossings(time, bit, vdd / 2, start, end)
        if kind == "step":
            expected = 1 if size > 0 else -1
            if len(found) != 1 or found[0][1] != expected:
                raise BenchError(f"slice {STEP_SLICE}: {len(found)} switchings on the {size:+g} LSB step, not one")
            delays.setdefault(abs(size), []).append(found[0][0] - edge)
        elif kind == "hold":
            if len(found) != 2 or found[0][1] != size or found[1][1] != -size:
                raise BenchError(f"slice {STEP_SLICE}: the hold probe gave {len(found)} switchings, not two")
            holds.append((found[0][0], found[1][0], edge))
        else:
            if len(found) != 2 or found[0][1] != 1 or found[1][1] != -1 or not found[0][0] <= edge <= found[1][0]:
                raise BenchError(f"slice {STEP_SLICE}: the crawl gave {len(found)} switchings, not one up and one down")
            rising, falling = (measure.value_at(time, table["vc"], moment) for moment, _ in found)
            plain["crawl_half_width"] = (rising - falling) / 2
    figures = {"delays": {size: sum(pair) / len(pair) for size, pair in delays.items()}}
    largest = figures["delays"][max(STEP_SIZES)]
    for switched, released, edge in holds:
        # The output must come back later than an ordinary step would bring it back, or the probe
        # came after the hold had ended and read only the delay.
        if released < edge + HOLD_PROBE + largest + 1e-9:
            raise BenchError(f"slice {STEP_SLICE}: the hold ended before the probe, {(released - switched) * 1e9:.2f} ns")
    figures["hold"] = sum(released - switched for switched, released, _ in holds) / len(holds)
    figures.update(plain)
    return figures


# FITS

def threshold_fit(trips):
    """Centre, slope and curve of each slice's midpoint against code - 64, by least squares."""
    parameters = {}
    for i in SLICES:
        points = [(code - 64, (rising + falling) / 2) for (code, index), (rising, falling) in trips.items() if index == i]
        if len({x for x, _ in points}) < 3:
            raise BenchError(f"slice {i}: a quadratic needs three codes")
        sums = [[sum(x ** (r + c) for x, _ in points) for c in range(3)] for r in range(3)]
        right = [sum(y * x ** r for x, y in points) for r in range(3)]
        centre, slope, curve = solve(sums, right)
        parameters.update({f"centre{i}": centre, f"slope{i}": slope, f"curve{i}": curve})
    return parameters


def solve(matrix, right):
    """Gaussian elimination with partial pivoting."""
    rows = [list(row) + [value] for row, value in zip(matrix, right)]
    size = len(rows)
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(rows[r][column]))
        if rows[pivot][column] == 0:
            raise BenchError("singular fit")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for r in range(size):
            if r != column:
                factor = rows[r][column] / rows[column][column]
                rows[r] = [a - factor * b for a, b in zip(rows[r], rows[column])]
    return [rows[r][size] / rows[r][r] for r in range(size)]


def dynamics_fit(delays, slow_half_width, crawl_half_width, hold):
    """Comparator time constant and limit, trigger time constant and hysteresis, then the hold.

    The first four follow from the step delays and the ramps' half widths at SLOW_SLOPE and at the
    chain's slope, in relative least squares over their logarithms. The hold's time constant then
    follows by bisection.
    """
    sizes = sorted(delays)
    targets = [delays[size] for size in sizes] + [slow_half_width, crawl_half_width]
    if min(targets) <= 0:
        raise BenchError("a delay or a half width is not positive")

    def cost(logs):
        parameters = [math.exp(value) for value in logs] + [1.0]
        found = [twin_delay(parameters, size * LSB_VC) for size in sizes]
        found += [twin_lag(parameters, SLOW_SLOPE), twin_lag(parameters, CRAWL_SLOPE)]
        return sum(((value - target) / target) ** 2 for value, target in zip(found, targets))

    start = [math.log(value) for value in (5e-9, 1e-3, 3e-9, 0.5e-3)]
    logs, residual = nelder_mead(cost, start, [0.7] * 4, rounds=FIT_ROUNDS)
    tau_comparator, clamp, tau_trigger, hysteresis = (math.exp(value) for value in logs)

    low, high = 1e-9, 1e-6
    for _ in range(40):
        middle = math.sqrt(low * high)
        if twin_hold((tau_comparator, clamp, tau_trigger, hysteresis, middle)) < hold:
            low = middle
        else:
            high = middle
    return {"tau_comparator": tau_comparator, "clamp": clamp, "tau_trigger": tau_trigger,
            "hysteresis": hysteresis, "tau_hold": math.sqrt(low * high)}, math.sqrt(residual / len(targets))


FIT_ROUNDS = 120


# MODEL CARD

def model_card(parameters):
    """The .model line of the fitted parameters, wrapped."""
    words = [f"{name}={value:.8g}" for name, value in parameters.items()]
    lines, line = [], ".model plexflash_fit plexflash_model"
    for word in words:
        if len(line) + len(word) + 1 > 100:
            lines.append(line)
            line = "+"
        line += " " + word
    return "\n".join(lines + [line]) + "\n"


def fit_parameters(network, trips, probes):
    parameters = dict(network)
    parameters.update(threshold_fit(trips))
    half_widths = [(rising - falling) / 2 for rising, falling in trips.values()]
    dynamics, residual = dynamics_fit(probes["delays"], sum(half_widths) / len(half_widths),
                                      probes["crawl_half_width"], probes["hold"])
    parameters.update(dynamics)
    return parameters, residual


# CHAIN RUNS

def model_deck(card):
    """The model calibrating in the co-simulation harness, then the ramps."""
    harness = (ROOT / "benches" / "harness.spice").read_text().replace("$ROOT", str(ROOT))
    instance = "+ trim_6_6 vdd 0 plexflash\n"
    if harness.count(instance) != 1:
        raise BenchError("the harness has no single plexflash instance to replace")
    harness = harness.replace(instance, "+ trim_6_6 vdd 0 plexflash_model\n")
    measures = "\n".join(f".meas tran code_{i}_{b} find v(trim_{i}_{b}) at={RAMP_END - 10e-9:.6g}"
                         for i in SLICES for b in range(7))
    return "\n".join([
        "* model: calibration and ramps", *header_lines(), f'.include "{card}"', ".param t_reset=0.7u",
        f'.include "{ROOT}/spice/plexflash_model.spice"', harness, SUPPLY.format(node="vdd"),
        f"vsignal vin_source 0 pwl(0 0.33 {RAMP_UP - 100e-9:.6g} 0.33 {RAMP_UP:.6g} 0.36 {RAMP_DOWN:.6g} 0.78 {RAMP_END:.6g} 0.36)",
        "rsignal vin_source vin 100", "cvin vin 0 0.5p", measures,
        ".control", "save vin t0 t1 t2 t3 t4 t5 t6 cal_done " + " ".join(f"trim_{i}_{b}" for i in SLICES for b in range(7)),
        f"tran 1n {RAMP_END:.6g} 0 1n",
        "set wr_singlescale", "set wr_vecnames", "wrdata model.txt vin t0 t1 t2 t3 t4 t5 t6 cal_done",
        "rusage time tranpoints traniter", ".endc", ".end", ""])


def held_schedule():
    """The model's ramps, moved to start once the transistor chain has started up."""
    up = HELD_START + RAMP_DOWN - RAMP_UP
    return [(0.0, 0.36), (HELD_START, 0.36), (up, 0.78), (up + RAMP_END - RAMP_DOWN, 0.36)], up + RAMP_END - RAMP_DOWN


def codes_from_log(text, vdd):
    codes = []
    for i in SLICES:
        code = 0
        for b in range(7):
            match = re.search(rf"(?m)^code_{i}_{b}\s*=\s*(\S+)", text)
            if not match:
                raise BenchError(f"no measure code_{i}_{b} in the model run")
            code |= (float(match[1]) > vdd / 2) << b
        codes.append(code)
    return codes


# COMPARISON

def transitions(table, vdd, up, down):
    """VIN at every slice's rising crossing in up and falling crossing in down, exactly one each."""
    found = {}
    for (start, stop), edge in ((up, 1), (down, -1)):
        measure.require_window(table, start, stop)
        for i, name in enumerate(measure.BITS):
            crossed = measure.crossings(table["time"], table[name], vdd / 2, start, stop)
            if len(crossed) != 1 or crossed[0][1] != edge:
                direction = "up" if edge > 0 else "down"
                raise BenchError(f"slice {i} switched {len(crossed)} times on the ramp {direction}, not once {direction}")
            found[i, edge] = measure.value_at(table["time"], table["vin"], crossed[0][0])
    return found


def comparison(model, transistors):
    """Largest model minus transistor transition difference, and the model's own threshold error, in LSB."""
    if set(model) != set(transistors) or len(model) != 14:
        raise BenchError("the two runs do not have the same 14 transitions")
    differences = {key: (model[key] - transistors[key]) / measure.LSB for key in model}
    worst = max(differences, key=lambda key: abs(differences[key]))
    error = max(abs(volts - measure.THRESHOLDS[i]) / measure.LSB for (i, _), volts in model.items())
    return {"transition_error_lsb": abs(differences[worst]), "model_cal_error_lsb": error}, worst, differences


# BENCH

def block_runs(folder, vdd):
    simulate(network_deck(vdd), folder, "network")
    network = network_parameters(measure.read_table(folder / "network_vin.txt", ["vc7", "i(vsignal)"]),
                                 measure.read_table(folder / "network_vdd.txt", ["vc7"]), vdd)

    windows = [(code, LOCATE_LOW, LOCATE_HIGH) for code in CODES]
    schedule, segments, spans = ramp_schedule(windows, LOCATE_SLOPE, BANK_START)
    simulate(bank_deck(schedule, segments, spans[-1][3], "locate.txt"), folder, "locate")
    located = ramp_trips(measure.read_table(folder / "locate.txt", ["vc", *measure.BITS]), vdd, spans)

    schedule, segments, spans = ramp_schedule(locate_windows(located), SLOW_SLOPE, BANK_START)
    probes_schedule, probes, end = probe_schedule(sum(located[64, STEP_SLICE]) / 2, spans[-1][3])
    segments.append((spans[-1][3], 64))
    simulate(bank_deck(schedule + probes_schedule, segments, end, "bank.txt"), folder, "bank")
    table = measure.read_table(folder / "bank.txt", ["vc", *measure.BITS])
    return network, ramp_trips(table, vdd, spans), probe_figures(table, vdd, probes)


def run(folder, vdd):
    network, trips, probes = block_runs(folder, vdd)
    parameters, residual = fit_parameters(network, trips, probes)
    card = folder / "plexflash_fit.spice"
    card.write_text(model_card(parameters))

    text = simulate(model_deck(card), folder, "model")
    codes = codes_from_log(text, vdd)
    table = measure.read_table(folder / "model.txt", ["vin", "cal_done", *measure.BITS])
    if measure.value_at(table["time"], table["cal_done"], RAMP_UP) < vdd / 2:
        raise BenchError("the model did not finish its calibration")
    model = transitions(table, vdd, (RAMP_UP, RAMP_DOWN), (RAMP_DOWN, RAMP_END))

    schedule, end = held_schedule()
    simulate(parked_deck(codes, schedule, end, SUPPLY.format(node="vdd"), "held.txt"), folder, "held")
    up = HELD_START + RAMP_DOWN - RAMP_UP
    table = measure.read_table(folder / "held.txt", ["vin", *measure.BITS])
    transistors = transitions(table, vdd, (HELD_START, up), (up, end))
    figures, worst, differences = comparison(model, transistors)
    notes = [f"# trim codes of the model's calibration {' '.join(map(str, codes))}",
             f"# dynamics fit, rms relative residual {residual:.3f}",
             "# model minus transistors (LSB), slice: rising falling " + " ".join(
                 f"{i}: {differences[i, 1]:+.3f} {differences[i, -1]:+.3f}" for i in SLICES),
             f"# worst: slice {worst[0]} {'rising' if worst[1] > 0 else 'falling'}"]
    return figures, notes


def main(argv=None):
    argparse.ArgumentParser().parse_args(argv)
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        vdd = float(os.environ["SIGNOFF_VDD"])
        figures, notes = run(folder, vdd)
    except (BenchError, measure.MeasureError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(note)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
