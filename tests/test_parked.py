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


def test_trigger_figure_counts_extra_and_other_slices():
    table = quiet_table(7e-6)
    windows = [(i, i * 1e-6 + parked.SETTLE, (i + 1) * 1e-6) for i in range(7)]
    assert parked.trigger_figure(table, VDD, windows) == {"extra_transitions": 0}
    toggle(table, "t3", [3.2e-6])
    assert parked.trigger_figure(table, VDD, windows) == {"extra_transitions": 0}
    toggle(table, "t3", [3.2e-6, 3.4e-6, 3.6e-6])
    toggle(table, "t5", [2.5e-6])
    # slice 3 switched three times (two extra) and slice 5 once inside slice 2's parking
    assert parked.trigger_figure(table, VDD, windows) == {"extra_transitions": 3}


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
