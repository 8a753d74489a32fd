Input network, calibration mux and reference string
====================================================

These three blocks bring either the detector or one reference tap onto the comparators' common
node vc. Tap i and VIN travel the same path from node a onwards, so the attenuator's ratio, the
comparators' offsets and the rounding of k are all trimmed out by the calibration. What remains is
the tap error, the mismatch between bank A and bank B, and the trim step.

Attenuator
----------

Three rppd legs, all 1 um wide, join node a, VDD and VSS onto vc with conductance shares 0.25,
0.295 and 0.455. So vc = 0.25 a + 0.295 VDD, and the input resistance is 30 kOhm (27 kOhm at res
bcs). The resistance at vc is 5.6 kOhm.

The VDD share follows from the comparators' own supply slope s = dVtrip/dVDD, which runs from 0.35
to 0.51 over the seven slices and three corners (``doc/comparator.rst``). A threshold referred to
VIN moves by 4 (s - share) per volt of VDD, so the share sits near the middle of that range. With
0.381 the outer slice would see 0.42 LSB for a 20 mV ripple at tt.

* Input resistance: 30.06 kOhm at tt, ``signoff sim signoff/plexflash.toml zin --corner tt``
  (the other blocks from their schematics, the bank as drawn). The input current runs from
  -4.70 uA at 0.33 V (out of VIN, because node a rests near 0.47 V) to 11.0 uA at 0.81 V in the
  same run.

Calibration mux
---------------

Bank A (VIN to a) and bank B (tap i to a) use the same transmission gate, ``cal_mux_gate``, each
with its own two local inverters, so every analog switch is driven by a transistor of the block.
At ss_cold both devices sit near threshold at midscale. A channel of 0.5 um has the lower Vt of the
long channel and keeps the gate at 2.03 kOhm at worst, against 5 kOhm allowed.

.. list-table:: Gate resistance at ss_cold (1.08 V, -40 C), ``scripts/run_block.sh ss_cold tests/cases/mux_gate.sp``, schematic
   :header-rows: 1

   * - Level (V)
     - 0.33
     - 0.45
     - 0.57
     - 0.63
     - 0.69
     - 0.81
   * - R (kOhm)
     - 0.39
     - 0.72
     - 1.71
     - 2.03
     - 1.59
     - 0.89

Reference string
----------------

Eight rppd segments of about 250 Ohm, 4 um wide, carry 0.24 mA from the 0.33 V and 0.81 V
references while CAL is high. Only the selected tap is loaded, by node a (31 kOhm to 0.393 VDD), so
each tap is placed for its own load: ``scripts/ref_taps.py --share 0.295`` gives the segment
lengths. The enable switch at the bottom is a 240/0.13 um NMOS. Its resistance is 4.9 Ohm at tt,
10.5 Ohm at ss_cold and 3.8 Ohm at ff_hot (``scripts/run_block.sh CORNER tests/cases/enable_switch.sp``,
schematic). The mean of
the extremes, 7.1 Ohm, is taken out of the bottom segment, which leaves 3.4 Ohm of spread, or
0.8 mV at tap 0. The references' 5 Ohm source impedance adds up to 1.2 mV at the end taps.

``tests/cases/ref_taps.sp`` simulates the tap error on its own. It holds one copy of the string,
the mux and the attenuator for each tap, with CAL high, that tap selected and both references
behind 5 Ohm, and compares each selected tap with 0.39 + 0.06 i V. The largest error is 1.03 mV at
tt and 0.83 mV at ff_hot (``scripts/run_block.sh CORNER tests/cases/ref_taps.sp``, schematic),
against 2 mV allowed. Segment mismatch is not included.

Crossing corners
----------------

Outside CI, the shortest bench of each block also runs at four corners where the passives or the
supply move against the transistors. ``make crossing`` runs every deck below at each of them
through ``scripts/run_block.sh``, which prints the figures and keeps the run in
``build/run_block/DECK/CORNER/``. Every figure in this section comes from one run of
``make crossing`` on the schematic netlists with the kit's corner sections. The run was made on the present comparator slice
(trim behind one cascode a polarity, output clamp) and the present trigger (input stack and hold
pairs five times their first width, static path four times). Every deck ran and printed all its
figures, and the run took 59 s on one core. The cal_mux, ref_string and attenuator
decks were rerun in it and gave the same figures as the previous run, to the digits shown.

.. list-table:: Crossing corners (names as in ``scripts/run_block.sh``)
   :header-rows: 1

   * - Corner
     - MOS
     - VDD (V)
     - T (C)
     - R, C
   * - ss_cold
     - ss
     - 1.08
     - -40
     - wcs
   * - ff_hot_1v08
     - ff
     - 1.08
     - 85
     - bcs
   * - ss_cold_bcs
     - ss
     - 1.08
     - -40
     - bcs
   * - ff_hot_wcs
     - ff
     - 1.32
     - 85
     - wcs

.. list-table:: Block decks
   :header-rows: 1
   :widths: 28 72

   * - Deck
     - What it measures
   * - ``tests/cases/mux_gate.sp``
     - ``cal_mux_gate`` enabled, 1 mV across it, DC sweep of its level from 0.33 to 0.81 V. Largest
       resistance and the level where it occurs.
   * - ``tests/cases/enable_switch.sp``
     - the string's enable switch at 0.24 mA, and its difference from the 7.1 Ohm taken out of
       segment 0
   * - ``tests/cases/ref_taps.sp``
     - every tap with its own node a load and CAL high, references behind 5 Ohm. Error against
       0.39 + 0.06 i V, largest magnitude over the seven taps.
   * - ``tests/cases/attenuator.sp``
     - a swept from 0.33 to 0.81 V. Gain and offset of vc from the end points, offset over VDD
       (the share), and the smallest input resistance.
   * - ``tests/cases/comparator_trim.sp``
     - slice 0 (nn 20, np 15), which has the smallest upward range, the largest offset at ss_cold
       and the largest step at ff_hot in the k sweep. DC transfer curves at codes 0, 1, 63, 64,
       126 and 127, trip point where out crosses VDD/2, input-referred with 1 LSB = 15 mV at vc.
       Delay for a step of 15 mV either side of the code-64 switching level through 6 kOhm,
       with out driving one dh_trigger loaded by one sg13g2_inv_1.

.. list-table:: Input network at the crossing corners, ``make crossing``, schematic
   :header-rows: 1
   :widths: 16 18 12 16 12 8 8

   * - Corner
     - Gate, largest R (kOhm)
     - Switch R (Ohm)
     - Tap error, largest (mV)
     - R_in (kOhm)
     - Gain
     - Share
   * - ss_cold
     - 2.04 at 0.625 V
     - 10.5
     - 1.12 (tap 6)
     - 32.5
     - 0.250
     - 0.295
   * - ff_hot_1v08
     - 0.83 at 0.75 V
     - 6.4
     - 1.39 (tap 6)
     - 27.1
     - 0.250
     - 0.295
   * - ss_cold_bcs
     - 2.04 at 0.625 V
     - 10.5
     - 1.66 (tap 0)
     - 26.6
     - 0.250
     - 0.295
   * - ff_hot_wcs
     - 0.53 at 0.81 V
     - 3.8
     - 0.64 (tap 6)
     - 33.2
     - 0.250
     - 0.295
   * - Requirement
     - under 5
     -
     - within 2
     - at least 20
     -
     -

.. list-table:: Comparator slice 0 at the crossing corners, ``make crossing``, schematic
   :header-rows: 1
   :widths: 14 10 10 10 10 11 11 12 12

   * - Corner
     - Code 64 trip (mV)
     - Offset (LSB)
     - Range up (LSB)
     - Range down (LSB)
     - Step 63 to 64 (LSB)
     - Step at the ends (LSB)
     - Comparator delay (ns)
     - Slice delay (ns)
   * - ss_cold
     - 455.1
     - +2.60
     - 4.24
     - 6.00
     - 0.066
     - 0.108
     - 1.17
     - 4.06
   * - ff_hot_1v08
     - 357.2
     - -3.93
     - 5.37
     - 5.82
     - 0.060
     - 0.103
     - 0.48
     - 1.36
   * - ss_cold_bcs
     - 455.1
     - +2.60
     - 4.24
     - 6.00
     - 0.066
     - 0.108
     - 1.16
     - 3.99
   * - ff_hot_wcs
     - 428.4
     - -3.90
     - 7.06
     - 7.91
     - 0.083
     - 0.143
     - 0.46
     - 1.47
   * - Requirement
     -
     - inside the range
     - at least 3
     - at least 3
     - at most 0.25
     - at most 0.25
     - 4 (budget line)
     -

The offset is that of code 64 against the slice's target, 0.25 x 0.39 V + 0.295 VDD, so a
negative offset must be trimmed upwards. The comparator delay runs from the step's midpoint to
the comparator output crossing VDD/2, the slice delay to the trigger output crossing VDD/2. The
cal_mux gate and the enable switch hold MOS devices only, so ss_cold_bcs repeats ss_cold there.
The comparator's DC figures do not depend on the passives either. Its delay moves by 8 ps and
the slice delay by 72 ps between ss_cold and ss_cold_bcs.

The deck takes every trip point where out crosses VDD/2, which is within 20 mV of the trigger's
threshold at these supplies (Dynamic-hysteresis trigger, Results). An earlier version of the deck
took the point where out equals vc. With the clamp on out, that point lies above the switching
level, by 0.45 LSB at ss_cold and 2.52 and 3.79 LSB at ff_hot_1v08 and ff_hot_wcs, so the
definition was changed with the clamp.

Every block still works at the four crossings and meets its requirement:

* cal_mux: 2.04 kOhm at worst (ss, 0.625 V), against 5 kOhm.
* ref_string: 1.66 mV at worst, on tap 0 at ss_cold_bcs, against 2 mV. The bcs string draws
  0.26 mA, so the enable switch's 3.4 Ohm above its nominal and the 5 Ohm of VREFL both weigh
  more there. This corner uses 83 % of the allowance, and segment mismatch comes on top.
* attenuator: gain 0.250 and share 0.295 at every crossing, input resistance 26.6 kOhm at least
  (ss_cold_bcs), against 20 kOhm.
* comparator: the range is 4.24 LSB at least each way (up, at ss_cold) and covers the offset in
  its direction with 1.44 LSB to spare in the tightest case (ff_hot_1v08, -3.93 LSB against
  5.37 LSB up). The largest step is 0.143 LSB (126 to 127, ff_hot_wcs), against 0.25 LSB. The
  comparator takes 1.17 ns at worst (ss_cold), inside its 4 ns line of the 12 ns latency budget.

With the clamp, out no longer swings from rail to rail, and the trigger switches only once out has
moved some way past its threshold. The time from out crossing VDD/2 to the trigger output crossing
VDD/2 is 2.60 and 2.89 ns at ss_cold (output rising and falling), above the trigger's 2 ns line,
while the comparator's part is 1.05 and 1.17 ns. The two lines together give 6 ns, and the slice
as a whole takes 4.06 ns at worst (ss_cold). These are schematic figures with the deck's own load
on out. The drawn bank's latency is in Comparator bank layout (Load on the comparator output), and
was not rerun for this section.

Top level
---------

``spice/plexflash.spice`` joins the four leaf cells and adds estimated wire loads: 8 fF on node a,
15 fF on vc and 6 fF on each tap, from about 0.1 fF/um over the floorplan's distances.
