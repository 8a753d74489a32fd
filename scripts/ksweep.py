#!/usr/bin/env python3
import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

# CORNERS
CORNERS = {
    "tt": {"mos": "mos_tt", "temp": 27, "vdd": 1.2},
    "ss_cold": {"mos": "mos_ss", "temp": -40, "vdd": 1.08},
    "ff_hot": {"mos": "mos_ff", "temp": 85, "vdd": 1.32},
}
SUPPLY_LOW, SUPPLY_HIGH = 1.08, 1.32

# INPUT NETWORK AND LIMITS
THRESHOLDS = [0.39 + 0.06 * i for i in range(7)]
INPUT_GAIN = 0.25
LSB_VIN = 0.060
RIPPLE = 0.020
RIPPLE_LIMIT_LSB = 0.3
ROUNDING_LIMIT = 0.003
SHARES = [round(0.200 + 0.005 * i, 3) for i in range(29)]
MID_CODE = 64

# FINGER GRID
GRID = [(nn, np_) for nn in range(10, 27) for np_ in range(12, 31) if 34 <= nn + np_ <= 38]

# MISMATCH (delvto sigma times sqrt(W L))
AVT_N = 3.9e-3 * 1e-6
AVT_P = 2.2e-3 * 1e-6

# TRIM AND MAIN UNIT GEOMETRY, AS IN spice/comparator.spice
MAIN_N = (0.15e-6, 0.5e-6)
MAIN_P = (0.15e-6, 0.5e-6)
TRIM_LENGTH_N = 8e-6
TRIM_LENGTH_P = 5e-6

SPICEINIT = """set num_threads=1
set ng_nomodcheck
osdi {kit}/libs.tech/ngspice/osdi/psp103.osdi
osdi {kit}/libs.tech/ngspice/osdi/r3_cmc.osdi
"""

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|singular matrix",
                        re.IGNORECASE)
VALUE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


class MeasureError(RuntimeError):
    pass


# MEASUREMENT FUNCTIONS
def find_level(x, y, level):
    """Return x where y crosses level once, by linear interpolation."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise MeasureError("transfer curve is empty or malformed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("transfer curve holds non-numeric points")
    d = y - level
    flips = np.nonzero(np.signbit(d[:-1]) != np.signbit(d[1:]))[0]
    if flips.size != 1:
        raise MeasureError(f"expected one crossing of {level:.4g}, found {flips.size}")
    i = flips[0]
    return float(x[i] - d[i] * (x[i + 1] - x[i]) / (d[i + 1] - d[i]))


def find_trip(vin, vout):
    """Return the input voltage where the output equals the input."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.shape != vout.shape:
        raise MeasureError("input and output sweeps differ in length")
    return find_level(vin, vout - vin, 0.0)


def parse_wrdata(text, names):
    """Parse an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError("wrdata output is empty")
    header = [h.lower() for h in lines[0]]
    wanted = [n.lower() for n in names]
    if header[1:] != wanted:
        raise MeasureError(f"wrdata columns {header[1:]} do not match {wanted}")
    try:
        table = np.array([[float(v) for v in row] for row in lines[1:]])
    except ValueError as exc:
        raise MeasureError(f"wrdata output is garbled: {exc}") from None
    if table.ndim != 2 or table.shape[1] != len(names) + 1:
        raise MeasureError("wrdata rows have the wrong width")
    return table[:, 0], {n: table[:, k + 1] for k, n in enumerate(names)}


def parse_values(text, names):
    """Collect 'name = value' lines from ngspice output; every name must be present."""
    found = {}
    for line in text.splitlines():
        m = VALUE_LINE.match(line)
        if m:
            try:
                found[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                continue
    missing = [n for n in names if n.lower() not in found]
    if missing:
        raise MeasureError(f"missing measures: {', '.join(missing)}")
    return {n: found[n.lower()] for n in names}


def check_log(result):
    text = result.stdout + "\n" + result.stderr
    bad = [line for line in text.splitlines() if ERROR_LINE.search(line)]
    if result.returncode != 0 or bad:
        raise MeasureError("ngspice failed: " + "; ".join(bad[:5] or [f"exit {result.returncode}"]))
    return text


def input_lsb(volts_at_vc):
    return volts_at_vc / INPUT_GAIN / LSB_VIN


def choose_share(targets_of, pairs_trip, pairs_s, vt_n, vt_p, vdd_ss):
    """Pick the share with the most ss_cold headroom whose worst ripple shift meets the limit."""
    rows = []
    for share in SHARES:
        targets = targets_of(share)
        picks = [pick_pair(pairs_trip, t) for t in targets]
        rounding = max(abs(pairs_trip[p] - t) for p, t in zip(picks, targets))
        ripple = max(4 * RIPPLE * abs(pairs_s[c][p] - share) / LSB_VIN for p in picks for c in pairs_s)
        low = INPUT_GAIN * THRESHOLDS[0] + share * vdd_ss
        high = INPUT_GAIN * THRESHOLDS[-1] + share * vdd_ss
        headroom = min(low - vt_n, vdd_ss - high - vt_p)
        rows.append((share, ripple, headroom, rounding, picks))
    good = [r for r in rows if r[1] <= RIPPLE_LIMIT_LSB and r[3] <= ROUNDING_LIMIT and len(set(r[4])) == len(r[4])]
    if not good:
        raise MeasureError("no share meets the ripple limit with the finger grid")
    share, ripple, headroom, _, picks = max(good, key=lambda r: r[2])
    return (share, ripple, headroom, picks), rows


def pick_pair(pairs_trip, target):
    return min(pairs_trip, key=lambda p: (abs(pairs_trip[p] - target), abs(sum(p) - 36)))


def trim_widths(nn, np_):
    """Trim unit widths of spice/comparator.spice, 16 and 12.8 nm per main finger on the 10 nm grid."""
    return (math.floor(1.6 * nn + 0.5) * 10e-9, math.floor(1.28 * np_ + 0.5) * 10e-9)


# NGSPICE
class Runner:
    def __init__(self, folder, netlist):
        self.folder = Path(folder)
        self.netlist = Path(netlist).resolve()
        self.count = 0

    def header(self, corner, vdd=None):
        c = CORNERS[corner]
        models = KIT / "libs.tech/ngspice/models"
        return [
            f"* {corner}",
            f".lib {models}/cornerMOSlv.lib {c['mos']}",
            f".include {self.netlist}",
            f".temp {c['temp']}",
            f".param vdd={vdd if vdd is not None else c['vdd']}",
            ".option method=gear reltol=1e-4",
        ]

    def run(self, name, lines, outputs=()):
        self.count += 1
        work = self.folder / f"{self.count:03d}_{name}"
        work.mkdir(parents=True)
        (work / ".spiceinit").write_text(SPICEINIT.format(kit=KIT))
        (work / "deck.sp").write_text("\n".join(lines) + "\n.end\n")
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, capture_output=True, text=True,
                                env=dict(os.environ, SPICE_USERINIT_DIR=str(work)))
        log = check_log(result)
        files = {}
        for out in outputs:
            path = work / out
            if not path.exists():
                raise MeasureError(f"{name}: ngspice wrote no {out}")
            files[out] = path.read_text()
        return log, files


def bits(code):
    return " ".join("vdd" if (code >> b) & 1 else "0" for b in range(7))


def transfer_deck(runner, corner, vdd, pairs_codes, start, stop, step=0.002):
    lines = runner.header(corner, vdd) + ["vdd vdd 0 {vdd}", f"vin vc 0 {start}"]
    names = []
    for k, (nn, np_, code) in enumerate(pairs_codes):
        lines.append(f"x{k} vc o{k} {bits(code)} vdd 0 comparator nn={nn} np={np_}")
        names.append(f"v(o{k})")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(names),
              f"dc vin {start} {stop} {step}", "wrdata transfer.txt " + " ".join(names), ".endc"]
    return lines, names


def transfer_curves(runner, corner, vdd, pairs_codes, start, stop, tag):
    lines, names = transfer_deck(runner, corner, vdd, pairs_codes, start, stop)
    _, files = runner.run(f"{tag}_{corner}_{vdd}", lines, ["transfer.txt"])
    vin, cols = parse_wrdata(files["transfer.txt"], names)
    return vin, [cols[n] for n in names]


def operating_points(runner, corner, slices, trips):
    """Static current, gate load and supply sensitivity at 10 MHz, each slice at its own trip point."""
    held = runner.header(corner) + ["vdd vdd 0 dc {vdd} ac 0"]
    free = runner.header(corner) + ["vdd vdd 0 dc {vdd} ac 0"]
    for k, (nn, np_) in enumerate(slices):
        for lines in (held, free):
            lines += [f"vin{k} vc{k} 0 dc {trips[k]:.6f} ac 1",
                      f"x{k} vc{k} o{k} {bits(MID_CODE)} vdd vss{k} comparator nn={nn} np={np_}",
                      f"vss{k} vss{k} 0 0"]
        held.append(f"vo{k} o{k} 0 dc {trips[k]:.6f} ac 0")
    n = len(slices)
    held += [".control", "op"] + [f"let idd{k} = abs(i(vss{k}))" for k in range(n)] + \
        ["print " + " ".join(f"idd{k}" for k in range(n)), "ac lin 1 1e6 1e6"] + \
        [f"let cin{k} = abs(imag(i(vin{k})))/(2*pi*1e6)" for k in range(n)] + \
        ["print " + " ".join(f"cin{k}" for k in range(n)), ".endc"]
    free += [".control", "op", "ac lin 1 1e7 1e7"] + [f"let a{k} = v(o{k})" for k in range(n)] + \
        [f"alter vin{k} ac=0" for k in range(n)] + ["alter vdd ac=1", "ac lin 1 1e7 1e7"] + \
        [f"let sten{k} = mag(-v(o{k})/ac1.a{k})" for k in range(n)] + \
        ["print " + " ".join(f"sten{k}" for k in range(n)), ".endc"]
    log_a, _ = runner.run(f"op_{corner}", held)
    log_b, _ = runner.run(f"ac_{corner}", free)
    a = parse_values(log_a, [f"idd{k}" for k in range(n)] + [f"cin{k}" for k in range(n)])
    b = parse_values(log_b, [f"sten{k}" for k in range(n)])
    return [{"current": a[f"idd{k}"], "cin": a[f"cin{k}"], "s10": b[f"sten{k}"]} for k in range(n)]


def unit_sigma(runner, corner, slices, reps, trips):
    """Current sigma of the smallest trim unit of each polarity, from gm/Id at its bias."""
    lines = runner.header(corner) + ["vdd vdd 0 {vdd}"]
    names = []
    for k, (nn, np_) in enumerate(slices):
        wn, wp = trim_widths(nn, np_)
        lines += [f"vg{k} g{k} 0 {reps[k]:.6f}",
                  f"vdn{k} dn{k} 0 {trips[k]:.6f}",
                  f"vdp{k} dp{k} 0 {trips[k]:.6f}",
                  f"xn{k} dn{k} g{k} 0 0 sg13_lv_nmos w={wn:.4e} l={TRIM_LENGTH_N:.4e}",
                  f"xp{k} dp{k} g{k} vdd vdd sg13_lv_pmos w={wp:.4e} l={TRIM_LENGTH_P:.4e}"]
    n = len(slices)
    lines += [".control", "op"] + [f"let in{k} = abs(i(vdn{k}))" for k in range(n)] + \
        [f"let ip{k} = abs(i(vdp{k}))" for k in range(n)]
    for k in range(n):
        lines += [f"alter vg{k} dc={reps[k] + 0.001:.6f}"]
    lines += ["op"] + [f"let gn{k} = (abs(i(vdn{k})) - op1.in{k})/0.001/op1.in{k}" for k in range(n)] + \
        [f"let gp{k} = (op1.ip{k} - abs(i(vdp{k})))/0.001/op1.ip{k}" for k in range(n)] + \
        ["print " + " ".join(f"gn{k} gp{k}" for k in range(n)), ".endc"]
    log, _ = runner.run(f"sigma_{corner}", lines)
    g = parse_values(log, [f"gn{k}" for k in range(n)] + [f"gp{k}" for k in range(n)])
    out = []
    for k, (nn, np_) in enumerate(slices):
        wn, wp = trim_widths(nn, np_)
        sig_n = g[f"gn{k}"] * AVT_N / np.sqrt(wn * TRIM_LENGTH_N)
        sig_p = g[f"gp{k}"] * AVT_P / np.sqrt(wp * TRIM_LENGTH_P)
        out.append((sig_n, sig_p))
    return out


def threshold_voltages(runner, corner):
    """Constant-current thresholds (100 nA x W/L) of the main inverter's unit fingers."""
    wn, ln = MAIN_N
    wp, lp = MAIN_P
    lines = runner.header(corner) + [
        "vd d 0 0.6", "vg g 0 0", f"xn d g 0 0 sg13_lv_nmos w={wn:.4e} l={ln:.4e}",
        "vdp dp 0 -0.6", "vgp gp 0 0", f"xp dp gp 0 0 sg13_lv_pmos w={wp:.4e} l={lp:.4e}",
        ".control", "dc vg 0 1 0.002", f"meas dc vtn when i(vd)={-100e-9 * wn / ln:.4e}",
        "dc vgp 0 -1 -0.002", f"meas dc vtp when i(vdp)={100e-9 * wp / lp:.4e}", ".endc"]
    log, _ = runner.run(f"vt_{corner}", lines)
    v = parse_values(log, ["vtn", "vtp"])
    return v["vtn"], abs(v["vtp"])


def latency(runner, slice_index, pair, vth, corner="ss_cold", overdrive=0.015):
    vdd = CORNERS[corner]["vdd"]
    low, high = vth - overdrive, vth + overdrive
    lines = runner.header(corner) + [
        "vdd vdd 0 pwl(0 0 10n {vdd})",
        f"vs vs 0 pwl(0 0 10n {low:.6f} 200n {low:.6f} 200.1n {high:.6f} 400n {high:.6f} 400.1n {low:.6f})",
        "rs vs vc 6k",
        f"x1 vc out {bits(MID_CODE)} vdd 0 comparator nn={pair[0]} np={pair[1]}",
        "cl out 0 5f",
        ".control", "save v(vs) v(out)", "tran 20p 600n",
        f"meas tran tfall trig v(vs) val={vth:.6f} rise=1 td=190n targ v(out) val={vdd / 2} fall=1 td=190n",
        f"meas tran trise trig v(vs) val={vth:.6f} fall=1 td=390n targ v(out) val={vdd / 2} rise=1 td=390n",
        ".endc"]
    log, _ = runner.run(f"latency_{slice_index}", lines)
    v = parse_values(log, ["tfall", "trise"])
    return v["tfall"], v["trise"]


# SWEEP
def code_set():
    codes = {0, 1, 2, 125, 126, 127}
    for m in range(8, 128, 8):
        codes.update((m - 1, m))
    return sorted(codes)


def main():
    parser = argparse.ArgumentParser(description="Comparator threshold against finger ratio k")
    parser.add_argument("--netlist", default=str(REPO / "spice/comparator.spice"))
    parser.add_argument("--doc", default=str(REPO / "doc"))
    parser.add_argument("--keep", action="store_true", help="keep the scratch folder")
    args = parser.parse_args()

    if shutil.which("ngspice") is None:
        raise MeasureError("ngspice not found")
    scratch = Path(tempfile.mkdtemp(prefix="ksweep_"))
    pool = ThreadPoolExecutor(max_workers=2)
    try:
        report = sweep(Runner(scratch, args.netlist), Path(args.doc), pool)
    finally:
        # drop queued decks and wait for the running ones before the folder goes
        pool.shutdown(wait=True, cancel_futures=True)
        if args.keep:
            print(f"scratch folder: {scratch}")
        else:
            shutil.rmtree(scratch, ignore_errors=True)
    return report


def sweep(runner, doc, pool):
    corners = list(CORNERS)

    # K SWEEP AT CODE 64
    grid_codes = [(nn, np_, MID_CODE) for nn, np_ in GRID]
    jobs = {(c, v): pool.submit(transfer_curves, runner, c, v, grid_codes, 0.30, 0.70, "k")
            for c in corners for v in (SUPPLY_LOW, 1.2, SUPPLY_HIGH)}
    vt_jobs = {c: pool.submit(threshold_voltages, runner, c) for c in corners}
    trip = {}
    for (c, v), job in jobs.items():
        vin, outs = job.result()
        trip[(c, v)] = {p: find_trip(vin, o) for p, o in zip(GRID, outs)}
    vts = {c: job.result() for c, job in vt_jobs.items()}
    nominal = {c: trip[(c, CORNERS[c]["vdd"])] for c in corners}
    slope = {c: {p: (trip[(c, SUPPLY_HIGH)][p] - trip[(c, SUPPLY_LOW)][p]) / (SUPPLY_HIGH - SUPPLY_LOW)
                 for p in GRID} for c in corners}

    # SHARE AND FINGER PAIRS
    def targets_of(share, vdd=1.2):
        return [INPUT_GAIN * t + share * vdd for t in THRESHOLDS]

    vdd_ss = CORNERS["ss_cold"]["vdd"]
    (share, worst_ripple, headroom, picks), share_rows = choose_share(
        targets_of, nominal["tt"], slope, *vts["ss_cold"], vdd_ss)
    print(f"share = {share:.3f}")
    print("pairs = " + " ".join(f"{nn}/{np_}" for nn, np_ in picks))

    # TRIM CODES PER SLICE
    codes = code_set()
    slice_codes = [(nn, np_, c) for nn, np_ in picks for c in codes]
    code_jobs = {c: pool.submit(transfer_curves, runner, c, None, slice_codes, 0.30, 0.76, "codes") for c in corners}
    code_trip, vth = {}, {}
    for c, job in code_jobs.items():
        vin, outs = job.result()
        k = 0
        for i in range(7):
            for code in codes:
                code_trip[(c, i, code)] = find_trip(vin, outs[k])
                if code == MID_CODE:
                    vth[(c, i)] = find_level(vin, outs[k], CORNERS[c]["vdd"] / 2)
                k += 1

    # OPERATING POINTS, MISMATCH, LATENCY
    op_jobs = {c: pool.submit(operating_points, runner, c, picks, [code_trip[(c, i, MID_CODE)] for i in range(7)])
               for c in corners}
    ops = {c: job.result() for c, job in op_jobs.items()}
    reps = {}
    for c in corners:
        lines = runner.header(c) + ["vdd vdd 0 {vdd}"]
        for i, (nn, np_) in enumerate(picks):
            lines.append(f"x{i} t{i} t{i} {bits(MID_CODE)} vdd 0 comparator nn={nn} np={np_}")
        lines += [".control", "op"] + [f"let rep{i} = v(x{i}.rep)" for i in range(7)] + \
            ["print " + " ".join(f"rep{i}" for i in range(7)), ".endc"]
        log, _ = runner.run(f"rep_{c}", lines)
        v = parse_values(log, [f"rep{i}" for i in range(7)])
        reps[c] = [v[f"rep{i}"] for i in range(7)]
    sigma_jobs = {c: pool.submit(unit_sigma, runner, c, picks, reps[c], [code_trip[(c, i, MID_CODE)] for i in range(7)])
                  for c in corners}
    sigmas = {c: job.result() for c, job in sigma_jobs.items()}
    lat_jobs = [pool.submit(latency, runner, i, picks[i], vth[("ss_cold", i)]) for i in range(7)]
    lats = [job.result() for job in lat_jobs]

    # RESULTS
    rows = []
    for i, (nn, np_) in enumerate(picks):
        for c in corners:
            vdd = CORNERS[c]["vdd"]
            t64 = code_trip[(c, i, MID_CODE)]
            target = INPUT_GAIN * THRESHOLDS[i] + share * vdd
            steps = {code: code_trip[(c, i, code)] - code_trip[(c, i, code + 1)] for code in codes if code + 1 in codes}
            step_code = max(steps, key=steps.get)
            s = slope[c][(nn, np_)]
            rows.append({
                "slice": i, "nn": nn, "np": np_, "k": round(np_ / nn, 4), "corner": c,
                "target_mv": round(1e3 * target, 2),
                "trip_mv": round(1e3 * t64, 2),
                "offset_lsb": round(input_lsb(t64 - target), 3),
                "s": round(s, 4),
                "ripple_lsb": round(input_lsb(RIPPLE * abs(s - share)), 3),
                "s_10mhz": round(ops[c][i]["s10"], 4),
                "ripple_10mhz_lsb": round(input_lsb(RIPPLE * abs(ops[c][i]["s10"] - share)), 3),
                "range_up_lsb": round(input_lsb(code_trip[(c, i, 0)] - t64), 3),
                "range_down_lsb": round(input_lsb(t64 - code_trip[(c, i, 127)]), 3),
                "step_max_lsb": round(input_lsb(steps[step_code]), 4),
                "step_max_code": step_code,
                "step_min_lsb": round(input_lsb(min(steps.values())), 4),
                "current_ua": round(1e6 * ops[c][i]["current"], 2),
                "cin_ff": round(1e15 * ops[c][i]["cin"], 2),
                "sigma_n_pct": round(100 * sigmas[c][i][0], 2),
                "sigma_p_pct": round(100 * sigmas[c][i][1], 2),
                "headroom_n_mv": round(1e3 * (target - vts[c][0]), 1),
                "headroom_p_mv": round(1e3 * (vdd - target - vts[c][1]), 1),
            })
    for row in rows:
        if row["step_min_lsb"] <= 0:
            raise MeasureError(f"slice {row['slice']} trim is not monotonic at {row['corner']}")

    doc.mkdir(parents=True, exist_ok=True)
    write_csv(doc / "ksweep.csv", rows)
    write_plot(doc / "ksweep.png", nominal, picks, share, targets_of)
    write_rst(doc / "comparator.rst", rows, share, worst_ripple, headroom, vts, share_rows, lats)
    print_table(rows, lats)
    return rows


# OUTPUT
def write_csv(path, rows):
    with open(path, "w", newline="") as f:
        writer = csv.DictWriter(f, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def write_plot(path, nominal, picks, share, targets_of):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        print("matplotlib not installed, no plot written")
        return
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=90)
    for c, style in zip(CORNERS, ("C0", "C3", "C2")):
        ks = np.array([np_ / nn for nn, np_ in GRID])
        trips = np.array([nominal[c][p] for p in GRID])
        order = np.argsort(ks)
        ax.plot(ks[order], 1e3 * trips[order], ".", ms=3, color=style, label=c)
        pk = [np_ / nn for nn, np_ in picks]
        ax.plot(pk, [1e3 * nominal[c][p] for p in picks], "o", mfc="none", color=style, ms=6)
    for t in targets_of(share):
        ax.axhline(1e3 * t, color="0.7", lw=0.6)
    ax.set_xscale("log")
    ax.set_xlabel("k = np / nn (unit fingers)")
    ax.set_ylabel("trip point at vc, code 64 (mV)")
    ax.set_title(f"Comparator trip point against k, share {share:.3f}", fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def table_lines(rows, lats):
    head = ["Slice", "nn/np", "k", "Corner", "Trip (mV)", "Offset (LSB)", "s", "Ripple (LSB)",
            "s at 10 MHz", "Ripple 10 MHz (LSB)", "Range up (LSB)", "Range down (LSB)", "Largest step (LSB)",
            "Current (uA)"]
    body = [[str(r["slice"]), f"{r['nn']}/{r['np']}", f"{r['k']:.3f}", r["corner"], f"{r['trip_mv']:.1f}",
             f"{r['offset_lsb']:+.2f}", f"{r['s']:.3f}", f"{r['ripple_lsb']:.2f}", f"{r['s_10mhz']:.3f}",
             f"{r['ripple_10mhz_lsb']:.2f}", f"{r['range_up_lsb']:.2f}", f"{r['range_down_lsb']:.2f}",
             f"{r['step_max_lsb']:.3f}", f"{r['current_ua']:.1f}"] for r in rows]
    return head, body


def rst_table(head, body):
    widths = [max(len(h), *(len(b[k]) for b in body)) for k, h in enumerate(head)]
    rule = "  ".join("=" * w for w in widths)
    fmt = lambda cells: "  ".join(c.ljust(w) for c, w in zip(cells, widths)).rstrip()
    return [rule, fmt(head), rule] + [fmt(b) for b in body] + [rule]


def print_table(rows, lats):
    head, body = table_lines(rows, lats)
    print("\n".join(rst_table(head, body)))
    for i, (fall, rise) in enumerate(lats):
        print(f"latency slice {i} ss_cold: output falling {1e9 * fall:.2f} ns, rising {1e9 * rise:.2f} ns")


def write_rst(path, rows, share, worst_ripple, headroom, vts, share_rows, lats):
    start, end = ".. ksweep start", ".. ksweep end"
    head, body = table_lines(rows, lats)
    block = [start, ""]
    block += [f"Chosen share: {share:.3f}, worst ripple shift {worst_ripple:.2f} LSB, "
              f"smaller ss_cold headroom {1e3 * headroom:.0f} mV "
              f"(unit-finger thresholds at ss_cold: NMOS {1e3 * vts['ss_cold'][0]:.0f} mV, "
              f"PMOS {1e3 * vts['ss_cold'][1]:.0f} mV).", ""]
    block += ["Share candidates (worst ripple shift over slices and corners, smaller ss_cold headroom):", ""]
    cand = [[f"{s:.3f}", f"{r:.2f}", f"{1e3 * h:.0f}", f"{1e3 * e:.1f}"] for s, r, h, e, _ in share_rows]
    block += rst_table(["Share", "Worst ripple (LSB)", "Headroom (mV)", "Rounding (mV)"], cand) + [""]
    block += rst_table(head, body) + [""]
    block += ["Gate load on vc (tt, output held at the trip point, so without Miller gain), current sigma of the "
              "smallest trim unit (worst of the three corners) and headroom of the slice's target at ss_cold:", ""]
    per_slice = []
    for i in sorted({r["slice"] for r in rows}):
        mine = [r for r in rows if r["slice"] == i]
        ss = next(r for r in mine if r["corner"] == "ss_cold")
        tt = next(r for r in mine if r["corner"] == "tt")
        per_slice.append([str(i), f"{tt['nn']}/{tt['np']}", f"{tt['cin_ff']:.1f}",
                          f"{max(r['sigma_n_pct'] for r in mine):.1f}", f"{max(r['sigma_p_pct'] for r in mine):.1f}",
                          f"{ss['headroom_n_mv']:.0f}", f"{ss['headroom_p_mv']:.0f}"])
    block += rst_table(["Slice", "nn/np", "Gate load (fF)", "Unit sigma N (%)", "Unit sigma P (%)",
                        "Headroom N (mV)", "Headroom P (mV)"], per_slice) + [""]
    lat = [[str(i), f"{1e9 * f:.2f}", f"{1e9 * r:.2f}"] for i, (f, r) in enumerate(lats)]
    block += ["Latency at ss_cold, 15 mV overdrive through 6 kOhm, 5 fF load:", ""]
    block += rst_table(["Slice", "Output falling (ns)", "Output rising (ns)"], lat) + ["", end]
    text = path.read_text() if path.exists() else ""
    if start in text and end in text:
        text = text[:text.index(start)] + "\n".join(block) + text[text.index(end) + len(end):]
    else:
        text = text.rstrip() + ("\n\n" if text else "") + "\n".join(block) + "\n"
    path.write_text(text)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as exc:
        print(f"ksweep: {exc}", file=sys.stderr)
        sys.exit(1)
