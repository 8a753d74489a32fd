import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402

VDD = 1.2
STEP = 1e-9


def ramp_table(offsets, start=0.3, stop=0.84, points=5401, falling=False):
    """A ramp of VIN and ideal comparators whose thresholds sit offsets (volts) off the nominal ones."""
    time = [k * STEP for k in range(points)]
    vin = [start + (stop - start) * k / (points - 1) for k in range(points)]
    if falling:
        vin = vin[::-1]
    table = {"time": time, "vin": vin, "cal_done": [VDD] * points}
    for index, name in enumerate(measure.BITS):
        limit = measure.THRESHOLDS[index] + offsets[index]
        table[name] = [VDD if volts > limit else 0.0 for volts in vin]
    return table


def write(path, table):
    names = list(table)
    rows = [" ".join(names)] + [" ".join(f"{table[name][k]:.9e}" for name in names) for k in range(len(table["time"]))]
    path.write_text("\n".join(rows) + "\n")
    return path


def joined(first, second):
    shift = first["time"][-1] + STEP
    return {name: first[name] + [value + shift if name == "time" else value for value in second[name]] for name in first}


# CROSSINGS

def test_crossings_rising_and_falling_at_known_times():
    time = [0, 1, 2, 3, 4]
    values = [0, 1, 2, 1, 0]
    assert measure.crossings(time, values, 1.5) == [(1.5, 1), (2.5, -1)]


def test_crossings_honour_window():
    assert measure.crossings([0, 1, 2, 3, 4], [0, 1, 2, 1, 0], 1.5, start=2.0) == [(2.5, -1)]


# CHAIN

def test_chain_reads_known_threshold_error():
    offsets = [0.0, 0.012, 0.0, -0.006, 0.0, 0.0, 0.003]
    up, down = ramp_table(offsets), ramp_table(offsets, falling=True)
    table = joined(joined(up, up), down)
    n = len(up["time"]) * STEP
    figures = measure.chain(table, VDD, (0, n - STEP), (n, 2 * n - STEP), (2 * n, 3 * n - STEP))
    assert figures["code_faults"] == 0
    assert figures["cal_error_lsb"] == pytest.approx(0.2, abs=0.003)
    assert figures["raw_error_lsb"] == pytest.approx(0.2, abs=0.003)


@pytest.mark.parametrize("order", [1, -1])
def test_chain_picks_worst_in_either_order(order):
    offsets = [0.003 * order, 0, 0, 0, 0, 0, -0.009 * order][::order]
    up = ramp_table(offsets)
    down = ramp_table(offsets, falling=True)
    table = joined(up, down)
    n = len(up["time"]) * STEP
    figures = measure.chain(table, VDD, (0, n - STEP), (0, n - STEP), (n, 2 * n - STEP))
    assert figures["cal_error_lsb"] == pytest.approx(0.15, abs=0.003)


def test_chain_counts_missing_code_and_bubble():
    offsets = [0.0] * 7
    up = ramp_table(offsets)
    # Comparator 2 stuck low: code 3 and up become bubbles, and one comparator never switches.
    up["t2"] = [0.0] * len(up["time"])
    down = ramp_table(offsets, falling=True)
    table = joined(up, down)
    n = len(up["time"]) * STEP
    figures = measure.chain(table, VDD, (0, n - STEP), (0, n - STEP), (n, 2 * n - STEP))
    assert figures["code_faults"] >= 5


def test_chain_counts_calibration_not_done():
    up = ramp_table([0.0] * 7)
    down = ramp_table([0.0] * 7, falling=True)
    table = joined(up, down)
    table["cal_done"] = [0.0] * len(table["time"])
    n = len(up["time"]) * STEP
    assert measure.chain(table, VDD, (0, n - STEP), (0, n - STEP), (n, 2 * n - STEP))["code_faults"] == 1


def test_chain_swapped_ramps_are_faults():
    up = ramp_table([0.0] * 7)
    down = ramp_table([0.0] * 7, falling=True)
    table = joined(up, down)
    n = len(up["time"]) * STEP
    figures = measure.chain(table, VDD, (0, n - STEP), (n, 2 * n - STEP), (0, n - STEP))
    assert figures["code_faults"] > 0


def untrimmed_chain(offsets):
    """The untrimmed ramp over 0.33 to 0.81 V with the given offsets, then calibrated ramps up and down."""
    raw = ramp_table(offsets, start=0.33, stop=0.81, points=4801)
    up, down = ramp_table([0.0] * 7), ramp_table([0.0] * 7, falling=True)
    table = joined(joined(raw, up), down)
    n, m = len(raw["time"]) * STEP, len(up["time"]) * STEP
    return table, (0, n - STEP), (n, n + m - STEP), (n + m, n + 2 * m - STEP)


STAYS_LOW, STAYS_HIGH = 1.0, -1.0


def test_chain_slice_low_throughout_is_above_the_top():
    table, raw, up, down = untrimmed_chain([STAYS_LOW, 0, 0, 0, 0, 0, 0])
    figures = measure.chain(table, VDD, raw, up, down)
    # threshold 0 lies above 0.81 V, at least 7 LSB from 0.39 V (not 1 LSB to 0.33 V)
    assert figures["raw_error_lsb"] == pytest.approx(7.0, abs=1e-6)
    assert figures.notes == {"raw_error_lsb": "raw_error_lsb is a lower bound: slices 0 did not cross the untrimmed ramp"}
    assert figures["code_faults"] == 0


def test_chain_slice_high_throughout_is_below_the_bottom():
    table, raw, up, down = untrimmed_chain([0, 0, 0, 0, 0, 0, STAYS_HIGH])
    figures = measure.chain(table, VDD, raw, up, down)
    # threshold 6 lies below 0.33 V, at least 7 LSB from 0.75 V (not 1 LSB to 0.81 V)
    assert figures["raw_error_lsb"] == pytest.approx(7.0, abs=1e-6)
    assert "slices 6 did not" in figures.notes["raw_error_lsb"]


@pytest.mark.parametrize("offsets, worst", [
    ([0, STAYS_LOW, 0, 0, STAYS_HIGH, 0, 0], 6.0),    # 0.81 - 0.45 V against 0.63 - 0.33 V
    ([0, STAYS_HIGH, 0, 0, STAYS_LOW, 0, 0], 3.0),    # 0.45 - 0.33 V against 0.81 - 0.63 V
    ([STAYS_HIGH, 0, 0, 0, 0, 0, -0.09], 1.5),        # crossed slice 6 beyond bound 0 (1 LSB)
    ([0.09, 0, 0, 0, 0, 0, STAYS_HIGH], 7.0),         # bound 6 beyond crossed slice 0 (1.5 LSB)
])
def test_chain_untrimmed_worst_in_either_order(offsets, worst):
    table, raw, up, down = untrimmed_chain(offsets)
    figures = measure.chain(table, VDD, raw, up, down)
    assert figures["raw_error_lsb"] == pytest.approx(worst, abs=0.003)
    slices = " ".join(str(index) for index, offset in enumerate(offsets) if abs(offset) == 1.0)
    assert figures.notes["raw_error_lsb"] == f"raw_error_lsb is a lower bound: slices {slices} did not cross the untrimmed ramp"


def test_chain_every_slice_crossing_is_no_bound():
    table, raw, up, down = untrimmed_chain([0.003, 0, 0, 0, 0, 0, -0.012])
    figures = measure.chain(table, VDD, raw, up, down)
    assert figures["raw_error_lsb"] == pytest.approx(0.2, abs=0.003)
    assert figures.notes == {}


def test_chain_slice_that_only_falls_fails():
    table, raw, up, down = untrimmed_chain([STAYS_LOW, 0, 0, 0, 0, 0, 0])
    table["t0"][:100] = [VDD] * 100
    with pytest.raises(measure.MeasureError, match="comparator 0 fell on the rising untrimmed ramp"):
        measure.chain(table, VDD, raw, up, down)


def chain_options(raw, up, down):
    return [f"--{name}={start:.9e}:{stop:.9e}" for name, (start, stop) in zip(("raw", "up", "down"), (raw, up, down))]


def test_chain_command_line_prints_the_bound_before_the_figure(tmp_path, capsys):
    table, raw, up, down = untrimmed_chain([0, STAYS_LOW, 0, 0, 0, STAYS_HIGH, 0])
    path = write(tmp_path / "chain.txt", table)
    assert measure.main(["chain", str(path), "--vdd", "1.2", *chain_options(raw, up, down)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "code_faults = 0" and lines[1].startswith("cal_error_lsb = ")
    assert lines[2:] == ["# raw_error_lsb is a lower bound: slices 1 5 did not cross the untrimmed ramp",
                         "raw_error_lsb = 6"]


def test_chain_command_line_fails_on_a_garbled_record(tmp_path, capsys):
    table, raw, up, down = untrimmed_chain([STAYS_LOW, 0, 0, 0, 0, 0, 0])
    path = write(tmp_path / "chain.txt", table)
    rows = path.read_text().splitlines()
    rows[1000] = rows[1000].replace(" ", " x", 1)
    path.write_text("\n".join(rows) + "\n")
    assert measure.main(["chain", str(path), "--vdd", "1.2", *chain_options(raw, up, down)]) == 1
    captured = capsys.readouterr()
    assert captured.err.startswith("error: ") and "raw_error_lsb" not in captured.out


# SINE, LATENCY, TRANSITIONS

def test_sine_counts_codes_and_bubbles():
    table = ramp_table([0.0] * 7)
    assert measure.sine(table, VDD, (0, table["time"][-1])) == {"codes": 8, "bubbles": 0}
    table["t5"] = [VDD if 2000 <= k < 2010 else value for k, value in enumerate(table["t5"])]
    assert measure.sine(table, VDD, (0, table["time"][-1]))["bubbles"] == 1


def test_latency_is_delay_from_threshold_crossing():
    time = [k * 0.1e-9 for k in range(1000)]
    vin = [0.39 - 0.06 if moment < 10e-9 else 0.39 + 0.06 for moment in time]
    table = {"time": time, "vin": vin}
    for name in measure.BITS:
        table[name] = [0.0] * len(time)
    table["t0"] = [VDD if moment > 10e-9 + 7e-9 else 0.0 for moment in time]
    figures = measure.latency(table, VDD, [(0, 1, 0, 90e-9)])
    assert figures["latency_ns"] == pytest.approx(7.0, abs=0.15)
    with pytest.raises(measure.MeasureError):
        measure.latency(table, VDD, [(0, -1, 0, 90e-9)])


def test_latency_output_that_never_switches_counts_its_window():
    time = [k * 0.1e-9 for k in range(1000)]
    vin = [0.33 if moment < 10e-9 else 0.45 for moment in time]
    table = {"time": time, "vin": vin, **{name: [0.0] * len(time) for name in measure.BITS}}
    assert measure.latency(table, VDD, [(0, 1, 0, 90e-9)])["latency_ns"] == pytest.approx(80.0, abs=0.15)


def step_table(rise_ns=6.0, fall_ns=9.0, swapped=False):
    """Overdrive steps up at 20 ns and down at 60 ns; T3 follows after rise_ns and fall_ns."""
    time = [k * 0.1e-9 for k in range(1000)]
    overdrive = [0.015 if 20e-9 <= moment < 60e-9 else -0.015 for moment in time]
    follows = [20e-9 + rise_ns * 1e-9 <= moment < 60e-9 + fall_ns * 1e-9 for moment in time]
    if swapped:
        follows = [not high for high in follows]
    table = {"time": time, "overdrive": overdrive, **{name: [0.0] * len(time) for name in measure.BITS}}
    table["t3"] = [VDD if high else 0.0 for high in follows]
    return table


BANK_STEPS = ["--step", "3:up:10e-9:50e-9", "--step", "3:down:50e-9:90e-9"]


def test_bank_step_reads_slowest_edge(tmp_path, capsys):
    path = write(tmp_path / "w.txt", step_table())
    assert measure.main(["bank_step", str(path), "--vdd", "1.2", *BANK_STEPS]) == 0
    assert float(capsys.readouterr().out.split("=")[1]) == pytest.approx(9.0, abs=0.15)
    path = write(tmp_path / "w.txt", step_table(rise_ns=12.0, fall_ns=3.0))
    assert measure.main(["bank_step", str(path), "--vdd", "1.2", *BANK_STEPS]) == 0
    assert float(capsys.readouterr().out.split("=")[1]) == pytest.approx(12.0, abs=0.15)


def test_bank_step_swapped_output_counts_its_window(tmp_path, capsys):
    path = write(tmp_path / "w.txt", step_table(swapped=True))
    assert measure.main(["bank_step", str(path), "--vdd", "1.2", *BANK_STEPS]) == 0
    assert float(capsys.readouterr().out.split("=")[1]) == pytest.approx(30.0, abs=0.15)


def test_bank_step_fails_without_overdrive_or_on_garbage(tmp_path, capsys):
    table = step_table()
    table["vin"] = table.pop("overdrive")
    path = write(tmp_path / "w.txt", table)
    assert measure.main(["bank_step", str(path), "--vdd", "1.2", *BANK_STEPS]) == 1
    assert "no column overdrive" in capsys.readouterr().err
    path.write_text("time overdrive t0 t1 t2 t3 t4 t5 t6\n0 -0.015 0 0 0 0 0 0 0\n1e-9 0.015 0 0 0 x 0 0 0\n")
    assert measure.main(["bank_step", str(path), "--vdd", "1.2", *BANK_STEPS]) == 1
    assert measure.main(["bank_step", str(tmp_path / "none.txt"), "--vdd", "1.2", *BANK_STEPS]) == 1


def test_transitions_counts_extra_and_missing():
    table = ramp_table([0.0] * 7)
    assert measure.transitions(table, VDD, [(0, table["time"][-1])]) == {"extra_transitions": 0}
    table["t3"] = [0.0 if 3000 <= k < 3005 else value for k, value in enumerate(table["t3"])]
    table["t6"] = [0.0] * len(table["time"])
    assert measure.transitions(table, VDD, [(0, table["time"][-1])]) == {"extra_transitions": 3}


# FILES

def test_read_table_round_trip(tmp_path):
    table = ramp_table([0.0] * 7, points=11)
    read = measure.read_table(write(tmp_path / "w.txt", table), ["vin"])
    assert read["vin"][3] == pytest.approx(table["vin"][3])


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "none.txt", ["vin"])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time vin\n0 0.3\n1e-9 nan\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["vin"])
    path.write_text("time vin\n0 0.3\n1e-9 abc\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["vin"])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time vin\n0 0.3\n1e-9 0.4\n2e-9 0.5\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["vin", "t0"])


def test_command_line_fails_on_missing_input(tmp_path, capsys):
    assert measure.main(["sine", str(tmp_path / "none.txt"), "--vdd", "1.2", "--window", "0:1e-6"]) == 1


def test_command_line_prints_figures(tmp_path, capsys):
    path = write(tmp_path / "w.txt", ramp_table([0.0] * 7))
    assert measure.main(["sine", str(path), "--vdd", "1.2", "--window", "0:5.4e-6"]) == 0
    assert "codes = 8" in capsys.readouterr().out


def test_wrdata_names_are_bare():
    assert measure._bare("v(xdut.t0)") == "t0"
    assert math.isclose(measure.LSB, 0.06)


# TRIM

UNEQUAL = [0.3e-6, 0.2e-6, 0.25e-6, 0.2e-6, 0.4e-6, 0.2e-6, 0.2e-6, 0.2e-6, 0.3e-6, 0.2e-6, 0.2e-6, 0.25e-6, 0.2e-6, 0.3e-6]


def trim_windows(lengths):
    """Each segment holds VIN for 60 ns, ramps it until 40 ns before its end and waits; the window covers the ramp."""
    windows, start = [], 0.0
    for length in lengths:
        windows.append((start + 60e-9, start + length - 30e-9))
        start += length
    return windows


def trim_table(gain, offsets=None, lengths=(1e-6,) * 14, step=2e-9, gains=None, lag=0.0, rising=None):
    """Ideal comparators whose threshold falls by gain volts per code (gains, by slice, overrides), one VIN ramp per code pair.

    A comparator switches lag volts past its threshold in the ramp's direction, as a latency would.
    """
    offsets, gains = offsets or {}, gains or {}
    rising = measure.TRIM_RISING if rising is None else rising
    table = {"time": [], "vin": [], **{name: [] for name in measure.BITS}}
    start = 0.0
    for (low, high, up), length in zip(zip(measure.TRIM_LOW, measure.TRIM_HIGH, rising), lengths):
        for n in range(round(length / step)):
            moment = n * step
            share = min(1.0, max(0.0, (moment - 60e-9) / (length - 100e-9)))
            vin = 0.05 + 1.02 * (share if up else 1 - share)
            table["time"].append(start + moment)
            table["vin"].append(vin)
            for index, name in enumerate(measure.BITS):
                code = low if index < 4 else high
                limit = measure.THRESHOLDS[index] - gains.get(index, gain) * (code - 64) + offsets.get((index, code), 0.0)
                limit += lag if up else -lag
                table[name].append(min(VDD, max(0.0, VDD / 2 + 100 * (vin - limit))))
        start += length
    return table


WINDOWS = trim_windows((1e-6,) * 14)


def window_options(windows):
    return [option for start, stop in windows for option in ("--window", f"{start:.6e}:{stop:.6e}")]


def test_trim_range_and_step_from_known_gain():
    figures = measure.trim(trim_table(0.003), VDD, WINDOWS)
    assert figures["range_lsb"] == pytest.approx(63 * 0.003 / 0.06, rel=0.01)
    assert figures["step_lsb"] == pytest.approx(0.05, abs=0.002)


def test_trim_reads_segments_of_unequal_length():
    # Short ramps are steep, so the record is sampled finer.
    figures = measure.trim(trim_table(0.003, lengths=UNEQUAL, step=0.5e-9), VDD, trim_windows(UNEQUAL))
    assert figures["range_lsb"] == pytest.approx(63 * 0.003 / 0.06, rel=0.01)
    assert figures["step_lsb"] == pytest.approx(0.05, abs=0.002)


def test_trim_latency_drops_out_of_steps_and_range():
    # 10 mV of lag each way would move the steps read across directions by 0.33 LSB.
    figures = measure.trim(trim_table(0.003, lag=0.01), VDD, WINDOWS)
    assert figures["range_lsb"] == pytest.approx(63 * 0.003 / 0.06, rel=0.01)
    assert figures["step_lsb"] == pytest.approx(0.05, abs=0.002)


def test_trim_ramps_of_the_wrong_direction_fail():
    with pytest.raises(measure.MeasureError, match="did not switch down from high"):
        measure.trim(trim_table(0.003, rising=(1,) * 14), VDD, WINDOWS)
    with pytest.raises(measure.MeasureError, match="did not switch up from low"):
        measure.trim(trim_table(0.003, rising=[1 - up for up in measure.TRIM_RISING]), VDD, WINDOWS)


def test_trim_windows_of_another_layout_fail():
    # Windows of equal segments on a record of unequal ones put ramps across the window starts.
    with pytest.raises(measure.MeasureError):
        measure.trim(trim_table(0.003, lengths=UNEQUAL), VDD, WINDOWS)


@pytest.mark.parametrize("slice_index", [1, 5])
def test_trim_largest_step_found_on_either_slice(slice_index):
    # The MSB of one slice is 9 mV strong, so its 63 to 64 step grows to 12 mV.
    strong = [code for code in range(128) if code & 64]
    table = trim_table(0.003, {(slice_index, code): -0.009 for code in strong})
    figures = measure.trim(table, VDD, WINDOWS)
    assert figures["step_lsb"] == pytest.approx(0.2, abs=0.002)
    assert (figures["step_slice"], figures["step_code"]) == (slice_index, 64)


@pytest.mark.parametrize("slice_index", [2, 6])
def test_trim_smallest_range_found_on_either_slice(slice_index):
    figures = measure.trim(trim_table(0.003, gains={slice_index: 0.0015}), VDD, WINDOWS)
    assert figures["range_lsb"] == pytest.approx(63 * 0.0015 / 0.06, rel=0.01)
    assert figures["step_lsb"] == pytest.approx(0.05, abs=0.002)


def test_trim_range_beyond_ramp_is_a_bound():
    # 0.009 V a code puts code 0 of the upper slices and code 127 of the lower ones off the ramp.
    figures = measure.trim(trim_table(0.009), VDD, WINDOWS)
    ends = (0.05, 1.07)
    expected = min(min(ends[1] - measure.THRESHOLDS[6], measure.THRESHOLDS[0] - ends[0]), 63 * 0.009) / 0.06
    assert figures["range_lsb"] == pytest.approx(expected, rel=0.01)
    assert figures["step_lsb"] == pytest.approx(0.15, abs=0.002)


def test_trim_comparator_that_never_switches_fails():
    table = trim_table(0.003)
    table["t4"] = [0.0] * len(table["time"])
    with pytest.raises(measure.MeasureError):
        measure.trim(table, VDD, WINDOWS)


def test_trim_command_line_needs_a_window_a_code_pair(tmp_path, capsys):
    path = write(tmp_path / "trim.txt", trim_table(0.003, step=5e-9))
    assert measure.main(["trim", str(path), "--vdd", "1.2", *window_options(WINDOWS)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["step_lsb"]) == pytest.approx(0.05, abs=0.01)
    assert float(printed["range_lsb"]) == pytest.approx(3.15, abs=0.05)
    for options in ([], ["--window", "0:14e-6"], window_options(WINDOWS[:13])):
        with pytest.raises(SystemExit):
            measure.main(["trim", str(path), "--vdd", "1.2", *options])
    with pytest.raises(measure.MeasureError, match="13 windows for 14 code pairs"):
        measure.trim(trim_table(0.003), VDD, WINDOWS[:13])


def test_trim_garbled_record_fails(tmp_path, capsys):
    path = write(tmp_path / "trim.txt", trim_table(0.003, step=10e-9))
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace(lines[500].split()[3], "garbage", 1)
    path.write_text("\n".join(lines) + "\n")
    assert measure.main(["trim", str(path), "--vdd", "1.2", *window_options(WINDOWS)]) == 1
    err = capsys.readouterr().err
    assert err.startswith("error: ") and "not a number" in err and "Traceback" not in err


def test_trim_deck_and_configuration_follow_the_harness():
    root = Path(__file__).resolve().parent.parent
    sys.path.insert(0, str(root / "scripts"))
    import harness
    import tomllib
    assert (root / "benches" / "trim.sp").read_text() == harness.trim_deck()
    assert (harness.TRIM_LOW, harness.TRIM_HIGH, harness.TRIM_RISING) == (measure.TRIM_LOW, measure.TRIM_HIGH, measure.TRIM_RISING)
    config = tomllib.loads((root / "signoff" / "plexflash.toml").read_text())
    post = next(bench["post"] for bench in config["bench"] if bench["name"] == "trim")
    assert post.endswith(" " + harness.trim_windows())
    segments = harness.trim_segments()
    for segment, following in zip(segments, segments[1:]):
        assert segment["change"] < segment["ramp"] == segment["window"][0] < segment["peak"] < segment["window"][1] < following["change"]


# RECORDS THAT STOP EARLY

def cut(table, points):
    return {name: values[:points] for name, values in table.items()}


@pytest.mark.parametrize("points", [1200, 1350])
def test_trim_record_that_stops_early_fails(tmp_path, capsys, points):
    # 1200 points drop the last two segments; 1350 stops inside the code 127 ramp.
    path = write(tmp_path / "trim.txt", cut(trim_table(0.003, step=10e-9), points))
    assert measure.main(["trim", str(path), "--vdd", "1.2", *window_options(WINDOWS)]) == 1
    err = capsys.readouterr().err
    assert err.startswith("error: record ends at ") and "Traceback" not in err


def test_trim_record_that_stops_at_a_segment_fails_in_the_function():
    table = trim_table(0.003)
    table = cut(table, sum(moment < 12e-6 for moment in table["time"]))
    with pytest.raises(measure.MeasureError, match="record ends at 1.1998e-05 s, before the window that ends at 1.297e-05 s"):
        measure.trim(table, VDD, WINDOWS)


def test_chain_record_that_stops_in_the_down_ramp_fails():
    up, down = ramp_table([0.0] * 7), ramp_table([0.0] * 7, falling=True)
    table = cut(joined(joined(up, up), down), 3 * len(up["time"]) - 2000)
    n = len(up["time"]) * STEP
    with pytest.raises(measure.MeasureError, match="record ends at"):
        measure.chain(table, VDD, (0, n - STEP), (n, 2 * n - STEP), (2 * n, 3 * n - STEP))


@pytest.mark.parametrize("bench, option", [
    ("sine", ["--window", "0:5.4e-6"]),
    ("spike", ["--window", "0:2e-6", "--window", "2e-6:5.4e-6"]),
    ("latency", ["--step", "0:up:0:1e-6", "--step", "6:up:4e-6:5.4e-6"]),
])
def test_record_that_stops_early_fails(tmp_path, capsys, bench, option):
    path = write(tmp_path / "w.txt", cut(ramp_table([0.0] * 7), 3000))
    assert measure.main([bench, str(path), "--vdd", "1.2", *option]) == 1
    assert capsys.readouterr().err == "error: record ends at 2.999e-06 s, before the window that ends at 5.4e-06 s\n"


def test_latency_record_that_stops_before_the_output_fails():
    # VIN crosses at 10 ns but the record stops before T0 follows at 17 ns.
    time = [k * 0.1e-9 for k in range(150)]
    table = {"time": time, "vin": [0.33 if moment < 10e-9 else 0.45 for moment in time],
             **{name: [0.0] * len(time) for name in measure.BITS}}
    with pytest.raises(measure.MeasureError, match="record ends at"):
        measure.latency(table, VDD, [(0, 1, 0, 90e-9)])


def test_record_that_ends_on_the_window_passes():
    table = ramp_table([0.0] * 7)
    assert measure.sine(table, VDD, (0, 5.4e-6))["codes"] == 8


# INPUT RESISTANCE

def staircase(resistance, start=0.6e-6, dwell=100e-9, count=49, bump=None):
    """VIN steps of 10 mV from 0.33 V into a resistance to ground; bump = (level, amps) adds current."""
    time, vin, iin = [0.0], [0.33], [0.33 / resistance(0.33)]
    for k in range(count):
        level = 0.33 + 0.01 * k
        current = level / resistance(level) + (bump[1] if bump and bump[0] == k else 0.0)
        for moment in (start + k * dwell + 1e-9, start + (k + 1) * dwell):
            time.append(moment)
            vin.append(level)
            iin.append(current)
    return {"time": time, "vin": vin, "iin": iin}


def test_input_resistance_of_a_resistor():
    figures = measure.input_resistance(staircase(lambda v: 30e3), 0.6e-6, 100e-9, 49)
    assert figures["rin_kohm"] == pytest.approx(30.0, rel=1e-6)
    assert figures["iin_low_ua"] == pytest.approx(11.0, rel=1e-6)
    assert figures["iin_high_ua"] == pytest.approx(27.0, rel=1e-6)


@pytest.mark.parametrize("low_first", [True, False])
def test_input_resistance_takes_the_smallest(low_first):
    # a current of V / R(V) with R falling (or rising) along the range: the smallest incremental
    # resistance sits at the end where R is lowest
    slope = -20e3 if low_first else 20e3
    figures = measure.input_resistance(staircase(lambda v: 40e3 + slope * (v - 0.57)), 0.6e-6, 100e-9, 49)
    currents = [v / (40e3 + slope * (v - 0.57)) for v in (0.33 + 0.01 * k for k in range(49))]
    expected = min(0.01 / (b - a) for a, b in zip(currents, currents[1:])) / 1e3
    assert figures["rin_kohm"] == pytest.approx(expected, rel=1e-6)


def test_input_resistance_falling_current_fails():
    table = staircase(lambda v: 30e3, bump=(10, -2e-6))
    with pytest.raises(measure.MeasureError, match="did not rise"):
        measure.input_resistance(table, 0.6e-6, 100e-9, 49)


def test_input_resistance_record_too_short_fails():
    table = staircase(lambda v: 30e3, count=20)
    with pytest.raises(measure.MeasureError):
        measure.input_resistance(table, 0.6e-6, 100e-9, 49)


@pytest.mark.parametrize("levels", ["0.6e-6:100e-9", "0.6e-6:-1e-9:49", "a:b:c", "0.6e-6:100e-9:1"])
def test_zin_garbled_levels_fail(tmp_path, levels):
    with pytest.raises(SystemExit):
        measure.main(["zin", str(tmp_path / "zin.txt"), "--vdd", "1.2", "--levels", levels])
