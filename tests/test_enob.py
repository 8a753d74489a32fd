import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import enob  # noqa: E402

VDD = 1.2
LOW, HIGH = 0.33, 0.81
LSB = (HIGH - LOW) / 8
FREQUENCY = 5e6
SAMPLES = 1024
PERIODS = 7
RATE = FREQUENCY * SAMPLES / PERIODS
START = 2e-6
WINDOW = (START, START + SAMPLES / RATE)


def ideal_codes(vin, thresholds=None):
    thresholds = [LOW + LSB * (i + 1) for i in range(7)] if thresholds is None else thresholds
    return sum((vin > level).astype(int) for level in thresholds)


def sine(time, start=START):
    return (LOW + HIGH) / 2 + (HIGH - LOW) / 2 * numpy.sin(2 * math.pi * FREQUENCY * (time - start) + 0.1)


def record(path, code_of=ideal_codes, drop=None, start=START, calibrated=None):
    """A wrdata record at twice the sample rate, beginning 100 ns before the window, of outputs switching ideally."""
    points = 2 * SAMPLES + 400
    time = start - 100e-9 + numpy.arange(points) / (2 * RATE)
    vin = sine(time, start)
    code = code_of(vin)
    columns = {"time": time, "v(vin)": vin}
    for index in range(7):
        columns[f"v(xdut.t{index})"] = numpy.where(code > index, VDD, 0.0)
    if calibrated is not None:
        columns["v(cal_done)"] = numpy.full(points, VDD if calibrated else 0.0)
    names = [name for name in columns if name != drop]
    lines = [" ".join(names)]
    lines += [" ".join(f"{columns[name][k]:.12e}" for name in names) for k in range(points)]
    path.write_text("\n".join(lines) + "\n")
    return path


def arguments(path, window=WINDOW, rate=RATE, frequency=FREQUENCY):
    return ["record", str(path), "--vdd", str(VDD), "--rate", repr(rate), "--frequency", repr(frequency),
            "--window", f"{window[0]!r}:{window[1]!r}"]


def figures(capsys, path, **options):
    assert enob.main(arguments(path, **options)) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return float(lines["sinad_db"]), float(lines["enob_bits"])


def sine_fit_enob(values, periods):
    """ENOB from a least-squares fit of a sine at the known frequency, in the time domain."""
    phase = 2 * math.pi * periods * numpy.arange(len(values)) / len(values)
    basis = numpy.column_stack([numpy.cos(phase), numpy.sin(phase), numpy.ones(len(values))])
    weights, *_ = numpy.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ weights
    signal = (weights[0] ** 2 + weights[1] ** 2) / 2
    return (10 * math.log10(signal / numpy.mean(residual ** 2)) - 1.76) / 6.02


def continuous_enob():
    """ENOB of a full-scale sine over eight ideal levels, the phase integrated finely."""
    phase = numpy.linspace(0, 2 * math.pi, 2_000_000, endpoint=False)
    level = numpy.clip(numpy.floor(4 + 4 * numpy.sin(phase)), 0, 7)
    fundamental = 2 * numpy.mean(level * numpy.sin(phase))
    error = level - numpy.mean(level) - fundamental * numpy.sin(phase)
    return (10 * math.log10(fundamental ** 2 / 2 / numpy.mean(error ** 2)) - 1.76) / 6.02


# KNOWN ANSWERS

def test_ideal_quantizer_gives_its_known_enob(tmp_path, capsys):
    sinad_db, bits = figures(capsys, record(tmp_path / "ideal.txt"))
    instants = WINDOW[0] + numpy.arange(SAMPLES) / RATE
    assert bits == pytest.approx(sine_fit_enob(ideal_codes(sine(instants)), PERIODS), abs=0.05)
    assert bits == pytest.approx(continuous_enob(), abs=0.05)
    assert bits == pytest.approx((sinad_db - 1.76) / 6.02, abs=1e-5)


def test_continuous_reference_is_three_bits_less_a_small_loss():
    assert 2.9 < continuous_enob() < 3.0


def test_swapped_code_bits_lower_it(tmp_path, capsys):
    _, ideal = figures(capsys, record(tmp_path / "ideal.txt"))

    def swapped(vin):
        code = ideal_codes(vin)
        return (code & 4) | ((code & 1) << 1) | ((code & 2) >> 1)

    _, bits = figures(capsys, record(tmp_path / "swapped.txt", swapped))
    assert bits < ideal - 0.5


def test_missing_code_lowers_it(tmp_path, capsys):
    _, ideal = figures(capsys, record(tmp_path / "ideal.txt"))
    thresholds = [LOW + LSB * (i + 1) for i in range(7)]
    thresholds[3] = thresholds[4]
    _, bits = figures(capsys, record(tmp_path / "missing.txt", lambda vin: ideal_codes(vin, thresholds)))
    assert bits < ideal - 0.1


def test_wrong_frequency_misses_the_signal_bin(tmp_path, capsys):
    path = record(tmp_path / "ideal.txt")
    _, bits = figures(capsys, path, frequency=FREQUENCY * 9 / PERIODS)
    assert bits < 0


def test_codes_count_outputs_above_half_the_supply():
    instants = numpy.array([0.0, 1.0])
    table = {"time": [0.0, 1.0], **{name: [0.55, 0.65] for name in enob.BITS}}
    assert list(enob.codes(table, 1.2, instants)) == [0, 7]
    assert list(enob.codes(table, 1.0, instants)) == [7, 7]


def test_sinad_of_a_pure_tone_with_a_known_error():
    phase = 2 * math.pi * 3 * numpy.arange(64) / 64
    values = 2.0 * numpy.sin(phase) + 0.2 * numpy.cos(5 * phase) + 7.0
    assert enob.sinad(values, 3) == pytest.approx(20.0, abs=1e-9)
    assert enob.sinad(values, 15) == pytest.approx(-20.0, abs=1e-9)


# BAD INPUT

def failure(capsys, argv):
    assert enob.main(argv) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("error: ") and "Traceback" not in captured.err
    return captured.err


def test_garbled_number_fails(tmp_path, capsys):
    path = record(tmp_path / "garbled.txt")
    lines = path.read_text().splitlines()
    words = lines[600].split()
    words[4] = "1.2e-0x"
    lines[600] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    assert "not a number" in failure(capsys, arguments(path))


def test_missing_column_fails(tmp_path, capsys):
    path = record(tmp_path / "short.txt", drop="v(xdut.t3)")
    assert "no column t3" in failure(capsys, arguments(path))


def test_missing_record_fails(tmp_path, capsys):
    assert "no such file" in failure(capsys, arguments(tmp_path / "none.txt"))


def test_too_few_samples_fail(tmp_path, capsys):
    path = record(tmp_path / "ideal.txt")
    short = (START, START + 512 / RATE)
    assert "fewer than 1024" in failure(capsys, arguments(path, window=short, frequency=FREQUENCY * 3 / 3.5))
    coarse = tmp_path / "coarse.txt"
    lines = path.read_text().splitlines()
    coarse.write_text("\n".join(lines[:1] + lines[1::3]) + "\n")
    assert "points in the window" in failure(capsys, arguments(coarse))


def test_record_ending_inside_the_window_fails(tmp_path, capsys):
    path = record(tmp_path / "ideal.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1500]) + "\n")
    assert "record ends" in failure(capsys, arguments(path))


def test_window_without_whole_periods_fails(tmp_path, capsys):
    path = record(tmp_path / "ideal.txt")
    assert "not a whole number" in failure(capsys, arguments(path, frequency=FREQUENCY * 1.01))
    assert "share a factor" in failure(capsys, arguments(path, frequency=FREQUENCY * 8 / PERIODS))


def test_bad_option_fails_without_traceback(capsys):
    with pytest.raises(SystemExit) as stop:
        enob.main(["record", "x.txt", "--vdd", "1.2", "--rate", "fast", "--frequency", "5e6", "--window", "0:1e-6"])
    assert stop.value.code == 2
    assert "Traceback" not in capsys.readouterr().err


# MODEL BENCH

def test_bench_window_is_coherent_with_enough_samples():
    instants, periods = enob.sample_instants(enob.WINDOW, enob.RATE, enob.FREQUENCY)
    assert len(instants) == 1024 and periods == 7
    assert enob.WINDOW[0] >= enob.SINE_START


def test_sine_deck_drives_the_model_full_scale_at_5_mhz(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    deck = enob.sine_deck(tmp_path / "card.spice")
    assert "vsignal vin_source 0 sin(0.57 0.24 5e+06 1.15e-05)" in deck
    assert "+ trim_6_6 vdd 0 plexflash_model" in deck and "vdd 0 plexflash\n" not in deck
    assert f'.include "{tmp_path / "card.spice"}"' in deck


def test_bench_figure_from_a_calibrated_record(tmp_path):
    path = record(tmp_path / "enob.txt", start=enob.WINDOW[0], calibrated=True)
    table = enob.read_table(path, ["vin", "cal_done", *enob.BITS])
    instants = enob.WINDOW[0] + numpy.arange(SAMPLES) / RATE
    reference = sine_fit_enob(ideal_codes(sine(instants, enob.WINDOW[0])), PERIODS)
    assert enob.enob(enob.sine_sinad(table, VDD)) == pytest.approx(reference, abs=0.05)


def test_bench_figure_fails_before_calibration(tmp_path):
    path = record(tmp_path / "enob.txt", start=enob.WINDOW[0], calibrated=False)
    table = enob.read_table(path, ["vin", "cal_done", *enob.BITS])
    with pytest.raises(enob.MeasureError, match="did not finish its calibration"):
        enob.sine_sinad(table, VDD)


def test_bench_outside_signoff_fails_plainly(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert enob.main(["bench"]) == 1
    error = capsys.readouterr().err
    assert error.startswith("error: SIGNOFF_VDD is not set") and "Traceback" not in error
