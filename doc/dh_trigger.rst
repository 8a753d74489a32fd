Dynamic-hysteresis trigger
==========================

Each comparator drives a CMOS Schmitt trigger whose positive feedback is gated by a delayed
negative feedback, after the trigger of "Asynchronous Parallel Resistorless ADC" (Stanoeva and
Popov), section 3.3. After every switching the feedback holds the output for 25 to 50 ns, and a
delayed copy of the output then releases it, so the trigger switches at one threshold in both
directions and the hysteresis exists in time rather than in voltage. The cell is hand-written in
``spice/dh_trigger.spice``.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Use
   * - in
     - in
     - comparator output
   * - out
     - out
     - thermometer bit T_i, high when in is low; loaded by one sg13g2_inv_1
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

Circuit
-------

- Input stack: two PMOS (0.35/0.13 um) and two NMOS (0.3/0.13 um) in series from vdd to vss. The
  PMOS stack midpoint ``stack_p`` and the NMOS midpoint ``stack_n`` are the nodes that the
  feedback acts on. The stack output is the internal node ``trip``.
- Output buffers: ``trip`` drives three minimum inverters in a row (``trip_b``, ``out``,
  ``out_b``). The external load sees only the second one, so ``trip`` carries little load.
- Gated positive feedback: two series PMOS (0.8/0.13 um) pull ``stack_n`` to vdd while ``out_b``
  is low and ``delayed`` is low, which holds a high output. Two series NMOS (0.4/0.13 um) pull
  ``stack_p`` to vss while ``out_b`` and ``delayed`` are high, which holds a low output.
- Delayed negative feedback: ``out_b`` charges a 150 fF cap_cmim through a 150 kOhm rppd
  (w 0.5 um, eight 36 um legs). A Schmitt receiver with 0.32 to 0.34 V of hysteresis turns the
  slow RC edge into one clean edge on ``delayed``, which is the output delayed and not inverted.
  A 24 fF cap_cmim (4 x 4 um) on ``delayed`` slows the receiver's regeneration enough for the
  simulator's step control to follow it (Design failures, Time step too small).
- Static hysteresis: two series NMOS (0.3/0.2 um) gated by in, in series with a switch gated by
  ``trip``, add current into ``stack_n`` while the output is high.

Operation
---------

Take the output low and released, so that ``delayed`` is low. When in falls through the
threshold, ``trip`` rises and, three inversions later, ``out_b`` falls and turns on the PMOS hold
path, because ``delayed`` is still low. ``stack_n`` is then held at vdd, so the NMOS input devices
cannot pull ``trip`` down while the hold lasts. In a DC sweep with ``delayed`` held (tt, ss_cold,
ff_hot, ss_hot, ff_cold, sf, fs), the held rising trip point lies 0.42 to 0.50 V above the released
one, and a held low output stays low down to in = 0.02 V. The 0.25 V glitches of the testbench are
therefore rejected with margin. When the RC edge crosses the receiver's threshold, ``delayed`` rises, the PMOS path
opens and the trigger is released. The NMOS hold path is now armed for the next switching,
which it turns into a fast regenerative edge. The falling input direction is the mirror image.

The hold is set by the RC time constant and the receiver's thresholds. It follows rsh and the
cmim capacitance like the input network's tau, and it changes by a factor of two across the
corners, from 25.0 ns at ff_hot to 50.4 ns at ss_cold, inside the 13 to 60 ns window of the
architecture.

Parked input
------------

With the input parked on the threshold, a released trigger that has no static hysteresis sits
with ``trip`` at mid-rail. Its armed hold path then regenerates it to the other rail, the hold
expires, the other path is armed and the cycle repeats (design review, F4). Two measures stop
this:

- The static NMOS path gives 7.5 to 12 mV of hysteresis at the trigger input, so the released
  trigger is bistable around its threshold and ``trip`` stays on one branch. Its devices take
  their gate from in and their source at ``stack_n``, exactly as the lower input NMOS does, so
  their current scales with the stack current in weak inversion (ss_cold) as in strong inversion.
  At l = 0.2 um the NMOS Vt lies well below its value at minimum length, which makes up for the
  weaker weak-inversion gain and keeps the hysteresis nearly flat over the corners. Divided by
  the comparator gain of 20 to 40, 12 mV is 0.6 mV at the comparator input (0.04 LSB), inside the
  0.05 LSB line for half the hysteresis in the architecture's error budget.
- The hold paths are gated from ``out_b``, three inversions after ``trip``, so a path arms only
  when ``trip`` has already crossed the buffer threshold. With the static path removed, the
  released hysteresis from a DC sweep (tt, ss_cold, ff_hot, sf, fs) is between -0.25 and 0 mV,
  against -1.5 to -4.5 mV with the paths gated from the first buffer.

The folds of the released transfer curve of ``trip`` lie well away from the first buffer's
threshold, so ``out`` is at a rail on both branches. In the parked runs it ends within 0.01 mV of
a rail at every corner.

A DC sweep of the released trigger with the kit's mismatch models (50 fixed seeds at tt, ss_cold,
ff_hot, sf and fs, run outside the project's benches) gave a static hysteresis between 3.5 and
22.5 mV. The spread comes mostly from the lower input NMOS and the static pair. The injected
current only ever adds to the hysteresis, so it stays positive in every sample.

Floating hold-path nodes
------------------------

``hold_p`` and ``hold_n``, the middle nodes of the two hold paths, float whenever both devices of
their path are off. In the chain at ss_cold (sample 4, about 5.09 us) ``hold_p`` was seen 0.11 V
above VDD, and ``hold_n`` about 0.085 V below ground in other runs, charged there by the gate
overlap of ``xp_hold2`` and ``xn_hold2`` when ``delayed`` moves. This does not matter for the hold.
The charge on either node is about 0.1 fC (its junction and overlap capacitance of about 1 fF at
0.1 V), small against ``stack_n`` or ``stack_p``, and a path only conducts once both of its devices
are on, when ``xp_hold1`` or ``xn_hold1`` has already set the node to its rail. Tying both nodes to
their rails through 1 GOhm in copies of the trim bench (diagnosis only) left the time-step stops of
those copies unchanged (3 of 4 stopped). The stack order is therefore kept.

Block testbench
---------------

``benches/dh_trigger_block.sp`` drives in from a source through 20 kOhm, with 10 fF on in, and
loads out with one sg13g2_inv_1. The parked runs drive in as the comparator slice does instead
(Kicks at release). Every run starts from a 100 ns VDD ramp. The figures are taken from the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Figure
     - Measurement
   * - hold_ns
     - from out crossing VDD/2 to ``delayed`` crossing VDD/2, after 2 ns input edges, the smaller
       of the two directions
   * - delay_ns
     - from in crossing VDD/2 to out crossing VDD/2 for the same edges, the larger direction
   * - cin_ff
     - charge drawn by the in pin during the falling edge, divided by VDD
   * - extra_transitions_glitch
     - out crossings beyond the two edges, with two 2 ns glitches per edge that reach VDD/2 ± 0.25 V
       about 1.5 and 8.5 ns after out switches
   * - hysteresis_mv, threshold_v
     - difference and mean of the rising and falling trip points. A coarse triangle at 0.1 mV/ns
       finds them, and a ramp at 5 uV/ns through each one, long after the last switching, gives
       the figures
   * - extra_transitions_park
     - in is ramped from 100 mV below and from 100 mV above to the threshold, to ±5 and ±15 mV
       from it and to each trip point, and held for 2 us. Crossings of VDD/2 beyond the first are
       summed over the 14 runs
   * - park_rail_error_mv
     - largest distance of out from its nearest rail at the end of a parked run
   * - kick_mv, kick_away_mv
     - largest move of in at release over the parked runs, in the direction that would switch the
       trigger back and in the other direction (Kicks at release)
   * - hysteresis_to_kick
     - hysteresis_mv divided by kick_mv

The glitch amplitude follows from the spike case: a 30 mV spike at VIN reaches vc as 5 to 6 mV,
which the comparator gain of up to 40 turns into about 0.24 V at the trigger input.

Results
-------

Schematic, block testbench, one run per corner, with the deck's options (``method=gear maxord=2
reltol=1e-4 abstol=1e-11 vntol=1e-5 rshunt=1e12 cshunt=1e-15 chgtol=1e-16``) and ``xc_receiver`` in
place. The corners with names other than tt, ss_cold and ff_hot are the crossings that run outside
CI. Passives follow the transistors (ss with wcs, ff with bcs) except in the last two rows, where
they are opposed to them. The 24 fF on ``delayed`` lengthened the hold by 13 to 19 % against the
version without it (29.1, 42.6 and 22.1 ns at tt, ss_cold and ff_hot).

.. list-table::
   :header-rows: 1
   :widths: 14 6 6 6 9 8 8 9 9 7 9 9

   * - Corner
     - MOS
     - VDD (V)
     - T (C)
     - R, C
     - hold (ns)
     - delay (ns)
     - hyst. (mV)
     - threshold (V)
     - Cin (fF)
     - extra, glitch
     - extra, park
   * - tt
     - tt
     - 1.2
     - 27
     - typ
     - 34.5
     - 0.66
     - 10.1
     - 0.601
     - 5.62
     - 0
     - 0
   * - ss_cold
     - ss
     - 1.08
     - -40
     - wcs
     - 50.4
     - 1.02
     - 12.5
     - 0.543
     - 5.23
     - 0
     - 0
   * - ff_hot
     - ff
     - 1.32
     - 85
     - bcs
     - 25.0
     - 0.40
     - 7.6
     - 0.656
     - 5.89
     - 0
     - 0
   * - ss_hot
     - ss
     - 1.2
     - 85
     - wcs
     - 42.4
     - 0.78
     - 9.6
     - 0.601
     - 5.42
     - 0
     - 0
   * - ff_cold
     - ff
     - 1.08
     - -40
     - bcs
     - 28.6
     - 0.70
     - 11.4
     - 0.546
     - 5.78
     - 0
     - 0
   * - ff_hot_1v08
     - ff
     - 1.08
     - 85
     - bcs
     - 27.1
     - 0.59
     - 8.2
     - 0.546
     - 5.77
     - 0
     - 0
   * - sf
     - sf
     - 1.2
     - 27
     - typ
     - 33.1
     - 0.71
     - 10.0
     - 0.637
     - 5.58
     - 0
     - 0
   * - fs
     - fs
     - 1.2
     - 27
     - typ
     - 33.3
     - 0.70
     - 10.3
     - 0.566
     - 5.61
     - 0
     - 0
   * - ss_cold_bcs
     - ss
     - 1.08
     - -40
     - bcs
     - 35.7
     - 1.02
     - 12.5
     - 0.543
     - 5.22
     - 0
     - 0
   * - ff_hot_wcs
     - ff
     - 1.32
     - 85
     - wcs
     - 35.6
     - 0.40
     - 7.6
     - 0.656
     - 5.91
     - 0
     - 0

In every parked run out ended within 0.01 mV of a rail. Hold, delay, hysteresis and the transition
counts are inside their requirements at every corner: hold of at least 13 ns at ff_hot and at most
60 ns at ss_cold (and over all crossings), delay of at most 2 ns, hysteresis of at most 30 mV, no
extra transition. The input capacitance reads 5.2 to 5.9 fF, above the 5 fF aimed for when the input
devices were sized. The table made with the first version of the deck read 4.3 to 4.9 fF, and the
difference has not been traced. The comparator output carries this load in the latency rows, which
are met.

One run took 23 to 31 s of CPU time on one thread, with other runs sharing the machine. It
simulates 0.8 us of edges, 14.7 us for the hysteresis and 35 us of parked input. The table was
made from the project root with::

    for corner in tt ss_cold ff_hot ss_hot ff_cold ff_hot_1v08 sf fs ss_cold_bcs ff_hot_wcs; do
        scripts/run_block.sh $corner benches/dh_trigger_block.sp
    done

``scripts/run_block.sh`` copies the deck into ``build/run_block/dh_trigger_block/CORNER/`` with the
corner's model sections, ``vdd`` and temperature, writes the ``.spiceinit`` there and prints the
figures. The deck also runs by hand at tt, from any folder that holds that ``.spiceinit``.

.. figure:: dh_trigger_hold.png

   Switching and release at tt. The output switches about 0.5 ns after in crosses VDD/2, ignores
   both glitches and is released when ``delayed`` follows it 28 to 29 ns later. The data are the
   ``dh_trigger_edges.txt`` file that the bench writes in its run folder, plotted by
   ``scripts/plot_dh_trigger.py``.

Kicks at release
----------------

When the hold ends, ``delayed`` and the receiver nets switch, and ``stack_n`` or ``stack_p`` leaves
the rail that the hold path kept it at. Whatever these nets couple onto the comparator output c_i
moves the trigger's input, which the slice drives only weakly. A trigger that has just switched
sits with its input past the trip point it crossed, so its static hysteresis is all the margin
that it has against switching back. A kick larger than that, in the direction that switches it
back, would start the relaxation oscillation of the design review (F4) once every hold. The hysteresis
is smallest in the low tail of its mismatch spread, so the kick is compared with it sample by
sample.

Couplings on the drawn bank
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table gives the wiring capacitance between c_i and each net of its trigger in Magic's netlist
of the present drawing (``build/extracted/magic/comp_bank.spice`` from ``make extracted``), summed
over every capacitor between the two nets. Magic writes one capacitor for each pair of nets, and
the netlist holds couplings down to 0.002 fF. The figures were read from the netlist by hand with a
short script, which is not kept. For one slice the lines are those of

::

    awk '$1 ~ /^C/ && ($2 == "c3" || $3 == "c3")' build/extracted/magic/comp_bank.spice

where the trigger's nets appear as ``xh3_NET`` and its output as ``t3``. The total sums every
capacitor on c_i. No c_i couples to another slice's trigger.

.. list-table::
   :header-rows: 1
   :widths: 40 24 16 20

   * - Net
     - c0 to c6 (fF)
     - Largest (fF)
     - In the bench (fF)
   * - trip
     - 0.353
     - 0.353
     - 0.706
   * - stack_p
     - 0.092 to 0.106
     - 0.106
     - 0.212
   * - stack_n
     - 0.073
     - 0.073
     - 0.146
   * - rc
     - 0.012
     - 0.012
     - 0.024
   * - trip_b
     - 0.004
     - 0.004
     - 0.008
   * - delayed, receiver_p, receiver_n, out_b, t_i, hold_p, hold_n
     - none
     - 0
     - none
   * - total on c_i
     - 26.30 to 27.48
     -
     - 25.7 to ground

The figures in Comparator bank layout (Coupling onto the comparator outputs) were read on an
earlier drawing, before the comparator slice and the trigger's input stage last changed, and
differ from these.

Bench
~~~~~

The parked runs set ``slice = 1``, which changes the drive and adds the couplings:

- The source drives in through the clamped slice's output resistance at its trip point,
  1/(13 uS), 1/(90 uS) and 1/(190 uS) at ss_cold, tt and ff_hot (77, 11.1 and 5.26 kOhm), from
  an operating point of the comparator's schematic that was not repeated for these notes. The deck tells the corners apart by their supply
  (1.08, 1.2 and 1.32 V), because a plain deck receives no corner name. Run by hand at another
  corner, the deck takes the value of the corner with the same supply.
- in carries 25.7 fF to ground, the smallest wiring total of c0 to c6 less its couplings to the
  trigger. The trigger's own input (21 to 25 fF) is in the simulated trigger. The slice's output
  devices are left out, so a kick reads high rather than low.
- Each coupling of the table, doubled, is a capacitor from the trigger's inner net to in. ngspice
  names an inner node of an instance after the instance (``xdut.trip``), and an element of the top
  level that names that node is connected to it. The trigger's netlist therefore needs neither
  new ports nor a copy in the deck, and the bench always simulates the cell as written.

The edges, the glitches and the hysteresis keep 20 kOhm and 10 fF. In every parked run in which
the trigger switches, the bench finds the release as the first crossing of VDD/2 by ``delayed``
after 400 ns and reads in less src from 5 ns before to 20 ns after it. src stands still by then.
The largest move in the direction that would switch the trigger back is the kick. The largest move
the other way is printed as kick_away_mv. Each figure is the largest over the parked runs of one
simulation.

Two parameters leave parts of the deck out: ``edges = 0`` the edges and glitches, ``parked = 0``
the hysteresis and the parked input. Row trigger_hold runs at ``parked = 0`` without mismatch at
every corner. Rows trigger_parked (no crossing beyond one) and trigger_kick (hysteresis_to_kick
at least 2) share their runs at ``edges = 0``, with five fixed-seed mismatch samples at tt, ss_cold
and ff_hot each, and every sample must meet them.

The kick reading was checked on a separate RC deck, not kept: a 1 V step in 0.2 ns through 1 fF
onto 99 fF behind 100 kOhm read 9.90 mV (10 mV less the decay during the step) in kick_mv or in
kick_away_mv as the step's sign and the direction of ``delayed`` required, in all four
combinations.

Results with mismatch
~~~~~~~~~~~~~~~~~~~~~

Schematic of the trigger with the extracted couplings added, five samples at each corner, made
from the project root with::

    signoff sim signoff/plexflash.toml dh_trigger --corner CORNER --samples 5 -j 3

for CORNER in tt, ss_cold and ff_hot. No parked run counted a crossing beyond the first, and out
ended within 0.02 mV of a rail in every one.

.. list-table::
   :header-rows: 1
   :widths: 14 10 16 14 16 14 16

   * - Corner
     - Sample
     - Hysteresis (mV)
     - Kick (mV)
     - Kick away (mV)
     - Ratio
     - Threshold (V)
   * - tt
     - 1
     - 4.32
     - 0.021
     - 33.0
     - 210
     - 0.590
   * - tt
     - 2
     - 5.65
     - 0.021
     - 32.1
     - 273
     - 0.592
   * - tt
     - 3
     - 6.03
     - 0.021
     - 30.5
     - 293
     - 0.598
   * - tt
     - 4
     - 5.99
     - 0.022
     - 31.2
     - 275
     - 0.592
   * - tt
     - 5
     - 4.83
     - 0.020
     - 34.2
     - 242
     - 0.593
   * - ss_cold
     - 1
     - 6.41
     - 0.70
     - 25.3
     - 9.1
     - 0.534
   * - ss_cold
     - 2
     - 7.89
     - 0.99
     - 20.7
     - 8.0
     - 0.535
   * - ss_cold
     - 3
     - 6.68
     - 1.25
     - 18.6
     - 5.3
     - 0.544
   * - ss_cold
     - 4
     - 7.78
     - 0.97
     - 20.9
     - 8.0
     - 0.539
   * - ss_cold
     - 5
     - 8.32
     - 0.63
     - 26.9
     - 13.3
     - 0.538
   * - ff_hot
     - 1
     - 1.98
     - 0.018
     - 34.8
     - 110
     - 0.639
   * - ff_hot
     - 2
     - 2.71
     - 0.018
     - 34.7
     - 153
     - 0.644
   * - ff_hot
     - 3
     - 3.42
     - 0.017
     - 34.4
     - 202
     - 0.648
   * - ff_hot
     - 4
     - 2.93
     - 0.018
     - 34.5
     - 160
     - 0.641
   * - ff_hot
     - 5
     - 2.10
     - 0.018
     - 35.3
     - 120
     - 0.643

Both rows hold in every sample. The lowest ratio is 5.3, at ss_cold (sample 3). At tt and ff_hot
the kick back is about 0.02 mV. At ss_cold it reaches 0.6 to 1.3 mV, largest in the runs in which
in rose through its trip point. There it builds while ``delayed`` falls, in the last 5 ns before
``stack_p`` is let go, so it comes through the trigger's own device capacitance. The path was not
traced further. The release of ``stack_n`` or ``stack_p`` then pulls in 18.6 to 35.3 mV the other
way, deeper into the new state. The mismatch samples put the hysteresis at 4.3 to 6.0 mV at tt, 6.4 to 8.3 mV at
ss_cold and 2.0 to 3.4 mV at ff_hot.

Single parked runs on copies of the sampled decks, not kept, show what the figures rest on:

- The extracted couplings add little. In the ss_cold sample 3 run parked on the rising trip point,
  the kick read 1.21 mV without them, 1.25 mV with them doubled and 1.29 mV with them four times.
- The drive matters. With 77 kOhm, the ss_cold value, at tt and ff_hot (sample 1 each), the ratio
  fell to 24.5 at tt (kick 0.18 mV) and to 2.56 at ff_hot (kick 0.77 mV against 1.98 mV of
  hysteresis). At ff_hot the margin therefore rests on the clamp's low output resistance.
- With a 50 ps maximum step in place of the bench's 1 ns, the same ss_cold run read 1.32 mV in
  place of 1.25 mV.

The CPU times come from ngspice run alone on the decks that signoff wrote, on this machine while
other runs shared it (load average about 6 on 8 cores). At tt the former deck, which ran every part
in one simulation, took 31 to 32 s. Now a run at ``parked = 0`` takes 14.5 s at tt and a sampled
run at ``edges = 0`` 16.5 to 16.9 s at the three corners. A corner thus costs about 98 s in place of
31 s, and the three corners about 4.9 CPU-minutes in place of 1.6, with tt's figures taken for the
runs not timed elsewhere.
