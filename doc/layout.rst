Comparator bank layout
======================

The seven comparator slices, their triggers and the end dummies are drawn by a klayout.db script
from the bank, comparator and trigger netlists, with the kit's PCells for every device. The bank
measures 390.36 x 167.46 um. ``make layout`` writes the GDS to ``build/gds/comp_bank.gds``, and
``make layout-picture`` renders the picture below from it with KLayout's layout view.

.. image:: comp_bank_layout.png

The picture shows diffusion, poly, Metal1 to Metal3 and the poly resistor layers. The Metal3
spines (red) join the channel tracks of each slice.

Floorplan
---------

The bank is a row of nine columns: an end dummy column, the seven slices and a second end dummy
column. Every slice has the same width (44.88 um) and the same 13 rows, and every slice is placed
in the same orientation, 1 um from its neighbours. From the bottom up a slice holds:

* the trigger's delay resistor (rppd),
* three rows of N trim units with the N replica,
* the N logic row (bit buffers and the trigger's other NMOS),
* the N near row (trim switches, trigger inputs and output stage),
* the N row of the main inverter,
* the P row of the main inverter,
* the P near row,
* the P logic row,
* three rows of P trim units with the P replica.

The two MIM capacitors of the trigger (150 fF delay and 24 fF receiver) sit on Metal5 and
TopMetal1 above the N trim rows, 6.5 um apart. Routing runs in horizontal Metal2 channels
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
side, and the channel between the two carries out on one Metal2 track (25 to 41 um, the span of
the fingers it joins). The near row holds:

* the trim switches (xsn, xsp), turned so that their drains face the main row's drains,
* the trigger's input devices, with their gates towards the main row,
* the trigger's output drivers (xn_out, xp_out), turned like the switches, and the inverter that
  they drive (xn_out_b, xp_out_b), with its gates towards the main row.

One Metal3 spine of 8.2 um joins the N and P halves of out across the vc channel. The trigger
output t_i runs in the same two channels on tracks of 8 and 9 um and crosses on its own spine of
14.7 um, where it is labelled. The trim unit drains reach the switch sources on their own tracks
and spines, which may be long because they carry DC currents only.

out and t_i keep an empty track on either side in every channel and a free spine slot on either
side, so neither runs beside out_b or any other signal at the 0.5 um track pitch. The rest of the
trigger is in the logic rows, with the bit buffers.

Ties
~~~~

Every trim row sits on its own tie rail (ptap1 for N, ntap1 for P), which also carries the
units' sources. The main rows have ties at their ends, and the logic rows have a tie at least
every 12 um. One NWell covers the P half of the bank.

Results
-------

All figures below come from the extracted layout (Magic extraction of the GDS, wiring
capacitance only), from::

    signoff run signoff/comp_bank.toml -j 2

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC (kit KLayout deck)
     - no violation
   * - LVS (Magic and netgen)
     - 661 devices and 59 ports match
   * - Wiring capacitance
     - 6549 fF
   * - Area
     - 65870 um2
   * - Planted fault (floating trim unit)
     - caught by LVS

The bench ``bank_step`` drives vc through a 5.6 kOhm rppd, the attenuator's resistance at vc,
with every slice at code 64. For slice i it steps vc by 15 mV (one LSB at vc) up and then down
about that slice's code-64 trip point from the k sweep, and the figure is the slowest delay from
the step's crossing of the trip point to t_i crossing VDD/2. Outputs carry 5 fF each. The
latencies below are those of the extracted layout, from the same ``signoff run`` as the table
above.

.. list-table::
   :header-rows: 1

   * - Corner
     - Latency (ns)
     - Slowest step
   * - tt
     - 15.87
     - slice 1, falling
   * - ss_cold
     - 30.94
     - slice 3, rising
   * - ff_hot
     - 20.70
     - slice 0, falling

The limit is 12 ns, so the drawn bank misses it at every corner. The extracted netlist
(``signoff extract signoff/comp_bank.toml comp_bank``) puts 32.2 to 32.8 fF of wiring on the
comparator outputs c0 to c6 and 5.6 to 5.7 fF on the trigger outputs t0 to t6, of which 0.8 fF is
to out_b.

On the schematic, an earlier version of the deck (250 ns per slice) gave 5.7 ns at tt. That run
was ngspice on the deck that the following command writes, with its solver options removed::

    signoff sim signoff/comp_bank.toml bank_step --corner tt --schematic

The command itself, on the present deck, stopped at 109 ns with a time step too small (node vc),
so there is no schematic figure for the present deck.

The shorter outputs took off little, and the steps are not equally slow (see Design failures,
Bank layout).

Open points
-----------

* The latency row is missed on the extracted bank. At ff_hot the rising steps take 5.4 to 9.2 ns
  and the falling ones 10.7 to 20.7 ns, which points at the step centring more than at the
  output wiring.
* The trigger's inner nodes still carry long wires: trip 20.8 fF, trip_b 24.9 fF, stack_n
  20.3 fF and stack_p 18.7 fF in slice 0 of the extracted netlist.
* The steps are centred on the schematic's code-64 trip points. The drawn slices trip a few mV
  lower at tt, so the falling step has less overdrive than the rising one.
