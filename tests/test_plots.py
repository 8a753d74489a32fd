import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402
import plots  # noqa: E402

VDD = 1.2
LSB = measure.LSB
THRESHOLDS = measure.THRESHOLDS


def write_run(folder, bench, columns, options, corner="* run at tt, 1.2 V, 27 C"):
    """A run folder as signoff sim leaves it: deck, cells, post command and record."""
    run = folder / "spec" / bench / "tt"
    run.mkdir(parents=True)
    (run / "run.sp").write_text(f"{corner}\n.include cells.spice\n")
    (run / "cells.spice").write_text(f"* The cells of bench {bench}\n* comp_bank, extracted by the project\n")
    command = f"python3 scripts/measure.py {bench} $SIGNOFF_DIR/{bench}.txt --vdd $SIGNOFF_VDD {options}"
    (run / "post.log.cmd").write_text(f"cd /project && bash -e -o pipefail -c '{command}'\n")
    names = list(columns)
    lines = [" ".join(["time"] + [f"v({name})" for name in names[1:]])]
    lines += [" ".join(f"{columns[name][k]:.12e}" for name in names) for k in range(len(columns["time"]))]
    (run / f"{bench}.txt").write_text("\n".join(lines) + "\n")
    return run


def comparators(vin, thresholds):
    return {name: numpy.where(vin > thresholds[index], VDD, 0.0) for index, name in enumerate(measure.BITS)}


# TRIM

def trim_threshold(index, code, rising):
    """Slope of 3 mV a code, and falling ramps 50 mV low, so a wrong code or direction shows."""
    return THRESHOLDS[index] + 0.003 * (64 - code) - (0 if rising else 0.05)


def trim_run(folder, silent=None):
    pieces, windows = [], []
    for k, (low, high, rising) in enumerate(zip(measure.TRIM_LOW, measure.TRIM_HIGH, measure.TRIM_RISING)):
        time = k * 110e-9 + numpy.arange(401) * 0.25e-9
        vin = numpy.linspace(0.0, 1.2, 401) if rising else numpy.linspace(1.2, 0.0, 401)
        levels = [trim_threshold(index, low if index < 4 else high, rising) for index in range(7)]
        outputs = comparators(vin, levels)
        if silent == (k, 3):
            outputs["t3"] = numpy.full(401, VDD if not rising else 0.0)
        pieces.append({"time": time, "vin": vin, **outputs})
        windows.append(f"--window {float(time[0])!r}:{float(time[-1])!r}")
    columns = {name: numpy.concatenate([piece[name] for piece in pieces]) for name in pieces[0]}
    return write_run(folder, "trim", columns, " ".join(windows))


def test_trim_thresholds_by_slice_code_and_direction(tmp_path):
    points = plots.trim_thresholds(trim_run(tmp_path))
    assert [code for code, _ in points[0, True]] == [0, 31, 32, 61, 62, 63, 64, 127]
    assert [code for code, _ in points[0, False]] == [47, 48, 55, 56, 59, 60]
    assert [code for code, _ in points[6, False]] == [67, 68, 71, 72, 79, 80]
    for (index, rising), pairs in points.items():
        for code, volts in pairs:
            assert volts == pytest.approx(trim_threshold(index, code, rising), abs=0.002)


def test_trim_slice_that_does_not_switch_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="slice 3 did not switch at code 60"):
        plots.trim_thresholds(trim_run(tmp_path, silent=(1, 3)))


# LATENCY

DELAY_UP = [2.0 + 0.5 * index for index in range(7)]
DELAY_DOWN = [6.0 - 0.25 * index for index in range(7)]


def latency_run(folder, stuck=None):
    """Slot i: VIN steps from threshold i - 1 LSB to + 1 LSB at 50 ns and back at 150 ns, 0.2 ns edges."""
    time = numpy.arange(0, 1400e-9, 0.05e-9)
    corners, values = [0.0], [THRESHOLDS[0] - LSB]
    outputs = {name: ([0.0], [0.0]) for name in measure.BITS}
    steps = []
    for index in range(7):
        slot = 200e-9 * index
        low, high = THRESHOLDS[index] - LSB, THRESHOLDS[index] + LSB
        corners += [slot + 1e-9, slot + 50e-9, slot + 50.2e-9, slot + 150e-9, slot + 150.2e-9]
        values += [low, low, high, high, low]
        rise, fall = slot + 50.1e-9 + DELAY_UP[index] * 1e-9, slot + 150.1e-9 + DELAY_DOWN[index] * 1e-9
        for other, name in enumerate(measure.BITS):
            level = VDD if other < index or (other == index and index != stuck) else 0.0
            stay = VDD if other < index else 0.0
            moments, levels = outputs[name]
            if other == index:
                moments += [slot + 1e-9, rise - 0.1e-9, rise + 0.1e-9, fall - 0.1e-9, fall + 0.1e-9]
                levels += [0.0, 0.0, level, level, 0.0]
            else:
                moments.append(slot + 1e-9)
                levels.append(stay)
        steps += [f"--step {index}:up:{slot + 40e-9!r}:{slot + 120e-9!r}",
                  f"--step {index}:down:{slot + 140e-9!r}:{slot + 190e-9!r}"]
    columns = {"time": time, "vin": numpy.interp(time, corners, values)}
    for name, (moments, levels) in outputs.items():
        columns[name] = numpy.interp(time, moments, levels)
    return write_run(folder, "latency", columns, " ".join(steps))


def test_latency_of_each_slice_and_edge(tmp_path):
    delays = plots.slice_latencies(latency_run(tmp_path))
    for index in range(7):
        assert delays[index, 1] == pytest.approx(DELAY_UP[index], abs=0.02)
        assert delays[index, -1] == pytest.approx(DELAY_DOWN[index], abs=0.02)


def test_latency_output_that_never_follows_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="slice 4 did not follow its rising step"):
        plots.slice_latencies(latency_run(tmp_path, stuck=4))


# CODE TRACES

def chain_run(folder):
    time = numpy.arange(0, 3e-6, 1e-9)
    vin = numpy.interp(time, [0, 1e-6, 2e-6, 3e-6], [0.331, 0.331, 0.809, 0.331])
    columns = {"time": time, "vin": vin, **comparators(vin, THRESHOLDS), "cal_done": numpy.full(len(time), VDD)}
    return write_run(folder, "chain", columns, "--raw 0:0.5e-6 --up 1e-6:2e-6 --down 2e-6:2.9e-6")


def test_calibrated_ramp_spans_up_and_down_windows(tmp_path):
    time, vin, code = plots.calibrated_ramp(chain_run(tmp_path))
    assert time[0] == pytest.approx(1.0) and time[-1] == pytest.approx(2.9)
    assert list(code) == [sum(volts > level for level in THRESHOLDS) for volts in vin]
    assert code.max() == 7 and code.min() == 0


def sine_run(folder, options="--window 1e-6:2e-6"):
    time = numpy.arange(0, 2.1e-6, 1e-9)
    vin = 0.57 + 0.24 * numpy.sin(2 * numpy.pi * 2e6 * time)
    return write_run(folder, "sine", {"time": time, "vin": vin, **comparators(vin, THRESHOLDS)}, options)


def test_sine_codes_in_its_window(tmp_path):
    time, vin, code = plots.sine_codes(sine_run(tmp_path))
    assert time[0] == pytest.approx(1.0) and time[-1] == pytest.approx(2.0, abs=1e-3)
    assert sorted(set(code)) == list(range(8))


def test_sine_without_its_window_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="0 sine windows"):
        plots.sine_codes(sine_run(tmp_path, options=""))


# RUN FOLDERS

def test_run_found_in_exactly_one_folder(tmp_path):
    sine_run(tmp_path / "one")
    sine_run(tmp_path / "two")
    assert plots.find_run([tmp_path / "one", tmp_path / "three"], "sine") == tmp_path / "one" / "spec" / "sine" / "tt"
    with pytest.raises(plots.PlotError, match="more than one"):
        plots.find_run([tmp_path / "one", tmp_path / "two"], "sine")
    with pytest.raises(plots.PlotError, match="no run of chain"):
        plots.find_run([tmp_path / "one"], "chain")


def test_conditions_read_the_supply(tmp_path):
    run = write_run(tmp_path, "sine", {"time": [0, 1]}, "", corner="* run at ss_cold, 1.08 V, -40 C")
    assert plots.conditions(run) == ("ss_cold, 1.08 V, -40 C", 1.08)
    (run / "run.sp").write_text(".include cells.spice\n")
    with pytest.raises(plots.PlotError, match="run at"):
        plots.conditions(run)


def test_missing_record_fails(tmp_path):
    run = sine_run(tmp_path)
    (run / "sine.txt").unlink()
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.sine_codes(run)


def test_garbled_record_fails(tmp_path):
    run = sine_run(tmp_path)
    lines = (run / "sine.txt").read_text().splitlines()
    lines[1200] = lines[1200].replace("e", "x", 1)
    (run / "sine.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.sine_codes(run)


def test_record_that_stops_early_fails(tmp_path):
    run = sine_run(tmp_path, options="--window 1e-6:3e-6")
    with pytest.raises(plots.PlotError, match="record ends"):
        plots.sine_codes(run)


def test_garbled_post_command_fails(tmp_path):
    run = sine_run(tmp_path, options="--window 2e-6:1e-6")
    with pytest.raises(plots.PlotError, match="post.log.cmd: argument --window"):
        plots.sine_codes(run)


def test_cells_without_the_bank_line_fail(tmp_path):
    run = sine_run(tmp_path)
    assert plots.bank_netlist(run) == "bank extracted"
    (run / "cells.spice").write_text("* The cells of bench sine\n")
    with pytest.raises(plots.PlotError, match="how the bank was simulated"):
        plots.bank_netlist(run)


def test_missing_post_command_fails(tmp_path):
    run = sine_run(tmp_path)
    (run / "post.log.cmd").unlink()
    with pytest.raises(plots.PlotError, match="post.log.cmd: no such file"):
        plots.sine_codes(run)


# LAYOUT

def tiny_gds(path, leave_out=None):
    import klayout.db

    layout = klayout.db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tiny")
    for position, ((number, datatype), name, _) in enumerate(plots.LAYERS):
        if name == leave_out:
            continue
        shapes = top.shapes(layout.layer(number, datatype))
        shapes.insert(klayout.db.Box(position * 2000, 0, position * 2000 + 1000, 1000))
        shapes.insert(klayout.db.Box(position * 2000 + 500, 0, position * 2000 + 1500, 1000))
    ring = klayout.db.Polygon(klayout.db.Box(0, 2000, 4000, 6000))
    ring.insert_hole(klayout.db.Box(1000, 3000, 3000, 5000))
    top.shapes(layout.layer(10, 0)).insert(ring)
    layout.write(str(path))
    return path


def test_layout_shapes_merged_with_holes(tmp_path):
    name, shapes = plots.layout_shapes(tiny_gds(tmp_path / "tiny.gds"))
    assert name == "tiny"
    assert len(shapes["Activ"]) == 1
    hull = shapes["Activ"][0][0]
    assert hull[:, 0].min() == pytest.approx(2.0) and hull[:, 0].max() == pytest.approx(3.5)
    rings = max(shapes["Metal2"], key=len)
    assert len(rings) == 2 and rings[1][:, 0].max() == pytest.approx(3.0)


def test_layout_without_a_layer_or_file_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no layer MIM"):
        plots.layout_shapes(tiny_gds(tmp_path / "tiny.gds", leave_out="MIM"))
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.layout_shapes(tmp_path / "none.gds")


# COMMAND LINE

def test_command_line_draws_every_png_small(tmp_path, capsys):
    trim_run(tmp_path / "trim")
    latency_run(tmp_path / "latency")
    chain_run(tmp_path / "chain")
    sine_run(tmp_path / "sine")
    doc = tmp_path / "doc"
    doc.mkdir()
    folders = [str(tmp_path / bench) for bench in ("trim", "latency", "chain", "sine")]
    assert plots.main([*folders, "--gds", str(tiny_gds(tmp_path / "tiny.gds")), "--to", str(doc)]) == 0
    drawn = sorted(path.name for path in doc.iterdir())
    assert drawn == ["calibrated_ramp.png", "comp_bank_gds.png", "latency.png", "sine_codes.png", "trim_thresholds.png"]
    assert all(0 < (doc / name).stat().st_size < 150_000 for name in drawn)


def test_command_line_fails_plainly_on_a_missing_run(tmp_path, capsys):
    sine_run(tmp_path / "sine")
    assert plots.main([str(tmp_path / "sine"), "--gds", str(tmp_path / "none.gds"), "--to", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("error: no run of trim") and "Traceback" not in error
