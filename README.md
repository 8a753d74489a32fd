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

RESULTS_TABLE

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
