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

Every figure comes from `signoff run signoff/plexflash.toml`, run by `.ci/run` on a clean clone (68 minutes on 8 cores), simulated on
the schematic netlists (no layout is extracted yet), at tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C,
passives wcs) and ff_hot (1.32 V, 85 C, passives bcs). Rows with mismatch give the worst of the
nominal run and the fixed-seed samples that ran. Rows marked open are listed in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Whole chain calibrates and quantizes a ramp, code faults | 0 | 0 | 0 | 0 | met |
| Threshold error after calibration, with mismatch (LSB) | 0.4 | 0.137 | 0.196 | 0.176 | open: 5 of 15 sample runs stopped (solver) |
| Threshold error before trim, with mismatch (LSB) | reported | 0.51 | 3.10 | 2.09 | reported |
| Trim range, smaller direction (LSB) | at least 3 | stopped | 4.48 | stopped | open: solver stops at tt and ff_hot |
| Largest trim step, with mismatch (LSB) | 0.25 | 0.131 | 0.127 | 0.151 | open: 1 of 9 sample runs stopped |
| Input resistance (kOhm) | at least 20 | 30.1 | 31.7 | 27.4 | met |
| Codes of a 2 MHz full-scale sine after calibration | 8 | 8 | 8 | 8 | met |
| Bubbles in that sine | 0 | 0 | 0 | 0 | met |
| Latency, 2-LSB step centred on a threshold (ns) | 12 | 5.54 | 9.89 | 4.63 | met |
| Extra transitions, 30 mV 2 ns spike 1 ns after a switching | 0 | 0 | 0 | 0 | met |
| Extra transitions, input parked on each threshold | 0 | 0 | 0 | 0 | met |
| Threshold shift under 20 mV 10 MHz VDD ripple (LSB) | 0.4 | 0.3 | 0.3 | stopped | open: solver stop at ff_hot |
| Power, midscale, after calibration (mW) | 2 | 0.638 | - | - | met |
| Trigger hold, block bench (ns), own row | 13 to 60 | 29.1 | 42.6 | 22.1 | met |
| Model transition points against transistors (LSB) | 0.2 | - | - | - | open: model not built |
| Logic bench failures, reset unknowns | 0, 0 | 0, 0 | - | - | met |
| Flow: violations, setup and hold slack (ns), slow and fast corners | 0, 0, 0 | 0, 38.7, 0.067 | - | - | met |

Only a run whose last line is `SIGNOFF PASS` is signed off. This revision ends `SIGNOFF OPEN`:
the Verilog-A model, the drawn bank and the datasheet are not built yet, and some runs stop in
ngspice with a time step too small (`doc/failures.rst`).

## Set-up and use

The machine needs ngspice 45, Verilator, Icarus Verilog, OpenROAD-flow-scripts (`$FLOW_HOME`), the
IHP SG13G2 PDK (`$PDK_ROOT`) and the sign-off command `signoff`. `signoff` is the project's sign-off:
only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is listed in `signoff/pending`.

Python packages: `python3 -m pip install -r requirements.txt`.

Main job, the whole chain at the typical corner (start-up, calibration, ramps):

    make chain

Tests, which build everything from source, run the unit tests and `signoff run` on
`signoff/plexflash.toml`:

    make test

`.ci/run` installs what the project adds to the machine and then runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block: ref_string, cal_mux, attenuator, comparator, dh_trigger, comp_bank and the top, plexflash |
| rtl/ | cal_fsm (start-up calibration) and its d_cosim wrapper |
| benches/ | ngspice testbenches, one a row group of the specification |
| scripts/ | measurements that the benches run, the k sweep, the logic and flow scripts |
| tb/ | self-checking logic bench (Verilator) and reset test (Icarus) |
| flow/ | OpenROAD-flow-scripts configuration of cal_fsm |
| signoff/ | sign-off configuration, the locked limits and the list of open items |
| doc/ | design notes, review table, failures and bench run times |
| tests/ | unit tests of the measurement scripts, own cases and planted faults |
