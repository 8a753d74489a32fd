Design review
=============

The plan was reviewed twice before design work, each time by reviewers who saw only the
specification and the plan. The first review (F1 to F9) worked each case by hand from the kit's
model files. The second (S1 to S5) read the plan and the specification, and its cases were then
checked here by the shortest simulation that shows them. A review of the first working cut (R1 to
R5) read its netlists, benches and records, and a review of the drawn bank (R6 to R10) read the
extracted netlists, the benches and the notes. The table keeps the failing case, its
severity, what was done about it, and the bench or run that covers it. Rows in `signoff/plexflash.toml`
are named as in the sign-off output.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 30 21

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - Binary trim from minimum fingers: the MSB step is random (sigma one to three steps,
       0.6 LSB worst over 21 slices) and 126 unit gates load vc with 40 to 54 fF per slice.
     - blocks
     - Trim units sit off vc, on a replica bias at the slice's trip point, with their drains
       switched onto the comparator output. Each unit is sized for a current sigma of 5% or less.
     - ``trim`` bench with three mismatch samples a corner (rows trim_step, trim_range);
       ``chain`` with mismatch (cal_error)
   * - F2
     - At minimum length Vtn + abs(Vtp) is above VDD at ss_cold, so the trim gain falls three to
       five times against ff_hot and six bits give 1.3 LSB of range.
     - blocks
     - Long-channel inverter, replica and trim units. Seven bits, range sized at ss_cold and step at
       ff_hot.
     - ``trim`` at every corner; k sweep (``scripts/ksweep.py``) at three corners
   * - F3
     - A 30 mV spike reaches vc as 5 to 6 mV and needs about 3.6 tau to clear at ff_hot, longer than
       a 5 ns hold, so the output toggles twice more.
     - blocks
     - Hold of at least 13 ns at ff_hot and at most 60 ns at ss_cold from an rppd and cap_cmim delay
       (25.0 ns at ff_hot, 50.4 ns at ss_cold on the block bench, schematic).
     - ``spike`` row at every corner; row trigger_hold (``dh_trigger`` bench) at every corner;
       planted fault ``short_hold``
   * - F4
     - With the input parked on a threshold the released trigger sags off the rails, its delay
       chain re-arms the feedback, and the slice runs as a relaxation oscillator.
     - blocks
     - A small static hysteresis in the trigger and a delay stage with hysteresis of its own.
     - ``trigger`` row (trigger_settles) at every corner, parked on each measured threshold and at
       plus and minus 0.03 LSB; ``power`` row at midscale
   * - F5
     - The bank gates at ss_cold sit near threshold at midscale: 44 kOhm, 19 mV of drop and a bank A
       against bank B mismatch of 0.13 LSB.
     - likely miss
     - Gates of 8/0.5 um N and 16/0.5 um P (the long channel has the lower Vt): 2.1 kOhm at worst
       over 0.33 to 0.81 V at ss_cold.
     - DC sweep of the gate at ss_cold (``tests/cases/mux_gate.sp``, ``doc/blocks.rst``); ``chain``
       at ss_cold with mismatch
   * - F6
     - 50 Ohm of reference impedance moves taps 0 and 6 by 11 mV, and loading by R_in moves tap 1
       by 1.6 mV.
     - likely miss
     - References of 5 Ohm or less in every bench. String of 2 kOhm. Taps placed by rppd ratio for
       their own load (``scripts/ref_taps.py``). Enable switch 240/0.13 um with its mean resistance
       taken out of the bottom segment, 3.4 Ohm of spread.
     - ``chain`` at every corner with 5 Ohm references
   * - F7
     - A trip point moves with VDD as 0.5 + d/(2H), so slice 6 sees 0.49 LSB of ripple shift at
       ss_cold.
     - likely miss
     - Superseded by S1, which corrects the formula. The k sweep reports dVtrip/dVDD per slice.
     - ``ripple`` row at every corner
   * - F8
     - Three clocks per decision leave 50 ns of settling, so at ss_cold the comparator resolves
       only 2 mV at vc.
     - likely miss
     - Four clocks per decision, a parameter of ``cal_fsm``. With a two-flop synchronizer that gives
       100 ns of settling (200 ns for a slice's first decision), not the 150 ns of the plan. On the
       present slice three clocks moved codes by up to 8 at ss_cold, and four are marginal: a
       code change disturbs rep, which settles in about 50 ns, and a decision close to its
       threshold can be misread (Testbenches and run times, Clocks per decision and Further seeds
       at ss_cold). cal_error holds under three seeds. Four and eight clocks were not compared.
     - ``chain`` at ss_cold with five samples under three seeds, and with three clocks against
       four (outside CI); the logic bench checks the decision timing
   * - F9
     - The overdrive at vc builds with tau after the 50% crossing, so at ss_cold the input network
       costs 1.7 tau and the latency margin falls under 1 ns.
     - margin risk
     - tau kept at or under 1.5 ns by keeping the trim off vc.
     - ``latency`` row at every corner
   * - S1
     - The ripple budget assumed Vtn equal to abs(Vtp). With 0.2 V and 0.36 V the trip point moves
       as (Vtrip - Vtn)/(VDD - Vtn - abs(Vtp)) per volt of VDD, and slice 6 misses 0.4 LSB even at tt
       with a VDD share of 0.381.
     - likely miss
     - The attenuator's VDD share is lowered to 0.295, the largest that keeps 20 mV x 4 x abs(s - share)
       at 0.3 LSB or less on every slice at tt, ss_cold and ff_hot (s measured 0.35 to 0.51). The k
       values were chosen after it.
     - ``ripple`` row at every corner; k sweep table
   * - S2
     - A level-sensitive cal_req held high restarts calibration on every clock, and a stale
       cal_done can be read during a new calibration.
     - likely miss
     - cal_req is synchronised and acted on at its rising edge only, and cal_done clears when a
       request is accepted.
     - logic bench (held request, second request during calibration); planted fault
       ``level_request``
   * - S3
     - A ramp with and without ripple reads the first crossing after a ripple peak, which can pass a
       true shift of 0.42 LSB, and several edges per crossing make the reading ambiguous.
     - likely miss
     - The ``ripple`` bench parks VIN at fixed offsets below the rising and above the falling
       threshold, two ripple periods each, and reports the next offset past the largest one that
       still moved the output.
     - ``ripple`` row
   * - S4
     - 15 mV of final overdrive at ss_cold moves a 15 fF comparator output too slowly for a 4 ns
       comparator budget, so latency reaches 15.5 ns.
     - likely miss
     - Main inverter at 0.5 um, trim units on 8 and 5 um channels with switches gated so that the
       P side is hidden at ss_cold. The comparator alone answers 15 mV in 3.6 to 4.3 ns at ss_cold
       (``doc/comparator.rst``), still above the 4 ns line on four slices.
     - ``latency`` row at every corner
   * - S5
     - The crossing runs left out fast and hot at low supply and the passives opposed to the
       transistors, where the trigger's hold is shortest against the slowest comparator.
     - margin risk
     - Both added to the crossing runs. The trigger's block bench ran at all ten crossings,
       including ss with bcs passives and ff with wcs passives (hold 35.7 and 35.6 ns).
     - Dynamic-hysteresis trigger, Results; the other blocks' crossing runs in Block notes
       (``make crossing``)
   * - R1
     - The trim units were 0.016 um x nn and 0.0128 um x np wide (0.272 um for nn = 17), and the
       kit's PCells draw a finger under 0.3 um that is no multiple of 10 nm without contacts.
     - blocks
     - Every trim unit width is rounded to the 10 nm grid in the comparator netlist. The k sweep
       was rerun and gave the same finger pairs.
     - k sweep (``scripts/ksweep.py``, table and plot in the comparator notes); the drawn bank
       passes DRC and LVS (``signoff run signoff/comp_bank.toml``); ``trim`` and ``chain`` rows in
       the CI run, schematic
   * - R2
     - The hold paths' middle nodes ``hold_p`` and ``hold_n`` float when both devices are off, and
       were seen 0.11 V above VDD at ss_cold.
     - solver and charge
     - No change: about 0.1 fC, small against the stack nodes, and a path conducts only after its
       first device has set the node (Dynamic-hysteresis trigger, Floating hold-path nodes).
     - copies of the trim bench with both nodes tied to their rails through 1 GOhm (stops
       unchanged, 3 of 4); ``dh_trigger`` block bench at ten corners
   * - R3
     - Latency at ss_cold was 9.89 ns on the schematic against 12 ns, so the layout's wiring could
       use up the margin.
     - margin
     - The comparator outputs were shortened first (about 70 fF of wiring to 33 fF), then the
       trigger was drawn as one group (inner nodes 20 to 25 fF down to 1 to 8 fF), then the trim
       drain nets were spaced and the trigger moved clear of the trim spines, and the bit buffers
       went (R4). The extracted bank meets 12 ns at tt (10.47 ns) and ff_hot (7.28 ns) and misses
       it at ss_cold (22.28 ns on the bank alone, 26.96 ns in the whole chain). Layout alone cannot
       close ss_cold. Two circuit changes that met it on the drawn bank (an output clamp with a
       larger trigger stage, 11.56 ns, and a preamplifier in front of the trigger, 8.79 ns) broke
       the parked-input row, the first through a counting error of that row (R6) and the second by
       too little hysteresis against the trigger's own couplings (Comparator bank layout, Load on
       the comparator output, Circuit changes tried). The trim drains then came off the output
       behind cascodes (R7), and both latency rows are met at the three corners on the extracted
       bank.
     - ``bank_step`` row of ``signoff/comp_bank.toml`` and ``latency`` row of
       ``signoff/plexflash.toml`` at three corners on the extracted bank, CI run
   * - R4
     - Every slice carried 28 transistors of bit buffers for bits that change only during
       calibration, about a third of the circuit's transistors.
     - cost
     - Removed. The trim bits drive the switch gates directly: a switch is in series with a
       saturated long-channel unit, and its gate-drain capacitance when on (0.13 to 1.0 fF at tt) is
       under 2 % of the load on the comparator output, so the buffers had no purpose that a run could show. On the schematic
       the chain at tt gave the same figures without them (cal_error 0.1282 LSB, raw_error
       0.26299 LSB) in 231 instead of 347 CPU seconds, side by side. The slice lost its two
       logic rows, and the drawn bank went from 192.40 to 160.46 um in height.
     - comparator netlist, trim switches; ``signoff sim signoff/plexflash.toml chain --corner tt
       --samples 0`` with and without the buffers; CI run
   * - R5
     - ``scripts/measure.py trim`` ended in a Python traceback on a record that stopped early.
     - measurement
     - Every mode checks that its windows lie inside the record and prints a plain error.
     - ``tests/test_measure.py`` (a record cut short in each mode fails with a plain error)
   * - R6
     - The parked-input count took a slice's one clean switching as extra whenever its static
       hysteresis at VIN exceeded 0.06 LSB: the slice switched after VIN had moved on to the next
       slice's levels, in that slice's window. Slice 6 in the same case, or an output stuck for the
       whole run, counted nothing, and no bench measured the hysteresis at VIN.
     - measurement
     - The count runs over the whole parked run, which now ends 0.2 LSB past the top threshold:
       every output may switch up once, and an output that never does counts in silent_outputs
       (own row trigger_parked_switch). The same run crawls VIN across each threshold and back at
       0.015 mV/ns and bounds each slice's static hysteresis at VIN from above (own row
       hysteresis_at_vin, at most 0.1 LSB).
     - ``tests/test_parked.py``; ``trigger`` bench at three corners (rows trigger_settles,
       trigger_parked_switch, hysteresis_at_vin), CI run
   * - R7
     - The trim switches work in triode, so at code 64 the wiring of tn6 and tp0 to tp5 (about
       154 fF) rode on every comparator output, and the comment that called the P switches cascodes
       did not hold. The bank bench tested code 64 only.
     - blocks
     - The switches join their groups to a sum node per polarity, and one saturated cascode per
       polarity, biased from rep, joins each sum node to out. A diode-connected inverter on out
       limits its swing, and the trigger's input stage and hold pairs are five times as wide.
       The bank answers in 4.18, 9.59 and 3.29 ns at tt, ss_cold and ff_hot, and the whole chain
       in 4.79, 10.40 and 3.90 ns (extracted bank, CI run), against 22.28 and 26.96 ns before at
       ss_cold. The aim of 9 ns
       or less at ss_cold on the bank is not reached.
     - ``bank_step`` of ``signoff/comp_bank.toml`` and ``latency`` of ``signoff/plexflash.toml``
       at three corners, CI run; ``make bank-corners`` (codes 0, 64 and 127 at nine conditions,
       Comparator bank layout)
   * - R8
     - ``delayed`` couples onto c_i, the trigger's inverting input, so its kick at release points
       back across the threshold, and a slice from the low tail of the hysteresis spread can
       re-trigger after every hold. The whole-chain parked bench runs without mismatch.
     - likely miss
     - c_i runs between vss shields, and the trigger's input sits at the end of its rows, clear of
       the nets that switch at release (delayed, rc, the receiver, out_b and t_i no longer couple to
       c_i). The trigger's block bench parks its input with mismatch samples, driven as the clamped
       slice output with the extracted couplings doubled, and reads the kick back towards the
       threshold at release.
     - ``dh_trigger`` block bench, rows trigger_parked and trigger_kick (hysteresis at least twice
       the kick) with five samples at three corners, CI run
   * - R9
     - The merge of the extracted netlist moved every coupling under 0.2 fF to vss whatever its
       nets, including small couplings onto c_i, vc and the trigger's inner nodes, which the spike
       and parked rows depend on.
     - measurement
     - Couplings that touch the comparator outputs, vc, rep, the trim nets or the trigger's input
       stack are kept at any size, and the merge prints what it moved per net.
     - ``tests/test_merge_extracted.py`` (a 0.1 fF coupling on c0 survives); ``spike`` and
       ``trigger`` at tt and ss_cold on the merged netlist and on Magic's own (Testbenches and run
       times)
   * - R10
     - ``raw_error_lsb`` is a bound where a slice does not cross the untrimmed ramp, and the nearer
       ramp end can be the wrong one. The ripple row's 0.3 LSB is the smallest offset tried, so it
       is an upper bound, and the README showed both as figures.
     - measurement
     - ``measure.py chain`` reads the bit's state to pick the ramp end and prints a comment that
       the figure is a lower bound where any slice did not cross. The README writes the ripple
       figure as a bound.
     - ``tests/test_measure.py`` (slice 0 low through the whole ramp reads 7 LSB); README results
   * - R11
     - With codes held, a temperature change moves thresholds past 0.4 LSB, and the datasheet did
       not say so.
     - datasheet
     - The datasheet asks for cal_req after a temperature change.
     - chain runs with codes held, outside CI and not kept
