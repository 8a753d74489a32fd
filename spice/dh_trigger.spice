.subckt dh_trigger in out vdd vss

* INPUT STACK
xp_in1 stack_p in vdd vdd sg13_lv_pmos w=1.75u l=0.13u      ; with the 1.5 um NMOS puts the released trip at 0.59 V at tt (0.54 V at ss_cold); five times the first widths, so that the stack turns trip over quickly from a clamped out that moves only about 100 mV past the threshold at ss_cold (Design failures, Trim drains on the drawn output)
xp_in2 trip in stack_p vdd sg13_lv_pmos w=1.75u l=0.13u     ; same as xp_in1
xn_in2 trip in stack_n vss sg13_lv_nmos w=1.5u l=0.13u      ; the input stage loads out with 20 to 23 fF (block bench, ten corners), which the clamped out can afford
xn_in1 stack_n in vss vss sg13_lv_nmos w=1.5u l=0.13u       ; same as xn_in2

* STATIC HYSTERESIS
* The injected current comes from devices gated by in and sourced at stack_n, so it
* scales with the stack current in weak inversion (ss_cold) as in strong inversion.
* At l=0.2u the NMOS Vt is well below its minimum-length value. The static switch stays
* minimum, so the hysteresis at the input is 6.1, 3.2 and 1.0 mV at ss_cold, tt and ff_hot
* (block bench), under 1 mV at vc behind the slice's gain.
xn_static_switch static_top trip vdd vss sg13_lv_nmos w=0.15u l=0.13u   ; minimum, only enables the path while trip is high
xn_static1 static_top in static_mid vss sg13_lv_nmos w=1.2u l=0.2u      ; four times the first width against five on the stack, so the hysteresis at VIN stays under 0.07 LSB behind the clamped slice (trigger bench bounds 0.031 to 0.064 LSB); two in series: area for matching
xn_static2 static_mid in stack_n vss sg13_lv_nmos w=1.2u l=0.2u         ; same as xn_static1

* OUTPUT BUFFERS
xn_trip_b trip_b trip vss vss sg13_lv_nmos w=0.3u l=0.13u   ; light load on trip so that its folds stay away from this trip point
xp_trip_b trip_b trip vdd vdd sg13_lv_pmos w=0.6u l=0.13u   ; 2:1 for a centred buffer threshold
xn_out out trip_b vss vss sg13_lv_nmos w=0.3u l=0.13u       ; drives one sg13g2_inv_1 and xn_out_b, xp_out_b
xp_out out trip_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u       ; 2:1 for equal edges
xn_out_b out_b out vss vss sg13_lv_nmos w=0.3u l=0.13u      ; drives the hold gates and the delay RC
xp_out_b out_b out vdd vdd sg13_lv_pmos w=0.6u l=0.13u      ; 2:1 for equal edges

* GATED POSITIVE FEEDBACK
* Gated from out_b, three inversions after trip, so a path arms only once trip has
* crossed the buffer threshold and no negative hysteresis remains after release.
xp_hold1 hold_p out_b vdd vdd sg13_lv_pmos w=4u l=0.13u       ; outweighs xn_in1 so the held rising trip lies 0.4 V or more above the released one; scaled with the stack
xp_hold2 stack_n delayed hold_p vdd sg13_lv_pmos w=4u l=0.13u ; same as xp_hold1, opened by the delayed output
xn_hold1 hold_n out_b vss vss sg13_lv_nmos w=2u l=0.13u       ; outweighs xp_in1 for a held falling trip 0.4 V or more below the released one; scaled with the stack
xn_hold2 stack_p delayed hold_n vss sg13_lv_nmos w=2u l=0.13u ; same as xn_hold1, opened by the delayed output

* DELAYED NEGATIVE FEEDBACK
xr_delay out_b rc vss rppd w=0.5u l=36u b=7     ; about 150 kOhm in eight 36 um legs, sets the hold with xc_delay (35 ns at tt)
xc_delay rc vss cap_cmim w=10u l=10u            ; 150 fF, large against the rppd and receiver loads

* RECEIVER
* A Schmitt stage, so the slow RC edge gives one clean edge on delayed.
xp_receiver1 receiver_p rc vdd vdd sg13_lv_pmos w=0.3u l=0.13u          ; 2:1 against the NMOS for balanced rising and falling hold
xp_receiver2 delayed rc receiver_p vdd sg13_lv_pmos w=0.3u l=0.13u      ; same as xp_receiver1
xn_receiver2 delayed rc receiver_n vss sg13_lv_nmos w=0.15u l=0.13u     ; minimum, load is four hold gates
xn_receiver1 receiver_n rc vss vss sg13_lv_nmos w=0.15u l=0.13u         ; same as xn_receiver2
xn_receiver_feedback receiver_n delayed vdd vss sg13_lv_nmos w=0.15u l=0.13u   ; minimum, gives 0.32 to 0.34 V of receiver hysteresis (tt, ss_cold, ff_hot)
xp_receiver_feedback receiver_p delayed vss vdd sg13_lv_pmos w=0.15u l=0.13u   ; minimum, as xn_receiver_feedback
xc_receiver delayed vss cap_cmim w=4u l=4u    ; 24 fF slows the receiver's regeneration, so the solver's first long step into it converges (doc/failures.rst)

.ends dh_trigger
