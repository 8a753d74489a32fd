#!/usr/bin/env python3
"""SINAD and ENOB of the thermometer code for a coherently sampled sine, from a wrdata record of T0..T6.

The bench runs the model bench's block runs and fit at the corner, then the fitted model calibrates
in the co-simulation harness and quantizes a 5 MHz full-scale sine.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy

import model_bench
from measure import BITS, MeasureError, read_table, require_window, value_at
from parked import SUPPLY, BenchError, header_lines, simulate

ROOT = Path(__file__).resolve().parent.parent
MINIMUM_SAMPLES = 1024


def sample_instants(window, rate, frequency):
    """Sample times over the window, and the whole number of sine periods that it holds."""
    start, stop = window
    exact = (stop - start) * rate
    count = round(exact)
    if abs(exact - count) > 1e-6 * max(1, count):
        raise MeasureError(f"the window holds {exact:.6g} sample intervals, not a whole number")
    if count < MINIMUM_SAMPLES:
        raise MeasureError(f"{count} samples in the window, fewer than {MINIMUM_SAMPLES}")
    exact = frequency * count / rate
    periods = round(exact)
    if abs(exact - periods) > 1e-6 * max(1, periods):
        raise MeasureError(f"the window holds {exact:.6g} periods of the sine, not a whole number")
    if not 0 < periods < count / 2:
        raise MeasureError(f"{periods} periods in {count} samples: the sine must lie between DC and half the sample rate")
    # Periods sharing a factor with the sample count repeat the same phases, which folds the
    # quantization error onto the harmonics and leaves part of the code range unvisited.
    if math.gcd(periods, count) != 1:
        raise MeasureError(f"{periods} periods and {count} samples share a factor, so the record repeats its phases")
    return start + numpy.arange(count) / rate, periods


def codes(table, vdd, instants):
    """Count of outputs above VDD/2 at each instant, linearly interpolated between recorded points."""
    time = numpy.asarray(table["time"])
    inside = numpy.count_nonzero((time >= instants[0]) & (time <= instants[-1]))
    if inside < len(instants):
        raise MeasureError(f"the record holds {inside} points in the window, fewer than the {len(instants)} samples")
    levels = [numpy.interp(instants, time, table[name]) > vdd / 2 for name in BITS]
    return numpy.sum(levels, axis=0)


def sinad(values, periods):
    """SINAD (dB) of a coherent record: the sine's bin against every other bin but DC, no window."""
    values = numpy.asarray(values, dtype=float)
    count = len(values)
    power = numpy.abs(numpy.fft.rfft(values)) ** 2
    # Bins other than DC and Nyquist stand for two of the full spectrum.
    power[1:(count + 1) // 2] *= 2
    signal = power[periods]
    noise = power[1:].sum() - signal
    if signal <= 0:
        raise MeasureError(f"the codes carry nothing at the sine's bin ({periods})")
    if noise <= 0:
        raise MeasureError("the codes carry nothing besides the sine, which a quantizer cannot give")
    return 10 * math.log10(signal / noise)


def enob(sinad_db):
    return (sinad_db - 1.76) / 6.02


# BENCH ON THE MODEL
# The sine starts once the model has calibrated, as in the sine bench. The window skips its first
# period and holds 1024 samples over 7 periods.
SINE_START = 11.5e-6
FREQUENCY = 5e6
SAMPLES, PERIODS = 1024, 7
RATE = FREQUENCY * SAMPLES / PERIODS
WINDOW = (SINE_START + 1 / FREQUENCY, SINE_START + (1 + PERIODS) / FREQUENCY)


def sine_deck(card):
    """The fitted model calibrating in the co-simulation harness, then the sine."""
    harness = (ROOT / "benches" / "harness.spice").read_text().replace("$ROOT", str(ROOT))
    instance = "+ trim_6_6 vdd 0 plexflash\n"
    if harness.count(instance) != 1:
        raise BenchError("the harness has no single plexflash instance to replace")
    harness = harness.replace(instance, "+ trim_6_6 vdd 0 plexflash_model\n")
    return "\n".join([
        "* enob: calibration, then a 5 MHz full-scale sine on the model", *header_lines(), f'.include "{card}"',
        ".param t_reset=0.7u", f'.include "{ROOT}/spice/plexflash_model.spice"', harness, SUPPLY.format(node="vdd"),
        f"vsignal vin_source 0 sin(0.57 0.24 {FREQUENCY:.6g} {SINE_START:.6g})", "rsignal vin_source vin 100", "cvin vin 0 0.5p",
        ".control", "save vin t0 t1 t2 t3 t4 t5 t6 cal_done", f"tran 1n {WINDOW[1] + 10e-9:.6g} 0 1n",
        "set wr_singlescale", "set wr_vecnames", "wrdata enob.txt vin t0 t1 t2 t3 t4 t5 t6 cal_done",
        "rusage time tranpoints traniter", ".endc", ".end", ""])


def bench(folder, vdd):
    """SINAD (dB) of the fitted model's codes for the sine, and the fit's residual."""
    network, trips, probes = model_bench.block_runs(folder, vdd)
    parameters, residual = model_bench.fit_parameters(network, trips, probes)
    card = folder / "plexflash_fit.spice"
    card.write_text(model_bench.model_card(parameters))
    simulate(sine_deck(card), folder, "enob")
    return sine_sinad(read_table(folder / "enob.txt", ["vin", "cal_done", *BITS]), vdd), residual


def sine_sinad(table, vdd):
    require_window(table, *WINDOW)
    if value_at(table["time"], table["cal_done"], WINDOW[0]) < vdd / 2:
        raise MeasureError("the model did not finish its calibration before the sine")
    instants, periods = sample_instants(WINDOW, RATE, FREQUENCY)
    return sinad(codes(table, vdd, instants), periods)


# COMMAND LINE

def _window(text):
    try:
        start, stop = (float(part) for part in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not START:STOP in seconds") from None
    if not stop > start:
        raise argparse.ArgumentTypeError(f"{text!r} ends before it starts")
    return start, stop


def _positive(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive number")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    record = commands.add_parser("record", help="measure a wrdata record")
    record.add_argument("waves", help="wrdata file with time, vin and t0 to t6")
    record.add_argument("--vdd", type=_positive, required=True)
    record.add_argument("--rate", type=_positive, required=True, help="sample rate (Hz)")
    record.add_argument("--frequency", type=_positive, required=True, help="frequency of the sine (Hz)")
    record.add_argument("--window", type=_window, required=True, help="START:STOP (s), a whole number of periods")
    commands.add_parser("bench", help="fit the model at the corner and run the 5 MHz sine, through signoff")
    args = parser.parse_args(argv)

    try:
        if args.command == "bench":
            if "SIGNOFF_VDD" not in os.environ:
                raise BenchError("SIGNOFF_VDD is not set: run the bench through signoff")
            sinad_db, residual = bench(Path(os.environ.get("SIGNOFF_DIR", ".")), float(os.environ["SIGNOFF_VDD"]))
            print(f"# dynamics fit, rms relative residual {residual:.3f}")
        else:
            instants, periods = sample_instants(args.window, args.rate, args.frequency)
            table = read_table(args.waves, BITS)
            require_window(table, *args.window)
            sinad_db = sinad(codes(table, args.vdd, instants), periods)
    except (MeasureError, BenchError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"sinad_db = {sinad_db:.6g}")
    print(f"enob_bits = {enob(sinad_db):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
