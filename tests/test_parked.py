import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402
import parked  # noqa: E402

VDD = 1.2


def quiet_table(end, points=2001):
    time = [end * k / (points - 1) for k in range(points)]
    return {"time": time, "vin": [0.5] * points, **{name: [0.0] * points for name in measure.BITS}}


def toggle(table, name, moments):
    """Switch an output at each moment, starting low."""
    level, marks = 0.0, sorted(moments)
    values = []
    for moment in table["time"]:
        while marks and moment >= marks[0]:
            level = VDD - level
            marks.pop(0)
        values.append(level)
    table[name] = values


def test_park_schedule_times_and_windows():
    schedule, windows, end = parked.park_schedule([(0, 0.40), (0, 0.41)], 1e-6, 0.5e-6)
    assert schedule[0] == (0.0, 0.40)
    assert windows == [(0, pytest.approx(1.03e-6), pytest.approx(1.5e-6)), (0, pytest.approx(1.53e-6), pytest.approx(2.0e-6))]
    assert end == pytest.approx(2.0e-6)


def test_park_schedule_visits_reset_level_first():
    schedule, windows, end = parked.park_schedule([(2, 0.50, 0.44)], 1e-6, 200e-9, reset=100e-9)
    assert (pytest.approx(1.02e-6), 0.44) == schedule[2]
    assert windows[0][1] == pytest.approx(1.13e-6)
    assert end == pytest.approx(1.3e-6)


# PARKED COUNT

SLICE_PARK = 1.5e-6  # three levels of 0.5 us


def settled_table():
    """Every output rises once, on its slice's middle level."""
    table = quiet_table(7 * SLICE_PARK, points=2101)
    for index, name in enumerate(measure.BITS):
        toggle(table, name, [index * SLICE_PARK + 0.6e-6])
    return table


def count(table):
    return parked.trigger_figure(table, VDD, 0.0, 7 * SLICE_PARK)


def test_trigger_figure_each_output_rising_once_is_clean():
    assert count(settled_table()) == {"extra_transitions": 0, "silent_outputs": 0}


def test_trigger_figure_switch_after_vin_moves_on_counts_nothing():
    table = settled_table()
    toggle(table, "t2", [3 * SLICE_PARK + 25e-9])
    assert count(table) == {"extra_transitions": 0, "silent_outputs": 0}


@pytest.mark.parametrize("moments", [[], [7 * SLICE_PARK + 25e-9]])
def test_trigger_figure_last_output_that_never_rises_is_silent(moments):
    table = settled_table()
    toggle(table, "t6", moments)
    assert count(table) == {"extra_transitions": 0, "silent_outputs": 1}


def test_trigger_figure_output_held_high_or_falling_is_silent():
    table = settled_table()
    table["t1"] = [VDD] * len(table["time"])
    table["t4"] = [VDD - volts for volts in table["t4"]]
    assert count(table) == {"extra_transitions": 0, "silent_outputs": 2}


def test_trigger_figure_counts_every_toggle():
    table = settled_table()
    # slice 3 rises on its middle level and toggles every 60 ns to the end of its parking
    toggle(table, "t3", [3 * SLICE_PARK + 0.6e-6 + 60e-9 * k for k in range(15)])
    assert count(table) == {"extra_transitions": 14, "silent_outputs": 0}


@pytest.mark.parametrize("first, second", [(("t1", 3), ("t4", 6)), (("t1", 6), ("t4", 3))])
def test_trigger_figure_sums_unequal_extras_in_either_order(first, second):
    table = settled_table()
    for name, times in (first, second):
        index = measure.BITS.index(name)
        toggle(table, name, [index * SLICE_PARK + 0.6e-6 + 60e-9 * k for k in range(times)])
    assert count(table) == {"extra_transitions": 7, "silent_outputs": 0}


def test_trigger_figure_needs_the_whole_parked_run():
    table = settled_table()
    short = {name: values[:1500] for name, values in table.items()}
    with pytest.raises(measure.MeasureError):
        count(short)


# HYSTERESIS CRAWLS

MIDDLES = [0.39 + 0.06 * i for i in range(7)]


def comparator_table(schedule, middles, hysteresis, delay=0.0, step=1e-9):
    """VIN along schedule and ideal outputs with a static hysteresis (LSB) about each middle, lagging VIN by delay."""
    times, volts = [moment for moment, _ in schedule], [level for _, level in schedule]
    time = [k * step for k in range(math.ceil(times[-1] / step))] + [times[-1]]
    table = {"time": time, "vin": [measure.value_at(times, volts, moment) for moment in time]}
    for index, name in enumerate(measure.BITS):
        high, low = (middles[index] + sign * hysteresis[index] * measure.LSB / 2 for sign in (1, -1))
        state, values = False, []
        for moment in time:
            seen = measure.value_at(times, volts, max(0.0, moment - delay))
            state = seen > high or (state and seen >= low)
            values.append(VDD if state else 0.0)
        table[name] = values
    return table


def triangle(hysteresis, delay=0.0, start=0.2e-6):
    schedule, windows, end = parked.triangle_schedule(MIDDLES, start)
    first = MIDDLES[6] + 0.03 * measure.LSB
    table = comparator_table([(0.0, first), (start, first)] + schedule, MIDDLES, hysteresis, delay)
    return table, windows


def test_triangle_schedule_crawls_each_slice_from_the_top():
    schedule, windows, end = parked.triangle_schedule(MIDDLES, 1e-6)
    assert [index for index, *_ in windows] == [6, 5, 4, 3, 2, 1, 0]
    crawl = 2 * parked.CRAWL_BAND / parked.CRAWL_SLOPE
    for index, fall, turn, stop in windows:
        assert turn - fall == pytest.approx(crawl + parked.CRAWL_HOLD)
        assert stop - turn == pytest.approx(crawl + parked.CRAWL_HOLD)
        inside = [volts for moment, volts in schedule if fall <= moment <= stop]
        assert inside[0] == pytest.approx(MIDDLES[index] + parked.CRAWL_BAND)
        assert min(inside) == pytest.approx(MIDDLES[index] - parked.CRAWL_BAND)
        assert inside[-1] == pytest.approx(MIDDLES[index] + parked.CRAWL_BAND)
    assert windows[-1][3] == end
    assert all(later > earlier for (earlier, _), (later, _) in zip(schedule, schedule[1:]))


def test_hysteresis_bounds_known_answer():
    hysteresis = [0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07]
    table, windows = triangle(hysteresis)
    bounds = parked.hysteresis_bounds(table, VDD, windows)
    assert [bounds[i] for i in range(7)] == pytest.approx(hysteresis, abs=0.002)


def test_hysteresis_bounds_add_twice_the_lag():
    table, windows = triangle([0.04] * 7, delay=20e-9)
    lag = parked.CRAWL_SLOPE * 20e-9 / measure.LSB
    bounds = parked.hysteresis_bounds(table, VDD, windows)
    assert list(bounds.values()) == pytest.approx([0.04 + 2 * lag] * 7, abs=0.002)


def test_hysteresis_beyond_the_band_reads_the_band_or_no_bound():
    band = parked.CRAWL_BAND / measure.LSB
    table, windows = triangle([2 * band - 0.01, 2 * band + 0.02, 0, 0, 0, 0, 0], delay=40e-9)
    bounds = parked.hysteresis_bounds(table, VDD, windows)
    assert bounds[0] == pytest.approx(2 * band, abs=0.002)
    assert bounds[1] == math.inf


@pytest.mark.parametrize("first, second", [((2, 0.03), (5, 0.08)), ((2, 0.08), (5, 0.03))])
def test_hysteresis_figure_takes_the_largest_slice_in_either_order(monkeypatch, tmp_path, first, second):
    hysteresis = [0.02] * 7
    for index, value in (first, second):
        hysteresis[index] = value
    figures, notes = run_trigger(monkeypatch, tmp_path, hysteresis)
    assert figures["hysteresis_lsb"] == pytest.approx(0.08, abs=0.002)
    assert figures["extra_transitions"] == 0
    assert figures["silent_outputs"] == 0
    values = [float(word) for word in notes[0].split(":")[1].split("(")[0].split()]
    assert values == pytest.approx(hysteresis, abs=0.002)


def test_hysteresis_bounds_swapped_edges_have_no_bound():
    table, windows = triangle([0.04] * 7)
    table["t3"] = [VDD - volts for volts in table["t3"]]
    bounds = parked.hysteresis_bounds(table, VDD, windows)
    assert bounds[3] == math.inf
    assert bounds[2] == pytest.approx(0.04, abs=0.002)


def test_hysteresis_bounds_toggling_output_has_no_bound():
    table, windows = triangle([0.04] * 7)
    index, fall, turn, stop = windows[0]
    toggle(table, "t6", [fall + k * 60e-9 for k in range(1, 9)])
    assert parked.hysteresis_bounds(table, VDD, windows)[6] == math.inf


def test_hysteresis_bounds_ignore_the_rise_of_an_output_left_low():
    # slice 6 stays low at 0.03 LSB above its middle and rises on the move to the band's top
    table, windows = triangle([0.04] * 6 + [0.08])
    index, fall, *_ = windows[0]
    assert [edge for _, edge in measure.crossings(table["time"], table["t6"], VDD / 2, 0.0, fall)] == [1]
    assert parked.hysteresis_bounds(table, VDD, windows)[6] == pytest.approx(0.08, abs=0.002)


def test_hysteresis_bounds_need_the_whole_record():
    table, windows = triangle([0.04] * 7)
    short = {name: values[:-200] for name, values in table.items()}
    with pytest.raises(measure.MeasureError):
        parked.hysteresis_bounds(short, VDD, windows)


# WHOLE BENCH ON A STAND-IN SIMULATOR

def stand_in(hysteresis, text=None):
    """Writes what ngspice would for ideal comparators, or the given text."""
    def simulate(deck, folder, name):
        if text is not None:
            (folder / "parked.txt").write_text(text)
            return ""
        words = deck.split("vsignal vin_source 0 pwl(", 1)[1].split(")", 1)[0].split()
        schedule = [(float(words[k]), float(words[k + 1])) for k in range(0, len(words), 2)]
        table = comparator_table(schedule, MIDDLES, hysteresis, step=2e-9)
        names = list(table)
        rows = [" ".join(names)]
        rows += [" ".join(f"{table[name][k]:.9e}" for name in names) for k in range(len(table["time"]))]
        (folder / "parked.txt").write_text("\n".join(rows) + "\n")
        return ""
    return simulate


def run_trigger(monkeypatch, tmp_path, hysteresis, text=None):
    monkeypatch.setattr(parked, "header_lines", lambda: [])
    monkeypatch.setattr(parked, "simulate", stand_in(hysteresis, text))
    # ramp thresholds 0.05 LSB either side of the middle
    thresholds = [(middle + 0.003, middle - 0.003) for middle in MIDDLES]
    return parked.trigger(tmp_path, VDD, thresholds, [64] * 7)


def test_trigger_bench_prints_every_figure(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(parked, "calibrated", lambda folder, vdd: ([(m + 0.003, m - 0.003) for m in MIDDLES], [64] * 7))
    monkeypatch.setattr(parked, "header_lines", lambda: [])
    monkeypatch.setattr(parked, "simulate", stand_in([0.04] * 7))
    assert parked.main(["trigger"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "extra_transitions = 0" in lines
    assert "silent_outputs = 0" in lines
    assert any(line.startswith("hysteresis_lsb = 0.04") for line in lines)
    assert any(line.startswith("# hysteresis_lsb by slice") and "upper bounds" in line for line in lines)


def test_trigger_bench_counts_a_stuck_slice(monkeypatch, tmp_path):
    # hysteresis far beyond the parked offsets keeps every output low
    figures, _ = run_trigger(monkeypatch, tmp_path, [0.02] * 6 + [1.0])
    assert figures["silent_outputs"] == 1
    assert figures["hysteresis_lsb"] == math.inf


HEADER = "time vin " + " ".join(measure.BITS) + "\n"
RECORDS = {
    "missing": None,
    "empty": "",
    "no vin": "time v(t0)\n0 0\n1e-9 0\n",
    "not a number": HEADER + "0 0.4 0 0 0 0 0 0 x\n1e-9 0.4 0 0 0 0 0 0 0\n",
    "cut short": HEADER + "0 0.4 0 0 0 0 0 0 0\n1e-9 0.4 0 0 0 0 0 0 0\n",
}


@pytest.mark.parametrize("text", RECORDS.values(), ids=RECORDS.keys())
def test_trigger_bench_fails_on_a_missing_or_garbled_record(monkeypatch, tmp_path, capsys, text):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(parked, "calibrated", lambda folder, vdd: ([(m + 0.003, m - 0.003) for m in MIDDLES], [64] * 7))
    monkeypatch.setattr(parked, "header_lines", lambda: [])
    if text is None:
        monkeypatch.setattr(parked, "simulate", lambda deck, folder, name: "")
    else:
        monkeypatch.setattr(parked, "simulate", stand_in([0.04] * 7, text))
    assert parked.main(["trigger"]) == 1
    assert "error" in capsys.readouterr().err


@pytest.mark.parametrize("moved", [(0, 0.3), (6, 0.35)])
def test_ripple_figure_is_next_offset_past_largest_move(moved):
    offsets, windows, table = ripple_windows()
    assert parked.ripple_figure(table, VDD, windows, offsets) == {"shift_lsb": parked.RIPPLE_OFFSETS_LSB[0]}
    slice_index, lsb = moved
    move(table, windows, offsets, slice_index, lsb)
    expected = parked.RIPPLE_OFFSETS_LSB[parked.RIPPLE_OFFSETS_LSB.index(lsb) + 1]
    assert parked.ripple_figure(table, VDD, windows, offsets) == {"shift_lsb": expected}


@pytest.mark.parametrize("first, second", [((0, 0.35), (6, 0.3)), ((0, 0.3), (6, 0.35))])
def test_ripple_figure_takes_the_larger_move_in_either_order(first, second):
    offsets, windows, table = ripple_windows()
    move(table, windows, offsets, *first)
    move(table, windows, offsets, *second)
    assert parked.ripple_figure(table, VDD, windows, offsets) == {"shift_lsb": 0.4}


def ripple_windows():
    per_slice = 2 * len(parked.RIPPLE_OFFSETS_LSB)
    offsets = [lsb for _ in range(7) for lsb in parked.RIPPLE_OFFSETS_LSB for _side in (0, 1)]
    windows = [(k // per_slice, k * 100e-9, (k + 1) * 100e-9) for k in range(7 * per_slice)]
    return offsets, windows, quiet_table(7 * per_slice * 100e-9, points=7 * per_slice * 100 + 1)


def move(table, windows, offsets, slice_index, lsb):
    position = next(k for k, (index, _, _) in enumerate(windows) if index == slice_index and offsets[k] == lsb)
    toggle(table, measure.BITS[slice_index], [windows[position][1] + 20e-9, windows[position][1] + 60e-9])


def test_ripple_figure_moving_at_largest_offset_is_unbounded():
    offsets = [parked.RIPPLE_OFFSETS_LSB[-1]]
    table = quiet_table(1e-6)
    toggle(table, "t0", [0.5e-6])
    assert parked.ripple_figure(table, VDD, [(0, 0.0, 1e-6)], offsets) == {"shift_lsb": float("inf")}


def test_ripple_figure_needs_one_offset_per_window():
    with pytest.raises(ValueError):
        parked.ripple_figure(quiet_table(1e-6), VDD, [(0, 0.0, 1e-6)], [])


@pytest.mark.parametrize("stage_figures, runs, expected", [
    ([0.3], 1, 0.3),
    ([0.35, 0.3], 2, 0.35),
    ([0.35, 0.4], 2, 0.4),
    ([0.35, float("inf")], 2, float("inf")),
])
def test_ripple_runs_further_offsets_only_after_a_move(monkeypatch, tmp_path, stage_figures, runs, expected):
    names, figures = [], list(stage_figures)
    monkeypatch.setattr(parked, "header_lines", lambda: [])
    monkeypatch.setattr(parked, "simulate", lambda deck, folder, name: names.append(name))
    monkeypatch.setattr(parked.measure, "read_table", lambda path, columns: {})
    monkeypatch.setattr(parked, "ripple_figure", lambda table, vdd, windows, offsets: {"shift_lsb": figures.pop(0)})
    thresholds = [(0.39 + 0.06 * i, 0.39 + 0.06 * i) for i in range(7)]
    assert parked.ripple(tmp_path, VDD, thresholds, [64] * 7) == {"shift_lsb": expected}
    assert names == ["parked_0", "parked_1"][:runs]


def test_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_DIR", "/nonexistent")
    assert parked.main(["trigger"]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
