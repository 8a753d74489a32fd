#!/usr/bin/env python3
"""Writes the benches' shared netlists: benches/harness.spice and benches/spike_shaper.spice."""

import math
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HEADER = "* Written by scripts/harness.py; edit the script, not this file.\n"


def wrap(words, width=96):
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            lines.append(line.rstrip())
            line = ""
        line += word + " "
    lines.append(line.rstrip())
    return "\n".join("+ " + line for line in lines)


def harness():
    trim = [f"trim_{i}_{b}" for i in range(6, -1, -1) for b in range(6, -1, -1)]
    select = [f"sel{i}" for i in range(6, -1, -1)]
    bits = [f"t{i}" for i in range(6, -1, -1)]
    logic_out = ["d_" + name for name in trim + select] + ["d_cal_done", "d_cal"]
    ports = ["vin", "vrefl", "vrefh", *(f"t{i}" for i in range(7)), "cal", *(f"sel{i}" for i in range(7)),
             *(f"trim_{i}_{b}" for i in range(7) for b in range(7)), "vdd", "0", "plexflash"]
    return f"""{HEADER}
* LOGIC AND BRIDGES
* Included by every bench that calibrates. The deck sets t_reset (rst_n release) before it.
* The d_cosim input vector is [t6..t0 cal_req rst_n clk] and the output vector
* [trim_6_6..trim_0_0 sel6..sel0 cal_done cal], first node most significant.
.model to_digital adc_bridge in_low={{vdd/2-1m}} in_high={{vdd/2+1m}} rise_delay=0.1n fall_delay=0.1n
.model to_analog dac_bridge out_low=0 out_high={{vdd}} t_rise=0.2n t_fall=0.2n
.model cal_fsm_vl d_cosim simulation="$ROOT/build/cosim/cal_fsm_cosim.so" delay=1n

* CLOCK, RESET, REQUEST
* The clock feeds only the logic, so it is made digital. An analog pulse cost every period about
* 24 extra time points at its edges in the chain at tt.
vclk_control clk_control 0 0
aclk clk_control d_clk clock
.model clock d_osc cntl_array=[-1 1] freq_array=[20meg 20meg] duty_cycle=0.5 init_phase=0
+ rise_delay=0.1n fall_delay=0.1n
vrst rst_source 0 pwl(0 0 {{t_reset}} 0 {{t_reset+0.2n}} {{vdd}})
rrst rst_source rst_n 50
vreq cal_req 0 0

* CALIBRATION LOGIC
aadc [{" ".join(bits)} cal_req rst_n]
+ [{" ".join("d_" + name for name in bits)} d_cal_req d_rst_n] to_digital
afsm [{" ".join("d_" + name for name in bits)} d_cal_req d_rst_n d_clk]
+ [
{wrap(logic_out[:-1] + [logic_out[-1] + "]"])} cal_fsm_vl
adac [
{wrap(logic_out[:-1] + [logic_out[-1] + "]"])}
+ [
{wrap(trim + select + ["cal_done", "cal]"])} to_analog

* REFERENCES
* 5 Ohm is the largest source impedance the datasheet allows.
vrefl_source vrefl_ideal 0 0.33
rrefl vrefl_ideal vrefl 5
vrefh_source vrefh_ideal 0 0.81
rrefh vrefh_ideal vrefh 5

* DEVICE UNDER TEST
xdut {" ".join(ports[:14])}
{wrap(ports[14:])}

* OUTPUT LOADS
* one kit inverter on each T, fed apart so that the quantizer's supply current is its own
vload vdd_load 0 {{vdd}}
""" + "".join(f"xload{i} t{i}_b t{i} vdd_load 0 sg13g2_inv_1\n" for i in range(7))


def spike_shaper():
    lines = [HEADER, "* SPIKE SHAPER",
             "* A 2 ns pulse starts about 1 ns after any T crosses VDD/2: spike_up after a rising T,",
             "* spike_down after a falling one. It reads the harness's bridged copies d_t0..d_t6.",
             ".model spike_early d_buffer rise_delay=0.8n fall_delay=0.8n",
             ".model spike_late d_buffer rise_delay=2.8n fall_delay=2.8n",
             ".model spike_not d_inverter rise_delay=0.05n fall_delay=0.05n",
             ".model spike_and d_and rise_delay=0.05n fall_delay=0.05n",
             ".model spike_or d_or rise_delay=0.05n fall_delay=0.05n",
             ".model spike_out dac_bridge out_low=0 out_high=1 t_rise=0.2n t_fall=0.2n", ""]
    for i in range(7):
        lines += [f"aearly{i} d_t{i} early{i} spike_early", f"alate{i} d_t{i} late{i} spike_late",
                  f"aearly_n{i} early{i} early_n{i} spike_not", f"alate_n{i} late{i} late_n{i} spike_not",
                  f"arise{i} [early{i} late_n{i}] rise{i} spike_and", f"afall{i} [early_n{i} late{i}] fall{i} spike_and"]
    lines += ["", f"arise_any [{' '.join(f'rise{i}' for i in range(7))}] rise_any spike_or",
              f"afall_any [{' '.join(f'fall{i}' for i in range(7))}] fall_any spike_or",
              "aspike [rise_any fall_any] [spike_up spike_down] spike_out", ""]
    return "\n".join(lines)


# Slices 0 to 3 take the carries below code 64 and slices 4 to 6 those above it, so that every
# threshold stays on the ramp at every corner. Codes 0 and 127 give the range. VIN runs as a
# triangle, so that every ramp reads thresholds. Both codes of a carry, and codes 0, 64 and 127,
# share the ramp direction, so that the comparator's latency drops out of each difference.
TRIM_LOW = (63, 60, 64, 59, 62, 56, 61, 55, 32, 48, 31, 47, 0, 127)
TRIM_HIGH = (63, 67, 64, 68, 65, 71, 66, 72, 95, 79, 96, 80, 0, 127)
TRIM_RISING = (1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 1)

# TRIM RAMPS
TRIM_START = 0.6e-6                 # first ramp, 0.1 us after the VDD ramp
TRIM_SLOPE = 6e-3 / 1e-9            # VIN, V/s, the same on every ramp
# A code change can flip a trigger near its threshold for one hold, so the next ramp waits the
# longest hold (60 ns) after the change.
TRIM_DWELL = 80e-9                  # ramp end to the next ramp; the codes change 10 ns in
TRIM_FALL = 20e-9                   # code 0 top to -0.3 V
TRIM_VDD_MAX = 1.32
LSB = 0.06
THRESHOLDS = [0.39 + LSB * i for i in range(7)]
TRIM_RAW = 3.5 * LSB                # untrimmed threshold error, any corner or sample
TRIM_GAIN = 0.16 * LSB              # threshold shift a code, bound
TRIM_MARGIN = 0.08                  # beyond the thresholds at either end; covers the latency at the slope


def trim_levels(low, high):
    """Lowest and highest VIN that the thresholds of a carry pair can reach, with margin."""
    lowest = min(THRESHOLDS[0], THRESHOLDS[4] - (high - 64) * TRIM_GAIN) - TRIM_RAW - TRIM_MARGIN
    highest = max(THRESHOLDS[6], THRESHOLDS[3] + (64 - low) * TRIM_GAIN) + TRIM_RAW + TRIM_MARGIN
    return math.floor(lowest * 100) / 100, math.ceil(highest * 100) / 100


def trim_segments():
    """Per code pair: codes, direction, ramp start and end (time and VIN) and the measurement window.

    VIN ends each ramp beyond every threshold of the next pair before the codes change. Code 0
    ramps up to VDD + 0.1 V, where it waits for the highest VDD of the corners, and falls to
    -0.3 V before code 127 ramps up from there.
    """
    segments, moment, level = [], TRIM_START, None
    for low, high, rising in zip(TRIM_LOW, TRIM_HIGH, TRIM_RISING):
        if (low, high) == (0, 0):
            begin, finish, span = level, "{vdd+0.1}", TRIM_VDD_MAX + 0.1 - level
        elif (low, high) == (127, 127):
            begin, finish, span = -0.3, 0.9, 1.2
        else:
            bottom, top = trim_levels(low, high)
            if level is None:
                level = bottom
            begin = min(level, bottom) if rising else max(level, top)
            finish = top if rising else bottom
            span = abs(finish - begin)
        ramp = moment
        peak = ramp + math.ceil(span / TRIM_SLOPE * 1e9 - 1e-6) * 1e-9
        segments.append({"low": low, "high": high, "rising": rising, "begin": begin, "finish": finish,
                         "change": ramp - TRIM_DWELL + 10e-9, "ramp": ramp, "peak": peak, "window": (ramp, peak + 9e-9)})
        level = finish
        moment = peak + TRIM_DWELL
        if (low, high) == (0, 0):
            moment += 10e-9 + TRIM_FALL
    return segments


def trim_windows():
    """The --window options of scripts/measure.py trim, one a code pair."""
    return " ".join(f"--window {start * 1e6:.4f}e-6:{stop * 1e6:.4f}e-6" for start, stop in
                    (segment["window"] for segment in trim_segments()))


def trim_deck():
    segments = trim_segments()
    nanoseconds = lambda moment: f"{moment * 1e9:.1f}n"
    value = lambda level: level if isinstance(level, str) else f"{level:.2f}"
    lines = ["plexflash trim: ramps of the signal path at the codes around each carry", "",
             "* Written by scripts/harness.py; edit the script, not this file.",
             "* VIN runs a triangle at 6 mV/ns, one ramp a code pair (slices 0 to 3 from the low list, 4 to 6",
             "* from the high list), between levels beyond the thresholds that the pair can have at any",
             "* corner. The codes change 10 ns after each turn. Code 0 ramps up to VDD + 0.1 V and code",
             "* 127 from -0.3 V. VIN goes below ground only in this bench, to reach the code 127 threshold",
             "* of the lowest slices at ff_hot.",
             f"* Low codes: {' '.join(map(str, TRIM_LOW))}",
             f"* High codes: {' '.join(map(str, TRIM_HIGH))}",
             f"* Rising: {' '.join(map(str, TRIM_RISING))}",
             f"* Windows: {trim_windows()}",
             ".param vdd=1.2", ".include ../spice/plexflash.spice", "",
             "vsupply vdd 0 pwl(0 0 0.5u {vdd})", "vrefl_source vrefl 0 0.33", "vrefh_source vrefh 0 0.81",
             "vcal cal 0 0", "vsel sel 0 0"]

    # VIN
    ramp = [f"0 {value(segments[0]['begin'])}"]
    for segment in segments:
        if (segment["low"], segment["high"]) == (127, 127):
            fall = segment["ramp"] - TRIM_DWELL - TRIM_FALL
            ramp.append(f"{nanoseconds(fall)} {{vdd+0.1}} {nanoseconds(fall + TRIM_FALL)} -0.3")
        elif ramp[-1].split()[-1] != value(segment["begin"]):
            turn = segment["ramp"] - TRIM_DWELL
            ramp.append(f"{nanoseconds(turn + 5e-9)} {value(segment['begin'])}")
        ramp.append(f"{nanoseconds(segment['ramp'])} {value(segment['begin'])}")
        if (segment["low"], segment["high"]) == (0, 0):
            # Fixed slope at every VDD: the ramp ends early below the highest VDD and waits there.
            reach = f"{{{segment['ramp']:.4e}+(vdd+0.1-{segment['begin']:.2f})/{TRIM_SLOPE:.4g}}}"
            ramp.append(f"{reach} {{vdd+0.1}}")
        else:
            ramp.append(f"{nanoseconds(segment['peak'])} {value(segment['finish'])}")
    lines.append(f"vsignal vin_source 0 pwl({' '.join(ramp)})")
    lines += ["rsignal vin_source vin 100", "cvin vin 0 0.5p"]

    # TRIM CODES
    for group in ("low", "high"):
        for bit in range(7):
            points, before = ["0 0"], "0"
            for segment in segments:
                level = "{vdd}" if (segment[group] >> bit) & 1 else "0"
                change = segment["change"] if segment["ramp"] > TRIM_START else TRIM_START - 100e-9
                points.append(f"{nanoseconds(change)} {before} {nanoseconds(change + 0.2e-9)} {level}")
                before = level
            lines.append(f"v{group}{bit} {group}{bit} 0 pwl({' '.join(points)})")

    bits = [f"{'low' if i < 4 else 'high'}{b}" for i in range(7) for b in range(7)]
    ports = ["vin", "vrefl", "vrefh", *(f"t{i}" for i in range(7)), "cal", *(["sel"] * 7), *bits, "vdd", "0", "plexflash"]
    end = segments[-1]["window"][1] + 1e-9
    lines += ["", "xdut " + " ".join(ports[:14]), wrap(ports[14:]), "", "vload vdd_load 0 {vdd}",
              *(f"xload{i} t{i}_b t{i} vdd_load 0 sg13g2_inv_1" for i in range(7)), "",
              ".control", "save vin t0 t1 t2 t3 t4 t5 t6", f"tran 1n {nanoseconds(end)} 0 1n",
              "set wr_singlescale", "set wr_vecnames", "wrdata trim.txt vin t0 t1 t2 t3 t4 t5 t6", "rusage time tranpoints traniter", ".endc", ".end", ""]
    return "\n".join(lines)


def main():
    (ROOT / "benches" / "harness.spice").write_text(harness())
    (ROOT / "benches" / "spike_shaper.spice").write_text(spike_shaper())
    (ROOT / "benches" / "trim.sp").write_text(trim_deck())


if __name__ == "__main__":
    main()
