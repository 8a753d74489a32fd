Design failures
===============

Each failure met on the way, with its cause and fix. Every simulation named here was on the
schematic. The bank layout section names the DRC and LVS runs on the drawn bank.

Dynamic-hysteresis trigger
--------------------------
Each entry gives the failing version, its cause and the fix. All runs were on the schematic. None
of the versions oscillated with the input parked, and the hold stayed inside 13 to 60 ns in every
version that was run at the corners.

- **Glitch passed during the hold (tt).** The first version used the textbook feedback: NMOS from
  vdd to ``stack_n`` and PMOS from ``stack_p`` to vss, each gated by the output and by the delayed
  output. Source followers cannot pull the stack midpoints beyond a threshold from the rail, so
  with 1 um feedback devices the held trip points were only 0.21 V above and 0.23 V below the
  released one. The 0.25 V glitches of the block testbench flipped the output four extra times.
  Fix: the hold paths became a PMOS pair that pulls ``stack_n`` to vdd and an NMOS pair that pulls
  ``stack_p`` to vss, gated by the inverted output. The held rising trip point is now 0.42 to 0.50 V
  above the released one, and a held low output stays low down to in = 0.02 V.
- **Static hysteresis did not track the corners.** Always-on feedback devices of 2 to 6 um length,
  gated by the output, gave 24 mV at tt but 153 mV at ss_cold and -10 mV at ff_hot in a slow-ramp
  open-loop run. Their gates see the full supply while the input stack trips in weak inversion at
  ss_cold, and long lv devices have a lower Vt than the stack. The negative value at ff_hot came
  from the armed hold path, which then engaged before the stack had crossed mid-rail.
  Fix: the static current now comes from NMOS gated by in and sourced at ``stack_n``, so it scales
  with the stack current, and the hold paths are gated three inversions after the stack node. The
  hysteresis is 7.5 to 12 mV at all ten corners.
- **Output sagged off the rails with the input parked.** With out taken from the stack node, the
  parked runs at tt ended with out at 0.84, 0.37 and 0.22 V: static hysteresis makes the stack
  bistable, but its branches near the folds lie mid-rail. Fix: out is buffered by two inverters
  from the stack node, whose folds lie well away from the buffer threshold. out now ends within
  0.01 mV of a rail in every parked run.
- **Output droop from the delay RC.** Driving the rppd straight from the output left out 40 mV
  below vdd for tens of nanoseconds after each edge, from the RC charging current through the
  stacked PMOS. Fix: the RC is driven from ``out_b``.
- **Spread of the static hysteresis with mismatch.** With one 0.15/0.18 um static device, a DC
  sweep with the kit's mismatch models (30 seeds) gave 3.7 to 22.7 mV at ss_cold (sigma 5.1 mV),
  dominated by that device and the lower input NMOS. Fix: two 0.3/0.2 um devices in series, which
  carry the current of one small device with four times the area. With 50 seeds a corner the
  hysteresis stays between 3.5 and 22.5 mV.

Testbench versions that read wrong values:

- The trip points were first read from v(in) when out crossed VDD/2. The switching kicks in through
  the 20 kOhm source by tens of mV, which gave -40 mV of hysteresis at tt. The bench now reads the
  source voltage, which equals v(in) on a slow ramp.
- A triangle at 0.03 mV/ns read the hysteresis at ss_cold as 14.8 mV against about 10.5 mV from a DC
  sweep, because the trigger regenerates slowly near its trip point in weak inversion. The bench
  now finds the trip points with a coarse triangle and measures each again at 5 uV/ns.

Comparator and trim
-------------------
Versions of the comparator that failed on the schematic during its design, each with its cause
and fix.

Trim drains on the output
~~~~~~~~~~~~~~~~~~~~~~~~~

With every trim switch taking its drain straight onto out and wide switches on the high bits,
the comparator alone needed 4.3 to 6.3 ns at ss_cold to answer 15 mV of overdrive, against
1.4 ns without the trim. The output node grew from 3.5 fF (inverter alone) to 9 to 16 fF at
ss_cold and 45 to 70 fF at ff_hot.

Fix: the P switches are gated to VSS, so at ss_cold they are saturated and hide the P unit drains
from out. Switches are no wider than the large bits need to stay saturated. Latency at ss_cold
is now 3.6 to 4.3 ns, still above 4 ns on four slices (listed in the comparator note).

Shared trim cascode
~~~~~~~~~~~~~~~~~~~

A shared NMOS and PMOS cascode between the switches and out, with gates biased by source
followers from rep, was simulated to take the N unit drains off the output as well. On a few
trim units of bias current the follower nodes were weak. First the trim units fell into triode
(range 21 to 28 mV), and once the branches were sized up the output still showed 24 to 32 fF,
with no gain in latency.

Fix: dropped in favour of the switch arrangement above.

Trim drains on the drawn output
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The note above took the P switches for cascodes at ss_cold. An operating point shows otherwise:
a switch carries a few microamperes with its gate at a rail, so it sits in triode and its trim
drain net follows out within millivolts. At code 64 the drawn bank hung tn6 and tp0 to tp5 on
every comparator output, about 154 fF of wiring, and answered a 2-LSB step in 22.28 ns at
ss_cold on the extracted layout (``signoff run signoff/comp_bank.toml``).

Fix: the switches join their groups to a sum node per polarity, and one saturated cascode per
polarity joins each sum node to out, biased from rep (Threshold comparator, Circuit). A
diode-connected inverter on out limits its swing, and the trigger's input stage, static path and
hold pairs are five times as wide, so the trigger answers the smaller swing. The redrawn bank
gives 4.18, 9.59 and 3.29 ns at tt, ss_cold and ff_hot (extracted layout, CI run). Estimates on a
single-slice testbench with the drawn wiring as capacitors to vss, at ss_cold and code 64, led
there (worst edge): 22.1 ns for the slice as it was, 12.7 ns with cascodes on ideal gate
voltages, 12.3 to 12.6 ns with a clamp added, 9.2 ns with the trigger stage three times as wide,
and 8.5 ns with it five times as wide and 20 fF instead of 31 fF on out. That testbench was a
scratch deck and is not kept.

Clamp as a copy of the trigger's stack
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A clamp built as the trigger's own input stack (two devices in series on each side) stopped with
``Timestep too small`` on the ramp at ss_cold, code 127, in the single-slice testbench.

Fix: the clamp is one NMOS and one PMOS of the same ratio, which rests at nearly the same level.

Replica of the main inverter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A replica built from the inverter's own 0.5 um fingers left the 8 um N units much stronger than
the 5 um P units at ss_cold, since the long NMOS loses about 60 mV of threshold against 0.5 um
and the long PMOS only 18 mV. Code 64 then sat 50 mV below the untrimmed trip point of slice 0 at
ss_cold, and the supply sensitivity of that slice rose to 0.6 at 10 MHz.

Fix: the replica is built from 32 N and 32 P trim units, which balances the units at rep in
every corner.

Non-monotonic MSB step
~~~~~~~~~~~~~~~~~~~~~~

With minimum switches on every bit, the MSB N switch dropped 0.22 V at ff_hot and pushed the
64-unit group into triode. The step from code 63 to code 64 became negative, 7 to 9 mV at vc.

Fix: switch widths double from bit 4 up to 1.2 um at the MSB.

P units below minimum width
~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the P unit width scaled by np/nn, small np gave fingers narrower than the 0.15 um minimum,
outside the model's range, and the trip point jumped by 55 mV between np = 6 and np = 8.

Fix: the P unit width follows np alone (0.0128 um x np) and the k sweep keeps np at 12 or more.

Headroom at ss_cold
~~~~~~~~~~~~~~~~~~~

Keeping both devices 0.15 V above threshold at ss_cold cannot be done in this kit. For 0.15 um
fingers Vtn + abs(Vtp) leaves 0.24 V of the 1.08 V supply at 0.5 um and 0.29 V at 1 um, against
0.30 V of margins plus the 90 mV spread of the seven trip points.

Fix: the attenuator share is chosen for the largest headroom that meets the ripple limit, and the
trim range at ss_cold is checked directly. The rule itself stays unmet.

Chain and benches
-----------------

- **Trim outputs 32 and up aliased in co-simulation.** ngspice's stock Verilator shim tests output
  bits with a 32-bit shift, so bits 32 to 57 of the d_cosim output vector came out as copies of
  bits 0 to 25, and slices 3 to 6 received wrong trim codes. Fix: ``make cosim`` builds a copy of
  the shim with a 64-bit shift (``Makefile``, logic section).
- **DC sweeps of the trim did not converge.** The first ``trim`` bench swept VIN in DC at each code.
  The triggers' static hysteresis makes the chain bistable, gmin and source stepping failed at every
  new code, and the transient fallback stopped with a time step too small. Fix: the bench ramps VIN
  in a transient at each code and reads the rising edge of each T.
- **Trim steps by superposition were wrong.** A version read the bit weights at codes 64 + 2^b
  and 32 against 96 and built every carry from them. At ss_cold that gave 0.43 LSB at the MSB
  carry, where codes 63 and 64 measured directly were 0.095 LSB apart: the trim gain changes by
  tens of percent over the 0.35 V that those codes span at VIN. Fix: each carry is read directly,
  at the carry into each bit nearest code 64.
- **Thresholds off the ramp.** With every slice on the same code, slice 0 at ff_hot fell below
  the ramp from code 80 on, and codes 0 and 127 left the ramp at every corner. Two reads at 51 mV
  came from outputs that had not yet fallen when the code changed. Fix: slices 0 to 3 take the
  carries below code 64 and slices 4 to 6 those above it, each segment holds VIN low for 200 ns
  before its ramp, and a threshold at code 0 or 127 beyond the ramp counts as the ramp's end, which
  makes the range a lower bound.
- **Time step too small in the benches.** Earlier option sets (gear at reltol 1e-4 and 1e-3,
  trapezoidal, tighter absolute tolerances, 0.01 fF on every node, 0.5 pF at VIN) each stopped a
  different set of runs with a step of 1e-21 s. The cause and the fix are in the next section.

Time step too small
-------------------

About a quarter of the chain and trim runs stopped with ``Timestep too small``, the step falling
from its maximum to 1.25e-21 s in twelve cuts by 8. The trim bench, which has no XSPICE device,
stopped too, and so did the trigger's own block bench.

We reduced the stop in copies of the benches:

- In every recorded stop one trigger was regenerating: the receiver's Schmitt stage on its RC
  edge (``delayed`` moving at 35 to 110 mV/ns), or the main stack at its trip point. The step had
  grown to its maximum just before, with the circuit otherwise quiet.
- A single trigger with a recorded RC edge stopped in the same way. Restarting it from the node
  voltages of the last accepted point ran straight through, so the state at the stop is solvable.
- The smallest case is one parked run of the block bench at ff_hot (source 20.0148 kOhm, VIN
  parked on the falling trip point from above), which stops at 525.2 ns in 0.5 s of CPU time.
  There ``trip`` rose exponentially for 10 ns while every step stayed at the 1 ns maximum, and
  the step that also had to carry ``trip_b``, ``out``, ``out_b`` and the hold path through the
  regeneration failed.

The cause is the step control together with ngspice's restart after a failed step. ngspice limits
a step by the local error of every charge, against trtol x reltol x max(q, chgtol) / step. The
tolerance is relative to the whole charge q, its DC part included, so a node at a high voltage or on
a large capacitor gets a loose one, and the default chgtol of 1e-14 C, about ten times the charge
of a minimum node in a full swing, hides the smallest nodes entirely. The step control therefore
barely saw a trigger start to regenerate and took its maximum step into the regeneration. When that
Newton iteration fails, ngspice cuts the step by 8 and retries from the failed iterate: the kit's
MOS models are OSDI devices, which (as read in ngspice's OSDI loader) start from the previous
solution vector rather than from a prediction of the accepted states. Every smaller retry then
fails as well. This also explains why the option sets above only moved the stop: each changed the
step history, not the step that was taken into a regeneration.

Fix, in every transient bench:

- a maximum step of 1 ns, so a regeneration cannot run far within one step,
- ``chgtol=1e-16``, a tenth of the charge of a minimum node swinging 0.1 V, so the smallest nodes
  count in the step control (in the parked run above the step then falls from 522 ns on, to a few
  picoseconds through the edge),
- the 24 fF capacitor on ``delayed`` (``xc_receiver``), which slows the receiver's regeneration
  against its minimum feedback devices. It lengthens the hold by 13 to 19 % (Dynamic-hysteresis
  trigger, Results).

The DC deck ``zin`` finds its operating point by ngspice's transient fallback. On the slice before
the cascodes that ramp stopped at ff_hot under 1e-16, so the deck went back to the default chgtol
(1e-14). On the present slice it stops at ff_hot under 1e-14 (CI run of the cascoded slice: "Transient
op failed, timestep too small") and runs through under 1e-16 at all three corners with the same
figures at tt and ss_cold (30.05 and 31.71 kOhm, the deck that signoff writes run with ``ngspice
-b``), so the deck now keeps the benches' 1e-16.

Merging the bank's fingers drawn the other way round (Comparator bank layout, Simulated netlist)
changed nothing in the transient benches, but the zin deck's operating point at tt then stopped
as well ("Transient op failed, timestep too small"), while the netlist before still ran through
(``signoff sim signoff/plexflash.toml zin --corner tt`` with ``-D simulated=`` on each). A DC
operating point of a bistable circuit found by that fallback holds on one netlist and not the
next, so the deck no longer takes one. It is now a transient from the supply ramp, as every
other bench is, with VIN stepped through 49 levels of 10 mV, 100 ns each, and the resistance taken
between adjacent levels. On the merged netlist it gave 30.06, 31.71 and 27.38 kOhm at tt, ss_cold
and ff_hot against 30.05, 31.71 and 27.38 kOhm from the DC sweep before, in 39, 15 and 34 s of
analysis time against 47, 11 and 71 s.

Runs of the trigger's block bench at tt, ss_cold and ff_hot, eight per corner with the source
resistance stepped by 3.7 Ohm to vary the step history. The maximum step is that of the slow
ramps; the parked runs always ran at 1 ns:

.. list-table::
   :header-rows: 1

   * - Options
     - Maximum step
     - ``xc_receiver``
     - Stopped
   * - reltol 1e-4
     - 2 ns
     - no
     - 2 of 24
   * - reltol 1e-4
     - 2 ns
     - yes
     - 2 of 24
   * - reltol 1e-4
     - 1 ns
     - yes
     - 0 of 24
   * - reltol 1e-4
     - 0.5 ns
     - yes
     - 0 of 24
   * - reltol 1e-4, chgtol 1e-16
     - 2 ns
     - no
     - 1 of 16 (tt, ff_hot)
   * - reltol 1e-4, chgtol 1e-16
     - 2 ns
     - yes
     - 0 of 24
   * - reltol 1e-3, chgtol 1e-16
     - 2 ns
     - yes
     - 1 of 24
   * - reltol 1e-3, chgtol 1e-16, trtol 1
     - 2 ns
     - yes
     - 1 of 24
   * - reltol 1e-3, chgtol 1e-16
     - 1 ns
     - yes
     - 0 of 24

Whole CI runs on the way, with reltol 1e-3 and ``xtrtol=7``: at a 2 ns maximum step without chgtol,
10 of about 40 runs stopped before the run was ended; with ``chgtol=1e-16`` added, 6 of the 55
transient runs stopped (latency at ff_hot at 0.88 us during the VDD ramp, the calibration of the
trigger and ripple benches at ff_hot at 4.25 us, chain at ff_hot sample 4, trim at tt and at ff_hot
sample 2). The CI run with every setting of the fix is in Testbenches and run times.

A later stress run set every maximum step of the same block bench, parked runs included, with
ten source resistances from 20.000 to 20.035 kOhm per corner, reltol 1e-3 and chgtol 1e-16:
0 of 30 runs stopped at 1 ns, 2 of 30 at 2 ns and 11 of 30 at 4 ns (Testbenches and run times,
Start-up and idle time).

With every setting of the fix, the CI run stopped 2 of its 55 transient runs, both trim ramps
(tt sample 1 at 4.19 us and ff_hot sample 1 at 8.16 us), and the chain under a second seed finished
all 18 runs. In the tt stop, slice 6's trip node grew from 8 mV to 0.46 V over seven steps of 0.8
to 1 ns, doubling each step, as VIN ramped at 2.3 mV/ns, and the next 1 ns step failed. The step
control still does not see that slow start, so the fix is not complete. A 0.5 ns maximum step stopped none of the block-bench runs but doubles the
cost of every bench.

The trim bench now runs a triangle of VIN at 6 mV/ns instead of ramps at 2.3 mV/ns (Testbenches
and run times, Trim bench). The steeper input did not remove the stop. In a first full run of the
triangle (``signoff sim signoff/plexflash.toml trim -j 2``, schematic, next ramp 30 ns after each
code change) ff_hot nominal stopped at 2.764 us with a step of 1.25e-21 s and "trouble with node
xdut.vc". VIN was rising through 0.563 V on the ramp of low code 32 and high code 95. Slices 4, 5
and 0 had switched (at 0.358, 0.456 and 0.458 V), and slice 1 was the next to switch: its code 32
threshold lies near 0.57 V if it moves by the 0.245 V that slice 0 moved from code 64. The step had
stayed at its 1 ns maximum over the 20 ns before. That run saved only VIN and T, so the trip node
was not recorded. With the next ramp 70 ns after the change, one full run with the same command
finished all 12 runs. The step history differs and the mechanism is unchanged, so this is one run
without a stop, not a fix.

On the present circuit (bank without bit buffers, simulated as drawn) no run has stopped: the
full trim run (12 runs), the chain under the second seed (18 runs) and the CI run (55 transient
runs) all ran to the end. The mechanism above is still there, so a stop can come back with any
change that moves the step history, and the 1 ns maximum step and ``chgtol=1e-16`` stay.

Bank layout
-----------
Failures of the drawn comparator bank, each found by ``signoff run signoff/comp_bank.toml`` on the
GDS that ``scripts/layout_bank.py`` writes.

- **TopMetal1 spacing between the two trigger capacitors (TM1.b).** With the 24 fF receiver
  capacitor added to the trigger, each slice carries two MIM capacitors in one column over its
  N trim array. They were stacked 6 um plate to plate, and the top-plate tab of the upper one
  reaches 4.4 um below its plate, which left 1.56 um of TopMetal1 space against 1.64 um. DRC
  reported seven violations, one per slice. Fix: 6.5 um plate to plate (``CAP_GAP``).
- **Latency of the drawn bank over the limit.** ``signoff sim signoff/comp_bank.toml bank_step``
  gave 17.5 ns at tt on the extracted bank against 5.7 ns on the schematic with the same deck
  (limit 12 ns). The extracted netlist puts about 70 fF of wiring on each comparator output, of
  which 25 fF is to vss, and 35 fF on each trigger output, 10 fF of it coupled to the trigger's
  inverted output. Each output runs on several channel tracks up to 29 um long and a Metal3 spine
  of about 58 um, between tracks at 0.5 um pitch. With the wiring capacitance on the comparator
  outputs removed from the extracted netlist, the slices 0 and 1 answered in 7.6 to 13.5 ns, and
  with that on the trigger outputs removed in 5.2 to 15.5 ns, against 10.4 to 18.6 ns with both
  (tt). The rest was not traced. Note that the extracted devices carry drain and source areas,
  which the schematic leaves out.
  Rerouted, not fixed: near rows beside the main rows now hold the trim switches, the trigger's
  inputs and its output stage, so out stays on one track in each channel next to the main rows
  and one spine of 8.2 um, and t_i crosses on a spine of 14.7 um. out and t_i keep an empty
  track and a free spine slot on either side. The extracted netlist then has 32.2 to 32.8 fF on
  the comparator outputs and 5.6 to 5.7 fF on the trigger outputs (0.8 fF to out_b), but
  ``signoff run signoff/comp_bank.toml`` still gave 15.9 ns at tt, 30.9 ns at ss_cold and
  20.7 ns at ff_hot on the extracted bank. The slowest steps do not follow the output wiring.
  At ff_hot the rising steps took 5.4 to 9.2 ns and the falling ones 10.7 to 20.7 ns.
  What remains is the centring of the steps on the schematic's trip points and the wiring of
  the trigger's inner nodes (trip, trip_b, stack_n and stack_p, 19 to 25 fF each).
- **Steps centred off the drawn trip points, and long trigger wiring.** Two changes followed.
  First, ``bank_step`` now finds each slice's own trip points before it steps. A first transient
  ramps vc through all seven trip points and back at code 64, the control section measures vc
  where each t_i crosses VDD/2 on the way up and on the way down, and the steps of the second
  transient are centred on the middle of the two. The corners no longer carry trip points from
  the k sweep. On the extracted bank the new centres lie 0.3 to 5.2 mV below the old ones at tt
  and up to 11.6 mV below them at ff_hot, so the old centres gave one edge far less than 15 mV of
  overdrive. Second, every slice's trigger was
  redrawn as one group of two rows (Comparator bank layout, Trigger). In slice 0 of the extracted
  netlist trip went from 20.8 to 8.2 fF, trip_b from 24.9 to 6.7 fF, stack_n from 20.3 to 4.7 fF
  and stack_p from 18.7 to 5.7 fF. With both changes the rising and falling steps take about the
  same time, and ``signoff run signoff/comp_bank.toml`` gives 12.9 ns at tt, 26.6 ns at ss_cold
  and 8.8 ns at ff_hot on the extracted bank (limit 12 ns). Not fixed at tt and ss_cold. The comparator outputs still carry 32 to 33 fF
  of wiring against a few fF of device load in the schematic, and the extracted devices carry
  drain and source areas that the schematic leaves out. Neither was traced further.
- **Trim drains and trigger nets on the comparator output.** The load on out was traced on
  copies of the merged netlist at ss_cold (Comparator bank layout, Load on the comparator
  output). With every wiring capacitor removed the bank gave 9.59 ns against 27.58 ns, so the
  junction areas of the drawn devices hardly matter and the wiring does. Removing the wiring on
  c0 to c6 alone gave 21.91 ns (25.40 ns with it halved). The trim drain nets, which had been
  drawn at the 0.5 um track pitch as DC nets, were worth 10.5 ns, because every switch that is on
  joins its group's drains to out (tn6 and tp0 to tp5 at code 64, tp5 with 65.8 fF and tn6 with
  53.6 fF). The trigger's inner nets were worth about 5 ns, partly through bit and trim spines
  beside them and through out_b, which moves against trip. Three changes followed: the trim
  drain nets are spaced like out in the trim channels and spines, the nets with the most pins
  take the tracks nearest their row, and the trigger group sits at the right-hand side of the
  slice with out_b spaced. tp5 fell to 37.3 fF, tn6 to 29.7 fF, trip to 7.4 fF and stack_p to
  3.6 fF, and ``signoff run signoff/comp_bank.toml -j 2`` gave 10.92 ns at tt, 22.40 ns at
  ss_cold and 7.51 ns at ff_hot on the extracted bank (limit 12 ns). Fixed at tt, not fixed at
  ss_cold. On the schematic 3.6 uA moves c_i at 15 mV of overdrive, and 12 ns at ss_cold allows
  the equivalent of about 14 fF more on each c_i. The layout would need to lose about 85 % of
  the wiring on out, the trim drains and the trigger's inner nets, so ss_cold needs a change to
  the circuit.
- **Output swing and trigger input stage at ss_cold.** At 15 mV of overdrive the comparator
  output runs to within about 0.13 V of a rail, so after a step it has to slew some 0.4 V through
  the drawn load, and the trigger's small input stack then drives its wired inner nets slowly.
  Wider main fingers alone gave 15.5 to 16.8 ns on a schematic stand-in for the drawn load. A
  diode-connected inverter of the main ratio on out, drawn, gave 33.36 ns at ss_cold, because it
  rests at the inverter's trip point, below the trigger's threshold, and left out 0.18 V of swing.
  A diode-connected copy of the trigger's input stack at a third of its width on each output,
  with the trigger's input stack, static path and hold paths at three times their widths, gave
  5.40, 11.56 and 4.01 ns at tt, ss_cold and ff_hot on the extracted bank (``signoff run
  signoff/comp_bank.toml -j 2``), with trim, chain at tt, power, DRC and LVS in order and the
  whole-chain latency at ss_cold down from 31.96 to 12.33 ns. But the parked-input row at tt
  (``signoff sim signoff/plexflash.toml trigger --corner tt --samples 0``) counted 3 extra
  transitions against 0 on the present bank. The slices switched late rather than repeatedly,
  which points to the clamped comparator's lower gain making the trigger's hysteresis larger than
  the parking offsets at VIN (not traced further). With the
  static path kept small the bank switched more than once at ff_hot (74.9 ns), and with a
  weaker clamp (a sixth of the stack) it missed 12 ns (12.45 ns) and still counted 1 extra
  transition when parked. Not fixed, and the circuit is unchanged. The figures are in
  Comparator bank layout, Circuit changes tried.
- **Preamplifier before the trigger: parked input oscillates on the drawn bank.** A clamp and
  two inverters of gain in front of the trigger's input stack brought bank_step at ss_cold to
  8.79 ns on the extracted bank (22.28 ns before), with DRC, LVS and the trigger's block rows in
  order. But the parked-input row counted 16 extra transitions at tt on the drawn bank and none
  on the schematic. Probable cause (not traced further): behind the preamplifier the trigger's
  hysteresis is a fraction of a mV at out, and the couplings of the trigger's own switching nets
  onto out (0.2 to 0.4 fF each) kick out by a few mV when the hold ends, so the released trigger
  switches back every hold. Not
  fixed, and the circuit is unchanged (Comparator bank layout, Circuit changes tried).
- **Trim steps of 0.45 LSB with mismatch on the merged netlist.** With the whole chain on the
  drawn bank, the trim bench at ff_hot gave steps of 0.285 and 0.448 LSB in samples 1 and 2, on the
  earlier trim bench and on the present one alike (``signoff sim signoff/plexflash.toml trim
  --corner ff_hot --samples 2``). Cause: the merge wrote each group of parallel fingers as one
  finger under m, and the kit draws one 4 nm width error per instance, so all 64 units of a bit-6
  group moved together by about 2 % of a 0.18 um finger. Fix: the merge writes a group of long
  fingers (trim units and replicas) as one device of the group's total width with ng fingers, as
  the schematic does (Comparator bank layout, Simulated netlist). The same runs then gave 0.169
  and 0.172 LSB. Written so for every group, the bank ran 2 ns faster at ss_cold than Magic's own
  netlist, so the short groups stay under m.
- **The model's calibration lost logic outputs.** In the first CI run with the model bench, the
  model at ff_hot never saw slice 5's select or cal_done rise, although the logic raised both:
  slice 5 was then trimmed against no tap, its code came out wrong and the bench stopped ("slice 5
  switched 0 times on the ramp up"). The same deck run alone in another folder finished with the
  right codes. Which runs lost outputs changed with the length of the run folder's name and with
  the list of saved vectors, while each single deck gave the same result every time. In the three
  failing runs we looked at, sel5 never rose, and in two of them cal_done never rose either (bits
  7 and 1 of the logic's output vector), while outputs that changed on the same clock edges (sel4,
  cal) arrived. A 0.2 ns maximum step and a model without its hold latch each passed some failing
  folders and failed others, and a 5 ns output delay of d_cosim passed none of 14 failing ones
  (16 folders, scratch copies not kept). A copy of the Verilator shim that prints every output
  change it hands to d_cosim showed, in three failing runs at tt, sel5 rising at 8.325 us and
  cal_done at 11.325 us as they should, so the logic gives the outputs and they are lost between
  d_cosim and the bridges. The cause was not found further. The
  model and enob benches and the model's planted fault therefore stand outside CI in
  ``benches/model_check.toml`` (``make model-check``), and model_agreement stays open. The
  transistor benches drive the same logic through the same bridges. Their calibration codes and
  figures have repeated exactly across CI runs in different folders, so no lost output has shown
  there, but nothing here rules it out.
