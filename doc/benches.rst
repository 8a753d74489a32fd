Testbenches and run times
=========================

Every bench is a plain ngspice deck under ``benches/``, or a command that writes such decks, and is
listed in ``signoff/plexflash.toml``. Each whole-chain transient starts from a 0.5 us VDD ramp with rst_n low, so
start-up is part of every chain run. VIN comes through 100 Ohm and 0.5 pF, the references through
5 Ohm, and every T drives one sg13g2_inv_1 on a supply of its own. The calibration logic runs as
the Verilator model of ``rtl/cal_fsm.sv`` through d_cosim, with bridges of 0.1 to 0.2 ns whose levels
follow the corner's VDD. The comparator bank is simulated as drawn (Magic's extraction, merged by
``make extracted``), and the reference string, the mux and the attenuator from their schematics.

Every whole-chain bench runs with ``method=gear maxord=2 reltol=1e-3 abstol=1e-11 vntol=1e-5 rshunt=1e12
cshunt=1e-15 xtrtol=7 chgtol=1e-16 klu`` and a maximum step of 1 ns. The 1 fF on every node stands for
wiring, and the 1 TOhm shunt carries 1 pA at most. ``chgtol`` is the setting that keeps the step
control on the triggers' small nodes (Design failures, Time step too small). ``xtrtol=7`` keeps
ngspice's usual truncation tolerance, which it otherwise lowers to 1 wherever an XSPICE device is
present. The 20 MHz clock is a digital oscillator (``d_osc``) that feeds only the logic, so its
edges cost the analog solver no time points.

.. list-table::
   :header-rows: 1
   :widths: 12 40 12 14 12 10

   * - Bench
     - What it runs
     - Simulated
     - Runs in CI
     - Minutes a run
     - Minutes in all
   * - chain
     - untrimmed ramp, calibration, ramp up and down (``scripts/measure.py chain``)
     - 20.3 us
     - 3 corners + 15 samples
     - 2.9 to 3.4
     - 57.0
   * - trim
     - fourteen code pairs on a triangle of VIN at 6 mV/ns, one ramp each (``scripts/measure.py trim``, Trim bench)
     - 4.1 us
     - 3 corners + 9 samples
     - 1.7 to 2.3
     - 22.9
   * - sine
     - calibration, two periods of a full-scale 2 MHz sine
     - 12.5 us
     - 3
     - 2.5 to 2.6
     - 7.7
   * - latency
     - calibration, 14 steps of 2 LSB centred on the thresholds, 200 ns apart
     - 14.4 us
     - 3
     - 2.7 to 3.1
     - 8.6
   * - spike
     - calibration, slow ramps, a 30 mV 2 ns spike 1 ns after every output edge
     - 18.5 us
     - 3
     - 3.0 to 3.4
     - 9.4
   * - trigger
     - calibration and ramps, then VIN parked on each threshold and 0.03 LSB either side, 0.5 us each, with the switchings counted over the whole parked run, then a crawl at 0.015 mV/ns down and back up across each threshold, 0.05 LSB either side (``scripts/parked.py trigger``, Trigger bench)
     - 18.5 + 11.2 + 6.2 us
     - 3
     - 5.1 to 5.5 (two runs)
     - 15.9
   * - ripple
     - calibration and ramps, then VIN parked 0.3 LSB from each threshold for two periods of a 20 mV 10 MHz ripple on VDD, and 0.35 and 0.4 LSB in a third run only if an output moved (``scripts/parked.py ripple``)
     - 18.5 + 4.9 us
     - 3
     - 3.9 to 4.5 (two runs)
     - 12.5
   * - power
     - calibration, VIN at 0.57 V, average supply current over 2 us
     - 13.5 us
     - 1
     - 2.3
     - 2.3
   * - zin
     - VIN in 49 steps of 10 mV over 0.33 to 0.81 V, 100 ns each, after the VDD ramp; incremental resistance between levels and the input current at both ends (``scripts/measure.py zin``)
     - 5.5 us
     - 3
     - 0.7
     - 2.1
   * - dh_trigger
     - trigger alone: edges, glitches, slow triangles, parked input with the slice's drive and the extracted couplings doubled, the parked part with five mismatch samples
     - 0.8 + 14 us
     - 3 corners + 15 samples
     - under 0.2
     - 0.7
   * - bank_step
     - drawn bank alone, extracted: vc ramp, then 2-LSB steps about each slice's trip point (``signoff/comp_bank.toml``)
     - 1.7 us
     - 3
     - about 1
     - about 3
   * - logic
     - Verilator self-checking bench and Icarus reset test of cal_fsm
     - RTL
     - 1
     - under 1
     - under 1
   * - flow
     - cal_fsm through OpenROAD-flow-scripts on one thread, slow and fast corners, 5% derate
     - -
     - 1
     - about 5
     - about 5

Minutes are ngspice's own analysis times in the CI run of ``.ci/run`` on a clean clone of
revision 0149c39 on eight cores (``make test`` ran eight runs at once), with the comparator bank
simulated as drawn. A run uses one core, so its minutes are CPU minutes, though runs that share
the machine run slower than alone. That run was green and took 24.4 minutes and 155.3
CPU-minutes (user 9268 s and system 49 s of every process, from ``/usr/bin/time``), with 139.0
ngspice minutes, of which the chain takes 57.0, the trim 22.9 and the two parked benches 28.4.
No run took more than 5.5 minutes. The rest is the flow (about 5 minutes), the planted faults
(93.5 s of wall time), the bank's configuration (DRC, LVS, extraction and bank_step), the builds
and the unit tests. The run is over the 150 CPU-minute budget, which stays open in
``signoff/pending``. A second run, on a clean clone of revision c6fbf8f (the wide-metal script
reads the GDS through the LU.b script's function, nothing else changed) held to two cores with
``taskset -c 0,1`` (so ``make test`` ran two runs at once), gave the same figures to the last
digit printed, green, in 78.9 minutes and 153.8 CPU-minutes (user 9187 s, system 44 s), inside
the 120 minutes that a two-core machine allows. A run on a clean clone of revision 4f25e47 (a
comment of the merge script and the wide-metal script's ``um`` taken from the LU.b script), on
eight cores, gave the same figures again, green, in 24.2 minutes and 159.6 CPU-minutes (user
9531 s, system 48 s), with 143.1 ngspice minutes (chain 66.3, trim 24.9, the parked benches
24.5), which shows again how far the CPU time of the same work moves from run to run. A run of revision
4a8841c (datasheet and review table changed), on a clean clone with an empty HOME in a later session on
eight cores, gave the same figures, green, in 31.2 minutes and 204.7 CPU-minutes (user
12216 s, system 64 s). The last run, of revision 19b839b (datasheet and review table again), in the
same session and the same way, was green with the same figures in 30.4 minutes and 197.9
CPU-minutes (user 11812 s, system 62 s). The run before 0149c39, of revision 3d500a4, took 163.3 CPU-minutes on eight cores
and an earlier one of the same circuits 203.9, which shows how far the CPU time of the same work
moves with the load on the machine. Per simulated microsecond a whole-chain run of the cascoded
slice costs about 40 to 55 % more than the slice before it: the bank had 486 MOS instances instead
of 416 (441 since fingers are merged in either orientation), and keeping the couplings on the
comparator's nets doubled its capacitors, while the number of time points and Newton iterations
stayed the same (30,143 and 74,346 for the chain at tt). ngspice's ``rusage all`` on that chain
deck gave 282 s of device evaluation (load time) in 317 s of transient analysis, so the time goes
into the transistors, and a profile of the chain at tt (``perf``) puts about three quarters of it
in the PSP model's evaluation.

CPU budget, further attempts
----------------------------

Five levers were measured after the CI run of revision 3d500a4, each side by side on the chain or the bench it
touches at tt (``signoff sim signoff/plexflash.toml BENCH --corner tt --samples 0``, two to six
runs sharing an otherwise idle machine, CPU seconds from ``/usr/bin/time`` or ngspice's analysis
time as named).

.. list-table::
   :header-rows: 1

   * - Lever
     - Before
     - After
     - Figures
     - Kept
   * - Fingers merged in either orientation, shorted dummies left out (Comparator bank layout,
       Simulated netlist): 486 to 441 MOS in the bank
     - chain 188.8 s CPU
     - 181.0 s
     - identical (cal_error 0.16571, raw_error 0.45822 LSB)
     - yes
   * - One calibrated run a corner for spike, sine, latency and power and the first runs of the
       trigger and ripple benches, each part played after one calibration
     - 1260 s of analysis (eight runs)
     - 448 s (three runs)
     - within 0.0002 ns, 0.000001 mW and 0.000001 LSB, same codes (the shared run on the
       netlist merged either way round, against the CI run of 3d500a4)
     - no
   * - Trim codes changed with 5 ns edges instead of 0.2 ns
     - trim 96.4 s, 13,840 time points
     - 94.5 s, 13,428
     - range 5.5589 and 5.5599 LSB, step 0.10842 and 0.10938 LSB
     - no
   * - ``itl2=200`` on the zin deck (ff_hot, where six gmin-stepping episodes take most of the
       71 s)
     - zin 71.0 s
     - 64.7 s
     - 27.376 kOhm both
     - no
   * - gmin and source stepping off on the zin deck (ff_hot)
     - zin 71.0 s
     - stopped
     - transient operating point failed
     - no

The shared run was the one large saving, about 35 CPU-minutes over the three corners, but it
makes six benches read one run through a file that the first of them writes, and benches share
no results and write no cache (Notes on the tools and the kit, signoff), so it was taken out
again. The trim edges save 2 % and depart from the 0.2 ns edges of every other bench source, and
``itl2`` saves under a tenth of a CPU-minute a run. A longer maximum step and three clocks a
decision were not tried again: the first stops runs (Design failures, Time step too small), and
the second reads small overdrives before the slice has answered (Clocks per decision, below).

The CI run of revision 0149c39 kept the merge and replaced zin's DC sweep by a staircase
transient (Design failures, Time step too small), and took 155.3 CPU-minutes against 163.3 for 3d500a4, still
over the budget. What remains open is the cost per time point: device evaluation is 89 % of a run
and the 1 ns maximum step sets about 70 % of the time points (25,800 accepted points in the
20.3 us of the chain at tt), so the next step is a slice with fewer transistors or a step control
that survives a longer maximum step.

Second seed
-----------

The chain ran once outside CI with another draw of the mismatch samples, to check that every run
finishes (the final netlists of this revision, bank as drawn)::

    signoff sim signoff/plexflash.toml chain --samples 5 --seed 7 -j 6

All 18 runs (three corners, nominal and five samples each) ran to the end, with no code fault.

.. list-table::
   :header-rows: 1

   * - Corner
     - cal_error, nominal (LSB)
     - cal_error, five samples (LSB)
     - raw_error, five samples (LSB)
   * - tt
     - 0.158
     - 0.120 to 0.167
     - 0.222 to 0.433
   * - ss_cold
     - 0.276
     - 0.249 to 0.373
     - 3.190 to 3.365
   * - ff_hot
     - 0.195
     - 0.170 to 0.212
     - 1.989 to 1.989

The run took 4422 CPU-seconds in all (about 4 minutes a run, six at once). It was repeated on the
shorter decks (Start-up and idle time) with the same command: all 18 runs finished with no code
fault, and every figure of the table agreed within 0.001 LSB (tt 0.158 nominal and 0.120 to 0.167,
ss_cold 0.276 and 0.249 to 0.373, ff_hot 0.195 and 0.170 to 0.212), in 3829 CPU-seconds. The threshold error at
ss_cold is larger than on the schematic bank (0.161 nominal in the earlier second-seed run),
because the drawn bank answers slowly there, and the ramps at 0.12 mV/ns then read each rising
threshold high and each falling one low by about 0.15 LSB.

Further seeds at ss_cold
------------------------

The chain ran once outside CI at ss_cold with two further draws of the mismatch samples, on the
present slice (bank as drawn, the other blocks from their schematics), with a copy of the chain
deck that also reads the 49 trim nets at the end (the copy is not kept)::

    signoff sim signoff/plexflash.toml chain --corner ss_cold --samples 5 --seed 7 -j 3
    signoff sim signoff/plexflash.toml chain --corner ss_cold --samples 5 --seed 13 -j 3

All twelve runs finished with no code fault, and every run met the cal_error row.

.. list-table::
   :header-rows: 1

   * - Seed
     - cal_error, nominal (LSB)
     - cal_error, five samples (LSB)
     - raw_error, five samples (LSB)
     - CPU (s)
   * - 7
     - 0.260
     - 0.187 to 0.302
     - 2.672 to 3.213
     - 1556
   * - 13
     - 0.260
     - 0.130 to 0.254
     - 2.642 to 2.943
     - 1589

CPU is user and system time of each command from ``/usr/bin/time``, with other runs sharing the
machine. The worst run is seed 7, sample 4, where slice 0 reads +0.30 LSB rising and +0.14 LSB
falling at code 95. Over the twelve runs the rising thresholds read -0.03 to +0.30 LSB from the
specification's and the falling ones -0.21 to +0.14 LSB. The ramps' lag (0.12 mV/ns) accounts for about 0.18 LSB of
rising minus falling, and the centres lie within -0.12 and +0.22 LSB of the specification's
thresholds.

The centre offsets come from the calibration's decisions, not from the ramps. A change of the
trim code moves unit groups between saturation (switch on) and deep triode (switch off, drain at
its rail), and their channel charge couples into rep through their gates. On a single-slice
testbench (slice 0 at ss_cold, the drawn wiring as capacitors to vss, a scratch deck not kept),
the step from code 96 to 80 pulls rep down by 4.3 mV, and rep recovers through the replica with a
time constant of about 50 ns (4 to 5 pF of trim gates against the replica's transconductance).
Meanwhile every trim current is off by several percent, so the slice's threshold moves by up to
about 0.2 LSB. With vc 0.1 LSB beyond the new threshold, T went the wrong way 20 ns after the
change and came back only 162 ns after it, and at tt and ff_hot after 84 and 56 ns. The logic
reads T about 100 ns after each change (four clocks less the two-flop synchronizer), so a
decision whose tap lies within that moving margin of the trial threshold is misread, and the
search settles one or two steps from the right code. The displacement scales with the trim
current that rep sets, which is largest at high codes, so slice 0 at codes near 95 shows it most.
In the CI samples of the chain at ss_cold with four and with three clocks a decision (Clocks per
decision), slices 3 and 4 went through the same wrong excursion after the step from 96 to 80 in 9
of 12 searches, and the nominal run's slice 3 came back 106 ns after its change, after the read.
The remedy would be to keep the unit groups out of triode when their switch is off (steering
each group to a dump node at its sum node's voltage) or a replica with more transconductance.
Neither was made, because cal_error holds in every run of the three seeds.

Untrimmed threshold error
-------------------------

The raw_error row reads each slice's rising threshold on the chain's first ramp, before
calibration (VIN from 0.33 to 0.81 V between 0.6 and 2.1 us), and reports the largest distance
from the specification's threshold. A slice whose threshold lies beyond the ramp does not cross
it. ``scripts/measure.py chain`` then reads the slice's state on the ramp. A slice that stays low
throughout has its threshold above the ramp's top, and one that stays high throughout has it
below the ramp's bottom, so its error is at least the distance from that end to its nominal
threshold. The figure is then a lower bound, and the script says so in a comment line ahead of
it::

    # raw_error_lsb is a lower bound: slices 0 1 did not cross the untrimmed ramp
    raw_error_lsb = 7

A slice that falls on the rising ramp and never rises is bounded by neither end, and the script
stops with an error. The script used to take the distance to the nearer end, which is the wrong
end for a slice that misses the ramp on the side of its own threshold: slice 0 stuck low read
1 LSB where its error is at least 7 LSB.

In the nominal chain runs at tt and ss_cold listed under Couplings kept (below, extracted
layout) every slice crossed the untrimmed ramp, so no figure there is a bound. On the waveforms of
the runs with every small coupling moved to vss, the old and the new script gave the same figures
(0.228019 LSB at tt, 3.18979 LSB at ss_cold). At ss_cold the untrimmed thresholds lay between 0.581 V (slice 0)
and 0.754 V (slice 6), 0.06 V below the ramp's top. The sampled runs of CI were not rerun, so we
did not check whether any of their figures came from a slice that missed the ramp.

Speed settings
--------------

Each setting was measured side by side on the chain bench at tt on the schematic, one ngspice
thread with other runs sharing the eight cores (``signoff sim signoff/plexflash.toml chain --corner
tt --samples 0``, CPU seconds from ``/usr/bin/time``, so about 20 % apart between runs that did not
share the machine equally). A setting is kept only where the chain's figures agree within
0.02 LSB and the latency within 0.2 ns.

.. list-table::
   :header-rows: 1

   * - Clock, options, maximum step
     - CPU (s)
     - cal_error (LSB)
     - raw_error (LSB)
   * - analog 20 MHz pulse, reltol 1e-4, ``xtrtol=7``, 1 ns
     - 959
     - 0.12817
     - 0.26302
   * - analog pulse, reltol 1e-4, ``xtrtol=7``, 0.5 ns
     - 1231
     - 0.12839
     - 0.26274
   * - analog pulse, reltol 1e-4, ``xtrtol=7``, 2 ns, ``xc_receiver``
     - 715
     - 0.12771
     - 0.26397
   * - digital clock, reltol 1e-4, ``xtrtol=7``, 2 ns, ``xc_receiver``
     - 212
     - 0.12778
     - 0.26398
   * - digital clock, reltol 1e-3, ``xtrtol=7``, 2 ns, ``xc_receiver``
     - 147
     - 0.12737
     - 0.26565
   * - as above, 1 ns
     - 198
     - 0.12813
     - 0.26306
   * - as above, 0.5 ns
     - 377
     - 0.12833
     - 0.26281
   * - as above with ``chgtol=1e-16``, 2 ns
     - 206
     - 0.12792
     - 0.26328
   * - as above with ``chgtol=1e-16``, 5 ns
     - 159
     - 0.11615
     - 0.26313
   * - as above with ``chgtol=1e-16``, 1 ns (kept)
     - 392
     - 0.12818
     - 0.26298

The kept row ran while a whole CI run shared the machine, which roughly doubles the CPU time of a
run (the 1 ns run without chgtol took 198 s beside fewer runs). The digital clock is the largest saving: the analog pulse source cost about 24 time points a
period at its edges. reltol 1e-3 moved no figure by more than 0.003 LSB. The maximum step sets most
of the time points, since a run at 1 ns has at least 23,500 of them and the activity adds about a
third, so a longer step would pay. It is held at 1 ns for the solver (Design failures, Time step too
small): at 5 ns the latency bench stopped at 15.32 us, and at 2 ns a whole CI run stopped 6 of 55
runs. The latency bench at tt read 5.443 ns at 0.5 ns without chgtol, 5.544 ns at 0.5 ns and
5.535 ns at 2 ns with it.

KLU for transients was measured again on the cascoded slice, whose bank has about twice as many
capacitors once the couplings on the comparator's nets are kept: the chain at tt, the deck that
signoff wrote in the CI run run twice side by side with ``ngspice -b`` on an idle machine, took
249.5 s of CPU time with ngspice's sparse solver and 237.4 s with KLU, with the same figures
(cal_error 0.165711 and 0.165713 LSB, raw_error 0.484986 LSB in both). KLU is kept. The chain's untrimmed ramp was then shortened from 3 to 1.5 us (0.32 mV/ns), and
calibration and the calibrated ramps start 1.5 us earlier. The same chain at tt then took 212.6 s
(``signoff sim signoff/plexflash.toml chain --corner tt --samples 0``, idle machine) with the same
cal_error (0.16571 LSB). raw_error, read on the faster ramp, went from 0.485 to 0.458 LSB.

Saved nodes were already VIN, T0 to T6 and cal_done only. The ripple bench's parked run was cut
from 21 to 12.6 us (below). Every bench still starts from the VDD ramp and calibrates with the
co-simulated logic.

Three changes of the circuit and its netlist followed, each measured side by side on the chain
at tt (``signoff sim signoff/plexflash.toml chain --corner tt --samples 0``, CPU seconds from
``/usr/bin/time``, three or four runs sharing the machine):

.. list-table::
   :header-rows: 1

   * - Bank netlist
     - CPU (s)
     - cal_error (LSB)
     - raw_error (LSB)
   * - schematic, with bit buffers
     - 347
     - 0.12820
     - 0.26299
   * - schematic, without bit buffers
     - 231
     - 0.12820
     - 0.26299
   * - extracted, with bit buffers, every coupling
     - 492
     - 0.16323
     - 0.21735
   * - extracted, with bit buffers, couplings under 0.2 fF to vss
     - 404
     - 0.16334
     - 0.21718
   * - extracted, without bit buffers, couplings under 0.2 fF to vss
     - 208
     - 0.15992
     - 0.22295

The bit buffers were removed from the slice (Design review, R4). The whole-chain benches now
simulate the drawn bank, whose couplings under 0.2 fF are moved to vss unless they touch the
comparator output or a net around it (Comparator bank layout, Simulated netlist, and Couplings
kept below). The extracted rows of the table ran on two different drawings (before and
after the bit buffers went), so their figures differ by the layout as well. The trim bench was
rebuilt as a triangle (Trim bench, below).

The latency bench centres each step on the specification's threshold (0.39 + 0.06 i V), not on the
calibrated one, which lies within the calibration error of it. On the CI run's waveform at ss_cold,
T0 followed VIN's crossing by 8.4 ns and T6 by 9.3 ns.

The ripple bench parks VIN 0.3, 0.35 and 0.4 LSB below each rising and above each falling threshold
and reports the next offset tried past the largest one at which the output still moved, so its
figure bounds the shift from above in steps of 0.05 LSB. When no offset moved the output, the figure
is the smallest offset tried, 0.3 LSB. Offsets of 0.2 and 0.5 LSB were run before as well. In that CI run
the output moved at 0.2 LSB and never at 0.3 LSB or more at tt and ss_cold (the ff_hot run had
stopped), so both were dropped, which cuts the parked run from 21 to 12.6 us.

Start-up and idle time
~~~~~~~~~~~~~~~~~~~~~~

A quiet circuit still costs one time point a nanosecond at the 1 ns maximum step, so the decks
were shortened where nothing is measured. Every bench now ramps VDD in 0.5 us instead of 1 us,
releases rst_n 0.2 us after the ramp (0.7 us) and starts its measurement about 0.2 us after
cal_done, which calibration raises 10.63 us after rst_n at every corner. The chain's untrimmed
ramp moved ahead with the release (0.6 to 3.6 us, reset at 4.0 us, since then shortened to 0.6 to
2.1 us with the reset at 2.5 us). The calibrated ramps of the
chain, the spike bench and the parked benches' first run now cover 0.36 to 0.78 V, half an LSB
beyond the outer thresholds, at the same 0.12 mV/ns, so 3.5 us each way instead of 4 us. A
threshold that lay outside that span would miss its crossing and count as a code fault. The trim
bench's first ramp starts 0.1 us after the VDD ramp. The ripple bench parks at 0.35 and 0.4 LSB
only in a second parked run, and only if an output moved at 0.3 LSB, since an output that holds
at 0.3 LSB from a threshold holds further out as well. Wherever that holds, the figure is the same
as before, and the parked run is 4.9 us instead of 14.1 us when nothing moves.

Each bench ran once at tt on the new decks with eight runs sharing the machine (``signoff sim
signoff/plexflash.toml BENCH --corner tt --samples 0``), against the tt runs of the CI run of the
revision before:

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures before
     - Figures on the shorter decks
     - CPU before (s)
     - CPU now (s)
   * - chain
     - cal_error 0.157564, raw_error 0.228045
     - 0.15757, 0.22802
     - 217
     - 206
   * - trim
     - range 5.73221, step 0.134061
     - 5.7323, 0.13425
     - 110
     - 120
   * - sine
     - 8 codes, 0 bubbles
     - 8 codes, 0 bubbles
     - 164
     - 150
   * - latency
     - 11.3875 ns
     - 11.387 ns
     - 181
     - 156
   * - spike
     - 0
     - 0
     - 208
     - 183
   * - trigger (two runs)
     - 0
     - 0
     - 300
     - 246
   * - ripple (two runs before, one now)
     - 0.3 LSB
     - 0.3 LSB
     - 381
     - 232
   * - power
     - 0.639454 mW
     - 0.63946 mW
     - 139
     - 143

Runs that share the machine differ by 10 to 20 % in CPU time from one run to the next (the
unchanged chain deck took 184, 227 and 241 s in three runs on this machine), so the simulated
time is the better measure of the saving: 7 % of the chain, 16 % of the spike bench and about
a third of the ripple bench.

Levers that were tried again and not kept, on the chain at tt unless noted:

* A longer maximum step. At 2 ns the chain took 178 s against 227 s at 1 ns (three runs at
  once), and at 4 ns 159 s, with cal_error within 0.001 LSB. But the trigger's block bench,
  run with the whole-chain options and its source resistor set to ten values between 20.000 and
  20.035 kOhm to vary the step history, stopped with ``Timestep too small`` in 2 of 30 runs with
  a 2 ns step (both at tt) and 11 of 30 with 4 ns (10 of them at ff_hot), and in none of 30 at
  1 ns (ten each at tt, ss_cold and ff_hot). The step stays at 1 ns (Design failures, Time step
  too small).
* A higher coupling floor in the merged netlist. With couplings under 1 fF moved to vss the chain
  took 194 s, but the whole-chain latency at ss_cold read 27.32 ns against 26.96 ns, and with the
  floor at 0.5 fF bank_step at ss_cold read 22.00 ns against 22.28 ns. Both miss the 0.2 ns
  agreement, so the floor stays at 0.2 fF.
* ``vntol=1e-4`` and ``abstol=1e-10``. The Newton iterations fell by under 3 % (75,391 to
  74,783 and 73,112), so neither was kept.
* Three clocks a decision in the calibration logic instead of four. The codes changed and
  cal_error missed its limit at ss_cold (Clocks per decision, below).

The logic's place and route runs with one thread (``NUM_CORES=1``): 283 s of CPU time against
349 s with four, same slack and no violation.

Clocks per decision
~~~~~~~~~~~~~~~~~~~

Calibration takes 10.6 us of every whole-chain bench. Three clocks a decision instead of four
would cut it from 210 to 161 clocks (10.5 to 8.05 us). A decision reads T as the
two-flop synchronizer sampled it two clocks earlier, so three clocks leave the slice about 50 ns
after a code change and four clocks about 100 ns. We ran the chain at ss_cold with mismatch both
ways, with the comparator bank as drawn and the other blocks from their schematics::

    signoff sim signoff/plexflash.toml chain --corner ss_cold --samples 5 -j 3 --out DIR

The three-clock library was built with the parameter set in the wrapper, and a copy of the deck
read the 49 trim nets at 21.7 us. Neither change was kept. The ramps were the same in both runs,
so the three-clock calibration ended 2.45 us earlier (cal_done at 12.18 us against 14.63 us) and
the chain waited for its ramps. All 12 runs ran to the end with no code fault, and raw_error
agreed in every run, since the samples are the same draws.

.. list-table::
   :header-rows: 1

   * - Run
     - Codes, four clocks (slices 0 to 6)
     - Codes, three clocks
     - cal_error, four clocks (LSB)
     - cal_error, three clocks (LSB)
   * - nominal
     - 93 87 84 80 73 68 61
     - 93 87 84 80 **80** 68 61
     - 0.260
     - 0.651
   * - sample 1
     - 94 89 82 77 72 66 58
     - 94 89 83 **80** 72 67 58
     - 0.155
     - 0.353
   * - sample 2
     - 93 87 84 77 75 68 63
     - 93 87 83 **80** **80** **72** 63
     - 0.177
     - 0.438
   * - sample 3
     - 95 91 87 80 73 66 65
     - 95 91 87 80 **80** 66 65
     - 0.158
     - 0.650
   * - sample 4
     - 93 86 85 76 73 65 59
     - 93 86 84 **80** 73 65 59
     - 0.181
     - 0.537
   * - sample 5
     - 91 91 85 80 72 68 63
     - 91 91 85 80 **80** 68 63
     - 0.173
     - 0.711

Codes in bold differ by more than one from the four-clock code. Every run has at least one, by
up to 8 codes, and cal_error exceeds the four-clock figure by 0.20 to 0.54 LSB and the 0.4 LSB
limit in five of the six runs. Four clocks stay.

Slices 3 and 4 try code 96 and then code 80. After that change T fell within 6 ns and rose
again 66 to 106 ns after it (75 ns at the median) in nine of the twelve searches of these slices
at four clocks, and in eight at three clocks. T then stayed high until the next decision, so the
fall is a disturbance and not the comparison. At three clocks T is read 50 ns after the change,
inside that pulse, so the search keeps the bit of 16 and every later decision clears its bit,
which gives code 80. The pulse outlasts the trigger's hold at ss_cold (51.6 ns on the block
bench, schematic), which suggests that a short disturbance at the code change switches the
trigger and the trigger then holds. If so, a faster comparator does not help, since the hold is
set by the trigger's RC. We saved no node inside the slice, so this was not traced further.

The same pulse also outlasts four clocks once: in the nominal run, slice 3's T rose 106 ns after
the change to code 80, after the four-clock read at 100 ns, and slice 3 ended at code 80 at both
settings. That code is then probably a misread too, and the nominal run has the largest
four-clock cal_error (0.260 LSB against 0.155 to 0.181 LSB for the samples). A run at eight
clocks a decision, which would show it, was not made.

The six runs of each setting took 1492 CPU-seconds (four clocks) and 1779 CPU-seconds (three
clocks), from ``/usr/bin/time``, with up to eleven simulations sharing the machine. The three-clock runs
kept the four-clock deck's length, so neither figure measures a saving.

Couplings kept
~~~~~~~~~~~~~~

The merged netlist keeps every coupling on the comparator outputs, vc, rep, the trim drains and
the trigger's input stack at any size, and moves only the other couplings under 0.2 fF to vss
(Comparator bank layout, Simulated netlist). On the present drawing that keeps 1112 of the 1279
small couplings, and the merged bank holds 2177 capacitors instead of 1065. We ran each bench on
both netlists at once, the one from before the change (``-D simulated=FILE``, a copy of the
earlier ``make extracted`` output) beside the new one, with other simulations sharing the
machine, and took user plus system time of the whole command from ``/usr/bin/time``. Extracted
layout throughout::

    signoff sim signoff/plexflash.toml BENCH --corner CORNER --samples 0 -D simulated=FILE --out DIR

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - CPU, small couplings to vss (s)
     - CPU, listed nets kept (s)
     - Figures, small couplings to vss
     - Figures, listed nets kept
   * - chain tt, three pairs
     - 293.5, 187.6, 185.1
     - 326.2, 198.5, 191.2
     - cal_error 0.15757, raw_error 0.22802
     - 0.15718, 0.22848
   * - chain ss_cold
     - 185.6
     - 195.8
     - cal_error 0.27582, raw_error 3.1898
     - 0.27576, 3.1896
   * - trim tt
     - 138.3
     - 140.7
     - range 5.7323, step 0.13425 (3, 62)
     - 5.7317, 0.13391 (3, 62)

Side by side the chain cost 3 to 11 % more at tt and 5 % more at ss_cold, and the trim bench 2 %
more. A first pair of chain runs at tt, one after the other without ``--out`` and under
different loads, took 183.0 and 276.7 s. We take the pairs run side by side as the measure. The
number of time points and Newton iterations did not change (29,109 and 71,871 before, 29,079 and
71,779 after, chain at tt), so the extra time is spent within each iteration, on a matrix with
more entries. bank_step (``signoff
sim signoff/comp_bank.toml bank_step --corner CORNER --samples 0``, extraction and LVS included)
took 28.7 and 34.9 s before and 31.9 and 33.0 s after at tt, and 31.7 and 31.6 s before and 34.4
and 31.5 s after at ss_cold, which is within the spread of the runs. Its figures are in
Comparator bank layout, Simulated netlist.

The other whole-chain benches were not run on the new netlist. If each costs 2 to 11 % more, as
the chain and the trim bench did, the 112 to 135 ngspice minutes of the CI runs above grow by
about 2 to 15 minutes, which is an estimate. That CI stood at 123.9 to 148.5 CPU-minutes, so the
upper end would exceed the 150 CPU-minute budget. A full CI run on the new netlist was not made. On the cascoded slice the same comparison was made
once more on the chain at tt (the deck that signoff wrote in the CI run of revision 0ba2075, run
side by side with ``ngspice -b``, once with the bank as merged and once with every small coupling
moved to vss): 278.9 against 265.9 s of CPU time, so the kept couplings cost about 5 %.

The counts that depend on small kicks were then compared on the two netlists of the present
slice, once, outside CI: ``spike`` and ``trigger`` at tt and ss_cold on the merged netlist
(``signoff sim signoff/plexflash.toml BENCH --corner CORNER --samples 0``) and on Magic's own
(the same with ``-D simulated=``). On Magic's netlist the runs passed signoff's 30-minute limit,
so the decks that signoff had written for them (``run.sp`` of spike, ``parked.sp`` of trigger after
its calibration run) were run to the end with ``ngspice -b``, and their records were read with
``scripts/measure.py spike`` and the figure functions of ``scripts/parked.py``. Extracted layout
throughout:

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Merged netlist
     - Magic's netlist
     - ngspice analysis, merged and Magic's (s)
   * - spike tt
     - 0 extra transitions
     - 0 extra transitions
     - 338 and 1542
   * - spike ss_cold
     - 0 extra transitions
     - 0 extra transitions
     - 344 and 1564
   * - trigger tt
     - 0 extra, 0 silent, hysteresis bound 0.0604 LSB
     - 0 extra, 0 silent, hysteresis bound 0.0604 LSB
     - 159 and 1230 (parked run)
   * - trigger ss_cold
     - 0 extra, 0 silent, hysteresis bound 0.0642 LSB
     - 0 extra, 0 silent, hysteresis bound 0.0642 LSB
     - 150 and 1175 (parked run)

Both calibrations gave the same trim codes (58 59 60 59 61 61 63 at tt and 93 87 84 80 73 68 61
at ss_cold), and the per-slice bounds agree to four digits. The counts are equal on both netlists.

Trigger bench
-------------

The trigger bench checks that every slice settles with VIN parked on its threshold (Design review,
F4) and bounds each slice's static hysteresis at VIN. After the calibration run it holds the trim
codes and parks VIN on the middle of each slice's calibrated thresholds (the mean of the rising and
falling thresholds of the ramps) and 0.03 LSB either side, 0.5 us a level, slices 0 to 6 in turn.
VIN therefore rises through every threshold once, and every output may switch exactly once over the
whole parked run. The same run then crawls VIN across each threshold and back. The bench prints:

.. list-table::
   :header-rows: 1
   :widths: 20 56 24

   * - Figure
     - Meaning
     - Row
   * - extra_transitions
     - crossings of VDD/2 beyond one per output over the parked run, summed over the outputs
     - trigger_settles, at most 0
   * - silent_outputs
     - outputs that never switch up over the parked run
     - trigger_parked_switch, at most 0
   * - hysteresis_lsb
     - largest upper bound of the slices' static hysteresis at VIN, with the bound of each slice on a
       comment line
     - hysteresis_at_vin, at most 0.1 LSB

The count runs over the whole parked run rather than over each slice's own levels. A slice whose
hysteresis at VIN exceeds 0.06 LSB does not switch while VIN sits within 0.03 LSB of its middle, and
switches 10 to 30 ns after VIN has moved on to the next slice's levels. Counted per slice, that
switching fell into the next slice's levels and counted as extra, while slice 6 in the same case
and an output stuck for the whole run counted nothing. Now the late switching counts nothing, and an
output that never rises (slice 6 in that case, a stuck output, or one that only falls) counts in
silent_outputs.

The crawls start after the last parked level. VIN moves in 20 ns to 0.05 LSB above a slice's middle,
crawls down at 0.015 mV/ns to 0.05 LSB below it, holds 30 ns, crawls back up and holds 30 ns, slices
6 to 0 in turn (6.2 us in all). A slice's bound is the highest VIN on the way up before its output
rose minus the lowest VIN on the way down before it fell. Since the output lags a moving VIN, the
bound exceeds the static hysteresis by about twice the slope times the lag, so it is an upper bound
and never an estimate of the hysteresis itself. A slice whose hysteresis exceeds twice the band
(0.1 LSB) cannot switch both ways and has no bound (printed as inf), and so does a slice that
switches more than once on its crawls.

The crawl goes down first. A slice's comparator has sat 1 LSB beyond its threshold since the crawls
of the slice above, and a first cut that moved VIN through 0.2 LSB below each middle to the bottom of
the band and crawled up from there failed at ss_cold: at 0.015 mV/ns slices 0 to 2 had not yet fallen when VIN reached their
thresholds on the way up, and slices 3 to 5 fell only about 200 ns after the move. Going down from
above the threshold needs no switching before the crawl.

The bound depends on the slope. We ran the crawls alone, from the last parked level, on the trim
codes and thresholds of the calibration runs of the two runs below (ngspice with signoff's header
and netlist for the corner, bank as drawn), and took the 0.015 mV/ns figures from those two runs.
At 0.02 mV/ns the crawls alone and a whole trigger run at tt gave the same figure (0.0484 LSB).

.. list-table::
   :header-rows: 1

   * - Slope (mV/ns)
     - Crawls (us)
     - hysteresis_lsb at tt
     - hysteresis_lsb at ss_cold
   * - 0.12 (the calibration ramps, rising minus falling threshold)
     - -
     - 0.126 to 0.131
     - 0.262 to 0.291
   * - 0.02
     - 4.76
     - 0.0484
     - 0.0940
   * - 0.015 (kept)
     - 6.22
     - 0.0420
     - 0.0785
   * - 0.01
     - 8.96
     - 0.0359
     - 0.0623
   * - 0.0075
     - 11.76
     - 0.0326
     - not run

Halving the slope from 0.015 to 0.0075 mV/ns lowers the figure at tt by 0.0094 LSB, so at least
that much of the kept figure is lag. The lag is larger at ss_cold, where the calibration ramps read
more than twice the difference of tt, and at 0.02 mV/ns the falls there came at or near the bottom
of the band, which is why the kept slope is lower. A slower crawl would read closer to the static
hysteresis, but the crawls cost about 1.3 time points a nanosecond.

Both runs below are ``signoff sim signoff/plexflash.toml trigger --corner CORNER --samples 0``
after ``make cosim extracted``, with the comparator bank as drawn and the other blocks from their
schematics, while other simulations shared the machine. CPU is user and system time from
``/usr/bin/time``, the analysis times are ngspice's own for the calibration and parked runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - extra_transitions
     - silent_outputs
     - hysteresis_lsb, slices 0 to 6
     - CPU (s)
     - Analysis (s)
     - Parked time points
   * - tt
     - 0
     - 0
     - 0.0418, 0.0420, 0.0415, 0.0420, 0.0417, 0.0419, 0.0409
     - 269.8
     - 146.4 + 117.2
     - 20,536
   * - ss_cold
     - 0
     - 0
     - 0.0761, 0.0753, 0.0758, 0.0785, 0.0775, 0.0761, 0.0727
     - 271.3
     - 156.4 + 107.8
     - 19,942

The same command on the revision before, without the crawls, took 230.1 s at tt (parked run 70.8 s,
12,477 time points) and 385.1 s at ss_cold under a heavier load (12,352 time points). The crawls add
about 8,000 time points to the parked run, which adds 21 to 22 % to the bench's time points.
Scaled from the 12.1 minutes of the trigger bench in the CI run, that is about 2.6 CPU-minutes more
for the three corners, an estimate, since the whole CI was not rerun and ff_hot was not run.

Trim bench
----------

The trim bench reads the carry into each bit nearest code 64, directly: slices 0 to 3 the carries
below it, slices 4 to 6 those above, so that every threshold stays on the ramp at every corner. The
other carries of a binary trim repeat these bits at other codes, where the trim gain differs by the
change of the inverter's gm along the range. Codes 0 and 127 give the range.

After the VDD ramp, VIN runs a triangle at 6 mV/ns, one ramp per code pair, and every ramp reads
seven thresholds. Both codes of each carry lie on ramps of the same direction, and so do codes 0,
64 and 127, so that the comparator's latency drops out of each difference as far as it is the same
at both codes. Eight ramps rise (low codes 63, 64, 62, 61, 32, 31, 0 and 127) and six fall (60,
59, 56, 55, 48 and 47, with the high codes that ``scripts/harness.py`` pairs with them). The codes
change 10 ns after each turn, while VIN lies beyond every threshold of both pairs, and the next ramp
starts 70 ns later. A code change can flip a trigger whose threshold is within about 0.3 V of VIN
for one hold, so the ramp waits out the longest hold (60 ns). A carry ramp spans the thresholds that
its pair can have at any corner and sample: the nominal thresholds moved by the codes at no more
than 0.16 LSB a code, 3.5 LSB of untrimmed error either way and 80 mV of margin for the latency.
That is 0.10 to 1.04 V near code 64 and up to 0.03 to 1.18 V for codes 31, 32, 95 and 96. Code 0
ramps from 0.10 V to VDD + 0.1 V and waits there until the ramp would have reached 1.42 V, so that
its slope is the same at every corner. VIN then falls to -0.3 V and code 127 ramps from there to
0.9 V. The ends of the trim are therefore reached as before: the code 0 threshold of every slice at
every corner, and the code 127 threshold of every slice except slices 0 and 1 at ff_hot. There the
trim moves the threshold below -0.3 V, the measurement takes the ramp's end, a lower bound of more
than 8 LSB, and the range figure comes from the code 0 side. While VIN is held at -0.3 V the pin
draws about 0.12 mA (it sits 12 mV above the source, behind 100 Ohm, at tt), so a threshold read
below ground carries the error of that current.

Each switching of a trigger, and each change of the codes with its 0.2 ns edges, costs the solver
about 45 time points, against one a nanosecond while the circuit is quiet at the 1 ns maximum step.
The earlier bench ramped up once per code pair over 15.5 us, so it switched every trigger 28 times.
The triangle switches each trigger 15 times (14 measured crossings and the fall before code 127) in
4.6 us (4.1 us since the first ramp starts 0.1 us after the VDD ramp). The cost is now mostly these
switchings and code changes. We measured the layouts side by side at tt, nominal, on the schematic
(``signoff sim signoff/plexflash.toml trim --corner tt --samples 0``, CPU seconds from the deck's
``rusage``, with other simulations sharing the machine). The 5 mV/ns row ran the same deck, with
only the sources changed, through ngspice directly. The kept row is the tt nominal run of the full
run below. The figures do not depend on how a deck is started: the 30 ns triangle gave the same
figures on its own and in its full run.

.. list-table::
   :header-rows: 1

   * - Layout
     - Slope (mV/ns)
     - CPU (s)
     - Time points
     - range_lsb
     - step_lsb (slice, code)
   * - earlier bench: 14 rising ramps from -0.3 V to VDD + 0.1 V, 1 us each
     - 2.1
     - 415.6
     - 30,472
     - 5.7299
     - 0.1154 (6, 96)
   * - rising ramps over each pair's span, 80 ns hold, 20 ns fall
     - 10
     - 307.6
     - 20,057
     - 5.8469
     - 0.1489 (0, 63)
   * - as above
     - 5
     - 337.6
     - 21,435
     - 5.7746
     - 0.1213 (6, 96)
   * - triangle, next ramp 30 ns after the code change
     - 6
     - 205.7
     - 14,024
     - 5.8150
     - 0.1182 (4, 68)
   * - triangle, next ramp 70 ns after the code change (kept)
     - 6
     - 186.6
     - 14,569
     - 5.7954
     - 0.1199 (3, 63)

The latency does not drop out completely, because it depends on the code. Against the earlier
bench, the rising thresholds at 10 mV/ns read 42 to 83 mV higher. Code 0 read up to 7 mV higher
than code 64 on slice 0, and code 63 up to 2.5 mV lower than codes 62 and 64, so slice 0's step
into code 63 moved by 0.049 LSB at 10 mV/ns and by 0.020 LSB at 5 mV/ns. The error grows with the
slope, so the earlier bench at 2.1 mV/ns carries about a third of the error at 6 mV/ns. On the
kept triangle every one of the 49 steps agreed with the earlier bench within 0.015 LSB (largest step
0.1199 against 0.1154 LSB) and the range within 0.066 LSB (5.795 against 5.730 LSB), which comes
from the code 0 side on both. The code 127 side of every slice reads 0.21 to 0.27 LSB larger than
on the earlier bench, so it would bias the range upwards wherever that side set the figure.
On falling ramps the thresholds read 70 to 86 mV lower than on the rising ones of the earlier bench,
as the latency turns round. A steeper slope would save little more (the switchings stay) and would
move the range by more than 0.1 LSB. The saving is a factor of 2.2 at tt in CPU time (415.6 to 186.6 s), which is
less than the factor of 2.5 that the CPU budget needs from this bench.

A triangle with 10 ns code edges instead of 0.2 ns cost more (217.3 s, 14,276 time points) and
lost its figures: while the bits moved, slice 0 passed through codes with a threshold below VIN and
its trigger held the output high into the next window, so the measurement stopped with "comparator 0
did not switch up from low at code 64". The same happened with 0.2 ns edges at tt sample 2 when the
next ramp started 30 ns after the change, which is why it now waits 70 ns.

Every corner and sample, triangle at 6 mV/ns with 70 ns after the code change, schematic::

    signoff sim signoff/plexflash.toml trim -j 2

All 12 runs ran to the end. The run took 21.4 minutes on two cores and 2543 CPU-seconds in all
(``/usr/bin/time``), against 78 CPU-minutes for the earlier bench in CI. The trim_range row takes
the nominal runs (4.402 LSB at ss_cold at worst, limit 3) and the trim_step row every run
(0.2408 LSB at ff_hot sample 1 at worst, limit 0.25). CPU seconds are ngspice's analysis times.

.. list-table::
   :header-rows: 1

   * - Corner
     - Run
     - range_lsb
     - step_lsb (slice, code)
     - CPU (s)
     - Time points
   * - tt
     - nominal
     - 5.7954
     - 0.1199 (3, 63)
     - 186.6
     - 14,569
   * - tt
     - sample 1
     - 5.7266
     - 0.1412 (5, 96)
     - 191.9
     - 14,552
   * - tt
     - sample 2
     - 5.8447
     - 0.1386 (6, 96)
     - 222.5
     - 14,524
   * - tt
     - sample 3
     - 5.7644
     - 0.1325 (6, 64)
     - 211.0
     - 14,362
   * - ss_cold
     - nominal
     - 4.4020
     - 0.1104 (4, 68)
     - 168.4
     - 14,164
   * - ss_cold
     - sample 1
     - 4.3514
     - 0.1383 (5, 96)
     - 181.2
     - 14,135
   * - ss_cold
     - sample 2
     - 4.4314
     - 0.1327 (4, 68)
     - 185.1
     - 14,128
   * - ss_cold
     - sample 3
     - 4.3745
     - 0.1166 (3, 63)
     - 235.2
     - 14,397
   * - ff_hot
     - nominal
     - 7.6010
     - 0.1557 (5, 96)
     - 205.7
     - 15,190
   * - ff_hot
     - sample 1
     - 7.5310
     - 0.2408 (6, 80)
     - 258.0
     - 14,988
   * - ff_hot
     - sample 2
     - 7.6709
     - 0.1700 (5, 96)
     - 240.8
     - 15,138
   * - ff_hot
     - sample 3
     - 7.5878
     - 0.1717 (5, 96)
     - 231.6
     - 15,012

At ff_hot sample 1 slice 6 steps by 14.4 mV from code 79 to 80 on a falling ramp, against 6 to
9 mV at its other carries and 9.0 mV at the same carry in the nominal run. The earlier bench has
no figure for this run, because it stopped there in CI, and we did not check how much of the
step comes from the latency's dependence on the code on falling ramps. The range came from the
code 0 side in every run. Slice 6 at ff_hot had the smaller code 127 side, but a larger range
than slice 0.

These runs were on the schematic bank with its bit buffers. In the CI run on the drawn bank
without them, every one of the 12 trim runs ran to the end, with ranges of 4.14 to 7.68 LSB
(4.19 LSB at ss_cold nominal, the row's figure) and steps of 0.123 to 0.172 LSB (ff_hot at
worst). The sample draws differ between the two netlists, since the devices differ.
