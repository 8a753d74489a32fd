Threshold comparator
====================

Each slice compares vc with the trip point of a CMOS inverter whose threshold is set by its
finger ratio k = np/nn, as in the reference "Asynchronous Parallel Resistorless ADC", section 3.1.
A 7-bit current trim, switched onto the inverter output through one cascode a polarity, moves the threshold by about 0.1 LSB
per code so that the calibration can null the corner, rounding and mismatch errors of each slice.
The subcircuit is ``comparator`` in ``spice/comparator.spice``.

Ports
-----

========  =========  ===========================================================================
Port      Direction  Use
========  =========  ===========================================================================
vc        in         attenuated input, 0.25 a + share x VDD
out       out        inverter output, drives the dynamic-hysteresis trigger
b0..b6    in         trim code at rail levels, b6 is the MSB; a higher code lowers the threshold
vdd, vss  supply
nn, np    parameter  unit fingers of the NMOS and the PMOS (default 17/19, the middle slice)
========  =========  ===========================================================================

Circuit
-------

* Threshold inverter: nn NMOS and np PMOS fingers of 0.15/0.5 um, gates on vc. About 36 fingers
  give 22 to 24 fF of gate on vc at tt and a choice of k fine enough to place every trip point
  within 1 mV of its target.
* Replica: an inverter built from 32 N and 32 P trim units with its input tied to its output.
  Its node rep sits near the slice's trip point and biases every trim gate.
* Trim: for bit b, a group of 2^b N units (gate on rep) is switched onto the N sum node when the
  bit is high, and a group of 2^b P units is switched onto the P sum node when the bit is low. The
  net pull-down current is c (In + Ip) - 127 Ip for code c, linear in the code, and code 64
  leaves one unit of pull-down, a fraction of a step below the untrimmed trip point.
* Cascodes: one NMOS (2/0.13 um) joins the N sum node to out and one PMOS (6/0.13 um in two
  fingers) the P sum node. Saturated, they keep the sum nodes, the switches and the wiring of all
  fourteen trim drain nets off out, which the slice has to slew at ss_cold.
* Cascode bias: casc_n sits one NMOS diode drop above rep and casc_p one NMOS diode drop above
  vss, each fed by a 0.15/1 um PMOS mirrored off rep. Both follow the slice's own trip point and
  the threshold voltages over the corners.
* Output clamp: a diode-connected inverter (0.35/0.3 um, the P to N ratio of the trigger's input
  stage) on out. It rests near the trigger's threshold and limits the swing of out, so out starts
  every crossing near the threshold. It carries little current where the slice trips, so it moves
  the trip point by a few mV and the trim takes that out with the rest.
* Switch gates: each trim bit from the logic drives its N switch and its P switch directly. The
  switches work in triode between their unit groups and the sum nodes (bit 6 drops 17 mV at
  ss_cold, code 64). Two minimum inverters per bit stood between the logic and the switches
  before. They were 28 of a slice's 83 transistors and a third of the chain's CPU time, and were
  removed.

The operating point of slice 0 at its trip point, with out held at VDD/2 (ngspice ``op`` on the
schematic, code 64 unless noted):

=======  ==========  ==========  ===========  ===========  ================  ==================
Corner   casc_n (V)  casc_p (V)  sum_n (V)    sum_p (V)    xcn Vds / Vdsat   xcp Vds / Vdsat
=======  ==========  ==========  ===========  ===========  ================  ==================
ss_cold  0.874       0.295       0.250        0.884        0.29 / 0.12 V     0.34 / 0.11 V
tt       0.851       0.226       0.255        0.800        0.35 / 0.17 V     0.20 / 0.17 V
ff_hot   0.842       0.161       0.286        0.746        0.37 / 0.21 V     0.09 / 0.23 V
=======  ==========  ==========  ===========  ===========  ================  ==================

Both cascodes are saturated at ss_cold and tt. At ff_hot the P cascode runs in triode, so out
sees the P sum node there, where the slice is fast. At code 127 sum_n falls to 0.214 V at
ss_cold (N units need about 0.15 V), and at code 0 sum_p rises to 0.911 V, which leaves the P
units 0.17 V and sets the trim range upwards. The clamp's transconductance at the trip point is
13 uS at ss_cold, 91 uS at tt and 193 uS at ff_hot, against 236, 502 and 663 uS of the main
pair, so the slice's gain from vc to out is about 18, 5.5 and 3.4.

The N and P units are scaled copies of the replica's own devices, so an N unit and a P unit carry
the same current at rep in every corner and the code-64 offset stays at one unit.
Their widths follow nn and np, which keeps the unit current a fixed fraction (about 1/100) of the
main inverter's current from slice to slice. An N unit is 16 nm per main N finger and a P unit
12.8 nm per main P finger, rounded to the nearest 10 nm (0.27 and 0.24 um for 17/19), because the
kit's PCells leave a finger under 0.3 um off that grid without contacts.

Channel lengths
---------------

* Main inverter, 0.5 um. At ss_cold a 0.5 um device gives twice the current per unit of gate area
  of a 1 um device, which the latency needs with the gate load held near 20 fF. The price is a
  higher NMOS threshold for the 0.15 um finger (0.37 V against 0.33 V at 1 um, at ss_cold,
  constant-current definition at 100 nA x W/L), so the lowest slice trips only about 50 mV
  above it at ss_cold.
* N trim units, 8 um; P trim units, 5 um. The unit current must be about 1/100 of the inverter's,
  and the unit area must hold the current sigma under 5 % (kit mismatch 3.9 mV um for NMOS,
  2.2 mV um for PMOS). The long NMOS also has a lower threshold than the 0.5 um inverter, so its
  relative current rises at ss_cold, where the inverter's gm/I is highest. This holds the trim
  gain at ff_hot within 1.7 times that at ss_cold, and 7 bits then give both the range at ss_cold
  and the step at ff_hot.
* Switches, 0.13 um, in triode. Switch widths double from bit 4 upwards, so that the large bits
  drop little against the units' headroom at every corner.
* Cascodes and clamp, 0.13 um: they sit on out, so their drains must be small.

Supply share
------------

A trip point moves with VDD by s = dVtrip/dVDD and vc moves by the attenuator's share, so a
ripple of 20 mV shifts the input-referred threshold by 20 mV x 4 x abs(s - share). s was
measured for every finger pair of the k sweep at 1.08 and 1.32 V. For the chosen pairs it runs
from 0.34 to 0.51 over the slices and corners, rising with the trip point.

The wish to keep both devices 0.15 V above threshold at ss_cold cannot be met. For the
0.15/0.5 um fingers Vtn + abs(Vtp) is 0.84 V at ss_cold, leaving 0.24 V of the 1.08 V supply for
both margins and the 90 mV spread of the seven trip points (0.29 V at 1 um, still too little).
We therefore take, among the shares that keep the worst ripple shift at or below 0.3 LSB and
place every slice within 3 mV of its target, the one with the largest smaller headroom at
ss_cold. A lower share reduces the ripple shift only slowly, while the NMOS headroom of slice 0
falls by 1.08 mV per 0.001 of share. Above 0.295 the finger grid no longer reaches the top
slice's target, so the choice lands at 0.295 with 51 mV of NMOS headroom on slice 0 (the
headroom would peak at 72 mV near 0.315). We check the trim range at ss_cold directly, since it is
what the headroom rule protects.

k sweep
-------

We take the trip point where the transfer curve crosses in = out, with the replica and the trim
at code 64 connected as in the slice. The sweep covers every pair with 10 <= nn <= 26,
12 <= np <= 30 and 34 <= nn + np <= 38. Offsets are the untrimmed code-64 trip point against the
target at each corner (0.25 x threshold + share x VDD), which the trim must cover. Ranges are
input-referred, up for code 0 and down for code 127. The largest step is taken over the ends and
every major carry of eight codes.

.. image:: ksweep.png

.. ksweep start

Chosen share: 0.295, worst ripple shift 0.28 LSB, smaller ss_cold headroom 51 mV (unit-finger thresholds at ss_cold: NMOS 365 mV, PMOS 476 mV).

Share candidates (worst ripple shift over slices and corners, smaller ss_cold headroom):

=====  ==================  =============  =============
Share  Worst ripple (LSB)  Headroom (mV)  Rounding (mV)
=====  ==================  =============  =============
0.200  0.19                -52            82.8
0.205  0.19                -47            76.8
0.210  0.19                -41            70.8
0.215  0.20                -36            64.8
0.220  0.21                -30            58.8
0.225  0.21                -25            52.8
0.230  0.21                -20            46.8
0.235  0.22                -14            40.8
0.240  0.22                -9             34.8
0.245  0.23                -3             28.8
0.250  0.24                2              22.8
0.255  0.24                7              16.8
0.260  0.25                13             10.8
0.265  0.25                18             4.8
0.270  0.26                24             1.2
0.275  0.26                29             1.4
0.280  0.27                34             0.7
0.285  0.27                40             1.6
0.290  0.28                45             0.9
0.295  0.28                51             0.7
0.300  0.28                56             3.8
0.305  0.27                61             9.8
0.310  0.27                67             15.8
0.315  0.26                72             21.8
0.320  0.25                71             27.8
0.325  0.25                65             33.8
0.330  0.24                60             39.8
0.335  0.23                55             45.8
0.340  0.23                49             51.8
=====  ==================  =============  =============

=====  =====  =====  =======  =========  ============  =====  ============  ===========  ===================  ==============  ================  ==================  ============
Slice  nn/np  k      Corner   Trip (mV)  Offset (LSB)  s      Ripple (LSB)  s at 10 MHz  Ripple 10 MHz (LSB)  Range up (LSB)  Range down (LSB)  Largest step (LSB)  Current (uA)
=====  =====  =====  =======  =========  ============  =====  ============  ===========  ===================  ==============  ================  ==================  ============
0      20/15  0.750  tt       451.6      +0.01         0.350  0.07          0.406        0.15                 5.47            6.92              0.128               69.8
0      20/15  0.750  ss_cold  461.1      +3.00         0.374  0.10          0.469        0.23                 4.38            6.10              0.109               21.8
0      20/15  0.750  ff_hot   446.5      -2.69         0.338  0.06          0.387        0.12                 7.08            8.40              0.145               133.8
1      18/17  0.944  tt       467.1      +0.04         0.373  0.10          0.418        0.16                 5.76            6.99              0.125               73.2
1      18/17  0.944  ss_cold  468.4      +2.48         0.397  0.14          0.469        0.23                 4.63            6.04              0.107               22.8
1      18/17  0.944  ff_hot   471.2      -2.05         0.362  0.09          0.405        0.15                 7.47            8.57              0.145               140.8
2      17/20  1.177  tt       482.2      +0.05         0.396  0.14          0.427        0.18                 5.91            6.87              0.120               78.7
2      17/20  1.177  ss_cold  475.4      +1.96         0.419  0.17          0.465        0.23                 4.78            5.85              0.102               24.5
2      17/20  1.177  ff_hot   495.4      -1.43         0.387  0.12          0.420        0.17                 7.66            8.49              0.141               151.7
3      14/20  1.429  tt       495.8      -0.05         0.417  0.16          0.439        0.19                 6.10            6.84              0.117               72.9
3      14/20  1.429  ss_cold  481.7      +1.37         0.439  0.19          0.469        0.23                 4.87            5.61              0.094               22.2
3      14/20  1.429  ff_hot   517.2      -0.98         0.409  0.15          0.437        0.19                 7.98            8.59              0.141               141.1
4      13/23  1.769  tt       510.9      -0.04         0.441  0.20          0.454        0.21                 6.21            6.69              0.111               76.0
4      13/23  1.769  ss_cold  488.7      +0.84         0.461  0.22          0.474        0.24                 5.00            5.42              0.089               23.1
4      13/23  1.769  ff_hot   541.6      -0.35         0.434  0.18          0.456        0.21                 8.12            8.48              0.138               147.5
5      11/24  2.182  tt       525.8      -0.04         0.465  0.23          0.466        0.23                 6.51            6.75              0.110               73.0
5      11/24  2.182  ss_cold  495.4      +0.29         0.484  0.25          0.475        0.24                 5.21            5.32              0.088               22.0
5      11/24  2.182  ff_hot   565.9      +0.27         0.459  0.22          0.474        0.24                 8.55            8.65              0.138               141.8
6      10/27  2.700  tt       541.1      -0.02         0.489  0.26          0.478        0.24                 6.59            6.56              0.104               73.7
6      10/27  2.700  ss_cold  502.4      -0.25         0.507  0.28          0.475        0.24                 5.28            5.07              0.084               22.0
6      10/27  2.700  ff_hot   590.9      +0.93         0.485  0.25          0.492        0.26                 8.66            8.48              0.137               143.7
=====  =====  =====  =======  =========  ============  =====  ============  ===========  ===================  ==============  ================  ==================  ============

Gate load on vc (tt, output held at the trip point, so without Miller gain), current sigma of the smallest trim unit (worst of the three corners) and headroom of the slice's target at ss_cold:

=====  =====  ==============  ================  ================  ===============  ===============
Slice  nn/np  Gate load (fF)  Unit sigma N (%)  Unit sigma P (%)  Headroom N (mV)  Headroom P (mV)
=====  =====  ==============  ================  ================  ===============  ===============
0      20/15  22.1            3.4               1.9               51               188
1      18/17  22.2            3.3               1.8               66               173
2      17/20  23.5            3.3               1.7               81               158
3      14/20  21.6            3.4               1.8               96               143
4      13/23  22.8            3.4               1.8               111              128
5      11/24  22.1            3.5               1.8               126              113
6      10/27  23.2            3.5               1.8               141              98
=====  =====  ==============  ================  ================  ===============  ===============

Latency at ss_cold, 15 mV overdrive through 6 kOhm, 5 fF load:

=====  ===================  ==================
Slice  Output falling (ns)  Output rising (ns)
=====  ===================  ==================
0      3.61                 4.07
1      3.70                 3.98
2      3.78                 3.85
3      3.92                 3.97
4      4.02                 3.89
5      4.18                 3.99
6      4.28                 3.97
=====  ===================  ==================

.. ksweep end

Latency is measured on the comparator alone at ss_cold: vc is driven through 6 kOhm from a step
of 30 mV (0.1 ns edges) centred on the level where out crosses VDD/2, out carries 5 fF, and the
time runs from the step's midpoint to the crossing of VDD/2. The static current is the whole
slice (inverter, replica and trim) with vc at the trip point. The k sweep ran with the bit
buffers still in the slice, which draw no static current and do not load out.

Every figure comes from the schematic with the kit's corner models, from the command::

    python3 scripts/ksweep.py

which runs two ngspice processes at a time in a scratch folder. The last run took 12 minutes
(20 CPU-minutes) and kept the finger pairs of ``spice/comp_bank.spice``.

Open points
-----------

* The 0.15 V headroom wish at ss_cold is unmet (see above).
* Latency at ss_cold is 3.6 to 4.3 ns against about 4 ns in the latency budget.
* The k sweep table above comes from the slice before the cascodes and the clamp. The sweep
  takes the trip point where in = out, and the clamp pulls that point towards its own rest level,
  so the sweep was not rerun on the present slice. The finger pairs were kept. The untrimmed
  error and the trim range of the present slice come from the ``chain`` and ``trim`` benches.
* The latency table above is the comparator alone before the cascodes and the clamp. The bank's
  latency is in Comparator bank layout.
* A change of the trim code moves unit groups between saturation and deep triode, and their
  channel charge pulls rep by a few mV, which the replica restores in about 50 ns at ss_cold. The
  threshold moves by up to about 0.2 LSB meanwhile, and the calibration's decisions, read 100 ns
  after each change, can be misread when the tap lies that close to the trial threshold
  (Testbenches and run times, Further seeds at ss_cold). Steering each off group to a dump node
  at its sum node's voltage, or a stronger replica, would remove it.
* At 10 MHz rep no longer follows the replica, because the trim and replica gates (4 to 5 pF)
  put its pole at a few MHz at ss_cold. It then follows VDD through the gate-capacitance divider,
  and s differs from its DC value (column s at 10 MHz). The ripple shift at 10 MHz stays at or
  below the DC worst case.
* The k sweep does not cover the skewed corners (sf, fs) or the crossing corners. Slice 0 alone
  is checked at the crossing corners by ``tests/cases/comparator_trim.sp`` (``doc/blocks.rst``).
