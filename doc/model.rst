Verilog-A model
===============

The model is one continuous-time module, ``plexflash_model`` in ``va/plexflash_model.va``, with the
ports of the subcircuit ``plexflash`` in the same order. ``make model`` compiles it with OpenVAF to
``build/osdi/plexflash_model.osdi``, and ``make test`` depends on it. The subcircuit
``plexflash_model`` in ``spice/plexflash_model.spice`` holds one instance of it, so it can stand
where ``xdut ... plexflash`` stands in ``benches/harness.spice``. The deck must load the OSDI file
and define the model card ``plexflash_fit``, whose parameters the model bench fits at each corner.

The model and its benches stand outside CI, in ``benches/model_check.toml`` (``make
model-check``), because the model's runs lost logic outputs through d_cosim in some run folders
and not in others (Design failures, The model's calibration lost logic outputs). The row
model_agreement stays open in ``signoff/pending`` until that is mended.

The model uses tanh switching and ddt-based state only. OpenVAF compiles cross, timer, transition,
idtmod and absdelay, but they give wrong results in ngspice, so none of them is used.

Equations
---------

Every control input (CAL, SEL_i and the trim bits) is read as a weight
w(x) = (1 + tanh((x - VDD/2) / control_width)) / 2.

* Mux and string. With c = w(CAL) and s_i = w(SEL_i), node a is
  a = (1 - c) VIN + c (VREFL + (VREFH - VREFL) sum_i fraction_i s_i + (1 - sum_i s_i)(open_share VDD - VREFL)).
  The last term lets a float to the attenuator's own level while no tap is selected. The string draws
  c (VREFH - VREFL) / r_string from the references.
* Attenuator. vc = gain a + share VDD + offset. VIN sees (1 - c)(VIN - open_share VDD) / r_in.
* Trim code. code_i = sum_b 2^b w(TRIM_i_b).
* Threshold. threshold_i = centre_i + slope_i (code_i - 64) + curve_i (code_i - 64)^2, at vc.
* Comparator. The overdrive is d = vc - threshold_i + hysteresis (q_i - 1/2), so the threshold sits
  half the static hysteresis below its middle while the output is high and above it while low. The
  state u_i follows tau_comparator du/dt = d / clamp - u - u^3. Small overdrives are integrated, and
  the cubic term limits u, so a step's delay grows as its overdrive falls and a slow ramp switches
  late by a lag that grows with its slope.
* Trigger. The state q_i (0 to 1) follows tau_trigger dq/dt = target - q, and a delayed copy p_i
  follows tau_hold dp/dt = q - p. While (q - p)^2 exceeds 1/4, that is for about tau_hold ln 2 after
  a switching, the target is q's own rail (the hold). Otherwise it is w'(u), a tanh of width 0.05
  about u = 0.
* Output. Each T_i is driven to q_i VDD through r_out.

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Parameter
     - Unit
     - Meaning and source
   * - control_width
     - V
     - tanh width of the control inputs, 20 mV, fixed
   * - fraction0 .. fraction6
     - 1
     - tap i as a fraction of VREFH - VREFL, referred to vc through gain, share and offset, so the
       tap's loading and its gate's drop are included (network run, CAL high, SEL_i high)
   * - r_string
     - Ohm
     - string resistance seen from the references while calibrating (network run)
   * - gain, offset
     - 1, V
     - least-squares line of vc against VIN over 0.33 to 0.81 V with CAL low (network run)
   * - share
     - 1
     - dvc/dVDD at VIN = 0.57 V, VDD within 20 mV of the corner's (network run)
   * - r_in, open_share
     - Ohm, 1
     - line of the input current against VIN: slope 1 / r_in, zero at open_share VDD (network run)
   * - centre_i, slope_i, curve_i
     - V, V, V
     - quadratic through the midpoints of slice i's rising and falling trip points at codes 16, 64
       and 112 (ramps run)
   * - hysteresis
     - V
     - static hysteresis at vc, the same for every slice (dynamics fit)
   * - tau_comparator, clamp
     - s, V
     - comparator time constant and limiting overdrive (dynamics fit)
   * - tau_trigger
     - s
     - trigger time constant (dynamics fit)
   * - tau_hold
     - s
     - time constant of the hold, set so that the model's hold equals the bank's (probes run)
   * - r_out
     - Ohm
     - output resistance, 1 kOhm, fixed

Block runs and fit
------------------

``scripts/model_bench.py`` runs the blocks at the corner through signoff's header and netlist. The
comparator bank is the drawn one (Magic's extraction, merged), and the other blocks are schematics.

* Network run, DC. Seven copies of string, mux and attenuator, each calibrating on its own tap with
  both references behind 5 Ohm, and one copy passing VIN. VIN is swept from 0.33 to 0.81 V, then VDD
  over 40 mV.
* Ramps run, transient. The bank alone, vc driven through the 5.6 kOhm rppd leg that
  ``benches/bank_step.sp`` uses, every T loaded by one sg13g2_inv_1. At each of the codes 16, 64 and
  112 (every slice at the same code), vc rests at 0.33 V for 150 ns after the code change, then ramps
  to 0.72 V and back at 1 mV/ns. Every slice must switch exactly once up and once down on each ramp.
  At 1 mV/ns the midpoints agreed within 0.16 mV with those of a ramp at 0.25 mV/ns, and within
  0.04 mV at 0.5 mV/ns (tt, code 64, scratch decks not kept).
* Probes run, transient. The bank at code 64, vc about slice 3's midpoint from the ramps run:
  centred steps of 0.5, 1 and 2 LSB at vc (15 mV), each up and down; a 2 LSB step undone 15 ns later
  in either direction, which returns the output only when the hold ends; and a crawl of 4 mV either
  side at 0.03 mV/ns, the chain ramp's slope at vc.

The dynamics fit runs the slice's equations in Python (the same equations as the Verilog-A, with
fixed 0.05 ns steps) and fits tau_comparator, clamp, tau_trigger and hysteresis to the three step
delays, the ramps' mean half width at 1 mV/ns and the crawl's half width, by least squares of the
relative errors. tau_hold then follows by bisection on the hold. The four parameters cannot meet
all five figures at once, so the fit leaves a residual of 7 to 11 % (rms, relative). It tends to
put part of the slow ramp's lag into the hysteresis (2.3 mV at vc at tt), which is larger than the
trigger's own static hysteresis. No parameter comes from a whole-chain run.

Comparison
----------

The model then calibrates in ``benches/harness.spice`` with the co-simulated logic (reset released
at 0.7 us) and quantizes VIN ramping from 0.36 to 0.78 V and back at 0.12 mV/ns (11.5 to 18.5 us).
The transistor chain runs the same ramps from 0.8 us with the model's final trim codes held as
constant sources, as ``scripts/parked.py`` holds them. Every slice must switch exactly once on each
ramp in both runs. The bench prints:

* ``transition_error_lsb``, the largest difference between the model's and the transistors' VIN at
  the 14 transitions, in LSB of 60 mV (row model_agreement, at most 0.2 LSB);
* ``model_cal_error_lsb``, the largest distance of the model's 14 transitions from the
  specification's thresholds (own row model_cal_error, at most 0.4 LSB).

Results
-------

The one CI run with the model bench in it (``.ci/run`` on a clean clone of revision 0687fb2, eight
cores) gave the figures below. The model figures come from the fitted model, the transistor
figures from the chain with the bank as drawn (extracted) and the other blocks from their
schematics. No mismatch sample was run.

.. list-table::
   :header-rows: 1

   * - Corner
     - transition_error_lsb
     - model_cal_error_lsb
     - Worst transition
     - Model's trim codes, slices 0 to 6
     - Fit residual
     - enob_bits
   * - tt
     - 0.021
     - 0.157
     - slice 6 rising
     - 57 59 60 60 60 61 63
     - 0.109
     - 2.927
   * - ss_cold
     - 0.071
     - 0.206
     - slice 0 rising
     - 92 88 83 78 73 67 61
     - 0.067
     - 2.740
   * - ff_hot
     - no figure
     - no figure
     - \-
     - \-
     - \-
     - 2.924

At ff_hot the model never saw slice 5's select rise, so the bench stopped. A run of the same bench
at tt outside CI (``signoff sim benches/model_check.toml model --corner tt --samples 0``) stopped
the same way, with cal_done lost, and one at ff_hot stopped as the CI run did. Runs of the bench made while it was written, on a model binary
compiled before the last change to the model's source, met the row at all three corners (0.021,
0.071 and 0.039 LSB) with the codes above at tt and ss_cold and 32 41 48 52 59 64 71 at ff_hot.

The largest differences at ss_cold sit on slices 0 and 4 at codes 92 and 73, where the quadratic
through codes 16, 64 and 112 misses the bank's threshold by up to about 0.07 LSB. At tt a ramp run
over codes 0 to 127 in steps of 8 put every slice within 0.04 LSB of a quadratic through codes 16
to 112 (a scratch deck, not kept), and the fit's error grows towards codes 0 and 127.

CPU time
--------

ngspice's analysis time of each run (seconds), and the whole command's user time from ``time``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Network
     - Ramps
     - Probes
     - Model
     - Transistor chain
     - Whole bench
   * - tt
     - 0.7
     - 58.3
     - 32.9
     - 4.2
     - 57.0
     - 167
   * - ss_cold
     - 0.3
     - 57.2
     - 43.0
     - 4.2
     - 57.7
     - about 168
   * - ff_hot
     - 0.3
     - 59.9
     - 28.4
     - 4.5
     - 59.7
     - about 168

The two-corner command took 337 s of user time in all. The rest of the bench (the fit, reading the
waveforms and signoff's own set-up) takes about 12 s. In CI the bench would add about 8.4
CPU-minutes at three corners, its planted fault about as much again, and the enob bench, which
repeats the block runs, about 6.7 CPU-minutes.

Planted fault
-------------

``tests/faults/wide_segment.patch`` draws segment 4 of the reference string 1 um wide instead of
4 um. Its resistance rises about four times, taps 0 to 3 fall and taps 4 to 6 rise, and the model,
which reads the taps from the network run, calibrates slices 3 and 4 about a whole LSB away from
their thresholds. The fault fails the row model_cal_error.

With the patch applied to a copy of the project, ``signoff sim signoff/plexflash.toml model --corner
tt,ss_cold --samples 0 -j 2`` (then the bench's configuration, on the model binary compiled before
the last change to the model's source) gave model_cal_error_lsb = 1.058 at tt and 1.111 at ss_cold, both
missing the row's 0.4 LSB, against 0.157 and 0.207 without it (Results). The fitted fractions moved
from 0.123 to 0.874 at tt without the patch to 0.089 to 0.906 with it. model_agreement still held
(0.027 and 0.087 LSB), because the transistor chain then runs at the model's codes. ff_hot was not
run with the patch. The pair took 332 s of user time.
