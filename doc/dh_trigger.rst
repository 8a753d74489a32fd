Dynamic-hysteresis trigger
==========================

Each comparator drives a CMOS Schmitt trigger whose positive feedback is gated by a delayed
negative feedback, after the trigger of "Asynchronous Parallel Resistorless ADC" (Stanoeva and
Popov), section 3.3. After every switching the feedback holds the output for 25 to 52 ns, and a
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

- Input stack: two PMOS (1.75/0.13 um) and two NMOS (1.5/0.13 um) in series from vdd to vss.
  The PMOS stack midpoint ``stack_p`` and the NMOS midpoint ``stack_n`` are the nodes that the
  feedback acts on. The stack output is the internal node ``trip``.
- Output buffers: ``trip`` drives three minimum inverters in a row (``trip_b``, ``out``,
  ``out_b``). The external load sees only the second one, so ``trip`` carries little load.
- Gated positive feedback: two series PMOS (4/0.13 um) pull ``stack_n`` to vdd while ``out_b``
  is low and ``delayed`` is low, which holds a high output. Two series NMOS (2/0.13 um) pull
  ``stack_p`` to vss while ``out_b`` and ``delayed`` are high, which holds a low output.
- Delayed negative feedback: ``out_b`` charges a 150 fF cap_cmim through a 150 kOhm rppd
  (w 0.5 um, eight 36 um legs). A Schmitt receiver with 0.32 to 0.34 V of hysteresis turns the
  slow RC edge into one clean edge on ``delayed``, which is the output delayed and not inverted.
  A 24 fF cap_cmim (4 x 4 um) on ``delayed`` slows the receiver's regeneration enough for the
  simulator's step control to follow it (Design failures, Time step too small).
- Static hysteresis: two series NMOS (1.2/0.2 um) gated by in, in series with a minimum switch
  gated by ``trip``, add current into ``stack_n`` while the output is high.

The input stack and the hold pairs are five times the widths of the first cut, and the static
pair four times. The comparator output is now clamped near the trigger's threshold (Threshold
comparator, Circuit), so it moves only a little past it, and the stack was widened to turn
``trip`` over from that small overdrive. The receiver and the delay network are those of the first
cut. The receiver's hysteresis above and the held trip points under Operation come from DC sweeps
of the first cut and were not rerun.

Operation
---------

Take the output low and released, so that ``delayed`` is low. When in falls through the threshold,
``trip`` rises and, three inversions later, ``out_b`` falls and turns on the PMOS hold path,
because ``delayed`` is still low. ``stack_n`` is then held at vdd, so the NMOS input devices cannot
pull ``trip`` down while the hold lasts. On the first cut, a DC sweep with ``delayed`` held (tt,
ss_cold, ff_hot, ss_hot, ff_cold, sf, fs) put the held rising trip point 0.42 to 0.50 V above the
released one, and a held low output stayed low down to in = 0.02 V. The glitches of the testbench,
0.15 to 0.20 V at in, are rejected at every corner of Results. When the RC edge crosses the
receiver's threshold, ``delayed`` rises, the PMOS path opens and the trigger is released. The NMOS
hold path is now armed for the next switching, which it turns into a fast regenerative edge. The
falling input direction is the mirror image.

The hold is set by the RC time constant and the receiver's thresholds. It follows rsh and the cmim
capacitance like the input network's tau, and it changes by a factor of two across the corners,
from 25.6 ns at ff_hot to 51.6 ns at ss_cold (Results), inside the 13 to 60 ns window of the
architecture.

Parked input
------------

With the input parked on the threshold, a released trigger that has no static hysteresis sits
with ``trip`` at mid-rail. Its armed hold path then regenerates it to the other rail, the hold
expires, the other path is armed and the cycle repeats (design review, F4). Two measures stop
this:

- The static NMOS path gives 1.0 to 6.1 mV of hysteresis at the trigger input over the ten
  corners of Results, so the released trigger is bistable around its threshold and ``trip`` stays
  on one branch. Its devices take their gate from in and their source at ``stack_n``, as the lower
  input NMOS does, so their current scales with the stack current in weak inversion (ss_cold) as in
  strong inversion. The hysteresis is largest at ss_cold (6.05 mV) and smallest at ff_hot and
  ff_hot_wcs (1.03 mV). The slice's gain from vc to out falls the same way, from about 18 at
  ss_cold to 5.5 at tt and 3.4 at ff_hot (Threshold comparator, Circuit). Divided by it, the
  hysteresis is about 0.34, 0.59 and 0.30 mV at vc, or 0.022, 0.039 and 0.020 LSB at 15 mV a LSB.
  Half of it, 0.020 LSB at most, is what the architecture's error budget counts against its
  0.05 LSB line. The largest mismatch sample, 3.96 mV at tt (Kicks at release), gives 0.024 LSB
  for the half. The row hysteresis_at_vin measures the hysteresis at VIN on the whole chain and was
  not rerun for this note.
- The hold paths are gated from ``out_b``, three inversions after ``trip``, so a path arms only
  when ``trip`` has already crossed the buffer threshold. On the first cut with the static path
  removed, the released hysteresis from a DC sweep (tt, ss_cold, ff_hot, sf, fs) was between
  -0.25 and 0 mV, against -1.5 to -4.5 mV with the paths gated from the first buffer. That sweep
  was not rerun on the present trigger.

On the first cut, the folds of the released transfer curve of ``trip`` lay well away from the
first buffer's threshold, so ``out`` was at a rail on both branches. It still is. In the parked
runs of Results out ends within 0.02 mV of a rail at every corner, and within 0.04 mV in every
mismatch sample of Kicks at release.

A DC sweep of the released trigger with the kit's mismatch models (50 fixed seeds at tt, ss_cold,
ff_hot, sf and fs) gave a static hysteresis between 3.5 and 22.5 mV on the first cut. It was run
outside the project's benches, its deck was not kept, and it was not rerun on the present trigger.
The five mismatch samples of each corner in Kicks at release give 2.43 to 3.96 mV at tt, 4.45 to
6.00 mV at ss_cold and 0.654 to 1.65 mV at ff_hot. The injected current only ever adds to the
hysteresis, so it stays positive in every sample.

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
those copies unchanged (3 of 4 stopped). The stack order is therefore kept. These runs were made on
the first cut, whose hold devices were a fifth as wide, and were not repeated.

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
     - out crossings beyond the two edges, with two 2 ns glitches per edge that take the source to
       VDD/2 ± 0.25 V about 1.5 and 8.5 ns after out switches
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
which the comparator gain of up to 40 before the output clamp turned into about 0.24 V at the
trigger input. Behind 20 kOhm the present trigger's input of 20 to 23 fF rounds the glitches, and
at in they reach 0.15 to 0.20 V from VDD/2 over the ten corners of Results (the
``dh_trigger_edges.txt`` files of those runs). That is still above the 0.11 V that the clamped
slice, with a gain of at most about 18 (Threshold comparator, Circuit), makes of 6 mV at vc.

Results
-------

Schematic, block testbench, one run per corner, with the deck's options (``method=gear maxord=2
reltol=1e-4 abstol=1e-11 vntol=1e-5 rshunt=1e12 cshunt=1e-15 chgtol=1e-16``) and ``xc_receiver`` in
place, on the present trigger. The corners with names other than tt, ss_cold and ff_hot are the
crossings that run outside CI. Passives follow the transistors (ss with wcs, ff with bcs) except in
the last two rows, where they are opposed to them. When the 24 fF on ``delayed`` was added to the
first cut, it lengthened the hold by 13 to 19 % (from 29.1, 42.6 and 22.1 ns at tt, ss_cold and
ff_hot).

.. list-table::
   :header-rows: 1
   :widths: 14 6 6 6 8 7 7 7 9 7 8 8 8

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
     - hyst. to kick
   * - tt
     - tt
     - 1.2
     - 27
     - typ
     - 35.4
     - 0.47
     - 3.23
     - 0.591
     - 21.9
     - 0
     - 0
     - 224
   * - ss_cold
     - ss
     - 1.08
     - -40
     - wcs
     - 51.6
     - 0.91
     - 6.05
     - 0.536
     - 20.1
     - 0
     - 0
     - 7.8
   * - ff_hot
     - ff
     - 1.32
     - 85
     - bcs
     - 25.6
     - 0.30
     - 1.03
     - 0.641
     - 23.2
     - 0
     - 0
     - 24.4
   * - ss_hot
     - ss
     - 1.2
     - 85
     - wcs
     - 43.5
     - 0.56
     - 3.05
     - 0.587
     - 21.2
     - 0
     - 0
     - 240
   * - ff_cold
     - ff
     - 1.08
     - -40
     - bcs
     - 29.2
     - 0.57
     - 4.36
     - 0.541
     - 22.3
     - 0
     - 0
     - 24.7
   * - ff_hot_1v08
     - ff
     - 1.08
     - 85
     - bcs
     - 27.8
     - 0.38
     - 1.48
     - 0.535
     - 22.7
     - 0
     - 0
     - 4.5
   * - sf
     - sf
     - 1.2
     - 27
     - typ
     - 34.0
     - 0.55
     - 3.27
     - 0.621
     - 22.1
     - 0
     - 0
     - 194
   * - fs
     - fs
     - 1.2
     - 27
     - typ
     - 33.9
     - 0.51
     - 3.31
     - 0.560
     - 21.8
     - 0
     - 0
     - 232
   * - ss_cold_bcs
     - ss
     - 1.08
     - -40
     - bcs
     - 36.6
     - 0.91
     - 6.05
     - 0.536
     - 20.1
     - 0
     - 0
     - 6.1
   * - ff_hot_wcs
     - ff
     - 1.32
     - 85
     - wcs
     - 36.3
     - 0.30
     - 1.03
     - 0.641
     - 23.3
     - 0
     - 0
     - 128

In every parked run out ended within 0.02 mV of a rail (0.018 mV at ff_hot and ff_hot_wcs). Hold,
delay, hysteresis and the transition counts are inside their requirements at every corner: hold of
at least 13 ns at ff_hot and at most 60 ns at ss_cold (25.6 to 51.6 ns over all ten), delay of at
most 2 ns (0.91 ns at worst), hysteresis of at most 30 mV, no extra transition. The glitch count
printed as -2.2e-16 at ss_cold and ff_hot, which is zero less a rounding error of the count's
arithmetic.

The input capacitance reads 20.1 to 23.3 fF, about four times the 5.2 to 5.9 fF of the first cut,
whose input devices were a fifth as wide. The comparator output carries this load in the crossing
runs of slice 0 (Input network, calibration mux and reference string, Crossing corners).

The parked runs take the slice's drive from the supply (Kicks at release, Bench), so ss_hot runs
with the drive of tt, and ff_cold and ff_hot_1v08 with the 77 kOhm of ss_cold. The lowest ratio of
hysteresis to kick, 4.5 at ff_hot_1v08 (kick 0.32 mV against 1.48 mV), comes from that weak drive
on a fast trigger with little hysteresis. The slice's output resistance at ff_hot_1v08 has not been
simulated. The kick at ff_hot reads high for the reason given under Results with mismatch.

One run took 22.6 to 26.9 s of CPU time on one thread, with other runs sharing the machine. It
simulates 0.8 us of edges, 14.7 us for the hysteresis and 35 us of parked input. The table was
made from the project root with::

    for corner in tt ss_cold ff_hot ss_hot ff_cold ff_hot_1v08 sf fs ss_cold_bcs ff_hot_wcs; do
        scripts/run_block.sh $corner benches/dh_trigger_block.sp
    done

``scripts/run_block.sh`` copies the deck into ``build/run_block/dh_trigger_block/CORNER/`` with the
corner's model sections, ``vdd`` and temperature, writes the ``.spiceinit`` there and prints the
figures. The deck also runs by hand at tt, from any folder that holds that ``.spiceinit``.

.. figure:: dh_trigger_hold.png

   Switching and release at tt. The output switches 0.45 and 0.47 ns after in crosses VDD/2
   (falling and rising input), ignores both glitches and is released when ``delayed`` follows it
   35.4 ns later. The data are the ``dh_trigger_edges.txt`` file that the tt run of Results writes
   in its run folder, plotted by ``scripts/plot_dh_trigger.py``.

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

Read again from the netlist that ``make extracted`` gave for the runs of Results with mismatch,
the couplings differ slightly (trip 0.356 fF, stack_n 0.077 fF, totals 26.34 to 27.52 fF), and two
nets that the table lacks couple to every c_i: static_mid (0.027 to 0.028 fF) and static_top
(0.014 fF). The bench keeps the table's values and carries neither of the two.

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
  trigger. The trigger's own input (20 to 23 fF, Results) is in the simulated trigger. The
  slice's output devices are left out, so a kick reads high rather than low.
- Each coupling of the table, doubled, is a capacitor from the trigger's inner net to in. ngspice
  names an inner node of an instance after the instance (``xdut.trip``), and an element of the top
  level that names that node is connected to it. The trigger's netlist therefore needs neither
  new ports nor a copy in the deck, and the bench always simulates the cell as written.

The edges, the glitches and the hysteresis keep 20 kOhm and 10 fF. In every parked run in which
the trigger switches, the bench finds the release as the first crossing of VDD/2 by ``delayed``
after 400 ns and reads in less src from 5 ns before to 20 ns after it. src stops at 500 ns, which
is before the window opens except in some runs at ff_hot (Results with mismatch). The largest move
in the direction that would switch the trigger back is the kick. The largest move the other way is
printed as kick_away_mv. Each figure is the largest over the parked runs of one simulation.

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
on the present trigger (static pair 1.2 um wide) from the project root with::

    signoff sim signoff/plexflash.toml dh_trigger --corner CORNER --samples 5 -j 2 --out build/dh_CORNER

for CORNER in tt, ss_cold and ff_hot. No parked run counted a crossing beyond the first, and out
ended within 0.04 mV of a rail in every one.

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
     - 2.43
     - 0.016
     - 31.1
     - 153
     - 0.589
   * - tt
     - 2
     - 3.62
     - 0.015
     - 30.5
     - 235
     - 0.590
   * - tt
     - 3
     - 3.96
     - 0.017
     - 29.1
     - 240
     - 0.597
   * - tt
     - 4
     - 3.96
     - 0.016
     - 29.6
     - 249
     - 0.591
   * - tt
     - 5
     - 2.77
     - 0.014
     - 32.0
     - 200
     - 0.592
   * - ss_cold
     - 1
     - 4.45
     - 0.656
     - 24.5
     - 6.79
     - 0.533
   * - ss_cold
     - 2
     - 5.96
     - 0.924
     - 20.0
     - 6.45
     - 0.534
   * - ss_cold
     - 3
     - 4.95
     - 1.18
     - 18.0
     - 4.17
     - 0.543
   * - ss_cold
     - 4
     - 5.92
     - 0.916
     - 20.3
     - 6.46
     - 0.538
   * - ss_cold
     - 5
     - 6.00
     - 0.592
     - 26.1
     - 10.1
     - 0.537
   * - ff_hot
     - 1
     - 0.654
     - 0.141
     - 31.6
     - 4.63
     - 0.638
   * - ff_hot
     - 2
     - 1.20
     - 0.054
     - 31.7
     - 22.3
     - 0.643
   * - ff_hot
     - 3
     - 1.65
     - 0.021
     - 31.4
     - 78.7
     - 0.647
   * - ff_hot
     - 4
     - 1.40
     - 0.136
     - 31.5
     - 10.3
     - 0.640
   * - ff_hot
     - 5
     - 0.723
     - 0.024
     - 32.0
     - 30.5
     - 0.642

Both rows hold in every sample. The lowest ratios are 153 at tt (sample 1), 4.17 at ss_cold (sample
3) and 4.63 at ff_hot (sample 1, a lower bound, see below). At tt the kick back is 0.014 to 0.017
mV. At ss_cold it reaches 0.59 to 1.18 mV, largest in the runs in which in rose through its trip
point (0.21 to 0.28 mV in the falling runs). On the trigger with the 1.5 um static pair it was seen
to build while ``delayed`` falls, in the last 5 ns before ``stack_p`` is let go, so it comes
through the trigger's own device capacitance. That trace was not repeated, and the path was not
traced further. The release of ``stack_n`` or ``stack_p`` then pulls in 18.0 to 32.0 mV the other
way, deeper into the new state. The mismatch samples put the hysteresis at 2.43 to 3.96 mV at tt,
4.45 to 6.00 mV at ss_cold and 0.654 to 1.65 mV at ff_hot.

At ff_hot the kick column is an upper bound and the ratio a lower bound. The hold is shortest
there (25.6 ns), and the runs parked 15 mV from the threshold switch about 20 ns before src stops
at 500 ns, so they are released at 503.6 to 505.4 ns. Their window then opens between 1.4 ns before
and 0.4 ns after src stops, while in still lags the 0.5 mV/ns ramp of src or has barely caught up
with it, and the largest reading of every ff_hot sample comes from such a run. A copy of the sample
1 deck that also printed in less src (run alone, not kept) shows it in both of its runs parked
15 mV from the threshold: in lagged src by 0.150 and 0.135 mV at 495 ns, and the largest readings
of the two windows (0.141 and 0.135 mV) lay at 499.8 and 499.4 ns, before the releases at 504.5 and
503.6 ns. The kick of sample 1 is therefore the ramp's lag. Those of samples 2 to 5 and of the
ff_hot row of Results (released at 505.3 ns) come from runs of the same kind and were not
separated.

Single parked runs on copies of the sampled decks, not kept, show what the figures rest on. They
were made on the trigger with the 1.5 um static pair and were not repeated:

- The extracted couplings add little. In the ss_cold sample 3 run parked on the rising trip point,
  the kick read 1.21 mV without them, 1.25 mV with them doubled and 1.29 mV with them four times.
- The drive matters. With 77 kOhm, the ss_cold value, at tt and ff_hot (sample 1 each), the ratio
  fell to 24.5 at tt (kick 0.18 mV) and to 2.56 at ff_hot (kick 0.77 mV against 1.98 mV of
  hysteresis). At ff_hot the margin therefore rests on the clamp's low output resistance.
- With a 50 ps maximum step in place of the bench's 1 ns, the same ss_cold run read 1.32 mV in
  place of 1.25 mV.

The CPU times are the user times of the three commands above (``/usr/bin/time``), on this machine
while other runs shared it. Each command runs row trigger_hold once at ``parked = 0`` and the five
samples at ``edges = 0``, two at a time, and took 105, 89 and 84 s at tt, ss_cold and ff_hot, about
4.6 CPU-minutes for the three corners.
