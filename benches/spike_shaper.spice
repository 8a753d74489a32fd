* Written by scripts/harness.py; edit the script, not this file.

* SPIKE SHAPER
* A 2 ns pulse starts about 1 ns after any T crosses VDD/2: spike_up after a rising T,
* spike_down after a falling one. It reads the harness's bridged copies d_t0..d_t6.
.model spike_early d_buffer rise_delay=0.8n fall_delay=0.8n
.model spike_late d_buffer rise_delay=2.8n fall_delay=2.8n
.model spike_not d_inverter rise_delay=0.05n fall_delay=0.05n
.model spike_and d_and rise_delay=0.05n fall_delay=0.05n
.model spike_or d_or rise_delay=0.05n fall_delay=0.05n
.model spike_out dac_bridge out_low=0 out_high=1 t_rise=0.2n t_fall=0.2n

aearly0 d_t0 early0 spike_early
alate0 d_t0 late0 spike_late
aearly_n0 early0 early_n0 spike_not
alate_n0 late0 late_n0 spike_not
arise0 [early0 late_n0] rise0 spike_and
afall0 [early_n0 late0] fall0 spike_and
aearly1 d_t1 early1 spike_early
alate1 d_t1 late1 spike_late
aearly_n1 early1 early_n1 spike_not
alate_n1 late1 late_n1 spike_not
arise1 [early1 late_n1] rise1 spike_and
afall1 [early_n1 late1] fall1 spike_and
aearly2 d_t2 early2 spike_early
alate2 d_t2 late2 spike_late
aearly_n2 early2 early_n2 spike_not
alate_n2 late2 late_n2 spike_not
arise2 [early2 late_n2] rise2 spike_and
afall2 [early_n2 late2] fall2 spike_and
aearly3 d_t3 early3 spike_early
alate3 d_t3 late3 spike_late
aearly_n3 early3 early_n3 spike_not
alate_n3 late3 late_n3 spike_not
arise3 [early3 late_n3] rise3 spike_and
afall3 [early_n3 late3] fall3 spike_and
aearly4 d_t4 early4 spike_early
alate4 d_t4 late4 spike_late
aearly_n4 early4 early_n4 spike_not
alate_n4 late4 late_n4 spike_not
arise4 [early4 late_n4] rise4 spike_and
afall4 [early_n4 late4] fall4 spike_and
aearly5 d_t5 early5 spike_early
alate5 d_t5 late5 spike_late
aearly_n5 early5 early_n5 spike_not
alate_n5 late5 late_n5 spike_not
arise5 [early5 late_n5] rise5 spike_and
afall5 [early_n5 late5] fall5 spike_and
aearly6 d_t6 early6 spike_early
alate6 d_t6 late6 spike_late
aearly_n6 early6 early_n6 spike_not
alate_n6 late6 late_n6 spike_not
arise6 [early6 late_n6] rise6 spike_and
afall6 [early_n6 late6] fall6 spike_and

arise_any [rise0 rise1 rise2 rise3 rise4 rise5 rise6] rise_any spike_or
afall_any [fall0 fall1 fall2 fall3 fall4 fall5 fall6] fall_any spike_or
aspike [rise_any fall_any] [spike_up spike_down] spike_out
