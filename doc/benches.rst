Testbenches and run times
=========================

Every bench is a plain ngspice deck under ``benches/``, or a command that writes such decks, and is
listed in ``signoff/plexflash.toml``. Each transient starts from a 1 us VDD ramp with rst_n low, so
start-up is part of every chain run. VIN comes through 100 Ohm and 0.5 pF, the references through
5 Ohm, and every T drives one sg13g2_inv_1 on a supply of its own. The calibration logic runs as
the Verilator model of ``rtl/cal_fsm.sv`` through d_cosim, with bridges of 0.1 to 0.2 ns whose levels
follow the corner's VDD.

Every whole-chain bench runs with ``method=gear maxord=2 reltol=1e-3 abstol=1e-11 vntol=1e-5 rshunt=1e12
cshunt=1e-15 xtrtol=7 chgtol=1e-16`` and a maximum step of 1 ns. The 1 fF on every node stands for
wiring, and the 1 TOhm shunt carries 1 pA at most. ``chgtol`` is the setting that keeps the step
control on the triggers' small nodes (Design failures, Time step too small). ``xtrtol=7`` keeps
ngspice's usual truncation tolerance, which it otherwise lowers to 1 wherever an XSPICE device is
present. The 20 MHz clock is a digital oscillator (``d_osc``) that feeds only the logic, so its
edges cost the analog solver no time points.

.. list-table::
   :header-rows: 1
   :widths: 12 46 12 15 15

   * - Bench
     - What it runs
     - Simulated
     - Runs in CI
     - Minutes a run
   * - chain
     - untrimmed ramp, calibration, ramp up and down (``scripts/measure.py chain``)
     - 23.5 us
     - 3 corners + 15 samples
     - 5.9 to 6.7
   * - trim
     - fourteen code pairs, one VIN ramp each from -0.3 V to VDD + 0.1 V (``scripts/measure.py trim``)
     - 15.5 us
     - 3 corners + 9 samples
     - 6.5 to 8.1 (1.7 and 3.8 for the two runs that stopped)
   * - sine
     - calibration, two periods of a full-scale 2 MHz sine
     - 13.5 us
     - 3
     - 4.3 to 4.5
   * - latency
     - calibration, 14 steps of 2 LSB centred on the thresholds, 200 ns apart
     - 15.4 us
     - 3
     - 4.3 to 4.6
   * - spike
     - calibration, slow ramps, a 30 mV 2 ns spike 1 ns after every output edge
     - 20.5 us
     - 3
     - 5.2 to 5.5
   * - trigger
     - calibration and ramps, then VIN parked on each threshold and 0.03 LSB either side, 0.5 us each (``scripts/parked.py trigger``)
     - 20.5 + 12 us
     - 3
     - 12.2 to 12.8 (two runs)
   * - ripple
     - calibration and ramps, then VIN parked 0.3 to 0.4 LSB from each threshold for two periods of a 20 mV 10 MHz ripple on VDD (``scripts/parked.py ripple``)
     - 20.5 + 14.1 us
     - 3
     - 13.9 to 15.3 (two runs)
   * - power
     - calibration, VIN at 0.57 V, average supply current over 2 us
     - 14.5 us
     - 1
     - 3.7
   * - zin
     - DC sweep of VIN over 0.33 to 0.81 V, small-signal resistance
     - DC
     - 3
     - 0.3 to 1.4
   * - dh_trigger
     - trigger alone: edges, glitches, slow triangles, parked input
     - 0.8 + 14 us
     - 3
     - under 1
   * - bank_step
     - drawn bank alone, extracted: vc ramp, then 2-LSB steps about each slice's trip point (``signoff/comp_bank.toml``)
     - 1.7 us
     - 3
     - about 1
   * - logic
     - Verilator self-checking bench and Icarus reset test of cal_fsm
     - RTL
     - 1
     - under 1
   * - flow
     - cal_fsm through OpenROAD-flow-scripts, slow and fast corners, 5% derate
     - -
     - 1
     - about 3

Minutes a run are ngspice's own analysis times in the CI run of ``.ci/run`` on a clean clone of
this revision, eight runs at once on 8 cores. They are elapsed minutes, so they overstate each
run's CPU time while the runs share the machine. The whole ``.ci/run`` took 45 minutes and
306 CPU-minutes (user time of every process, from ``/usr/bin/time``), against 467 CPU-minutes for
the first cut. That is still over the 150 CPU-minute budget and is listed in ``signoff/pending``: on
2 cores it would take about 155 minutes. The chain (114 minutes summed over its 18 runs) and the
trim (78 minutes over 12) cost most, and the longest single run, the calibration of the ripple
bench at tt, took 10.8 minutes. Two trim runs stopped (Design failures, Time step too small).


Second seed
-----------

The chain ran once outside CI with another draw of the mismatch samples, to check that every run
finishes (schematic, settings of this revision)::

    signoff sim signoff/plexflash.toml chain --samples 5 --seed 7 -j 4

All 18 runs (three corners, nominal and five samples each) ran to the end, with no code fault.

.. list-table::
   :header-rows: 1

   * - Corner
     - cal_error, nominal (LSB)
     - cal_error, five samples (LSB)
     - raw_error, five samples (LSB)
   * - tt
     - 0.128
     - 0.128 to 0.166
     - 0.316 to 0.433
   * - ss_cold
     - 0.161
     - 0.131 to 0.176
     - 2.907 to 3.158
   * - ff_hot
     - 0.170
     - 0.135 to 0.169
     - 1.989 to 2.052

The run took 7511 CPU-seconds in all (about 7 minutes a run, beside a CI run on the same machine).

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

Not kept or not measured: KLU for transients was not rerun (an earlier measurement gave 2 %).
Saved nodes were already VIN, T0 to T6 and cal_done only. Removing the bit buffers (diagnosis
only, first 7 us of the chain at tt) saved 18 %. They were kept, with their purpose written beside them in the
comparator netlist. The ripple bench's parked run was cut from 21 to 12.6 us (below). Every bench still
starts from the VDD ramp and calibrates with the co-simulated logic.

The latency bench centres each step on the specification's threshold (0.39 + 0.06 i V), not on the
calibrated one, which lies within the calibration error of it. On the CI run's waveform at ss_cold,
T0 followed VIN's crossing by 8.4 ns and T6 by 9.3 ns.

The ripple bench parks VIN 0.3, 0.35 and 0.4 LSB below each rising and above each falling threshold
and reports the next offset tried past the largest one at which the output still moved, so its
figure bounds the shift from above in steps of 0.05 LSB. When no offset moved the output, the figure
is the smallest offset tried, 0.3 LSB. Offsets of 0.2 and 0.5 LSB were run before as well. In that CI run
the output moved at 0.2 LSB and never at 0.3 LSB or more at tt and ss_cold (the ff_hot run had
stopped), so both were dropped, which cuts the parked run from 21 to 12.6 us.

The trim bench reads the carry into each bit nearest code 64, directly: slices 0 to 3 the carries
below it, slices 4 to 6 those above, so that every threshold stays on the ramp at every corner. The
other carries of a binary trim repeat these bits at other codes, where the trim gain differs by the
change of the inverter's gm along the range. Codes 0 and 127 give the range. Each ramp runs from
-0.3 V to VDD + 0.1 V, which reaches the code 0 threshold of every slice at every corner and the
code 127 threshold of every slice except slices 0 and 1 at ff_hot. There the trim moves the
threshold further down than -0.3 V, and the measurement takes the ramp's end, a lower bound of more
than 8 LSB. The range figure, the smaller direction of the worst slice, then comes from the code 0
side, which the ramp reaches.
While VIN is held at -0.3 V the pin draws about 0.12 mA (it sits 12 mV above the source, behind
100 Ohm, at tt), so a threshold read below ground carries the error of that current. In the CI run
the range figure came from thresholds above ground at every corner: the smaller direction was the
code 0 side at tt and ff_hot, and every threshold at ss_cold lies above 0.2 V.
