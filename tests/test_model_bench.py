import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402
import model_bench as bench  # noqa: E402
from parked import BenchError  # noqa: E402

VDD = 1.2


# INPUT NETWORK

def network_tables(gain=0.244, share=0.298, offset=-0.001, r_in=30e3, open_share=0.39, fractions=None, r_string=2000):
    fractions = fractions or [0.12 + 0.125 * i for i in range(7)]
    vin = [0.33 + 0.01 * k for k in range(49)]
    low, high = 0.3312, 0.8088
    table = {"time": vin, "vc7": [gain * v + share * VDD + offset for v in vin],
             "i(vsignal)": [-(v - open_share * VDD) / r_in for v in vin]}
    for i, fraction in enumerate(fractions):
        table[f"vc{i}"] = [gain * (low + fraction * (high - low)) + share * VDD + offset] * len(vin)
        table[f"vrefl{i}"] = [low] * len(vin)
        table[f"vrefh{i}"] = [high] * len(vin)
        table[f"i(vrefh_source{i})"] = [-(high - low) / r_string] * len(vin)
    supply = [VDD - 0.02 + 0.01 * k for k in range(5)]
    return table, {"time": supply, "vc7": [gain * 0.57 + share * s + offset for s in supply]}


def test_network_parameters_known_answers():
    fractions = [0.121, 0.248, 0.374, 0.499, 0.624, 0.748, 0.872]
    found = bench.network_parameters(*network_tables(fractions=fractions), VDD)
    assert found["gain"] == pytest.approx(0.244)
    assert found["share"] == pytest.approx(0.298)
    assert found["offset"] == pytest.approx(-0.001, abs=1e-9)
    assert found["r_in"] == pytest.approx(30e3)
    assert found["open_share"] == pytest.approx(0.39)
    assert found["r_string"] == pytest.approx(2000)
    assert [found[f"fraction{i}"] for i in range(7)] == pytest.approx(fractions)


def test_network_parameters_sign_of_the_input_current():
    table, supply = network_tables()
    table["i(vsignal)"] = [-value for value in table["i(vsignal)"]]
    with pytest.raises(BenchError):
        bench.network_parameters(table, supply, VDD)


def test_network_parameters_dead_string():
    table, supply = network_tables()
    table["i(vrefh_source3)"] = [0.0] * len(table["time"])
    with pytest.raises(BenchError):
        bench.network_parameters(table, supply, VDD)


def test_network_parameters_missing_column():
    table, supply = network_tables()
    del table["vrefl2"]
    with pytest.raises(KeyError):
        bench.network_parameters(table, supply, VDD)


# BANK RAMPS

def bank_table(spans, trips, end, step=1e-9):
    """vc follows the ramps of ramp_schedule; every output switches where trips puts it."""
    time = [k * step for k in range(int(end / step) + 1)]
    vc, bits = [], {name: [] for name in measure.BITS}
    for moment in time:
        span = next((s for s in spans if s[1] <= moment <= s[3]), None)
        if span is None:
            vc.append(0.3)
            for name in measure.BITS:
                bits[name].append(0.0)
            continue
        code, up, turn, down = span
        rising = moment <= turn
        volts = 0.40 + 0.2 * ((moment - up) / (turn - up) if rising else (down - moment) / (down - turn))
        vc.append(volts)
        for i, name in enumerate(measure.BITS):
            high, low = trips[code, i]
            bits[name].append(VDD if volts > (high if rising else low) else 0.0)
    return {"time": time, "vc": vc, **bits}


SPANS = [(16, 100e-9, 300e-9, 500e-9), (64, 600e-9, 800e-9, 1000e-9)]


def ramp_trip_points():
    return {(code, i): (0.45 + 0.015 * i + 0.0005 + (64 - code) * 1e-4, 0.45 + 0.015 * i - 0.0005 + (64 - code) * 1e-4)
            for code, *_ in SPANS for i in range(7)}


def test_ramp_trips_reads_rising_and_falling():
    expected = ramp_trip_points()
    found = bench.ramp_trips(bank_table(SPANS, expected, 1.1e-6), VDD, SPANS)
    assert set(found) == set(expected)
    for key, (rising, falling) in expected.items():
        assert found[key][0] == pytest.approx(rising, abs=1.1e-3)
        assert found[key][1] == pytest.approx(falling, abs=1.1e-3)
        assert found[key][0] > found[key][1]


def test_ramp_trips_fails_on_a_slice_that_never_switches():
    table = bank_table(SPANS, ramp_trip_points(), 1.1e-6)
    table["t4"] = [0.0] * len(table["time"])
    with pytest.raises(BenchError):
        bench.ramp_trips(table, VDD, SPANS)


def test_ramp_trips_fails_on_a_short_record():
    table = bank_table(SPANS, ramp_trip_points(), 0.9e-6)
    with pytest.raises(measure.MeasureError):
        bench.ramp_trips(table, VDD, SPANS)


def test_locate_windows_cover_every_trip_point():
    trips = {(code, i): (0.5 + 0.01 * i + (64 - code) * 1e-3, 0.49 + 0.01 * i + (64 - code) * 1e-3)
             for code in bench.CODES for i in range(7)}
    windows = bench.locate_windows(trips)
    assert [code for code, *_ in windows] == list(bench.CODES)
    for code, low, high in windows:
        assert low == pytest.approx(0.49 + (64 - code) * 1e-3 - bench.WINDOW_MARGIN)
        assert high == pytest.approx(0.56 + (64 - code) * 1e-3 + bench.WINDOW_MARGIN)


def test_ramp_schedule_slopes_and_code_changes():
    schedule, segments, spans = bench.ramp_schedule([(16, 0.40, 0.50), (64, 0.45, 0.55)], 0.5e6, 0.35e-6)
    assert segments == [(0.0, 16), (pytest.approx(spans[0][3]), 64)]
    times = [moment for moment, _ in schedule]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    for code, up, turn, down in spans:
        assert turn - up == pytest.approx(0.1 / 0.5e6)
        assert down - turn == pytest.approx(0.1 / 0.5e6)


def test_bit_sources_follow_the_codes():
    lines = bench.bit_sources([(0.0, 16), (1e-6, 112)])
    assert lines[4].startswith("vbit4 bit4 0 pwl(0 {vdd*1} 1e-06 {vdd*1} 1.0002e-06 {vdd*1})")
    assert lines[5] == "vbit5 bit5 0 pwl(0 {vdd*0} 1e-06 {vdd*0} 1.0002e-06 {vdd*1})"
    assert lines[0] == "vbit0 bit0 0 pwl(0 {vdd*0} 1e-06 {vdd*0} 1.0002e-06 {vdd*0})"


# THRESHOLD FIT

def test_threshold_fit_known_quadratic():
    trips = {}
    for code in bench.CODES:
        for i in range(7):
            middle = 0.45 + 0.015 * i - 1.5e-3 * (code - 64) + 2e-6 * i * (code - 64) ** 2
            trips[code, i] = (middle + 0.002, middle - 0.002)
    found = bench.threshold_fit(trips)
    for i in range(7):
        assert found[f"centre{i}"] == pytest.approx(0.45 + 0.015 * i)
        assert found[f"slope{i}"] == pytest.approx(-1.5e-3)
        assert found[f"curve{i}"] == pytest.approx(2e-6 * i, abs=1e-12)


def test_threshold_fit_needs_three_codes():
    trips = {(code, i): (0.5, 0.49) for code in (16, 64) for i in range(7)}
    with pytest.raises(BenchError):
        bench.threshold_fit(trips)


# PROBES

def probe_table(probes, delays, hold, crawl_half, centre=0.49, end=None, step=0.1e-9):
    """Slice STEP_SLICE's output answering the probes with the given delays and hold."""
    end = end or probes[-1][4] + 10e-9
    time = [k * step for k in range(int(end / step) + 1)]
    events = []
    for kind, size, start, edge, stop in probes:
        if kind == "step":
            events.append((edge + delays[abs(size)], VDD if size > 0 else 0.0))
        elif kind == "hold":
            if size < 0:
                events.append((start - 10e-9, VDD))
            events += [(edge + delays[2.0], VDD if size > 0 else 0.0), (edge + delays[2.0] + hold, 0.0 if size > 0 else VDD)]
        else:
            travel = (bench.CRAWL_SPAN + crawl_half) / bench.CRAWL_SLOPE
            events += [(start - 10e-9, 0.0), (start + travel, VDD), (edge + travel, 0.0)]
    events.sort()
    bit, value, vc = [], 0.0, []
    crawl = probes[-1]
    for moment in time:
        while events and moment >= events[0][0]:
            value = events.pop(0)[1]
        bit.append(value)
        if crawl[2] <= moment <= crawl[4]:
            start, turn = crawl[2], crawl[3]
            low, high = centre - bench.CRAWL_SPAN, centre + bench.CRAWL_SPAN
            vc.append(low + bench.CRAWL_SLOPE * (moment - start) if moment <= turn else high - bench.CRAWL_SLOPE * (moment - turn))
        else:
            vc.append(centre)
    table = {"time": time, "vc": vc, **{name: [0.0] * len(time) for name in measure.BITS}}
    table[measure.BITS[bench.STEP_SLICE]] = bit
    return table


def probe_layout():
    _, probes, _ = bench.probe_schedule(0.49, 0.0)
    return probes


def test_probe_figures_known_delays_hold_and_crawl():
    probes = probe_layout()
    delays = {0.5: 6.3e-9, 1.0: 4.9e-9, 2.0: 4.1e-9}
    found = bench.probe_figures(probe_table(probes, delays, 35e-9, 0.8e-3), VDD, probes)
    for size, delay in delays.items():
        assert found["delays"][size] == pytest.approx(delay, abs=0.2e-9)
    assert found["hold"] == pytest.approx(35e-9, abs=0.2e-9)
    assert found["crawl_half_width"] == pytest.approx(0.8e-3, abs=0.02e-3)


def test_probe_figures_rejects_a_hold_shorter_than_the_probe():
    probes = probe_layout()
    delays = {0.5: 6.3e-9, 1.0: 4.9e-9, 2.0: 4.1e-9}
    with pytest.raises(BenchError):
        bench.probe_figures(probe_table(probes, delays, 12e-9, 0.8e-3), VDD, probes)


def test_probe_figures_rejects_a_missed_step():
    probes = probe_layout()
    table = probe_table(probes, {0.5: 6.3e-9, 1.0: 4.9e-9, 2.0: 4.1e-9}, 35e-9, 0.8e-3)
    kind, size, start, edge, stop = probes[0]
    bit = table[measure.BITS[bench.STEP_SLICE]]
    for k, moment in enumerate(table["time"]):
        if start <= moment <= probes[1][4]:
            bit[k] = 0.0
    with pytest.raises(BenchError):
        bench.probe_figures(table, VDD, probes)


# SLICE DYNAMICS

FAST = 0.01e-9  # a comparator far faster than the trigger


def test_twin_delay_is_the_trigger_lag_behind_a_fast_comparator():
    assert bench.twin_delay((FAST, 1e-6, 3e-9, 0.0, FAST), 0.03) == pytest.approx(3e-9 * math.log(2), rel=0.05)
    assert bench.twin_delay((FAST, 1e-6, 6e-9, 0.0, FAST), 0.03) == pytest.approx(6e-9 * math.log(2), rel=0.05)


def test_twin_delay_grows_as_the_overdrive_falls():
    parameters = (5e-9, 1e-3, 3e-9, 0.5e-3, 50e-9)
    delays = [bench.twin_delay(parameters, size * bench.LSB_VC) for size in (0.5, 1, 2)]
    assert delays[0] > delays[1] > delays[2]


def test_twin_lag_is_half_the_hysteresis_plus_the_slope_times_the_delay():
    slope = 0.03e6
    lag = bench.twin_lag((FAST, 1e-6, 3e-9, 1e-3, FAST), slope)
    assert lag == pytest.approx(0.5e-3 + slope * 3e-9 * math.log(2), abs=0.02e-3)


def test_twin_hold_follows_its_time_constant():
    short = bench.twin_hold((FAST, 1e-6, 0.5e-9, 0.0, 30e-9))
    long = bench.twin_hold((FAST, 1e-6, 0.5e-9, 0.0, 60e-9))
    # The release starts a little before q - p reaches one half, because the gate is a smooth tanh.
    assert short == pytest.approx(30e-9 * math.log(2), rel=0.15)
    assert long == pytest.approx(60e-9 * math.log(2), rel=0.15)
    assert long / short == pytest.approx(2, rel=0.05)


def test_dynamics_fit_recovers_the_hold():
    parameters = (5e-9, 1e-3, 3e-9, 0.5e-3, 40e-9)
    delays = {size: bench.twin_delay(parameters, size * bench.LSB_VC) for size in bench.STEP_SIZES}
    fitted, residual = bench.dynamics_fit(delays, bench.twin_lag(parameters, bench.SLOW_SLOPE),
                                          bench.twin_lag(parameters, bench.CRAWL_SLOPE), bench.twin_hold(parameters))
    assert residual < 0.05
    assert fitted["tau_hold"] == pytest.approx(40e-9, rel=0.1)


def test_dynamics_fit_rejects_a_negative_half_width():
    with pytest.raises(BenchError):
        bench.dynamics_fit({0.5: 6e-9, 1.0: 5e-9, 2.0: 4e-9}, 3e-3, -0.1e-3, 30e-9)


# COMPARISON

def transition_table(points, end=8e-6, step=2e-9):
    """VIN up from 0.36 to 0.78 V and back over end; slice i switches at points[i, edge]."""
    time = [k * step for k in range(round(end / step) + 1)]
    turn = end / 2
    vin = [0.36 + 0.42 * (moment / turn if moment <= turn else (end - moment) / turn) for moment in time]
    table = {"time": time, "vin": vin}
    for i, name in enumerate(measure.BITS):
        table[name] = [VDD if (volts > points[i, 1] if moment <= turn else volts > points[i, -1]) else 0.0
                       for moment, volts in zip(time, vin)]
    return table


def ideal_points(shift=0.0):
    return {(i, edge): measure.THRESHOLDS[i] + edge * 0.001 + shift for i in range(7) for edge in (1, -1)}


def test_transitions_read_every_slice_once_each_way():
    points = ideal_points()
    found = bench.transitions(transition_table(points), VDD, (0, 4e-6), (4e-6, 8e-6))
    assert found == pytest.approx(points, abs=0.5e-3)


def test_transitions_fail_on_a_slice_stuck_high():
    table = transition_table(ideal_points())
    table["t2"] = [VDD] * len(table["time"])
    with pytest.raises(BenchError):
        bench.transitions(table, VDD, (0, 4e-6), (4e-6, 8e-6))


def test_transitions_fail_on_an_extra_switching():
    table = transition_table(ideal_points())
    bit = table["t5"]
    for k in range(100, 110):
        bit[k] = VDD
    with pytest.raises(BenchError):
        bench.transitions(table, VDD, (0, 4e-6), (4e-6, 8e-6))


def test_comparison_known_answers_in_both_orders():
    transistors = ideal_points()
    model = dict(transistors)
    model[2, 1] += 0.3 * measure.LSB
    model[5, -1] -= 0.1 * measure.LSB
    figures, worst, _ = bench.comparison(model, transistors)
    assert figures["transition_error_lsb"] == pytest.approx(0.3)
    assert worst == (2, 1)
    figures, worst, _ = bench.comparison(transistors, model)
    assert figures["transition_error_lsb"] == pytest.approx(0.3)
    assert worst == (2, 1)
    model[5, -1] -= 0.4 * measure.LSB
    figures, worst, _ = bench.comparison(model, transistors)
    assert figures["transition_error_lsb"] == pytest.approx(0.5)
    assert worst == (5, -1)


def test_comparison_model_threshold_error():
    model = ideal_points()
    model[6, -1] = measure.THRESHOLDS[6] - 0.25 * measure.LSB
    figures, _, _ = bench.comparison(model, ideal_points())
    assert figures["model_cal_error_lsb"] == pytest.approx(0.25)


def test_comparison_needs_the_same_fourteen_transitions():
    model = ideal_points()
    del model[3, -1]
    with pytest.raises(BenchError):
        bench.comparison(model, ideal_points())


# CODES AND CARD

def test_codes_from_log():
    lines = [f"code_{i}_{b} = {VDD if ((16 * i + 3) >> b) & 1 else 0.0:g}" for i in range(7) for b in range(7)]
    assert bench.codes_from_log("\n".join(lines), VDD) == [16 * i + 3 for i in range(7)]


def test_codes_from_log_missing_measure():
    lines = [f"code_{i}_{b} = 0" for i in range(7) for b in range(7) if (i, b) != (4, 6)]
    with pytest.raises(BenchError):
        bench.codes_from_log("\n".join(lines), VDD)


def test_model_card_lists_every_parameter():
    card = bench.model_card({"gain": 0.244, "share": 0.298, **{f"centre{i}": 0.45 for i in range(40)}})
    assert card.startswith(".model plexflash_fit plexflash_model gain=0.244 share=0.298")
    assert card.count("centre") == 40
    assert all(len(line) <= 100 for line in card.splitlines())


def test_held_schedule_repeats_the_model_ramps():
    schedule, end = bench.held_schedule()
    (_, start), (ramp, low), (top, high), (finish, back) = schedule
    assert (low, high, back) == (0.36, 0.78, 0.36)
    assert (high - low) / (top - ramp) == pytest.approx(0.12e6)
    assert (high - back) / (finish - top) == pytest.approx(0.12e6)
    assert end == finish
