import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import ksweep  # noqa: E402


# TRIP POINT FINDER
def test_trip_of_falling_line():
    vin = np.arange(0.30, 0.70, 0.001)
    vout = 0.4537 - 25.0 * (vin - 0.4537)
    assert ksweep.find_trip(vin, vout) == pytest.approx(0.4537, abs=1e-6)


def test_trip_of_rising_line():
    vin = np.arange(0.30, 0.70, 0.001)
    vout = 0.5213 + 2.0 * (vin - 0.5213)
    assert ksweep.find_trip(vin, vout) == pytest.approx(0.5213, abs=1e-6)


def test_trip_between_coarse_points():
    vin = np.array([0.40, 0.50])
    vout = np.array([0.70, 0.30])
    # out - in goes from +0.30 to -0.20, so the crossing sits 60 % of the way
    assert ksweep.find_trip(vin, vout) == pytest.approx(0.46, abs=1e-9)


def test_level_crossing():
    x = np.linspace(0.3, 0.6, 31)
    y = 1.2 - 10.0 * (x - 0.3)
    assert ksweep.find_level(x, y, 0.6) == pytest.approx(0.36, abs=1e-9)


@pytest.mark.parametrize("vin, vout", [
    ([], []),
    ([0.4], [0.4]),
    ([0.3, 0.4, 0.5], [0.9, 0.8]),
    ([0.3, 0.4, 0.5], [0.9, np.nan, 0.1]),
    ([0.3, 0.4, 0.5], [0.1, 0.2, 0.3]),
    ([0.3, 0.4, 0.5, 0.6], [0.9, 0.1, 0.9, 0.1]),
])
def test_trip_rejects_bad_curves(vin, vout):
    with pytest.raises(ksweep.MeasureError):
        ksweep.find_trip(vin, vout)


# NGSPICE OUTPUT
def test_wrdata_parses_columns():
    text = " v-sweep v(o0) v(o1)\n 0.30 1.10 1.05\n 0.31 1.00 0.90\n 0.32 0.20 0.10\n"
    x, cols = ksweep.parse_wrdata(text, ["v(o0)", "v(o1)"])
    assert list(x) == [0.30, 0.31, 0.32]
    assert list(cols["v(o1)"]) == [1.05, 0.90, 0.10]


@pytest.mark.parametrize("text", [
    "",
    " v-sweep v(o0)\n",
    " v-sweep v(o0) v(o1)\n 0.30 1.10 1.05\n 0.31 1.00 nope\n",
    " v-sweep v(o1) v(o0)\n 0.30 1.10 1.05\n 0.31 1.00 0.90\n",
    " v-sweep v(o0) v(o1)\n 0.30 1.10\n 0.31 1.00 0.90\n",
])
def test_wrdata_rejects_garbled(text):
    with pytest.raises(ksweep.MeasureError):
        ksweep.parse_wrdata(text, ["v(o0)", "v(o1)"])


def test_values_need_every_measure():
    log = "tfall               =  3.512000e-09 targ= 2.035e-07 trig= 2.000e-07\n"
    assert ksweep.parse_values(log, ["tfall"])["tfall"] == pytest.approx(3.512e-9)
    with pytest.raises(ksweep.MeasureError):
        ksweep.parse_values(log + " meas tran trise failed!\n", ["tfall", "trise"])
    with pytest.raises(ksweep.MeasureError):
        ksweep.parse_values("", ["tfall"])


@pytest.mark.parametrize("code, out, err", [
    (1, "", ""),
    (0, "Error: unknown subckt: comparator\n", ""),
    (0, "", "doAnalyses: TRAN:  Timestep too small\n"),
])
def test_log_check_raises(code, out, err):
    result = subprocess.CompletedProcess(["ngspice"], code, out, err)
    with pytest.raises(ksweep.MeasureError):
        ksweep.check_log(result)


def test_log_check_passes_model_warnings():
    out = "Warning: Model issue on line 233 :\nUnknown model type pspnqs103va - ignored\n"
    assert "Warning" in ksweep.check_log(subprocess.CompletedProcess(["ngspice"], 0, out, ""))


# TRIM UNIT WIDTHS
@pytest.mark.parametrize("nn, np_, wn, wp", [
    (17, 19, 0.27e-6, 0.24e-6),
    (13, 23, 0.21e-6, 0.29e-6),
    (10, 27, 0.16e-6, 0.35e-6),
])
def test_trim_widths_on_grid(nn, np_, wn, wp):
    widths = ksweep.trim_widths(nn, np_)
    assert widths == pytest.approx((wn, wp), abs=1e-12)
    assert [round(w / 10e-9, 6) % 1 for w in widths] == [0, 0]


def test_trim_widths_follow_comparator_netlist():
    text = (Path(__file__).resolve().parents[1] / "spice/comparator.spice").read_text()
    params = dict(re.findall(r"^\.param (w[np])=\{(.+)\}$", text, re.MULTILINE))
    assert sorted(params) == ["wn", "wp"]
    for nn, np_ in ksweep.GRID:
        scope = {"floor": math.floor, "nn": nn, "np": np_}
        netlist = [eval(params[name].replace("10n", "10e-9"), scope) for name in ("wn", "wp")]
        assert ksweep.trim_widths(nn, np_) == pytest.approx(netlist, abs=1e-12)


# SCALING AND SELECTION
def test_input_lsb():
    assert ksweep.input_lsb(0.015) == pytest.approx(1.0)
    assert ksweep.input_lsb(-0.0075) == pytest.approx(-0.5)


def test_pick_pair_takes_nearest_in_either_order():
    trips = {(20, 16): 0.450, (18, 18): 0.466}
    assert ksweep.pick_pair(trips, 0.462) == (18, 18)
    assert ksweep.pick_pair(dict(reversed(list(trips.items()))), 0.452) == (20, 16)


@pytest.mark.parametrize("worst_corner", ["tt", "ff_hot"])
def test_share_choice_respects_ripple_in_any_corner(worst_corner, monkeypatch):
    monkeypatch.setattr(ksweep, "SHARES", [0.25, 0.30, 0.35])
    monkeypatch.setattr(ksweep, "THRESHOLDS", [0.39, 0.75])
    trips = {(20, 16): 0.40, (12, 24): 0.60}
    slopes = {"tt": {(20, 16): 0.30, (12, 24): 0.30}, "ff_hot": {(20, 16): 0.30, (12, 24): 0.30}}
    # s = 0.50 in one corner: 0.33 LSB at share 0.25, 0.27 LSB at 0.30, 0.20 LSB at 0.35
    slopes[worst_corner][(12, 24)] = 0.50

    def targets(share):
        return [0.40, 0.60]

    (share, ripple, headroom, picks), rows = ksweep.choose_share(targets, trips, slopes, 0.30, 0.45, 1.08)
    # 0.35 passes too but leaves the PMOS of the top slice 64 mV against 118 mV at 0.30
    assert share == 0.30
    assert ripple == pytest.approx(4 * 0.020 * 0.20 / 0.060)
    assert headroom == pytest.approx(1.08 - 0.25 * 0.75 - 0.30 * 1.08 - 0.45)
    assert picks == [(20, 16), (12, 24)]
    assert [r[0] for r in rows] == [0.25, 0.30, 0.35]


def test_share_choice_skips_coarse_rounding(monkeypatch):
    monkeypatch.setattr(ksweep, "SHARES", [0.25, 0.30])
    monkeypatch.setattr(ksweep, "THRESHOLDS", [0.39, 0.75])
    trips = {(20, 16): 0.40, (12, 24): 0.60}
    slopes = {"tt": {(20, 16): 0.30, (12, 24): 0.30}}
    # the targets of share 0.30 sit 10 mV off every pair, so 0.25 wins despite less headroom
    targets = {0.25: [0.40, 0.60], 0.30: [0.41, 0.61]}
    (share, _, _, _), _ = ksweep.choose_share(targets.get, trips, slopes, 0.30, 0.45, 1.08)
    assert share == 0.25


def test_share_choice_fails_when_nothing_meets_the_limit(monkeypatch):
    monkeypatch.setattr(ksweep, "SHARES", [0.25])
    trips = {(20, 16): 0.40}
    slopes = {"tt": {(20, 16): 0.9}}
    with pytest.raises(ksweep.MeasureError):
        ksweep.choose_share(lambda s: [0.40], trips, slopes, 0.30, 0.45, 1.08)
