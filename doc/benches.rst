Testbenches and run times
=========================

Every bench is a plain ngspice deck under ``benches/``, or a command that writes such decks, and is
listed in ``signoff/plexflash.toml``. Each transient starts from a 1 us VDD ramp with rst_n low, so
start-up is part of every chain run. VIN comes through 100 Ohm and 0.5 pF, the references through
5 Ohm, and every T drives one sg13g2_inv_1 on a supply of its own. The calibration logic runs as
the Verilator model of ``rtl/cal_fsm.sv`` through d_cosim, with bridges of 0.1 to 0.2 ns whose levels
follow the corner's VDD.

Every whole-chain bench runs with ``method=gear maxord=2 reltol=1e-3 abstol=1e-11 vntol=1e-5 rshunt=1e12
cshunt=1e-15 xtrtol=7 chgtol=1e-16`` and a maximum step of 2 ns. The 1 fF on every node stands for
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
     - CPU a run
   * - chain
     - untrimmed ramp, calibration, ramp up and down (``scripts/measure.py chain``)
     - 23.5 us
     - 3 corners + 15 samples
     - 9 to 10 min
   * - trim
     - fourteen code pairs, one VIN ramp each (``scripts/measure.py trim``)
     - 15.5 us
     - 3 corners + 9 samples
     - 7 to 9 min
   * - sine
     - calibration, two periods of a full-scale 2 MHz sine
     - 13.5 us
     - 3
     - 8 to 9 min
   * - latency
     - calibration, 14 steps of 2 LSB centred on the thresholds, 200 ns apart
     - 15.4 us
     - 3
     - 11 to 12 min
   * - spike
     - calibration, slow ramps, a 30 mV 2 ns spike 1 ns after every output edge
     - 20.5 us
     - 3
     - 14 to 15 min
   * - trigger
     - calibration and ramps, then VIN parked on each threshold and 0.03 LSB either side,
       0.5 us each (``scripts/parked.py trigger``)
     - 20.5 + 12 us
     - 3
     - 13 to 15 min
   * - ripple
     - calibration and ramps, then VIN parked 0.2 to 0.5 LSB from each threshold for two periods of
       a 20 mV 10 MHz ripple on VDD (``scripts/parked.py ripple``)
     - 20.5 + 22.5 us
     - 3
     - about 25 min
   * - power
     - calibration, VIN at 0.57 V, average supply current over 2 us
     - 14.5 us
     - 1
     - about 6 min
   * - zin
     - DC sweep of VIN over 0.33 to 0.81 V, small-signal resistance
     - DC
     - 3
     - under 1 min
   * - dh_trigger
     - trigger alone: edges, glitches, slow triangles, parked input
     - 0.8 + 14 us
     - 3
     - under 1 min
   * - logic
     - Verilator self-checking bench and Icarus reset test of cal_fsm
     - RTL
     - 1
     - under 1 min
   * - flow
     - cal_fsm through OpenROAD-flow-scripts, slow and fast corners, 5% derate
     - -
     - 1
     - about 3 min

Run times are wall-clock minutes of single-threaded ngspice runs while eight ran at once, in the CI
run of ``signoff run`` on 8 cores. The whole run took 68 minutes (467 CPU-minutes), over the 30-minute aim: the
chain's fifteen mismatch samples and the two parked benches cost most. Runs that stopped early
are left out of the ranges.

The latency bench centres each step on the specification's threshold (0.39 + 0.06 i V), not on the
calibrated one, which lies within the calibration error of it. On the CI run's waveform at ss_cold,
T0 followed VIN's crossing by 8.4 ns and T6 by 9.3 ns.

The ripple bench reports the next offset tried past the largest one at which the output still
moved, so its figure bounds the shift from above in steps of 0.05 to 0.1 LSB. When no offset moved
the output, the figure is the smallest offset tried, 0.2 LSB.

The trim bench reads the carry into each bit nearest code 64, directly: slices 0 to 3 the carries
below it, slices 4 to 6 those above, so that every threshold stays on the ramp at every corner. The
other carries of a binary trim repeat these bits at other codes, where the trim gain differs by the
change of the inverter's gm along the range. Codes 0 and 127 give the range, and where their
threshold leaves the ramp, the ramp's end is taken, so the range is then a lower bound.
