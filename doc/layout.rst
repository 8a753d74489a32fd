Comparator bank layout
======================

The seven comparator slices, their triggers and the end dummies are drawn by a klayout.db script
from the bank, comparator and trigger netlists, with the kit's PCells for every device. The bank
measures 390.36 x 180.35 um. ``make layout`` writes the GDS to ``build/gds/comp_bank.gds``, and
``make layout-picture`` renders the picture below from it with KLayout's layout view.

.. image:: comp_bank_layout.png

The picture shows diffusion, poly, Metal1 to Metal3 and the poly resistor layers. The Metal3
spines (red) join the channel tracks of each slice.

Floorplan
---------

The bank is a row of nine columns: an end dummy column, the seven slices and a second end dummy
column. Every slice has the same width (44.88 um) and the same 13 rows, and every slice is placed
in the same orientation, 1 um from its neighbours. From the bottom up a slice holds:

* three rows of N trim units with the N replica,
* the N near row (trim switches, the N cascode, the clamp's NMOS and the cascode bias NMOS),
* the N row of the main inverter,
* the P row of the main inverter,
* the P near row (trim switches, the P cascode, the clamp's PMOS and the bias sources),
* the trigger's N row and P row,
* the trigger's delay resistor (rppd),
* three rows of P trim units with the P replica.

The trigger's rows are pushed to the right-hand side of the slice, and the two MIM capacitors
of the trigger (150 fF delay and 24 fF receiver) sit on Metal5 and TopMetal1 above them, 6.5 um
apart. Routing runs in horizontal Metal2 channels
between the rows, joined by vertical Metal3 spines. vdd and vss are Metal4 buses along the top
and the bottom of the bank.

Main inverter
~~~~~~~~~~~~~

Both devices of the main inverter are built from one unit finger, 0.15 um by 0.5 um, as in the
schematic. Every slice has the same number of finger positions, 20 in the N row and 27 in the
P row, the largest nn and np of the bank. A slice's own fingers are centred in its row, and the
positions left over are drawn as dummy fingers with gate, drain and source on the row's supply.
The rows are therefore the same in every slice, and the finger ratio alone sets k. Every second
finger is mirrored, so that neighbouring fingers face each other drain to drain and source to
source.

End dummies
~~~~~~~~~~~

The outer columns hold the schematic's ``xdummy_n0``, ``xdummy_p0``, ``xdummy_n1`` and
``xdummy_p1``, 20 shorted fingers of the same unit each, in the rows of the main inverter. Slices 0
and 6 therefore see the same neighbouring fingers as the inner slices.

Trim units
~~~~~~~~~~

Each polarity has 159 units of one size per slice (127 trim units and the 32 replica units) in
three rows of 53 under one poly gate bar, with a dummy unit at each end of every row. The units
are assigned to their groups in point-symmetric pairs about the centre of the array, dealt from
the centre outwards in proportion to each group's size, and the single LSB unit sits at the
centre. The centroid of every group, the replica included, is therefore the centre of the array.

This is what the binary steps need. A linear gradient of threshold or oxide thickness across
the array changes every group's current by the same fraction, so the ratios 1:2:4 up to 64 and
the replica's bias stay as drawn to first order, and the carries (63 to 64 above all) do not open
a gap. The larger groups are spread over the whole array and so average the local spread as well.

vc and outputs
~~~~~~~~~~~~~~

vc runs on one Metal2 track in the channel between the N and P rows of the main inverter, along
all seven slices. The gates of both rows land on it with short Metal1 stubs, so no vc spine
is needed in any slice.

The comparator output is kept inside the main rows. Each main row has a near row on its far
side, and the channel between the two carries out on one Metal2 track (the span of the fingers
it joins). The near rows hold the trim switches (xsn, xsp), turned so that their drains face the
main row's drains. One Metal3 spine joins the N and P halves of out across the vc channel and
goes on to the trigger's inputs just above the P near row. The output spine is placed right
after the supplies, so that it lies nearest its pins.

Every other device of the comparator (the two cascodes, the clamp and the cascode bias) is found
from the netlist as a device that is neither main inverter, trim unit, replica nor switch. Trim
units and replicas are the devices 4 um long or longer on the replica's gate net, so the 1 um
bias sources on rep are not taken for trim units, and a switch is a device whose source is a trim
unit drain. The other devices go into the near row of their polarity after the switches and are
turned like them, so that their drains face the main row and out stays in the same channel. A
diode-connected device has its gate strapped to its drain over the gate bar, so it needs no track
on the far side of its row.

The trim unit drains carry DC currents only. Every switch that is on joins its group's drain net
to its sum node (at code 64 the N group of bit 6 and the P groups of bits 0 to 5), and the
cascodes keep the sum nodes off out at ss_cold and tt. The drains still keep an empty track on
either side in the trim channels and a free spine slot on either side, as they did when they
rode on out, and in every channel the nets with the most pins take the tracks nearest their row,
which keeps the stubs of the large groups (64 and 32 units) short.

The comparator output c_i runs between vss shields. In each of its three channels (the two
near channels and the trigger's gate channel) a vss track lies 1.5 um (three track pitches) from
it on either side, with empty tracks between. The shield tracks run at least 1.5 um past both ends of
c_i's track and on to the slice's vss spine, where a Via2 ties them. Beside the output spine a
vss spine lies 1.5 um (three slots) away on either side and reaches 1.5 um beyond its ends, with
a Via2 onto every shield track it crosses. The spacing is ``SHIELD_STEP`` in the layout script,
chosen for its small added load (Coupling onto the comparator outputs).

t_i and the trigger's out_b keep an empty track on either side in every channel and a free
spine slot on either side, so neither runs beside another signal at the 0.5 um track pitch.
out_b moves against trip, so a run beside trip would count twice.

Trigger
~~~~~~~

All 23 transistors of a slice's trigger sit in two rows of their own: the NMOS in a gap of the
NWell just above the P near row, the PMOS above them. The gates of both rows face the channel
between them, and the drains lie in the channels just below and above, so trip, trip_b,
stack_n, stack_p, hold_p, hold_n and the receiver's inner nodes stay within these three channels
and their spines of about 11 um. In the shared gate channel a net with gates in both rows takes
a single track wherever no Metal1 stub of another net from the opposite row would cross it.

The order of the devices in both rows, and which of them are mirrored, comes from a seeded
annealing run in the layout script that shortens the span of every trigger net, with the
regenerating nets weighted four times. The same cost draws the trigger's input (c_i) to the
left-hand end of both rows and keeps every pin of out_b, delayed, rc, receiver_p and receiver_n
at least 3 um to the right of the last input pin. c_i then reaches the input gates from the
left, where its spine lies, and no stub or spine of a net that switches when the hold ends
crosses or runs beside it. In the two drain channels the regenerating nets take the tracks
nearest the trigger rows. The delay resistor lies in the row just above, and the two MIM
capacitors over the trigger, so out_b, rc and delayed leave the group only for a few um.

Both trigger rows sit at the right-hand end of the slice. The trim input and trim drain spines
gather over the left half, where their pins are, and the trigger's inner nets
then have no such spine beside them.

Ties
~~~~

Every trim row sits on its own tie rail (ptap1 for N, ntap1 for P), which also carries the
units' sources. The main rows have ties at their ends, and the near and trigger rows have a
tie at least every 12 um. The NWell covers the P half of the bank, except for a band over the
trigger's N row and the delay resistor's row.

Results
-------

All figures below come from the extracted layout (Magic extraction of the GDS, wiring
capacitance only), from the CI run of revision 8d81bb1 (``.ci/run`` on a clean clone, which runs::

    make layout && make extracted
    signoff run signoff/comp_bank.toml -j $(nproc)

among its steps).

LVS matches both Magic's netlist and the merged netlist that the benches simulate (see
Simulated netlist) against the schematic.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC (kit KLayout deck)
     - no violation
   * - LVS (Magic and netgen)
     - 521 devices match
   * - Wiring capacitance
     - 4276 fF
   * - Area
     - 70944 um2 (65673 um2 before the cascodes, the clamp and the wider trigger were added,
       63117 um2 before the outputs were shielded)
   * - Planted fault (floating trim unit)
     - caught by LVS

The bench ``bank_step`` drives vc through a 5.6 kOhm rppd, the attenuator's resistance at vc,
with every slice at code 64. A first transient ramps vc from 0.4 V to 0.64 V and back at
1 mV/ns, and the control section of the deck takes the middle of the vc values at which each t_i
crosses VDD/2 on the way up and on the way down as that slice's trip point. The second transient
steps vc by 15 mV (one LSB at vc) up and then down about each slice's own trip point, and the
figure is the slowest delay from the step's crossing of the trip point to t_i crossing VDD/2.
Each output drives one sg13g2_inv_1, as in the whole-chain benches. The deck runs with the
whole-chain benches' solver settings (gear, chgtol 1e-16, 1 ns maximum step on the ramp), because
with the default trapezoidal rule the present slice rang from one step to the next at ff_hot
(Design failures), and its ramp starts from 0.3 V, below every trip point, because the operating
point at 0.4 V failed at ff_hot. The latencies below come from the same ``signoff run`` as the
table above, on the merged netlist.

.. list-table::
   :header-rows: 1

   * - Corner
     - Latency (ns)
     - Rising t_i (ns)
     - Falling t_i (ns)
   * - tt
     - 4.18
     - 3.97 to 4.18
     - 4.00 to 4.14
   * - ss_cold
     - 9.59
     - 8.47 to 9.59
     - 8.86 to 9.12
   * - ff_hot
     - 3.29
     - 3.19 to 3.29
     - 3.15 to 3.26

The rising and falling ranges over the seven slices were read from the same run's waveforms.
The limit is 12 ns, and the drawn bank meets it at every corner, with 2.4 ns of margin at
ss_cold. The aim of 9 ns or less at ss_cold, which would leave 3 ns for mismatch and the
calibration residue, is missed by 0.6 ns. Slice 0's rising edge is again the slowest.

Earlier drawings, all from the extracted layout: before the slice was changed (trim drains on
out, no clamp, the trigger at its first widths) the shielded bank gave 10.35, 22.51 and 7.35 ns at
tt, ss_cold and ff_hot, and the unshielded one 10.47, 22.28 and 7.28 ns in the CI run of that
revision. With the bit buffers the same commands gave 10.92, 22.40 and 7.51 ns, and the drawing
before the trim drains were spaced and the trigger was moved gave 12.86, 27.58 and 8.89 ns in the
CI run.

The extracted netlist of the present drawing puts the following wiring capacitance on the
trigger's nets and the comparator's inner nets (slice 0, Magic's netlist, every wiring capacitor
on the net summed) and on the outputs (all slices).

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
   * - trip, trip_b
     - 9.0, 6.6
   * - stack_n, stack_p
     - 8.6, 5.8
   * - hold_p, hold_n
     - 1.5, 1.0
   * - receiver_p, receiver_n
     - 3.3, 2.3
   * - out_b (to the delay resistor)
     - 7.8
   * - rc
     - 9.5
   * - delayed (to the receiver capacitor)
     - 11.5
   * - N trim drains tn0 to tn6
     - 6.8, 11.5, 14.9, 20.8, 29.2, 32.6, 29.3
   * - P trim drains tp0 to tp6
     - 10.5, 14.6, 17.3, 22.7, 32.0, 34.1, 32.8
   * - sum_n, sum_p
     - 5.0, 7.0
   * - casc_n, casc_p
     - 12.1, 15.0
   * - comparator outputs c0 to c6
     - 26.3 to 27.5
   * - trigger outputs t0 to t6
     - 7.5

Of the 26.3 fF on c0, 15.6 fF go to vss (shields, substrate and rails), 6.6 fF to vdd, 1.1 fF to
the sum nodes, 0.7 fF to the trim drain nets, 0.6 fF to rep, 0.4 fF to vc, 0.6 fF to the trigger
and the rest to the trim inputs and the cascode gates. The trim drain nets now lie behind the
cascodes and load out no more.

Coupling onto the comparator outputs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

When the hold ends, ``delayed`` and the receiver switch while c_i sits near the trigger's
released threshold, and a kick coupled onto c_i can switch the slice back. The table gives the
wiring capacitance between each c_i and each trigger net in Magic's netlist
(``build/extracted/magic/comp_bank.spice`` from ``make extracted``), summed over every coupling
capacitor between the two nets. Before is the drawing of the revision before the outputs were
shielded, present is this drawing. Every slice gave the same figure within 0.02 fF, so one
figure stands for c0 to c6.

.. list-table::
   :header-rows: 1

   * - Trigger net
     - Before (fF)
     - Present (fF)
   * - delayed
     - 0.38
     - 0
   * - rc
     - 0.06
     - 0.012
   * - receiver_p, receiver_n
     - 0
     - 0
   * - out_b
     - 0.11 to 0.13
     - 0
   * - t_i
     - 0.62 to 0.63
     - 0
   * - trip
     - 0.53
     - 0.36
   * - trip_b
     - 0.19
     - 0.004
   * - stack_n
     - 0.07
     - 0.08
   * - stack_p
     - 0.08
     - 0.10
   * - static_top, static_mid
     - 0.02
     - 0.04
   * - total wiring on c_i
     - 30.8 to 32.3
     - 26.3 to 27.5

What is left on trip and the stack nodes lies inside the input devices, whose gates are c_i and
whose drains or sources are these nets. The release nets came off c_i because the trigger's
input moved to the end of its rows, clear of them. The shields then mainly move c_i's coupling
from the trim drain and trim input nets to vss. The trigger's block bench parks its input with
these couplings doubled (Dynamic-hysteresis trigger, Kicks at release).

The shields cost load. On the drawing before the slice was changed, with the same trigger order,
drawn on a scratch copy of the tree and measured the same way (extracted layout, ``make
extracted`` and ``signoff sim signoff/comp_bank.toml bank_step --corner CORNER --samples 0``):

.. list-table::
   :header-rows: 1

   * - Shield distance from c_i
     - Wiring on c_i (fF)
     - Bank height (um)
     - bank_step ss_cold (ns)
     - bank_step tt (ns)
   * - no shield
     - 29.6 to 30.7
     - 160.46
     - 20.03
     - not run
   * - 0.5 um
     - 52.3 to 53.3
     - 160.96
     - not run
     - not run
   * - 1.0 um
     - 35.0 to 35.6
     - 163.96
     - 22.70
     - 10.40
   * - 1.5 um (kept)
     - 32.9 to 33.6
     - 166.96
     - 22.51
     - 10.35

On that slice the kept shields added about 3 fF to each c_i and 2.5 ns at ss_cold against the
same drawing without them, more than the schematic's 0.15 ns per fF on c_i predicts, and the
cause was not traced. The cost was not measured again on the present slice, whose output is
clamped.

Load on the comparator output
-----------------------------

This section and the next record the slice before its trim drains came off the output (trim
drains on out through triode switches, no clamp, the trigger at its first widths). They are the
three recorded attempts at the latency row on that slice, and they led to the present one.

bank_step at ss_cold was run on copies of the merged netlist in which chosen wiring capacitors
were removed or scaled. The copies were made for this purpose only and are not kept. The rows
with the wiring on c0 to c6 halved and removed on the earlier drawing ran with
``signoff sim signoff/comp_bank.toml bank_step --corner ss_cold --samples 0 -D simulated=COPY``.
signoff refuses a copy that holds under half of Magic's wiring, so every other changed row ran
the deck that signoff writes for ss_cold (``run.sp``) with ``ngspice -b`` on the copy. The rows
as extracted come from ``signoff run``, and the deck run directly on the unchanged netlists gave
the same 27.58 and 22.40 ns.

On the earlier drawing, with the trim drains at the 0.5 um track pitch and the trigger at the
left-hand side of the slice (extracted layout, ss_cold):

.. list-table::
   :header-rows: 1

   * - Wiring capacitance
     - Latency (ns)
   * - as extracted
     - 27.58
   * - on c0 to c6 halved
     - 25.40
   * - on c0 to c6 removed
     - 21.91
   * - on the trim drain nets removed (N and P)
     - 17.05
   * - on the N trim drain nets removed
     - 24.45
   * - on the P trim drain nets removed
     - 20.61
   * - on c0 to c6 and the trim drain nets removed
     - 12.67
   * - on the trigger's 13 inner nets removed
     - 22.42
   * - on vc removed
     - 26.66
   * - every wiring capacitor halved
     - 18.08
   * - every wiring capacitor removed
     - 9.59

On the drawing before the outputs were shielded (extracted layout, ss_cold):

.. list-table::
   :header-rows: 1

   * - Wiring capacitance
     - Latency (ns)
   * - as extracted
     - 22.40
   * - on c0 to c6 halved
     - 20.30
   * - on c0 to c6 removed
     - 18.31
   * - on the trim drain nets removed (N and P)
     - 17.14
   * - on trip, trip_b, stack_n, stack_p, static_top and static_mid removed
     - 18.74

The schematic gives 9.32 ns at ss_cold with the same deck
(``signoff sim signoff/comp_bank.toml bank_step --corner ss_cold --samples 0 --schematic``). So
the device junctions that the extraction adds are worth about 0.3 ns, and the wiring the rest.
The wiring on out alone cannot close the gap. The trim drain nets matter as much as out itself,
and the trigger's inner nets took 3.7 ns on that drawing with about 19 fF of wiring
between trip, trip_b, stack_n and stack_p, because the small input stack drives them while out
is still slow.

The output slews on a small current. For slice 0 (20/15, code 64) at ss_cold, with out held at
VDD/2 and vc swept (ngspice DC run of the comparator schematic), the inverter's trip point is
459.6 mV at vc, where the main NMOS and PMOS carry 7.6 and 7.8 uA. 15 mV of overdrive either way
leaves 3.7 uA into out and 3.5 uA out of it. A capacitor added from each c_i to vss in the
schematic bank (same deck, ``ngspice -b`` at ss_cold) gives:

.. list-table::
   :header-rows: 1

   * - Added on each c_i (fF)
     - Latency (ns)
   * - 0
     - 9.42
   * - 10
     - 11.36
   * - 20
     - 12.82
   * - 30
     - 14.02

That is about 0.15 ns per fF near the schematic, or 3.6 uA moving c_i by about 0.5 V. At ss_cold
the whole extracted load, out's own wiring, the trim drain nets behind the on switches and the
trigger's inner nets together, may therefore add no more than the equivalent of about 14 fF on
each c_i. Every wiring capacitor removed gives 9.59 ns and every one halved 18.08 ns, so the
layout would have to drop some 85 % of the wiring on these nets. We do not expect a drawing of
the present devices to get there. The remedy lies in the circuit (more current in the main
inverter near its trip point, a lighter trigger input stage, or trim drains kept away from out
by saturated switches on both sides), which is outside the layout.

Circuit changes tried
~~~~~~~~~~~~~~~~~~~~~

On the schematic bank, a capacitor of about 90 fF on each c_i stands for the drawn load at
ss_cold (60, 80 and 85 fF gave 18.40, 20.95 and 21.58 ns against the drawn 22.39 ns; the deck
that signoff writes, run with ``ngspice -b`` on copies). With 85 fF on each c_i:

.. list-table::
   :header-rows: 1

   * - Schematic candidate (ss_cold, 85 fF on each c_i)
     - Latency (ns)
   * - as drawn
     - 21.58
   * - main fingers twice and three times as wide, trim units with them
     - 16.80, 15.45
   * - twice as wide, trigger input stage twice and three times as wide
     - 15.37, 15.38
   * - diode-connected inverter of the main ratio on out, 1/16 of its strength
     - 12.85
   * - the same with main fingers twice as wide (1/16, 1/24, 1/32)
     - 12.43, 11.88, 12.31

More current alone does not get near 12 ns. A clamp that limits the output swing does, but the
stand-in misleads for it. Drawn, the inverter clamp gave 33.36 ns at ss_cold (7.56 and 5.87 ns
at tt and ff_hot), because it rests at the inverter's trip point, up to 90 mV below the
trigger's threshold, and left out only 0.18 V of swing, to which the trigger with its drawn
inner nets answered slowly. The next candidates were tried on copies of the merged extracted
netlist with devices added by hand or their m scaled (ss_cold):

.. list-table::
   :header-rows: 1

   * - Change to the extracted bank (ss_cold)
     - Latency (ns)
   * - none
     - 22.61
   * - trigger input stack, static path and hold paths, m times 2
     - 21.96
   * - diode-connected copy of the trigger's input stack on out (0.35/0.3 um), half as wide,
       four devices in series
     - 16.84, 16.73, 17.40
   * - the 0.35/0.3 um copy and the trigger stage times 2, 3 and 4
     - 13.79, 13.17, 12.94
   * - the copy, the trigger stage times 3, the main inverter and trim times 2
     - 13.07

The stack copy rests at the trigger's own threshold, so it carries no net current where the
slice trips and moves neither the trip points nor the trim step. It was drawn as a subcircuit
beside each trigger, with the trigger's input stack, static path and hold paths at three times
their widths. ``make extracted`` and ``signoff run signoff/comp_bank.toml -j 2`` then gave 5.40,
11.56 and 4.01 ns at tt, ss_cold and ff_hot, DRC and LVS clean and the planted fault caught.
On that bank the trim range and largest step were 4.42 and 0.100 LSB at ss_cold and 7.46 and
0.181 LSB at ff_hot, the chain at tt calibrated with no code fault (0.197 LSB after calibration),
power at tt was 0.727 mW and the whole-chain latency at ss_cold 12.33 ns (31.96 ns before),
each from ``signoff sim signoff/plexflash.toml BENCH --corner CORNER --samples 0``. The trigger
block bench met its rows at the three corners, with the hysteresis down from 7.5 to 12 mV to
4.5 to 9.1 mV at its input.

It was not kept, because the parked-input row broke. ``signoff sim signoff/plexflash.toml
trigger --corner tt --samples 0`` counted 3 extra transitions, against 0 on the present bank
(same command on a scratch copy of the tree). Slices 3 to 5 switched only after VIN had left
their parking levels, and slice 6 not at all. This points to a hysteresis at VIN larger than the
0.03 LSB offsets of the parking, because the clamp holds the comparator's gain low and the
trigger's hysteresis then counts for more at vc (not traced further). Every variant that lowers
the gain less or the hysteresis more failed elsewhere (drawn, ss_cold unless noted):

.. list-table::
   :header-rows: 1

   * - Drawn variant of the clamp
     - Latency (ns)
   * - clamp at a sixth of the stage (0.18/0.15 um)
     - 12.45
   * - clamp at half the stage
     - 11.37
   * - clamp at two thirds of the stage
     - 11.11, but 74.9 at ff_hot, six DRC NBL.b violations
   * - clamp at the stage's full width
     - 11.44
   * - trigger stage four times as wide
     - 11.58
   * - static path kept at its first widths
     - 10.99, but 74.9 at ff_hot

A figure of 74.9 ns means that t_i switched more than once on the ramp at ff_hot (four slices
did with the clamp at two thirds), which suggests too little hysteresis for the lower gain. The
clamp at a sixth, which lowers the gain least, misses 12 ns at ss_cold and still counted 1 extra
transition in the parked run at tt. The variant with the static path at its first widths ran
``signoff run signoff/comp_bank.toml -j 2``, the others ``make extracted`` and ``signoff sim
signoff/comp_bank.toml bank_step --corner CORNER --samples 0`` on scratch copies of the tree.

The last candidate put a preamplifier in front of the trigger's input stack, inside the trigger:
a diode-connected inverter on out (four N and twelve P fingers of the main unit, 0.15 by
0.5 um) as the clamp, an inverter of the same size as the gain stage, and a 0.3/0.6 um inverter
that restores the polarity and drives the stack. The clamp rests at the gain stage's own
switching point, so it carries no net current where the slice trips and moves neither the trip
points nor the trim steps, and the trigger's hysteresis is divided by the preamplifier's gain.
The trigger's P hold pair went from 0.8 to 2.4 um, so that the held trigger withstands an input
at either rail. The trigger's block bench met its rows at the three corners (hold 25.2, 34.9 and
50.9 ns, no extra transition on glitches or when parked), and on the drawn bank (``make layout
extracted``, ``signoff run signoff/comp_bank.toml -j 4``) DRC and LVS passed and bank_step gave
5.15, 8.79 and 3.90 ns at tt, ss_cold and ff_hot. At tt the chain calibrated with no code fault
(cal_error 0.117 LSB), the whole-chain latency was 5.78 ns, spike and ripple were met, the trim
range and largest step were 5.76 and 0.123 LSB and power was 0.908 mW (``signoff sim
signoff/plexflash.toml BENCH --corner tt --samples 0``).

It was not kept, because the parked-input row failed on the drawn bank: 16 extra transitions at
tt, from slices 1 and 2 switching every 40 to 90 ns while VIN sat on their thresholds. The same bench
on the schematic bank (``--schematic``) counted none, so the cause is in the wiring. Behind the
preamplifier the block bench read the trigger's hysteresis as 0.2 to 0.4 mV at its source (7.5
to 12 mV without it), while the trigger's switching nets couple onto out in Magic's netlist
(slice 1: delayed 0.36 fF, receiver_p 0.32 fF, stack_n 0.25 fF, t1 0.24 fF, rc 0.17 fF). We
read the failure as follows (not traced further): when the hold ends, ``delayed`` switches and
kicks out by a few mV (0.36 fF swinging 1.2 V against about 100 fF), the preamplifier carries
that across the released threshold, and the trigger switches back, which is the relaxation
oscillation of design review case F4. By our estimate a static hysteresis that covers such kicks
at out but stays under the parked offsets of 0.03 LSB at VIN leaves a window of about 1.6 mV at
out for a clamp gain of 5, so the couplings would have to fall about tenfold. The candidate also cost 23 to 50 % more CPU time per whole-chain bench
(486 MOS instances in the merged bank instead of 416), against the budget of the CI run.

No candidate on that slice met the latency row and kept the parked-input row. Two findings of
the review of the drawn bank changed that reading (Design review, R6 and R7). The clamp's three
extra transitions at tt were a counting error of the parked-input bench, which counted a slice
that switched after VIN had left its levels, and the trim drains, which the note above took for
cascoded on the P side, rode on out through triode switches. The present slice takes the trim
drains off out behind one cascode a polarity and keeps the clamp and a trigger stage five times as
wide (Threshold comparator, Circuit). On this drawing the bank gives 4.18, 9.59 and 3.29 ns at tt,
ss_cold and ff_hot (Results).

Simulated netlist
-----------------

Magic writes one device for every finger, so the extracted bank holds 3083 instances (3062 MOS
fingers, 14 MIM capacitors and 7 rppd) and 2778 wiring capacitors, 2243 of them between two signal
nets. ``make extracted`` runs ``scripts/merge_extracted.py`` on it, which writes
``build/extracted/comp_bank_merged.spice``. There every group of exactly parallel MOS fingers is
one instance, the 244 dummy fingers whose four terminals lie on one net are left out, and every
coupling capacitor under 0.2 fF between two signal nets is moved to vss at both of its ends,
unless it touches one of the nets listed under Couplings kept. The bank then holds 462 instances
(441 MOS) and 2614 capacitors. signoff simulates this netlist, because ``signoff/comp_bank.toml``
and ``signoff/plexflash.toml`` name it as the cell's own extracted netlist. These counts come
from ``make cosim extracted`` on the present drawing.

Fingers are merged when they have the same model, the same net on each terminal (drain, gate,
source and bulk in that order, or with drain and source exchanged), the same w and l, and the
same other parameters. A finger drawn the other way round joins the group with its drain and
source exchanged, and its as and ad, ps and pd with them. The kit's PSP core is symmetric in
drain and source, and its junctions are too (``swjunasym = 0`` in the kit's parameters), so the
exchange is exact. A dummy finger with all four terminals on one net carries no current and no
charge that another net sees, so leaving it out is exact as well. A group of
fingers 1 um long or longer (the trim units and the replicas) becomes one device whose w is the
fingers' total width, whose ng is their number, and whose as, ad, ps and pd are the fingers'
totals. A group of shorter fingers keeps the first finger's name and gets m, the sum of the
fingers' m, and the per-finger mean of as, ad, ps and pd. Resistors, capacitors and every device
that is not in parallel with another are copied unchanged.

Under m the merge is exact. The kit's MOS subcircuits pass m to PSP as MULT, which scales every
current, charge and noise source, the junctions included, and PSP's junctions are linear in the
areas and perimeters. Fingers with as = 0 (for which the kit's subcircuit computes the junctions)
or with a perimeter below their width (which PSP clips at zero) are merged only with fingers of
their kind. The extraction has no wiring resistance, so parallel fingers share their nets exactly.

The long groups are written as one wide device because of mismatch. The kit draws one width
error (4 nm) and one length error per instance, and scales only the threshold and mobility terms
with the area. Under m every unit of a trim group carries the same relative width error, so a
64-unit group moved by about 2 % of a 0.18 um finger as a whole. The trim bench at ff_hot then
gave steps of 0.285 and 0.448 LSB in samples 1 and 2 (``signoff sim signoff/plexflash.toml trim
--corner ff_hot --samples 2``), against 0.169 and 0.172 LSB with the groups as wide devices. As one
device the width error is scaled by the group's width, as in the schematic, where every trim
group is one device with ng fingers. Magic's netlist, with a draw for every finger, would lie
between the two, so the merged netlist's width mismatch of the trim groups is the schematic's.

Written as wide devices, the short groups (main inverter fingers) changed the nominal bank as
well, for a reason not traced. bank_step at ss_cold, with the same deck and no mismatch:

.. list-table::
   :header-rows: 1

   * - Netlist
     - Latency (ns)
     - First rising trip point (V at vc)
   * - Magic's own (``-D simulated=``)
     - 22.369
     - 0.48026
   * - every group under m
     - 22.392
     - 0.48029
   * - every group as one wide device
     - 20.490
     - 0.48064
   * - long groups as wide devices, short ones under m (kept)
     - 22.276
     - 0.48024

A single group of 16 trim fingers and one of 10 main fingers gave the same drain current, gm,
gate capacitance and junction capacitances in both forms at one operating point at tt
(``ngspice -b`` on a deck that instantiates both), so the difference lies elsewhere.

Merging the fingers drawn the other way round and leaving out the shorted dummies took the bank
from 486 to 441 MOS instances: each slice's main NMOS and PMOS, its P cascode and the diode that
biases it had become two instances, one for each orientation (28 in all), and the 244 dummy
fingers 17. The chain at tt on the two netlists, side by side on an idle machine
(``signoff sim signoff/plexflash.toml chain --corner tt --samples 0``, with ``-D
simulated=FILE`` for the netlist before), gave the same figures to the last digit printed
(cal_error 0.16571 LSB, raw_error 0.45822 LSB, no code fault) in 181.0 s of CPU time against
188.8 s, with 28,605 time points against 28,632. Per instance the shorted dummies cost less to
evaluate than the working devices, so the saving (4 %) is smaller than the share of instances
(9 %). One thing does change: the main inverter of a slice is now one instance under m where it was
two, so its whole finger array draws one width error instead of two in a mismatch sample. The kit
draws that error per instance whatever m is, so either form overstates the width mismatch of an
array of separate fingers; the merged one overstates it by up to the square root of two more. The
threshold and mobility terms scale with the total area as before. The sample runs of the chain
therefore draw different mismatch from the runs before this change, with the same statistics
apart from that width term.

The capacitor step is not exact, but it keeps every net's total capacitance. On an earlier
drawing, with the bit buffers in the slice, 3906 couplings under 0.2 fF held 134 fF of the
3534 fF of coupling, yet as couplings they tied most nets of a slice to each other, and that
density made the chain cost 1.4 times the schematic. Moved to vss, every one of them, the chain
at tt cost 1.17 times the schematic. Measured side by side on that drawing (``signoff sim
signoff/comp_bank.toml bank_step -D simulated=FILE`` and the chain with the bank extracted,
``signoff sim signoff/plexflash.toml chain --corner tt --samples 0``, CPU seconds from
``/usr/bin/time`` with other runs sharing the machine):

.. list-table::
   :header-rows: 1

   * - Netlist
     - bank_step tt (ns)
     - bank_step ss_cold (ns)
     - chain tt cal_error (LSB)
     - chain tt CPU (s)
   * - schematic bank
     - 5.7
     - \-
     - 0.12818
     - 346
   * - merged, every coupling kept
     - 12.855
     - 27.578
     - 0.16323
     - 492
   * - merged, couplings under 0.2 fF to vss
     - 12.862
     - 27.617
     - 0.16334
     - 404
   * - merged, couplings under 1 fF to vss
     - 12.868
     - 27.891
     - \-
     - \-
   * - merged, every coupling to vss
     - 14.845
     - \-
     - \-
     - \-

The 0.2 fF floor moves no figure by more than 0.04 ns or 0.001 LSB. Moving every coupling to vss
slows the bank by 2 ns, so the larger couplings stay.

bank_step was run on both netlists with the step at most 0.5 ns, on the drawing before the
trigger was grouped and before the steps were centred on the drawn trip points. The CPU times are user plus
system time of the whole command, from ``/usr/bin/time``, on one core, with signoff's own
extraction and LVS included in both (extracted layout):

.. list-table::
   :header-rows: 1

   * - Corner
     - Latency, Magic's netlist (ns)
     - Latency, merged (ns)
     - CPU time, Magic's netlist (s)
     - CPU time, merged (s)
   * - tt
     - 18.714
     - 18.716
     - 192
     - 44
   * - ss_cold
     - 34.392
     - 34.387
     - 217
     - 50
   * - ff_hot
     - 21.791
     - 21.793
     - 187
     - 50

The merged netlist was simulated with the first command and Magic's with the second, in which
``-D simulated=`` takes the own netlist away::

    /usr/bin/time signoff sim signoff/comp_bank.toml bank_step --corner CORNER -j 1
    /usr/bin/time signoff sim signoff/comp_bank.toml bank_step --corner CORNER -j 1 -D simulated=

The two agree within 0.005 ns, and the merged bank runs about four times faster. Note that the
latency is read between time points, so it depends on the step. With the former maximum step of
10 ns, the solver took about 3 ns steps, and at tt Magic's netlist gave 17.62 ns and the merged
one 16.67 ns.

Couplings kept
~~~~~~~~~~~~~~

A coupling from a switching net kicks the comparator output, which slews on a few uA (Load on the
comparator output), and a coupling between two nets that move in opposite directions carries
twice the charge that the same capacitor to vss would. Every coupling that touches the comparator
output, the nets that load it or the trigger's input stack therefore stays a coupling at any
size. The script picks these nets by name, after the instance path that Magic writes in front of
a net's own name (``xc0_rep``, or ``xbank/xc0/rep`` one level further down):

.. list-table::
   :header-rows: 1

   * - Cell
     - Nets kept
     - Names in the present extraction
   * - bank
     - comparator outputs (the trigger inputs), vc
     - c0 to c6, vc
   * - comparator
     - out, vc, rep, trim drains, and any node named sum_n, sum_p, tn*, tp*, casc* or clamp*
     - xc0_rep, xc0_tn0 to xc6_tp6
   * - trigger
     - in, trip, stack_n, stack_p, static_top, static_mid
     - xh0_trip to xh6_static_mid

A comparator is an instance named xc followed by its index and a trigger one named xh, as in
the bank's schematic. A new node of the comparator, between the trim switches and out for
example, is kept only if it takes one of the names above. ``make extracted`` prints, for every
net, the capacitance moved to vss and the number of couplings, then the total and the couplings
kept under 0.2 fF.

In the present extraction 1279 of the 1854 couplings between signal nets are under 0.2 fF, and
they hold 64.8 fF of 1221 fF. Of these, 1112 (55.0 fF) touch a listed net and stay, 729 of them
on the trim drains. The other 167 (9.8 fF) go to vss, at each end. They lie on the trigger's
out_b, rc, trip_b, delayed, receiver and hold nodes, on t0 to t6 and on seven floating nets
(``Rfloat`` in Magic's netlist), and no net gets more than 0.62 fF. The trim inputs lose none,
because each of their small couplings touches a trim drain or an output.

Keeping these couplings moves the bank little. bank_step on the present drawing, extracted
layout (``signoff sim signoff/comp_bank.toml bank_step --corner CORNER --samples 0``, run once on
each netlist as ``make extracted`` wrote it and once more on copies with ``-D simulated=FILE``):

.. list-table::
   :header-rows: 1

   * - Netlist
     - bank_step tt (ns)
     - bank_step ss_cold (ns)
   * - every coupling under 0.2 fF to vss
     - 10.466
     - 22.276
   * - couplings on the listed nets kept
     - 10.330
     - 22.208

Both runs of each gave the same figure. The bank got faster, not slower, by 0.14 ns at tt and
0.07 ns at ss_cold. We did not trace which couplings make the difference. The trim drains behind
the on switches follow out, so a coupling between them and out loads out less as a coupling
than to vss, which would act in this direction. The cost in CPU time of the whole-chain benches
is given in Testbenches and run times, Couplings kept.

Latch-up ties and wide-metal spacing
------------------------------------

Two of the kit's rules matter to this bank, and we measure them with scripts of our own. Both
read the GDS with klayout.db, print their figures as ``name = value`` lines with a note on the
place of every violation, and fail on a missing or unreadable GDS or a missing top cell. The
bench ``rules`` runs them on ``build/gds/comp_bank.gds`` in about 5 s of CPU time. It stands in
``signoff/plexflash.toml`` with no cell, as the logic's benches do, because signoff takes no
figure from a command bench of a drawn block that reads no netlist, and its rows
``latchup_ties`` and ``wide_metal_space`` (at most 0) are rows of the project's own.

* ``scripts/rule_lub.py`` (LU.b) takes as N+ the Activ outside pSD, nSD block, NWell and PWell
  block, and as substrate ties the P+ Activ outside NWell and PWell block that carries a contact.
  It grows the ties by a 512-sided polygon inside a circle of 20 um and counts the N+ areas with
  any part left uncovered. The polygon lies inside the circle, so a part up to 2 nm within 20 um
  can be counted as far, never the reverse. The largest distance is found by doubling and then
  bisecting the growth to 10 nm, and the figure is the first distance that covers every N+ area,
  an upper bound.
* ``scripts/rule_wide_metal.py`` keeps the part of each layer that is wider than the rule's width
  (an opening by half the width), takes every space of the layer under the rule's space in the
  projection metric with shielding, and counts a space where one of its edges runs along a wide
  part for more than the rule's run. Overlapping markers count once. Checking a layer against
  its own wide part instead misses two wide lines side by side, because each line's own edges
  shield it.

.. list-table::
   :header-rows: 1

   * - Rule
     - Layers
     - Line wider than (um)
     - Parallel run above (um)
     - Least space (um)
   * - M1.e
     - Metal1
     - 0.3
     - 1
     - 0.22
   * - M2.e to M5.e
     - Metal2 to Metal5
     - 0.39
     - 1
     - 0.24
   * - M1.f to M5.f
     - Metal1 to Metal5
     - 10
     - 10
     - 0.6
   * - TM2.bR
     - TopMetal2
     - 5
     - 50
     - 5

The figures below come from the drawn layout (the GDS of ``make layout``, not an extraction),
from ``signoff sim signoff/plexflash.toml rules --corner tt --samples 0`` on the present
drawing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
   * - N+ areas outside the NWell
     - 1503
   * - Substrate ties
     - 81
   * - N+ areas with a part beyond 20 um of every tie
     - 0
   * - Largest distance from N+ to a tie
     - at most 15.605 um
   * - Wide-metal violations, every rule
     - 0
   * - Least space beside a wide line over a run above 1 um
     - Metal5 1.700 um

The farthest N+ lies in the middle of the N main row of each end dummy column (near x = 16.4 to
16.7 um and 372.6 to 372.9 um, y = 72.27 um), whose ties sit at the ends of the row only. Metal2
and Metal3 have no wide line, and the bank draws no TopMetal2. On Metal1 and Metal4 no other line
runs beside a wide one for more than 1 um within 2.2 um and 2.4 um, which is as far as the script
looks.

Latency over trim codes and conditions
--------------------------------------

The CI row holds every slice at code 64, while calibration at ss_cold can leave the codes far from
it. We therefore run ``bank_step`` with every slice at code 0, 64 and 127, at tt (1.2 V, 27 C) and
at every pairing of ss and ff process, 1.08 and 1.32 V and -40 and 85 C. The deck's ``code``
parameter (64 unless set) drives the seven trim inputs of every slice. All figures in this section
come from the extracted layout (the merged netlist of ``make extracted``), from one run of::

    make bank-corners

which calls ``signoff sim signoff/comp_bank.toml bank_step --samples 0 -j 3 --at code=0,64,127
--at vc_low=0.2 --at vc_high=0.8`` once with ``--corner tt`` and once with ``--corner
ss_cold,ff_hot --at vdd=1.08,1.32 --at temp=-40,85``. signoff takes the passives from the
configured corner, so the ss runs have res and cap at wcs and the ff runs at bcs, as at ss_cold
and ff_hot, and tt has them typical. The conditions ss, 1.08 V, -40 C and ff, 1.32 V, 85 C are
therefore ss_cold and ff_hot themselves. Typical passives with ss or ff process were not run.

The ends of the trim move the trip points at vc by 64 to 129 mV up (code 0) and 75 to 119 mV down
(code 127), and at ff and 1.08 V the lowest slices trip below 0.4 V even at code 64. Every run
therefore ramps vc from 0.2 V to 0.8 V at the CI ramp's 1 mV/ns (``vc_low``, ``vc_high``), while
the CI row keeps 0.4 V to 0.64 V. The trip point below is the middle of the rising and falling
trip points on the ramp, about which the deck steps vc, and the last column gives the rising minus
the falling trip point, least and greatest over the seven slices. The target prints both trip
points of every slice.

.. list-table::
   :header-rows: 1

   * - Condition
     - Code
     - Latency (ns)
     - Trip point, slice 0 (mV)
     - Trip point, slice 6 (mV)
     - Rising minus falling (mV)
   * - tt, 1.2 V, 27 C
     - 0
     - 4.23
     - 525.1
     - 637.1
     - 9.6 to 10.8
   * - tt, 1.2 V, 27 C
     - 64
     - 4.19
     - 443.3
     - 537.8
     - 10.5 to 10.7
   * - tt, 1.2 V, 27 C
     - 127
     - 4.52
     - 342.6
     - 443.5
     - 11.6 to 13.3
   * - ss, 1.08 V, -40 C
     - 0
     - 9.41
     - 518.6
     - 578.0
     - 20.7 to 23.5
   * - ss, 1.08 V, -40 C
     - 64
     - 9.60
     - 454.6
     - 499.5
     - 22.2 to 22.7
   * - ss, 1.08 V, -40 C
     - 127
     - 9.79
     - 364.4
     - 424.2
     - 22.1 to 24.7
   * - ss, 1.08 V, 85 C
     - 0
     - 6.51
     - 491.9
     - 579.4
     - 15.1 to 17.2
   * - ss, 1.08 V, 85 C
     - 64
     - 6.59
     - 416.0
     - 487.6
     - 17.1 to 17.3
   * - ss, 1.08 V, 85 C
     - 127
     - 7.58
     - 321.4
     - 401.1
     - 18.7 to 21.8
   * - ss, 1.32 V, -40 C
     - 0
     - 4.70
     - 626.9
     - 720.9
     - 10.2 to 11.5
   * - ss, 1.32 V, -40 C
     - 64
     - 4.58
     - 543.7
     - 621.2
     - 10.7 to 11.0
   * - ss, 1.32 V, -40 C
     - 127
     - 4.64
     - 432.4
     - 525.6
     - 11.0 to 12.2
   * - ss, 1.32 V, 85 C
     - 0
     - 4.57
     - 597.5
     - 722.2
     - 10.1 to 11.4
   * - ss, 1.32 V, 85 C
     - 64
     - 4.45
     - 501.8
     - 606.8
     - 11.0 to 11.2
   * - ss, 1.32 V, 85 C
     - 127
     - 4.85
     - 384.0
     - 498.1
     - 12.1 to 14.0
   * - ff, 1.08 V, -40 C
     - 0
     - 4.04
     - 463.8
     - 565.5
     - 9.4 to 10.6
   * - ff, 1.08 V, -40 C
     - 64
     - 4.02
     - 394.2
     - 481.4
     - 10.4 to 10.6
   * - ff, 1.08 V, -40 C
     - 127
     - 4.27
     - 307.6
     - 400.2
     - 11.0 to 12.8
   * - ff, 1.08 V, 85 C
     - 0
     - 3.93
     - 439.2
     - 574.2
     - 9.4 to 10.9
   * - ff, 1.08 V, 85 C
     - 64
     - 3.94
     - 358.5
     - 475.1
     - 10.4 to 10.6
   * - ff, 1.08 V, 85 C
     - 127
     - 4.04
     - 271.2
     - 385.9
     - 10.5 to 11.8
   * - ff, 1.32 V, -40 C
     - 0
     - 3.18
     - 564.5
     - 710.5
     - 7.2 to 8.1
   * - ff, 1.32 V, -40 C
     - 64
     - 3.13
     - 470.3
     - 595.5
     - 7.6 to 7.9
   * - ff, 1.32 V, -40 C
     - 127
     - 3.29
     - 352.8
     - 485.2
     - 8.4 to 9.7
   * - ff, 1.32 V, 85 C
     - 0
     - 3.30
     - 540.5
     - 719.4
     - 7.7 to 8.5
   * - ff, 1.32 V, 85 C
     - 64
     - 3.30
     - 435.4
     - 590.0
     - 8.2 to 8.4
   * - ff, 1.32 V, 85 C
     - 127
     - 3.35
     - 318.7
     - 472.7
     - 8.4 to 9.4

Every run met the 12 ns limit. The worst figure is 9.79 ns at ss, 1.08 V, -40 C with code 127
(2.21 ns of margin), against 9.60 ns at code 64. Code 127 is slower than code 64 at every
condition, by 0.04 to 0.99 ns, the most at ss, 1.08 V, 85 C, and the slowest of the three except
at ss, 1.32 V, -40 C, where code 0 is 0.06 ns slower. Code 0 lies within 0.19 ns of code 64
everywhere. The supply matters far more than the code. At ss and -40 C the bank takes 9.41 to
9.79 ns at 1.08 V and 4.58 to 4.70 ns at 1.32 V.

A first run of the target on the slice before its static path was narrowed kept the CI ramp
(0.4 to 0.64 V) at code 64, and at ff and 1.08 V it failed at both temperatures, because slice 0
(-40 C) and slices 0 to 2 (85 C) tripped below 0.4 V. The CI ramp therefore covers code 64 at the
three configured corners, but not at every condition here, which is why the target ramps from
0.2 V. An earlier run of the present slice stopped the ramp at ff, 1.08 V, 85 C and code 127 with
a time step too small, with twice the default truncation-error ratio in the deck. The deck now
keeps the default ratio, and that run passes (4.04 ns).

``make bank-corners`` took 11 min 29 s with three runs at a time and 32.4 minutes of CPU time
(user plus system, ``/usr/bin/time``), ``make extracted`` included, while other simulations
shared the machine. Mismatch, the skewed processes (sf, fs) and the codes between 0, 64 and 127
were not run.

Open points
-----------

* The bank meets 12 ns at every corner, but misses the aim of 9 ns at ss_cold (9.59 ns), which
  would leave 3 ns for mismatch and the calibration residue in the whole chain.
* The ramp of ``bank_step`` reads 8 to 23 mV between the rising and falling trip points (ff_hot,
  tt, ss_cold), more than the slice's static hysteresis, because t_i lags the ramp. The middle of
  the two is used, which is exact only if both edges lag equally.
* The cost of the shields was measured on the slice before the change only.
