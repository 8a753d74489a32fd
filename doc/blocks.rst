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

* Input resistance: 30.05 kOhm at tt, ``signoff sim signoff/plexflash.toml zin --corner tt``,
  schematic.

Calibration mux
---------------

Bank A (VIN to a) and bank B (tap i to a) use the same transmission gate, ``cal_mux_gate``, each
with its own two local inverters, so every analog switch is driven by a transistor of the block.
At ss_cold both devices sit near threshold at midscale. A channel of 0.5 um has the lower Vt of the
long channel and keeps the gate at 2.03 kOhm at worst, against 5 kOhm allowed.

.. list-table:: Gate resistance at ss_cold (1.08 V, -40 C), ``tests/cases/mux_gate.sp``, schematic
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
10.5 Ohm at ss_cold and 3.8 Ohm at ff_hot (``tests/cases/enable_switch.sp``, schematic). The mean of
the extremes, 7.1 Ohm, is taken out of the bottom segment, which leaves 3.4 Ohm of spread, or
0.8 mV at tap 0. The references' 5 Ohm source impedance adds up to 1.2 mV at the end taps.

The tap error was not simulated on its own. It is inside the chain's calibrated threshold error,
which compares each threshold with its nominal value.

Top level
---------

``spice/plexflash.spice`` joins the four leaf cells and adds estimated wire loads: 8 fF on node a,
15 fF on vc and 6 fF on each tap, from about 0.1 fF/um over the floorplan's distances.
