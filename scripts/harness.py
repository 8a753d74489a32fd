#!/usr/bin/env python3
"""Writes the benches' shared netlists: benches/harness.spice and benches/spike_shaper.spice."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HEADER = "* Written by scripts/harness.py; edit the script, not this file.\n"


def wrap(words, width=96):
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            lines.append(line.rstrip())
            line = ""
        line += word + " "
    lines.append(line.rstrip())
    return "\n".join("+ " + line for line in lines)


def harness():
    trim = [f"trim_{i}_{b}" for i in range(6, -1, -1) for b in range(6, -1, -1)]
    select = [f"sel{i}" for i in range(6, -1, -1)]
    bits = [f"t{i}" for i in range(6, -1, -1)]
    logic_out = ["d_" + name for name in trim + select] + ["d_cal_done", "d_cal"]
    ports = ["vin", "vrefl", "vrefh", *(f"t{i}" for i in range(7)), "cal", *(f"sel{i}" for i in range(7)),
             *(f"trim_{i}_{b}" for i in range(7) for b in range(7)), "vdd", "0", "plexflash"]
    return f"""{HEADER}
* LOGIC AND BRIDGES
* Included by every bench that calibrates. The deck sets t_reset (rst_n release) before it.
* The d_cosim input vector is [t6..t0 cal_req rst_n clk] and the output vector
* [trim_6_6..trim_0_0 sel6..sel0 cal_done cal], first node most significant.
.model to_digital adc_bridge in_low={{vdd/2-1m}} in_high={{vdd/2+1m}} rise_delay=0.1n fall_delay=0.1n
.model to_analog dac_bridge out_low=0 out_high={{vdd}} t_rise=0.2n t_fall=0.2n
.model cal_fsm_vl d_cosim simulation="$ROOT/build/cosim/cal_fsm_cosim.so" delay=1n

* CLOCK, RESET, REQUEST
* The clock feeds only the logic, so it is made digital. An analog pulse cost every period about
* 24 extra time points at its edges in the chain at tt.
vclk_control clk_control 0 0
aclk clk_control d_clk clock
.model clock d_osc cntl_array=[-1 1] freq_array=[20meg 20meg] duty_cycle=0.5 init_phase=0
+ rise_delay=0.1n fall_delay=0.1n
vrst rst_source 0 pwl(0 0 {{t_reset}} 0 {{t_reset+0.2n}} {{vdd}})
rrst rst_source rst_n 50
vreq cal_req 0 0

* CALIBRATION LOGIC
aadc [{" ".join(bits)} cal_req rst_n]
+ [{" ".join("d_" + name for name in bits)} d_cal_req d_rst_n] to_digital
afsm [{" ".join("d_" + name for name in bits)} d_cal_req d_rst_n d_clk]
+ [
{wrap(logic_out[:-1] + [logic_out[-1] + "]"])} cal_fsm_vl
adac [
{wrap(logic_out[:-1] + [logic_out[-1] + "]"])}
+ [
{wrap(trim + select + ["cal_done", "cal]"])} to_analog

* REFERENCES
* 5 Ohm is the largest source impedance the datasheet allows.
vrefl_source vrefl_ideal 0 0.33
rrefl vrefl_ideal vrefl 5
vrefh_source vrefh_ideal 0 0.81
rrefh vrefh_ideal vrefh 5

* DEVICE UNDER TEST
xdut {" ".join(ports[:14])}
{wrap(ports[14:])}

* OUTPUT LOADS
* one kit inverter on each T, fed apart so that the quantizer's supply current is its own
vload vdd_load 0 {{vdd}}
""" + "".join(f"xload{i} t{i}_b t{i} vdd_load 0 sg13g2_inv_1\n" for i in range(7))


def spike_shaper():
    lines = [HEADER, "* SPIKE SHAPER",
             "* A 2 ns pulse starts about 1 ns after any T crosses VDD/2: spike_up after a rising T,",
             "* spike_down after a falling one. It reads the harness's bridged copies d_t0..d_t6.",
             ".model spike_early d_buffer rise_delay=0.8n fall_delay=0.8n",
             ".model spike_late d_buffer rise_delay=2.8n fall_delay=2.8n",
             ".model spike_not d_inverter rise_delay=0.05n fall_delay=0.05n",
             ".model spike_and d_and rise_delay=0.05n fall_delay=0.05n",
             ".model spike_or d_or rise_delay=0.05n fall_delay=0.05n",
             ".model spike_out dac_bridge out_low=0 out_high=1 t_rise=0.2n t_fall=0.2n", ""]
    for i in range(7):
        lines += [f"aearly{i} d_t{i} early{i} spike_early", f"alate{i} d_t{i} late{i} spike_late",
                  f"aearly_n{i} early{i} early_n{i} spike_not", f"alate_n{i} late{i} late_n{i} spike_not",
                  f"arise{i} [early{i} late_n{i}] rise{i} spike_and", f"afall{i} [early_n{i} late{i}] fall{i} spike_and"]
    lines += ["", f"arise_any [{' '.join(f'rise{i}' for i in range(7))}] rise_any spike_or",
              f"afall_any [{' '.join(f'fall{i}' for i in range(7))}] fall_any spike_or",
              "aspike [rise_any fall_any] [spike_up spike_down] spike_out", ""]
    return "\n".join(lines)


# Slices 0 to 3 take the carries below code 64 and slices 4 to 6 those above it, so that every
# threshold stays on the ramp at every corner. Codes 0 and 127 give the range.
TRIM_LOW = (0, 63, 64, 62, 61, 60, 59, 56, 55, 48, 47, 32, 31, 127)
TRIM_HIGH = (0, 63, 64, 65, 66, 67, 68, 71, 72, 79, 80, 95, 96, 127)
TRIM_START, TRIM_SEGMENT = 1.5e-6, 1e-6


def trim_deck():
    lines = ["plexflash trim: ramps of the signal path at the codes around each carry", "",
             "* Written by scripts/harness.py; edit the script, not this file.",
             "* Each 1 us segment sets a code pair (slices 0 to 3 from the low list, 4 to 6 from the high",
             "* list), holds VIN at -0.3 V for 200 ns and ramps it to VDD + 0.1 V by 950 ns, past the",
             "* threshold at code 0 or 127 at every corner. VIN goes below ground only in this bench, to reach",
             "* the code 127 threshold of the lowest slices at ff_hot.",
             f"* Low codes: {' '.join(map(str, TRIM_LOW))}",
             f"* High codes: {' '.join(map(str, TRIM_HIGH))}",
             ".param vdd=1.2", ".include ../spice/plexflash.spice", "",
             "vsupply vdd 0 pwl(0 0 1u {vdd})", "vrefl_source vrefl 0 0.33", "vrefh_source vrefh 0 0.81",
             "vcal cal 0 0", "vsel sel 0 0"]
    ramp = ["0 -0.3"]
    for k in range(len(TRIM_LOW)):
        start = TRIM_START + k * TRIM_SEGMENT
        ramp.append(f"{(start + 200e-9) * 1e9:.0f}n -0.3 {(start + 950e-9) * 1e9:.0f}n {{vdd+0.1}} {(start + 970e-9) * 1e9:.0f}n -0.3")
    lines.append(f"vsignal vin_source 0 pwl({' '.join(ramp)})")
    lines += ["rsignal vin_source vin 100", "cvin vin 0 0.5p"]
    for group, codes in (("low", TRIM_LOW), ("high", TRIM_HIGH)):
        for bit in range(7):
            points, before = ["0 0"], "0"
            for k, code in enumerate(codes):
                start = TRIM_START + k * TRIM_SEGMENT
                level = "{vdd}" if (code >> bit) & 1 else "0"
                points.append(f"{start * 1e9:.1f}n {before} {start * 1e9 + 0.2:.1f}n {level}")
                before = level
            lines.append(f"v{group}{bit} {group}{bit} 0 pwl({' '.join(points)})")
    bits = [f"{'low' if i < 4 else 'high'}{b}" for i in range(7) for b in range(7)]
    ports = ["vin", "vrefl", "vrefh", *(f"t{i}" for i in range(7)), "cal", *(["sel"] * 7), *bits, "vdd", "0", "plexflash"]
    end = TRIM_START + len(TRIM_LOW) * TRIM_SEGMENT
    lines += ["", "xdut " + " ".join(ports[:14]), wrap(ports[14:]), "", "vload vdd_load 0 {vdd}",
              *(f"xload{i} t{i}_b t{i} vdd_load 0 sg13g2_inv_1" for i in range(7)), "",
              ".control", "save vin t0 t1 t2 t3 t4 t5 t6", f"tran 1n {end * 1e6:g}u 0 2n",
              "set wr_singlescale", "set wr_vecnames", "wrdata trim.txt vin t0 t1 t2 t3 t4 t5 t6", ".endc", ".end", ""]
    return "\n".join(lines)


def main():
    (ROOT / "benches" / "harness.spice").write_text(harness())
    (ROOT / "benches" / "spike_shaper.spice").write_text(spike_shaper())
    (ROOT / "benches" / "trim.sp").write_text(trim_deck())


if __name__ == "__main__":
    main()
