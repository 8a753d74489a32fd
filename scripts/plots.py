#!/usr/bin/env python3
"""Datasheet curves from the records of signoff runs at tt, and the drawn bank from its GDS."""

# doc/trim_thresholds.png, doc/latency.png, doc/calibrated_ramp.png, doc/sine_codes.png and
# doc/comp_bank_gds.png were drawn by this script from one run of each of trim, latency, chain
# and sine (signoff sim signoff/plexflash.toml BENCH --corner tt --samples 0 --out DIR) on the
# netlists of revision fcbc3c3, bank extracted, and from that revision's build/gds/comp_bank.gds.

import argparse
import shlex
import sys
import tomllib
from pathlib import Path

import klayout.db
import matplotlib
import numpy

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402
from matplotlib.patches import Patch, PathPatch  # noqa: E402
from matplotlib.path import Path as Outline  # noqa: E402

import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "plexflash.limits.toml"
CORNER = "tt"

# GDS layers drawn, bottom first: (layer, datatype), name, colour
LAYERS = [
    ((31, 0), "NWell", "#d8d8d8"),
    ((1, 0), "Activ", "#2ca02c"),
    ((5, 0), "GatPoly", "#d62728"),
    ((128, 0), "PolyRes", "#8c564b"),
    ((8, 0), "Metal1", "#1f77b4"),
    ((10, 0), "Metal2", "#9467bd"),
    ((30, 0), "Metal3", "#ff7f0e"),
    ((50, 0), "Metal4", "#17becf"),
    ((36, 0), "MIM", "#e377c2"),
]


class PlotError(Exception):
    pass


# RUN FOLDERS

def find_run(folders, bench):
    """The run folder of a bench at tt, in exactly one of the given signoff output folders."""
    found = [folder / "spec" / bench / CORNER for folder in folders if (folder / "spec" / bench / CORNER).is_dir()]
    if not found:
        raise PlotError(f"no run of {bench} at {CORNER} under {', '.join(map(str, folders))}")
    if len(found) > 1:
        raise PlotError(f"runs of {bench} at {CORNER} in more than one folder: {', '.join(map(str, found))}")
    return found[0]


def read_text(path):
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    return path.read_text()


def conditions(run):
    """The corner line of the run's deck (tt, 1.2 V, 27 C) and its supply."""
    first = read_text(run / "run.sp").splitlines()[:1]
    words = first[0].replace(",", " ").split() if first else []
    if words[:3] != ["*", "run", "at"] or "V" not in words:
        raise PlotError(f"{run / 'run.sp'}: no '* run at' line to give the corner")
    try:
        vdd = float(words[words.index("V") - 1])
    except ValueError:
        raise PlotError(f"{run / 'run.sp'}: no supply in '{first[0]}'") from None
    return first[0][len("* run at "):], vdd


def bank_netlist(run):
    """How the run simulated the comparator bank, from the header of its cells file."""
    for line in read_text(run / "cells.spice").splitlines():
        if line.startswith("* comp_bank, "):
            return "bank extracted" if "extracted" in line else "bank " + line[len("* comp_bank, "):]
    raise PlotError(f"{run / 'cells.spice'}: no '* comp_bank,' line to say how the bank was simulated")


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise PlotError(message)


def measure_options(run, bench):
    """The options that the run's post command gave scripts/measure.py, windows and steps as it parses them."""
    command = shlex.split(read_text(run / "post.log.cmd"))
    # signoff wraps the post command in bash -c.
    if "-c" in command:
        command = shlex.split(command[command.index("-c") + 1])
    starts = [k for k, word in enumerate(command) if word.endswith("measure.py")]
    if not starts:
        raise PlotError(f"{run / 'post.log.cmd'}: no scripts/measure.py command")
    parser = _Parser(add_help=False)
    parser.add_argument("bench")
    parser.add_argument("waves")
    parser.add_argument("--vdd")
    for name in ("--raw", "--up", "--down"):
        parser.add_argument(name, type=measure._window)
    parser.add_argument("--window", type=measure._window, action="append", default=[])
    parser.add_argument("--step", type=measure._step, action="append", default=[])
    try:
        options = parser.parse_args(command[starts[0] + 1:])
    except PlotError as error:
        raise PlotError(f"{run / 'post.log.cmd'}: {error}") from None
    if options.bench != bench:
        raise PlotError(f"{run / 'post.log.cmd'}: measures {options.bench}, not {bench}")
    return options


def record(run, bench, names):
    try:
        return measure.read_table(run / f"{bench}.txt", names)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None


def limit(name, key):
    for row in tomllib.loads(read_text(LIMITS)).get("spec", []):
        if row.get("name") == name and key in row:
            return row[key]
    raise PlotError(f"{LIMITS}: no {key} for {name}")


# FIGURES FROM RECORDS

def trim_thresholds(run):
    """VIN at each slice's switching by trim code, keyed by slice and ramp direction, from the trim record (trim.txt).

    Window k of the post command ramps VIN with slices 0 to 3 at measure.TRIM_LOW[k] and slices 4
    to 6 at measure.TRIM_HIGH[k], rising where measure.TRIM_RISING[k] is set. A slice that does
    not switch the right way in its window is left out, which only codes 0 and 127 may do. The
    directions are kept apart because the output's delay on the 6 mV/ns ramp puts the falling
    switchings more than an LSB below the rising ones.
    """
    windows = measure_options(run, "trim").window
    if len(windows) != len(measure.TRIM_LOW):
        raise PlotError(f"{len(windows)} trim windows for {len(measure.TRIM_LOW)} code pairs")
    _, vdd = conditions(run)
    table = record(run, "trim", ["vin", *measure.BITS])
    points = {(index, rising): [] for index in range(7) for rising in (True, False)}
    for (start, stop), low, high, rising in zip(windows, measure.TRIM_LOW, measure.TRIM_HIGH, measure.TRIM_RISING):
        try:
            measure.require_window(table, start, stop)
            found, _ = measure.ramp_thresholds(table, vdd / 2, start, stop, 1 if rising else -1)
            before = [measure.value_at(table["time"], table[name], start) > vdd / 2 for name in measure.BITS]
        except measure.MeasureError as error:
            raise PlotError(f"{run / 'trim.txt'}: {error}") from None
        for index in range(7):
            code = low if index < 4 else high
            if index in found and before[index] != bool(rising):
                points[index, bool(rising)].append((code, found[index]))
            elif code not in (0, 127):
                raise PlotError(f"{run / 'trim.txt'}: slice {index} did not switch at code {code}")
    return {key: sorted(pairs) for key, pairs in points.items()}


def slice_latencies(run):
    """Delay of each slice's output after VIN crosses its threshold, rising and falling steps (ns), from latency.txt.

    The bank's own bench (bank_step.txt) steps vc by one overdrive only, so it gives no curve of
    delay against overdrive, and the whole chain's steps are drawn instead.
    """
    steps = measure_options(run, "latency").step
    if not steps:
        raise PlotError(f"{run / 'post.log.cmd'}: no latency steps")
    _, vdd = conditions(run)
    table = record(run, "latency", ["vin", *measure.BITS])
    delays = {}
    for index, edge, start, stop in steps:
        try:
            measure.require_window(table, start, stop)
        except measure.MeasureError as error:
            raise PlotError(f"{run / 'latency.txt'}: {error}") from None
        given = [moment for moment, sign in measure.crossings(table["time"], table["vin"], measure.THRESHOLDS[index], start, stop)
                 if sign == edge]
        seen = [moment for moment, sign in measure.crossings(table["time"], table[measure.BITS[index]], vdd / 2, start, stop)
                if sign == edge and given and moment >= given[0]]
        if not (given and seen):
            raise PlotError(f"{run / 'latency.txt'}: slice {index} did not follow its {'rising' if edge > 0 else 'falling'} step")
        delays[index, edge] = (seen[0] - given[0]) * 1e9
    return delays


def code_trace(run, bench, window):
    """Time (us), VIN and the count of outputs above VDD/2 over a window of a record."""
    _, vdd = conditions(run)
    table = record(run, bench, ["vin", *measure.BITS])
    try:
        measure.require_window(table, *window)
    except measure.MeasureError as error:
        raise PlotError(f"{run / (bench + '.txt')}: {error}") from None
    time = numpy.asarray(table["time"])
    inside = (time >= window[0]) & (time <= window[1])
    code = sum(numpy.asarray(table[name])[inside] > vdd / 2 for name in measure.BITS)
    return time[inside] * 1e6, numpy.asarray(table["vin"])[inside], code


def calibrated_ramp(run):
    """VIN and the code over the calibrated ramps up and down, from chain.txt."""
    options = measure_options(run, "chain")
    if not (options.up and options.down):
        raise PlotError(f"{run / 'post.log.cmd'}: no --up and --down windows")
    return code_trace(run, "chain", (options.up[0], options.down[1]))


def sine_codes(run):
    """VIN and the code over the sine's window, from sine.txt."""
    windows = measure_options(run, "sine").window
    if len(windows) != 1:
        raise PlotError(f"{run / 'post.log.cmd'}: {len(windows)} sine windows, not one")
    return code_trace(run, "sine", windows[0])


def layout_shapes(gds):
    """Merged polygons of each drawn layer, as point arrays with holes, in um."""
    if not gds.is_file():
        raise PlotError(f"{gds}: no such file")
    layout = klayout.db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PlotError(f"{gds}: {len(tops)} top cells, not one")
    shapes = {}
    for (number, datatype), name, _ in LAYERS:
        index = layout.find_layer(number, datatype)
        if index is None:
            raise PlotError(f"{gds}: no layer {name} ({number}/{datatype})")
        region = klayout.db.Region(tops[0].begin_shapes_rec(index)).merged()
        shapes[name] = [[_points(polygon.each_point_hull(), layout.dbu)]
                        + [_points(polygon.each_point_hole(hole), layout.dbu) for hole in range(polygon.holes())]
                        for polygon in region.each()]
    return tops[0].name, shapes


def _points(points, dbu):
    return numpy.array([(point.x * dbu, point.y * dbu) for point in points])


# DRAWING

def _figure(width=6.4, height=3.4):
    figure, axes = pyplot.subplots(figsize=(width, height), dpi=100, layout="constrained")
    # Room at the bottom for the line naming the run
    figure.get_layout_engine().set(rect=(0, 0.04, 1, 0.96))
    return figure, axes


def _footnote(figure, run, bench):
    corner, _ = conditions(run)
    figure.text(0.01, 0.005, f"{bench} bench, {corner}, {bank_netlist(run)}", fontsize=7, color="0.4",
                ha="left", va="bottom")


def _save(figure, path):
    figure.savefig(path, dpi=100)
    pyplot.close(figure)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def draw_trim(run, path):
    points = trim_thresholds(run)
    figure, axes = _figure()
    colours = [f"C{index}" for index in range(7)]
    for (index, rising), pairs in points.items():
        codes, volts = zip(*pairs)
        axes.plot(codes, volts, color=colours[index], marker="." if rising else "x", markersize=4,
                  linestyle="-" if rising else ":", linewidth=1, label=f"slice {index}" if rising else None)
    for volts in measure.THRESHOLDS:
        axes.axhline(volts, color="0.8", linewidth=0.6, zorder=0)
    axes.set_xlabel("trim code")
    axes.set_ylabel("VIN at switching (V)")
    axes.set_title("6 mV/ns ramps: rising, solid; falling, dotted", fontsize=8)
    axes.set_xlim(-4, 131)
    axes.legend(fontsize=7, ncol=2, loc="upper right")
    _footnote(figure, run, "trim")
    _save(figure, path)


def draw_latency(run, path):
    delays = slice_latencies(run)
    figure, axes = _figure()
    slices = numpy.arange(7)
    for shift, edge, label in ((-0.2, 1, "rising step"), (0.2, -1, "falling step")):
        axes.bar(slices + shift, [delays.get((index, edge), numpy.nan) for index in slices], width=0.4, label=label)
    most = limit("latency", "max")
    axes.axhline(most, color="black", linestyle="--", linewidth=0.8, label="limit")
    axes.set_ylim(0, 1.3 * most)
    axes.set_xticks(slices, [f"T{index}" for index in slices])
    axes.set_ylabel("latency, 2-LSB step (ns)")
    axes.legend(fontsize=7, ncol=3, loc="upper center")
    _footnote(figure, run, "latency")
    _save(figure, path)


def draw_codes(run, bench, trace, path):
    time, vin, code = trace
    figure, axes = _figure()
    axes.plot(time, vin, color="tab:blue", linewidth=1, label="VIN")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VIN (V)")
    axes.set_ylim(0.30, 0.84)
    for volts in measure.THRESHOLDS:
        axes.axhline(volts, color="0.85", linewidth=0.6, zorder=0)
    # Code k is drawn at the middle of its ideal VIN interval, so the staircase lies on the input.
    centre = measure.THRESHOLDS[0] - measure.LSB / 2
    codes = axes.twinx()
    codes.step(time, code, where="post", color="tab:red", linewidth=1, label="code")
    codes.set_ylim([(volts - centre) / measure.LSB for volts in axes.get_ylim()])
    codes.set_yticks(range(8))
    codes.set_ylabel("code (outputs above VDD/2)")
    figure.legend(fontsize=7, ncol=2, loc="outside upper center")
    _footnote(figure, run, bench)
    _save(figure, path)


def draw_layout(gds, path):
    name, shapes = layout_shapes(gds)
    figure, axes = _figure(9, 4.6)
    for _, layer, colour in LAYERS:
        for rings in shapes[layer]:
            vertices = numpy.concatenate([numpy.vstack([ring, ring[:1]]) for ring in rings])
            kinds = numpy.concatenate([[Outline.MOVETO] + [Outline.LINETO] * (len(ring) - 1) + [Outline.CLOSEPOLY] for ring in rings])
            axes.add_patch(PathPatch(Outline(vertices, kinds), facecolor=colour, edgecolor="none", alpha=0.55))
    axes.autoscale_view()
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.legend(handles=[Patch(color=colour, alpha=0.55, label=layer) for _, layer, colour in LAYERS],
                fontsize=6, ncol=len(LAYERS), loc="lower center", bbox_to_anchor=(0.5, 1.0), frameon=False)
    figure.text(0.01, 0.005, f"{name}, {gds.name}", fontsize=7, color="0.4", ha="left", va="bottom")
    _save(figure, path)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folders", nargs="*", type=Path,
                        default=[Path("build/signoff/plexflash")],
                        help="signoff output folders holding spec/BENCH/tt")
    parser.add_argument("--gds", type=Path, default=Path("build/gds/comp_bank.gds"))
    parser.add_argument("--to", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)

    try:
        if not args.to.is_dir():
            raise PlotError(f"{args.to}: no such folder")
        draw_trim(find_run(args.folders, "trim"), args.to / "trim_thresholds.png")
        draw_latency(find_run(args.folders, "latency"), args.to / "latency.png")
        chain = find_run(args.folders, "chain")
        draw_codes(chain, "chain", calibrated_ramp(chain), args.to / "calibrated_ramp.png")
        sine = find_run(args.folders, "sine")
        draw_codes(sine, "sine", sine_codes(sine), args.to / "sine_codes.png")
        draw_layout(args.gds, args.to / "comp_bank_gds.png")
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
