import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import calibrated_run as run  # noqa: E402
import measure  # noqa: E402

VDD = 1.2


def level(points, moment):
    """VIN's base at a moment, by linear interpolation of the PWL points."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= moment <= t1:
            return v0 + (v1 - v0) * (moment - t0) / (t1 - t0)
    raise AssertionError(f"{moment} outside the PWL")


# TIMELINE

def test_vin_points_rise_in_time():
    points = run.vin_points()
    assert all(t1 > t0 for (t0, _), (t1, _) in zip(points, points[1:]))
    assert points[-1][0] == run.END


def test_ramps_and_levels():
    points = run.vin_points()
    assert level(points, run.RAMP_UP) == pytest.approx(0.36)
    assert level(points, run.RAMP_DOWN) == pytest.approx(0.78)
    assert level(points, run.RAMP_END) == pytest.approx(0.36)
    # 0.12 mV/ns on both ramps
    assert (0.78 - 0.36) / (run.RAMP_DOWN - run.RAMP_UP) == pytest.approx(0.12e6)
    for moment in (run.SINE_START, (run.SINE_START + run.SINE_END) / 2, run.SINE_END):
        assert level(points, moment) == pytest.approx(0.57)
    for moment in (run.POWER_START, run.POWER_END):
        assert level(points, moment) == pytest.approx(0.57)


def test_each_step_is_centred_on_its_threshold():
    points = run.vin_points()
    for i, threshold in enumerate(measure.THRESHOLDS):
        start = run.STEPS_START + i * run.STEP_PERIOD
        low, high = level(points, start - 1e-9), level(points, start + 100e-9)
        assert (low + high) / 2 == pytest.approx(threshold)
        assert high - low == pytest.approx(2 * measure.LSB)
        assert level(points, start + 220e-9) == pytest.approx(low)


def test_latency_windows_hold_their_step():
    steps = run.latency_steps()
    assert len(steps) == 14
    assert [(index, edge) for index, edge, _, _ in steps] == [(i, e) for i in range(7) for e in (1, -1)]
    points = run.vin_points()
    for index, edge, start, stop in steps:
        before, after = level(points, start + 1e-9), level(points, stop - 1e-9)
        threshold = measure.THRESHOLDS[index]
        assert (before - threshold) * edge < 0 < (after - threshold) * edge
    assert all(stop <= next_start for (_, _, _, stop), (_, _, next_start, _) in zip(steps, steps[1:]))


def test_parts_start_after_vin_settles():
    points = run.vin_points()
    last_move = max(t1 for (t0, v0), (t1, v1) in zip(points, points[1:]) if v1 != v0 and t1 <= run.SINE_START)
    assert run.SINE_START - last_move >= 200e-9
    last_move = max(t1 for (t0, v0), (t1, v1) in zip(points, points[1:]) if v1 != v0 and t1 <= run.STEPS_START)
    assert run.STEPS_START - last_move >= 200e-9
    last_move = max(t1 for (t0, v0), (t1, v1) in zip(points, points[1:]) if v1 != v0 and t1 <= run.POWER_START)
    assert run.POWER_START - last_move >= 200e-9
    assert run.SPIKE_GATE[0] < run.RAMP_UP and run.RAMP_END < run.SPIKE_GATE[1] < run.SINE_START
    # two periods of 2 MHz
    assert run.SINE_END - run.SINE_START == pytest.approx(2 / 2e6)


def test_deck_names_every_part(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    text = run.deck()
    assert "$ROOT" not in text
    assert ".meas tran code_6_6 find v(trim_6_6) at=1.849e-05" in text
    assert ".meas tran supply_current avg i(vsupply) from=2.32e-05 to=2.52e-05" in text
    assert "u(time-1.145e-05)*u(1.855e-05-time)" in text
    assert "u(time-1.88e-05)*u(1.98e-05-time)" in text


def test_deck_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(run.BenchError, match="SIGNOFF_HEADER"):
        run.deck()


# READING THE RUN

def test_trim_codes_read_each_bit():
    bits = {0: 85, 1: 42, 6: 127}
    lines = [f"code_{i}_{b} = {VDD * ((bits.get(i, 64) >> b) & 1):.4g}" for i in range(7) for b in range(7)]
    codes = run.trim_codes("\n".join(lines) + "\n", VDD)
    assert codes == [85, 42, 64, 64, 64, 64, 127]


@pytest.mark.parametrize("text", ["", "code_0_0 = \n", "code_0_0 = garbled\n", "code_0_00 = 1.2\n"])
def test_missing_or_garbled_measure_fails(text):
    with pytest.raises(run.BenchError):
        run.measured(text, "code_0_0")


def test_measure_names_do_not_run_together():
    assert run.measured("supply_current_b = 1\nsupply_current = -4e-4\n", "supply_current") == -4e-4


def test_power_from_supply_current():
    # 0.5 mA drawn from a 1.2 V supply is 0.6 mW; the current out of the source reads negative
    assert run.figures("power", "supply_current = -5e-4\n", None, VDD) == {"power_mw": pytest.approx(0.6)}
    assert run.figures("power", "supply_current = -5e-4\n", None, 1.08) == {"power_mw": pytest.approx(0.54)}


# SHARED RUN

@pytest.fixture
def shared(tmp_path, monkeypatch):
    """Two bench folders with the same header and netlist but for their title lines, and a stand-in
    simulator that counts its runs."""
    root = tmp_path / "root"
    for folder in ("spice", "build/cosim"):
        (root / folder).mkdir(parents=True)
    (root / "spice" / "plexflash.spice").write_text("* top\n.subckt plexflash a\n.ends\n")
    (root / "build" / "cosim" / "cal_fsm_cosim.so").write_bytes(b"logic")
    benches = []
    for name in ("spike", "ripple"):
        folder = tmp_path / name
        folder.mkdir()
        (folder / "header.spice").write_text(".option seed=1\n")
        (folder / "cells.spice").write_text(f"* The cells of bench {name}\n.subckt cell a\n.ends\n")
        benches.append(folder)
    monkeypatch.setattr(run, "ROOT", root)
    monkeypatch.setattr(run, "SHARED", root / "build" / "shared_calibration")
    runs = []

    def stand_in(text, folder, name):
        runs.append(folder)
        (folder / f"{name}.sp").write_text(text)
        (folder / f"{name}.log").write_text("log\n")
        (folder / run.RECORD).write_text(f"record of run {len(runs)}\n")
        return f"done_level = {len(runs)}\n"

    monkeypatch.setattr(run, "simulate", stand_in)

    def use(folder):
        monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
        monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    return benches, runs, use


def deck_for(folder):
    return f'* calibrated run\n.include "{folder}/header.spice"\n.include "{folder}/cells.spice"\ntran 1n 1u\n'


def test_second_bench_reads_the_first_run(shared):
    (first, second), runs, use = shared
    use(first)
    text, origin = run.shared_simulation(deck_for(first), first)
    assert text == "done_level = 1\n" and origin.endswith("run here")
    use(second)
    text, origin = run.shared_simulation(deck_for(second), second)
    assert text == "done_level = 1\n" and origin.endswith("read from the run of another bench")
    assert len(runs) == 1
    assert (second / run.RECORD).read_text() == "record of run 1\n"
    assert (second / "calibrated.log").exists() and (second / "calibrated.sp").exists()


@pytest.mark.parametrize("change", ["header", "netlist", "deck", "logic", "top"])
def test_any_input_change_runs_again(shared, change):
    (first, second), runs, use = shared
    use(first)
    run.shared_simulation(deck_for(first), first)
    use(second)
    text = deck_for(second)
    if change == "header":
        (second / "header.spice").write_text(".option seed=2\n")
    elif change == "netlist":
        (second / "cells.spice").write_text("* The cells of bench ripple\n.subckt cell a b\n.ends\n")
    elif change == "deck":
        text = text.replace("tran 1n 1u", "tran 1n 2u")
    elif change == "logic":
        (run.ROOT / "build" / "cosim" / "cal_fsm_cosim.so").write_bytes(b"other logic")
    else:
        (run.ROOT / "spice" / "plexflash.spice").write_text("* top\n.subckt plexflash a b\n.ends\n")
    stdout, origin = run.shared_simulation(text, second)
    assert len(runs) == 2 and stdout == "done_level = 2\n" and origin.endswith("run here")


def test_failed_run_is_not_kept(shared, monkeypatch):
    (first, second), runs, use = shared

    def failing(text, folder, name):
        runs.append(folder)
        (folder / f"{name}.log").write_text(f"log of failed run {len(runs)}\n")
        raise run.BenchError("ngspice failed on calibrated.sp: timestep too small")

    monkeypatch.setattr(run, "simulate", failing)
    for folder in (first, second):
        use(folder)
        with pytest.raises(run.BenchError, match="timestep too small"):
            run.shared_simulation(deck_for(folder), folder)
    assert len(runs) == 2
    assert (second / "calibrated.log").read_text() == "log of failed run 2\n"


def test_missing_netlist_fails(shared):
    (first, _), runs, use = shared
    use(first)
    (first / "cells.spice").unlink()
    with pytest.raises(run.BenchError, match="cannot key"):
        run.shared_simulation(deck_for(first), first)
    assert not runs


def test_unfinished_calibration_fails(shared, monkeypatch):
    (first, _), runs, use = shared
    use(first)
    monkeypatch.setattr(run, "deck", lambda: deck_for(first))
    with pytest.raises(run.BenchError, match="calibration did not finish"):
        run.calibrated_run(first, 4.0)  # done_level = 1 V stands under half of a 4 V supply


def test_bench_without_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert run.main(["sine"]) == 1
    assert "error:" in capsys.readouterr().err
