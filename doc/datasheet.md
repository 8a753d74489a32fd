# plexflash-agc datasheet

plexflash-agc is a self-calibrating asynchronous 3-bit flash quantizer for the fast AGC loop of a
low-power receiver, on IHP SG13G2, built from sg13_lv MOS, rppd and cap_cmim only. Seven
inverter-threshold comparators with binary trim fingers, each followed by a dynamic-hysteresis
Schmitt trigger, sit behind an rppd attenuator and a calibration mux. At start-up a state machine
trims each comparator against a tap of an rppd string. The signal path carries no clock: T_i
follows VIN across threshold i = 0.39 + 0.06 i V within the latency below.

```
 VIN ──┤bank A├──┐                       ┌─ slice 0: comparator k0 + trim ─ DH trigger ─ T0
                 ├─ a ─ attenuator ─ vc ─┼─ ...
 taps ─┤bank B├──┘ (4:1, + 0.295 VDD)    └─ slice 6: comparator k6 + trim ─ DH trigger ─ T6
 VREFH ─ ref_string (7 taps) ─ enable ─ VREFL                 │
 clk 20 MHz, rst_n ─ cal_fsm: CAL, SEL[6:0], TRIM[48:0] ◄── T[6:0]
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, shared with baseband logic |
| VIN | in | detector output, 0.33 to 0.81 V |
| VREFL, VREFH | in | references, 0.33 V and 0.81 V, 5 Ohm source impedance or less, loaded only while CAL is high |
| T0..T6 | out | thermometer code, T_i high while VIN is above threshold i |
| clk | in (logic) | 20 MHz calibration clock |
| rst_n | in (logic) | low at power-up; its rising edge starts calibration |
| cal_req | in (logic) | a rising edge starts a new calibration, which is needed after a change of supply or temperature |
| cal_done | out (logic) | high once every slice is trimmed |

CAL, SEL0..SEL6 and TRIM_i_b run between the logic (cal_fsm) and the analog blocks inside the IP.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| VIN | 0.33 | | 0.81 | V |
| VREFL, VREFH | | 0.33, 0.81 | | V |
| Reference source impedance | | | 5 | Ohm |
| Calibration clock | | 20 | | MHz |
| Load on each T | | one sg13g2_inv_1 | | |

Every figure below was simulated with VIN driven through 100 Ohm and 0.5 pF, the references
through 5 Ohm, and one sg13g2_inv_1 on each T.

## Calibration

VDD ramps with rst_n low. The trim registers hold the mid code 64 and CAL is low, so the quantizer
runs untrimmed. When rst_n rises (or on a rising edge of cal_req), CAL goes high and the logic
trims slice 0 to 6 in turn: SEL_i puts tap i onto node a through bank B, and a
successive-approximation search sets the slice's seven trim bits, MSB first, one decision every
four clocks after two clocks of settling. After slice 6, CAL and SEL fall, the string stops
drawing current and cal_done rises. The whole sequence takes 210 clocks after the reset
synchronizer: cal_done rose 10.63 us after rst_n at every corner in the benches. T0..T6 carry no
meaning while CAL is high. A reset or cal_req during calibration restarts it from slice 0.

| Event | Time at 20 MHz |
|---|---|
| rst_n rises | 0 |
| CAL rises, slice 0 selected | within three clocks |
| each slice | 30 clocks (1.5 us) |
| cal_done rises | 10.63 us |

While CAL is high the string draws about 0.24 mA from VREFL and VREFH.

## Electrical characteristics

Unless a row says otherwise, every figure comes from one run of `.ci/run` on revision 0149c39, at
tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, passives wcs) and ff_hot (1.32 V, 85 C, passives bcs),
with the comparator bank as drawn (extracted) and the other blocks from their schematics.
Minimum and maximum are taken over the three corners and, where a row names them, five
fixed-seed mismatch samples a corner; typical is tt without mismatch. An LSB is 60 mV at VIN.

| Parameter | Condition | Min | Typ | Max | Unit | Bench |
|---|---|---|---|---|---|---|
| Threshold i | after calibration | | 0.39 + 0.06 i | | V | |
| Threshold error after calibration | worst slice and edge, 5 samples, at the supply and temperature of the calibration | | 0.166 | 0.262 | LSB | chain |
| Threshold error before trim | worst slice, 5 samples | | 0.46 | 3.37 | LSB | chain |
| Trim range, smaller direction | worst slice, 3 samples | 4.21 | 5.56 | | LSB | trim |
| Largest trim step | worst slice, 3 samples | | 0.108 | 0.180 | LSB | trim |
| Input resistance | 0.33 to 0.81 V, worst point | 27.38 | 30.06 | | kOhm | zin |
| Input current | VIN = 0.33 V | -6.87 | -4.70 | -2.87 | uA | zin |
| Input current | VIN = 0.81 V | 10.47 | 10.98 | 11.50 | uA | zin |
| Latency | 2-LSB step centred on a threshold | | 4.79 | 10.40 | ns | latency |
| Latency of the bank alone | 2-LSB step at vc, code 64 | | 4.18 | 9.59 | ns | bank_step (comp_bank) |
| Extra transitions | 30 mV, 2 ns spike 1 ns after each switching | | 0 | 0 | | spike |
| Extra transitions | VIN parked on and 0.03 LSB about each threshold | | 0 | 0 | | trigger |
| Static hysteresis at VIN | worst slice, upper bound | | under 0.061 | under 0.065 | LSB | trigger |
| Threshold shift | 20 mV, 10 MHz ripple on VDD, upper bound | | under 0.3 | under 0.3 | LSB | ripple |
| Codes of a full-scale 2 MHz sine | after calibration | 8 | 8 | | | sine |
| Bubbles in that sine | | | 0 | 0 | | sine |
| Power | midscale (0.57 V), after calibration, tt only | | 0.778 | | mW | power |
| Trigger hold | trigger alone, schematic | 25.6 | 35.4 | 51.6 | ns | dh_trigger |
| Calibration time | rst_n to cal_done, 20 MHz | | 10.63 | | us | every calibrating bench |

The input current flows out of VIN at the bottom of the range, because node a rests near
0.39 VDD (0.47 V at 1.2 V) when VIN is open. A detector with a source resistance R_s therefore
sees an error of R_s times the current: 1.1 mV at 11.5 uA for 100 Ohm.

## Supply and temperature changes after calibration

Calibration trims out the supply at which it ran. A slow change of VDD afterwards moves the
thresholds, most at the top slice, because each trip point's own supply slope exceeds the
attenuator's VDD share there. Measured outside CI at tt with the codes of a calibration at
1.2 V held (`make supply-shift`: the ripple bench calibrates, then `scripts/supply_shift.py`
ramps VIN at 1.16, 1.20 and 1.24 V), bank extracted:

| Slice | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| Shift for VDD 40 mV higher (LSB) | 0.14 | 0.21 | 0.27 | 0.33 | 0.39 | 0.45 | 0.51 |

A supply that drifts by more than about 30 mV after start-up moves slice 6 by 0.4 LSB, so a
system whose supply moves that far should raise cal_req. A 20 mV ripple at 10 MHz is a different
case and stays under 0.3 LSB (table above). The other corners were not run.

Calibration also trims out the temperature at which it ran. With the codes held, the thresholds
move by more than the 0.4 LSB limit when the temperature moves across its range, so a system
whose temperature changes after start-up must raise cal_req.

## Curves

Drawn by `scripts/plots.py` from one tt run of each bench (bank extracted), and the layout by
`make layout-picture`.

![Thresholds against trim code](trim_thresholds.png)

![Latency of each slice](latency.png)

![A calibrated ramp](calibrated_ramp.png)

![Codes of the 2 MHz sine](sine_codes.png)

![The comparator bank as drawn](comp_bank_layout.png)

The bank measures 390.36 um by 180.35 um (70944 um2). It is clean under the kit's DRC deck and
matches its schematic in LVS (521 devices), and our own checks find every N+ area within
15.61 um of a substrate tie (LU.b asks 20 um) and no space under the wide-metal rules.

## Verilog-A model

`va/plexflash_model.va` is a continuous model of the whole quantizer (tanh switching, ddt-based
lag and hold) whose parameters are fitted at each corner to block runs of the drawn bank and the
input network. In the one CI run that held its bench (revision 0687fb2, same circuits), its
transition points agreed with the transistors within 0.021 LSB at tt and 0.071 LSB at ss_cold,
and on a 5 MHz full-scale sine it gave 2.93, 2.74 and 2.92 effective bits at tt, ss_cold and
ff_hot. The ff_hot comparison stopped because the model's calibration lost a logic output through
the co-simulation, which also happens in some runs at the other corners. The model therefore stands
outside CI (`make model-check`), and its figures are not signed off (Verilog-A model).

## Limitations and open items

- The model's agreement row is open: its runs stand outside CI until the lost logic outputs of
  its co-simulated calibration are understood.
- Latency at ss_cold is 10.40 ns in the whole chain against 12 ns, 1.6 ns of margin. The bank
  alone takes 9.59 ns there, above the 9 ns aim.
- The calibration's decisions can be misread while a trim change disturbs the replica bias,
  which leaves centre offsets of up to about 0.22 LSB at ss_cold (Testbenches and run times).
- The whole CI run takes more than its budget of 150 CPU-minutes (155.3 in the run of 0149c39,
  204.7 in a later run of the same work, 4a8841c).
- Temperature drift after calibration fails the 0.4 LSB limit of threshold error. The codes hold
  only near the temperature of the calibration, so cal_req must be raised after a temperature
  change.
- Not simulated: the sf and fs corners of the whole chain, mismatch on the bank's step bench, and
  noise (ngspice's devices are silent in transient).
