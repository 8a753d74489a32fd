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

Every figure below comes from one run of `.ci/run` on a clean clone of revision 0149c39 (`make
test`: `signoff run signoff/plexflash.toml` and `signoff run signoff/comp_bank.toml`; later
commits change notes and the make target `model-check`, which CI does not run), at tt (1.2 V,
27 C), ss_cold (1.08 V, -40 C, passives wcs) and ff_hot (1.32 V, 85 C, passives bcs), unless a
row says otherwise. Whole-chain rows simulate the comparator bank as drawn (Magic's extraction,
merged by `make extracted`) with the other blocks from their schematics; signoff's own tables
label these rows "schematic" because the other blocks are not drawn. The block rows simulate the
schematic, and the bank row the extracted layout alone. "n + 5" means the nominal run and five
fixed-seed mismatch samples, and the worst is given. A figure that is a bound is written with
its sign. Rows marked open are listed in `signoff/pending`.

| Row | Limit | Runs a corner | Netlist | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| Whole chain calibrates and quantizes a ramp, code faults | 0 | n + 5 | bank extracted | 0 | 0 | 0 | met |
| Threshold error after calibration, with mismatch (LSB) | 0.4 | n + 5 | bank extracted | 0.166 | 0.262 | 0.174 | met |
| Threshold error before trim, with mismatch (LSB) | reported | n + 5 | bank extracted | 0.91 | 3.37 | at least 2.01 | reported |
| Trim range, smaller direction (LSB) | at least 3 | n | bank extracted | 5.56 | 4.27 | 7.11 | met |
| Largest trim step, with mismatch (LSB) | 0.25 | n + 3 | bank extracted | 0.130 | 0.180 | 0.145 | met |
| Input resistance (kOhm) | at least 20 | n | bank extracted | 30.06 | 31.71 | 27.38 | met |
| Codes of a 2 MHz full-scale sine after calibration | 8 | n | bank extracted | 8 | 8 | 8 | met |
| Bubbles in that sine | 0 | n | bank extracted | 0 | 0 | 0 | met |
| Latency, 2-LSB step centred on a threshold (ns) | 12 | n | bank extracted | 4.79 | 10.40 | 3.90 | met |
| Extra transitions, 30 mV 2 ns spike 1 ns after a switching | 0 | n | bank extracted | 0 | 0 | 0 | met |
| Extra transitions, input parked on each threshold | 0 | n | bank extracted | 0 | 0 | 0 | met |
| Outputs that never switch over the parked run, own row | 0 | n | bank extracted | 0 | 0 | 0 | met |
| Static hysteresis at VIN, worst slice (LSB), own row | 0.1 | n | bank extracted | under 0.061 | under 0.065 | under 0.031 | met |
| Threshold shift under 20 mV 10 MHz VDD ripple (LSB) | 0.4 | n | bank extracted | under 0.3 | under 0.3 | under 0.3 | met |
| Power, midscale, after calibration (mW) | 2 | n | bank extracted | 0.778 | - | - | met |
| Trigger hold, block bench (ns), own row | 13 to 60 | n | schematic | 35.4 | 51.6 | 25.6 | met |
| Trigger parked with mismatch and the extracted kicks, extra transitions, own row | 0 | 5 | schematic | 0 | 0 | 0 | met |
| Trigger hysteresis over the kick at release, lowest sample, own row | at least 2 | 5 | schematic | 153 | 4.17 | 4.63 | met |
| Bank latency, vc step at code 64 (ns), own row | 12 | n | extracted | 4.18 | 9.59 | 3.29 | met |
| N+ parts beyond 20 um of a substrate tie (LU.b), own row | 0 | 1 | layout (GDS) | 0 (farthest at most 15.61 um) | - | - | met |
| Spaces under the wide-metal rules, own row | 0 | 1 | layout (GDS) | 0 | - | - | met |
| Model transition points against transistors (LSB) | 0.2 | n | model and bank extracted | 0.021 | 0.071 | no figure | open: outside CI |
| ENOB, 5 MHz sine, on the model (bit) | at least 2.7, stretch | n | model | 2.93 | 2.74 | 2.92 | outside CI |
| Logic bench failures, reset unknowns | 0, 0 | 1 | RTL | 0, 0 | - | - | met |
| Flow: violations, setup and hold slack (ns), slow and fast corners | 0, 0, 0 | 1 | flow | 0, 38.7, 0.067 | - | - | met |

The threshold-error row before trim is a lower bound at ff_hot, because slices 0, 1 and 6 do not
cross the untrimmed ramp there. The hysteresis row is an upper bound from slow crawls, and the
ripple row is the next offset tried past the largest that moved an output. The trim-range row
takes the nominal runs; the nine sample runs gave 4.21 to 7.26 LSB. The mismatch figures differ
from those of the run before (0.73, 2.97 and at least 2.02 LSB before trim) because the merged
netlist now writes each main inverter as one instance, which draws its own mismatch (Comparator
bank layout, Simulated netlist).

The Verilog-A model (`va/plexflash_model.va`, Verilog-A model) and its benches stand outside CI
(`make model-check`). In some run folders its calibration through d_cosim lost logic outputs
(a select or cal_done that never rose), so a run stopped, and the cause was not found (Design
failures). Its two rows above come from the one CI run that held the benches (revision 0687fb2,
same circuits): the model met model_agreement at tt and ss_cold, and the ff_hot run stopped so.

Outside CI, recorded in the notes: `make bank-corners` ran the bank at trim codes 0, 64 and 127
at tt and every pairing of ss and ff, 1.08 and 1.32 V, -40 and 85 C, all 27 runs within 12 ns
(9.79 ns at worst; Comparator bank layout, Latency over trim codes and conditions). The chain at
ss_cold under two further mismatch seeds met cal_error in all twelve runs (0.302 LSB at worst).
`make supply-shift` holds the codes of a calibration at 1.2 V and moves VDD by 40 mV: the
thresholds move by 0.14 LSB (slice 0) to 0.51 LSB (slice 6) per 40 mV at tt (Datasheet). `make
crossing` ran every block's shortest deck at the crossing corners.

The CI run took 24.4 minutes and 155.3 CPU-minutes on 8 cores (user and system time of every
process, `/usr/bin/time`). A second run on a clean clone of c6fbf8f (a script of the layout-rule
bench reorganised, same figures to the last digit printed) held to two cores with `taskset` was
green in 78.9 minutes and 153.8 CPU-minutes. Both are over the budget of 150 CPU-minutes for the
whole of `.ci/run`, which stays open (`signoff/pending`, Testbenches and run times). A run
of 4f25e47 on 8 cores (comments and one helper function moved since 0149c39), gave the
same figures in 24.2 minutes and 159.6 CPU-minutes. The run before these took 163.3. A run of
4a8841c (datasheet and review table changed since), on a clean clone with an empty HOME in a later session on
8 cores, gave the same figures in 31.2 minutes and 204.7 CPU-minutes, and the last run, of 19b839b,
in 30.4 minutes and 197.9 CPU-minutes.

Only a run whose last line is `SIGNOFF PASS` is signed off. This revision ends `SIGNOFF OPEN`
for `signoff/plexflash.toml` (the model's agreement row stands outside CI) and `SIGNOFF PASS` for
`signoff/comp_bank.toml`.

## Set-up and use

The machine needs ngspice 45, Verilator, Icarus Verilog, OpenVAF, KLayout, Magic, Netgen,
OpenROAD-flow-scripts (`$FLOW_HOME`), the IHP SG13G2 PDK (`$PDK_ROOT`), Python 3.11 or later
with pip, GNU make and the sign-off command `signoff`. `signoff` is the project's sign-off:
only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is listed in `signoff/pending`.

Both commands below first install the Python packages of `requirements.txt` with
`python3 -m pip` (`make packages`). They are installed again only after `requirements.txt`
changes or `make clean`. Where the interpreter's own site-packages cannot be written, pip installs
them for the user alone.

Every bench loads the compiled Verilog-A model (`make model`), so both commands build it first.

Main job, the whole chain at the typical corner (start-up, calibration, ramps):

    make chain

Tests, which build everything from source (the co-simulated logic, the bank's GDS with `make layout`,
its merged extracted netlist with `make extracted` and the model), run the unit tests and `signoff run` on
`signoff/plexflash.toml` and `signoff/comp_bank.toml`:

    make test

`.ci/run` installs what the project adds to the machine and then runs `make test`.

Records outside CI: `make crossing` runs each block's shortest deck at the crossing corners,
`make bank-corners` runs the drawn bank's step bench at trim codes 0, 64 and 127 over nine
conditions, `make supply-shift` measures the calibrated thresholds at 1.16, 1.20 and 1.24 V with
the codes of a calibration at 1.2 V, and `make model-check` runs the model and enob benches at the
three corners. Each goes on after a failed run and fails at the end if any run failed.

Datasheet plots: `python3 scripts/plots.py [DIR ...]` redraws the PNGs in doc/ from the tt runs of
trim, latency, chain and sine that `signoff run` or `signoff sim ... --out DIR` left in each DIR
(by default build/signoff/plexflash), and from build/gds/comp_bank.gds.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block: ref_string, cal_mux, attenuator, comparator, dh_trigger, comp_bank and the top, plexflash |
| rtl/ | cal_fsm (start-up calibration) and its d_cosim wrapper |
| va/ | the Verilog-A model of the whole quantizer (OpenVAF) |
| benches/ | ngspice testbenches, one a row group of the specification, and the configuration of the model's benches outside CI |
| scripts/ | measurements that the benches run, the k sweep, the logic and flow scripts, the bank layout generator, the extracted-netlist merge, the layout-rule scripts, the model's fit and the datasheet plots |
| tb/ | self-checking logic bench (Verilator) and reset test (Icarus) |
| flow/ | OpenROAD-flow-scripts configuration of cal_fsm |
| signoff/ | sign-off configuration, the locked limits and the list of open items |
| doc/ | datasheet, design notes, model, review table, failures and bench run times |
| tests/ | unit tests of the measurement scripts, own cases and planted faults |
