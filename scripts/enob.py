#!/usr/bin/env python3
"""SINAD and ENOB of the thermometer code for a coherently sampled sine, from a wrdata record of T0..T6."""

import argparse
import math
import sys

import numpy

from measure import BITS, MeasureError, read_table, require_window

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
    parser.add_argument("waves", help="wrdata file with time, vin and t0 to t6")
    parser.add_argument("--vdd", type=_positive, required=True)
    parser.add_argument("--rate", type=_positive, required=True, help="sample rate (Hz)")
    parser.add_argument("--frequency", type=_positive, required=True, help="frequency of the sine (Hz)")
    parser.add_argument("--window", type=_window, required=True, help="START:STOP (s), a whole number of periods")
    args = parser.parse_args(argv)

    try:
        instants, periods = sample_instants(args.window, args.rate, args.frequency)
        table = read_table(args.waves, BITS)
        require_window(table, *args.window)
        sinad_db = sinad(codes(table, args.vdd, instants), periods)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"sinad_db = {sinad_db:.6g}")
    print(f"enob_bits = {enob(sinad_db):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
