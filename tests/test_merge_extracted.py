import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "merge_extracted.py"

NETLIST = """\
* cell, extracted by Magic
.subckt cell a y vdd vss
X0 y a vss vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.2p ps=1.4u w=0.3u l=0.13u pre_layout=0
X1 y a vss vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.4p ps=2.2u w=0.3u l=0.13u pre_layout=0
X2 y a vdd vdd sg13_lv_pmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.3u l=0.13u pre_layout=0
X3 y a vdd vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.3u l=0.13u pre_layout=0
X4 y a vss vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.3u l=0.5u pre_layout=0
X5 a y cap_cmim w=5u l=5u
Cw0 y vss 1.5e-15
.ends cell
"""


def run(tmp_path, text):
    source = tmp_path / "cell.spice"
    target = tmp_path / "cell_merged.spice"
    if text is not None:
        source.write_text(text)
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)],
                            capture_output=True, text=True)
    return result, target


def instances(text):
    table = {}
    for line in text.splitlines():
        if line[:1] in "XC":
            fields = line.split()
            table[fields[0]] = fields
    return table


def parameters(fields):
    return dict(field.split("=") for field in fields if "=" in field)


def merged_first(tmp_path, text):
    result, target = run(tmp_path, text)
    assert result.returncode == 0, result.stderr
    return parameters(instances(target.read_text())["X0"])


def test_parallel_fingers_merge(tmp_path):
    result, target = run(tmp_path, NETLIST)
    assert result.returncode == 0, result.stderr
    text = target.read_text()
    assert text.splitlines()[0].startswith("* Written by scripts/merge_extracted.py")
    table = instances(text)
    assert "X1" not in table
    merged = parameters(table["X0"])
    assert merged["m"] == "2"
    assert merged["w"] == "0.3u" and merged["l"] == "0.13u" and "ng" not in merged

    # m times the per-unit value is the sum over the fingers
    assert 2 * float(merged["as"]) == pytest.approx(0.6e-12)
    assert 2 * float(merged["ps"]) == pytest.approx(3.6e-6)
    assert 2 * float(merged["ad"]) == pytest.approx(0.2e-12)
    assert 2 * float(merged["pd"]) == pytest.approx(2.6e-6)


def test_long_fingers_become_one_wide_device(tmp_path):
    # trim units: one device of the total width, so the kit's width error scales with the group
    text = NETLIST.replace("w=0.3u l=0.13u pre_layout=0\nX1", "w=0.3u l=8u pre_layout=0\nX1")
    text = text.replace("as=0.4p ps=2.2u w=0.3u l=0.13u", "as=0.4p ps=2.2u w=0.3u l=8u")
    merged = merged_first(tmp_path, text)
    assert "m" not in merged and merged["ng"] == "2" and merged["l"] == "8u"
    assert float(merged["w"]) == pytest.approx(0.6e-6)
    assert float(merged["as"]) == pytest.approx(0.6e-12)
    assert float(merged["ps"]) == pytest.approx(3.6e-6)
    assert float(merged["ad"]) == pytest.approx(0.2e-12)
    assert float(merged["pd"]) == pytest.approx(2.6e-6)


def test_channel_length_limit(tmp_path):
    # 1 um is long, 0.99 um is not
    for length, wide in (("1u", True), ("0.99u", False)):
        text = NETLIST.replace("w=0.3u l=0.13u pre_layout=0\nX1", f"w=0.3u l={length} pre_layout=0\nX1")
        text = text.replace("as=0.4p ps=2.2u w=0.3u l=0.13u", f"as=0.4p ps=2.2u w=0.3u l={length}")
        merged = merged_first(tmp_path, text)
        assert ("ng" in merged) is wide and ("m" in merged) is not wide


def test_other_devices_stay(tmp_path):
    result, target = run(tmp_path, NETLIST)
    assert result.returncode == 0, result.stderr
    table = instances(target.read_text())
    source = instances(NETLIST)
    for name in ("X2", "X3", "X4", "X5", "Cw0"):
        assert table[name] == source[name]
    assert "wrote" in result.stdout and "6 instances, 5 after merging" in result.stdout


def test_existing_multiplier_adds(tmp_path):
    text = NETLIST.replace("l=0.13u pre_layout=0\nX1", "l=0.13u pre_layout=0 m=3\nX1")
    merged = merged_first(tmp_path, text)
    assert merged["m"] == "4"
    assert 4 * float(merged["as"]) == pytest.approx(3 * 0.2e-12 + 0.4e-12)


def test_computed_junctions_stay_under_m(tmp_path):
    # as = 0: the kit computes the junctions from the finger count, so the fingers keep theirs
    text = NETLIST.replace("ad=0.1p pd=1.3u as=0.2p ps=1.4u", "ad=0 pd=0 as=0 ps=0")
    text = text.replace("ad=0.1p pd=1.3u as=0.4p ps=2.2u", "ad=0 pd=0 as=0 ps=0")
    merged = merged_first(tmp_path, text)
    assert merged["m"] == "2" and merged["w"] == "0.3u" and "ng" not in merged


def test_missing_file_fails(tmp_path):
    result, target = run(tmp_path, None)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert "Traceback" not in result.stderr
    assert not target.exists()


@pytest.mark.parametrize("text", [
    "",
    "garbage \x01 not a netlist\n",
    NETLIST.replace("w=0.3u l=0.13u pre_layout=0\nX1", "w=0.3x5 l=0.13u pre_layout=0\nX1"),
    NETLIST.replace("X2 y a vdd vdd sg13_lv_pmos", "X2 y a vdd sg13_lv_pmos"),
    NETLIST.replace(".ends cell\n", ""),
    NETLIST.replace("Cw0 y vss 1.5e-15", "Cw0 y vss 1.5e-15 m=2"),
    NETLIST.replace("Cw0 y vss 1.5e-15", "Cw0 y vss -1.5e-15"),
    NETLIST.replace("Cw0 y vss 1.5e-15", "Cw0 y vss"),
])
def test_garbled_file_fails(tmp_path, text):
    result, target = run(tmp_path, text)
    assert result.returncode != 0
    assert result.stderr.startswith("merge_extracted:")
    assert "Traceback" not in result.stderr
    assert not target.exists()


def test_merged_netlist_is_refused(tmp_path):
    result, target = run(tmp_path, NETLIST)
    assert result.returncode == 0, result.stderr
    again = subprocess.run([sys.executable, str(SCRIPT), str(target), str(tmp_path / "again.spice")],
                           capture_output=True, text=True)
    assert again.returncode != 0
    assert "already written by scripts/merge_extracted.py" in again.stderr


def capacitors(text):
    return {fields[0]: (fields[1], fields[2], float(fields[3]))
            for fields in (line.split() for line in text.splitlines()) if fields[:1] and fields[0][0] == "C"}


def test_small_couplings_go_to_vss(tmp_path):
    extra = ("Cw1 a y 0.15f\n"          # under the floor: 0.15 fF to vss at a and at y
             "Cw2 a y2 0.25e-15\n"      # over it: stays a coupling
             "Cw3 a vdd 0.05e-15\n"     # to a supply: stays where it is
             "Cw4 y y2 0.19e-15\n")     # under it: y2 has no capacitor to vss and gets one
    text = NETLIST.replace("Cw0 y vss 1.5e-15\n", "Cw0 y vss 1.5e-15\n" + extra)
    result, target = run(tmp_path, text)
    assert result.returncode == 0, result.stderr
    table = capacitors(target.read_text())
    assert "Cw1" not in table and "Cw4" not in table
    assert table["Cw2"] == ("a", "y2", pytest.approx(0.25e-15))
    assert table["Cw3"] == ("a", "vdd", pytest.approx(0.05e-15))
    assert table["Cw0"] == ("y", "vss", pytest.approx(1.5e-15 + 0.15e-15 + 0.19e-15))
    floors = {nets[0]: value for name, (*nets, value) in
              ((name, (first, second, value)) for name, (first, second, value) in table.items())
              if name.startswith("Cfloor")}
    assert floors == {"a": pytest.approx(0.15e-15), "y2": pytest.approx(0.19e-15)}
    assert all(table[name][1] == "vss" for name in table if name.startswith("Cfloor"))
    assert "5 capacitors reduced to 5" in result.stdout


def test_net_totals_stay(tmp_path):
    extra = "Cw1 a y 0.1e-15\nCw2 y a 0.3e-15\nCw3 a vss 2e-15\n"
    text = NETLIST.replace("Cw0 y vss 1.5e-15\n", "Cw0 y vss 1.5e-15\n" + extra)
    result, target = run(tmp_path, text)
    assert result.returncode == 0, result.stderr

    def totals(table):
        sums = {}
        for first, second, value in table.values():
            for net in (first, second):
                sums[net] = sums.get(net, 0.0) + value
        return sums

    before, after = totals(capacitors(text)), totals(capacitors(target.read_text()))
    for net in ("a", "y"):
        assert after[net] == pytest.approx(before[net])
    assert capacitors(target.read_text())["Cw2"] == ("y", "a", pytest.approx(0.3e-15))


def load_script():
    spec = importlib.util.spec_from_file_location("merge_extracted", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def report_rows(stdout):
    rows = {}
    for line in stdout.splitlines():
        fields = line.split()
        if line.startswith("  ") and len(fields) >= 3 and fields[1].isdigit():
            rows[fields[0]] = (int(fields[1]), float(fields[2]))
    return rows


def test_listed_nets_keep_small_couplings(tmp_path):
    extra = ("Cw1 c0 xh0_delayed 0.1e-15\n"      # on the comparator output: stays
             "Cw2 xh0_delayed xh0_rc 0.1e-15\n"  # two unlisted nets: to vss
             "Cw3 t0 xh0_rc 0.05e-15\n"          # two unlisted nets: to vss
             "Cw4 xh0_rc vss 2e-15\n")
    text = NETLIST.replace("Cw0 y vss 1.5e-15\n", "Cw0 y vss 1.5e-15\n" + extra)
    result, target = run(tmp_path, text)
    assert result.returncode == 0, result.stderr
    table = capacitors(target.read_text())
    assert table["Cw1"] == ("c0", "xh0_delayed", pytest.approx(0.1e-15))
    assert "Cw2" not in table and "Cw3" not in table
    assert table["Cw4"] == ("xh0_rc", "vss", pytest.approx(2.15e-15))
    floors = {first: value for name, (first, second, value) in table.items() if name.startswith("Cfloor")}
    assert floors == {"t0": pytest.approx(0.05e-15), "xh0_delayed": pytest.approx(0.1e-15)}

    rows = report_rows(result.stdout)
    assert rows == {"t0": (1, pytest.approx(0.05)), "xh0_delayed": (1, pytest.approx(0.1)),
                    "xh0_rc": (2, pytest.approx(0.15)), "total": (2, pytest.approx(0.15))}
    assert "kept, on 1 listed nets: 1 of 0.1000 fF" in result.stdout


def test_report_with_nothing_moved(tmp_path):
    result, target = run(tmp_path, NETLIST)
    assert result.returncode == 0, result.stderr
    assert report_rows(result.stdout) == {"total": (0, 0.0)}


@pytest.mark.parametrize("net", [
    "c0", "c6", "vc", "C3",
    "xc0_out", "xc0_vc", "xc3_rep", "xc0_tn0", "xc6_tp6", "xc6_tn6_mid",
    "xc2_sum_n", "xc2_sum_p", "xc1_casc", "xc1_casc_n", "xc4_clamp", "xc4_clamp_p",
    "xh0_in", "xh5_trip", "xh5_stack_n", "xh5_stack_p", "xh5_static_top", "xh5_static_mid",
    "xbank_xc0_rep", "xbank_c2", "xbank/xc0/out", "xtop.xbank.xh3.stack_p", "XC0_TP3",
])
def test_kept_net_names(net):
    assert load_script().is_kept(net)


@pytest.mark.parametrize("net", [
    "t0", "trim_0_3", "vdd", "vss", "net_126_86_107_175", "a", "out", "rep", "trip",
    "xh0_out", "xh0_out_b", "xh0_trip_b", "xh0_delayed", "xh0_rc", "xh0_hold_n", "xh0_hold_p",
    "xh0_receiver_p", "xh0_receiver_n", "xh0_rep", "xh0_sum_n", "xh0_input",
    "xc0_b0", "xc0_trip", "xc0_outx", "xc0_in", "xc_rep", "cc0", "c0_b", "xc0_", "xbank_t0",
])
def test_other_net_names(net):
    assert not load_script().is_kept(net)


# ORIENTATION AND SHORTED DEVICES

SWAPPED = """\
* cell, extracted by Magic
.subckt cell a y vdd vss
X0 y a vss vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.2p ps=1.4u w=0.3u l=0.13u pre_layout=0
X1 vss a y vss sg13_lv_nmos ad=0.4p pd=2.2u as=0.3p ps=1.6u w=0.3u l=0.13u pre_layout=0
X2 vss vss vss vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.3u l=0.5u pre_layout=0
X3 vdd vdd vdd vdd sg13_lv_pmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.3u l=0.5u pre_layout=0
X4 vdd a y vdd sg13_lv_pmos ad=0.1p pd=1.3u as=0.2p ps=1.4u w=0.3u l=0.13u pre_layout=0
X5 y a vss vdd sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.3u l=0.13u pre_layout=0
.ends cell
"""


def test_fingers_drawn_either_way_round_merge(tmp_path):
    result, target = run(tmp_path, SWAPPED)
    assert result.returncode == 0, result.stderr
    table = instances(target.read_text())
    assert "X1" not in table
    merged = table["X0"]
    assert merged[1:5] == ["y", "a", "vss", "vss"]  # the first finger's orientation
    values = parameters(merged)
    assert values["m"] == "2"
    # X1's source (0.3p, 1.6u) is on y, the group's drain, and its drain (0.4p, 2.2u) on vss
    assert 2 * float(values["ad"]) == pytest.approx(0.1e-12 + 0.3e-12)
    assert 2 * float(values["as"]) == pytest.approx(0.2e-12 + 0.4e-12)
    assert 2 * float(values["pd"]) == pytest.approx(1.3e-6 + 1.6e-6)
    assert 2 * float(values["ps"]) == pytest.approx(1.4e-6 + 2.2e-6)


def test_lone_finger_keeps_its_orientation(tmp_path):
    result, target = run(tmp_path, SWAPPED)
    table = instances(target.read_text())
    assert table["X4"] == instances(SWAPPED)["X4"]
    assert table["X5"] == instances(SWAPPED)["X5"]  # bulk differs from X0's, so it stays apart


def test_shorted_devices_are_left_out_and_counted(tmp_path):
    result, target = run(tmp_path, SWAPPED)
    text = target.read_text()
    table = instances(text)
    assert "X2" not in table and "X3" not in table
    assert "leaving out 2 shorted MOS" in result.stdout
    assert "2 MOS with every terminal on one net left out" in text.splitlines()[0]
    assert "6 instances, 3 after merging" in result.stdout


def test_device_with_a_free_terminal_stays(tmp_path):
    # a dummy whose drain is on a signal net loads that net, so it is kept
    text = SWAPPED.replace("X2 vss vss vss vss", "X2 y vss vss vss")
    result, target = run(tmp_path, text)
    assert "X2" in instances(target.read_text())
    assert "leaving out 1 shorted MOS" in result.stdout
