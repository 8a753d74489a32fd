# plexflash-agc

plexflash-agc is a self-calibrating asynchronous 3-bit flash quantizer for the fast AGC loop of a
low-power receiver, on IHP SG13G2. Seven inverter-threshold comparators with binary trim fingers, each
followed by a dynamic-hysteresis Schmitt trigger, sit behind an rppd attenuator and a calibration mux.
At start-up a SystemVerilog state machine trims each comparator against a tap of an rppd string. The
signal path carries no clock. It takes the envelope detector's output (0.33 to 0.81 V) and gives a
thermometer code T0..T6 with thresholds at 0.39 + 0.06 i V. Only sg13_lv MOS, rppd and cap_cmim are used.

```
 VIN ──┤bank A├──┐                       ┌─ slice 0: comparator k0 + trim ─ DH trigger ─ T0
                 ├─ a ─ attenuator ─ vc ─┼─ ...
 taps ─┤bank B├──┘ (4:1, + 0.295 VDD)    └─ slice 6: comparator k6 + trim ─ DH trigger ─ T6
 VREFH ─ ref_string (7 taps) ─ enable ─ VREFL                 │
 clk 20 MHz, rst_n ─ cal_fsm: CAL, SEL[6:0], TRIM[48:0] ◄── T[6:0]
```

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of this revision (`make test`:
`signoff run signoff/plexflash.toml` and `signoff run signoff/comp_bank.toml`; 34 minutes and
123.9 CPU-minutes held to 4 cores with `taskset`; the same figures came from runs in 72 minutes
and 139.5 CPU-minutes on 2 cores and 41 minutes and 148.5 CPU-minutes on 4 cores), at tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, passives wcs) and ff_hot
(1.32 V, 85 C, passives bcs). Whole-chain rows simulate the comparator bank as drawn (Magic's
extraction, merged by `make extracted`) with the other blocks from their schematics; signoff's
own tables label these rows "schematic" because the other blocks are not drawn. The block rows
simulate the schematic, and the bank row the extracted layout alone. "n + 5" means the nominal
run and five fixed-seed mismatch samples, and the worst is given. Rows marked open are listed in
`signoff/pending`.

| Row | Limit | Runs a corner | Netlist | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| Whole chain calibrates and quantizes a ramp, code faults | 0 | n + 5 | bank extracted | 0 | 0 | 0 | met |
| Threshold error after calibration, with mismatch (LSB) | 0.4 | n + 5 | bank extracted | 0.171 | 0.372 | 0.195 | met |
| Threshold error before trim, with mismatch (LSB) | reported | n + 5 | bank extracted | 0.59 | 3.48 | 2.05 | reported |
| Trim range, smaller direction (LSB) | at least 3 | n | bank extracted | 5.73 | 4.19 | 7.56 | met |
| Largest trim step, with mismatch (LSB) | 0.25 | n + 3 | bank extracted | 0.138 | 0.128 | 0.172 | met |
| Input resistance (kOhm) | at least 20 | n | bank extracted | 30.1 | 31.7 | 27.4 | met |
| Codes of a 2 MHz full-scale sine after calibration | 8 | n | bank extracted | 8 | 8 | 8 | met |
| Bubbles in that sine | 0 | n | bank extracted | 0 | 0 | 0 | met |
| Latency, 2-LSB step centred on a threshold (ns) | 12 | n | bank extracted | 11.39 | 26.96 | 8.75 | open: ss_cold |
| Extra transitions, 30 mV 2 ns spike 1 ns after a switching | 0 | n | bank extracted | 0 | 0 | 0 | met |
| Extra transitions, input parked on each threshold | 0 | n | bank extracted | 0 | 0 | 0 | met |
| Threshold shift under 20 mV 10 MHz VDD ripple (LSB) | 0.4 | n | bank extracted | 0.3 | 0.3 | 0.3 | met |
| Power, midscale, after calibration (mW) | 2 | n | bank extracted | 0.639 | - | - | met |
| Trigger hold, block bench (ns), own row | 13 to 60 | n | schematic | 34.5 | 50.4 | 25.0 | met |
| Bank latency, vc step at code 64 (ns), own row | 12 | n | extracted | 10.47 | 22.28 | 7.28 | open: ss_cold |
| Model transition points against transistors (LSB) | 0.2 | - | - | - | - | - | open: model not built |
| Logic bench failures, reset unknowns | 0, 0 | 1 | RTL | 0, 0 | - | - | met |
| Flow: violations, setup and hold slack (ns), slow and fast corners | 0, 0, 0 | 1 | flow | 0, 38.7, 0.067 | - | - | met |

The trim-range row takes the nominal runs (the row has no samples); the nine sample runs gave
4.14 to 7.68 LSB. Every one of the 55 transient runs ran to the end, and so did a second-seed run
of the chain with five samples a corner outside CI (Testbenches and run times, Second seed).
The bank is drawn, DRC and LVS clean, with a planted layout fault that LVS catches. At ss_cold
the drawn bank is too slow, because its comparator outputs carry the wiring of the drawn slice
(Comparator bank layout, Load on the comparator output). The same slowness raises the threshold
error at ss_cold (0.372 LSB at worst, against 0.282 LSB on the schematic bank before).

Only a run whose last line is `SIGNOFF PASS` is signed off. This revision ends `SIGNOFF OPEN`:
the Verilog-A model and the datasheet are not built, and the drawn bank misses its latency at
ss_cold (`signoff/pending`). The latency row stays open with its best figure: three drawings of
the bank and the circuit changes recorded in the layout notes (Comparator bank layout, Circuit
changes tried) did not meet it at ss_cold while keeping the parked-input row.

## Set-up and use

The machine needs ngspice 45, Verilator, Icarus Verilog, KLayout, Magic, Netgen,
OpenROAD-flow-scripts (`$FLOW_HOME`), the IHP SG13G2 PDK (`$PDK_ROOT`) and the sign-off command `signoff`. `signoff` is the project's sign-off:
only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is listed in `signoff/pending`.

Python packages: `python3 -m pip install -r requirements.txt`.

Main job, the whole chain at the typical corner (start-up, calibration, ramps):

    make chain

Tests, which build everything from source (the co-simulated logic, the bank's GDS with `make layout`
and its merged extracted netlist with `make extracted`), run the unit tests and `signoff run` on
`signoff/plexflash.toml` and `signoff/comp_bank.toml`:

    make test

`.ci/run` installs what the project adds to the machine and then runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block: ref_string, cal_mux, attenuator, comparator, dh_trigger, comp_bank and the top, plexflash |
| rtl/ | cal_fsm (start-up calibration) and its d_cosim wrapper |
| benches/ | ngspice testbenches, one a row group of the specification |
| scripts/ | measurements that the benches run, the k sweep, the logic and flow scripts, the bank layout generator and the extracted-netlist merge |
| tb/ | self-checking logic bench (Verilator) and reset test (Icarus) |
| flow/ | OpenROAD-flow-scripts configuration of cal_fsm |
| signoff/ | sign-off configuration, the locked limits and the list of open items |
| doc/ | design notes, review table, failures and bench run times |
| tests/ | unit tests of the measurement scripts, own cases and planted faults |
