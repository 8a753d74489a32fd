cal_fsm d_cosim smoke test

* COSIM HOOKUP
* The library comes from `make cosim` and the deck runs from the repository
* root, so the path in the model line is relative to it:
*
*   .model cal_fsm_vl d_cosim simulation="build/cosim/cal_fsm_cosim.so" delay=1n
*
*   afsm [t6 t5 t4 t3 t2 t1 t0 cal_req rst_n clk]
*   + [trim_6_6 trim_6_5 trim_6_4 trim_6_3 trim_6_2 trim_6_1 trim_6_0
*   +  trim_5_6 trim_5_5 trim_5_4 trim_5_3 trim_5_2 trim_5_1 trim_5_0
*   +  trim_4_6 trim_4_5 trim_4_4 trim_4_3 trim_4_2 trim_4_1 trim_4_0
*   +  trim_3_6 trim_3_5 trim_3_4 trim_3_3 trim_3_2 trim_3_1 trim_3_0
*   +  trim_2_6 trim_2_5 trim_2_4 trim_2_3 trim_2_2 trim_2_1 trim_2_0
*   +  trim_1_6 trim_1_5 trim_1_4 trim_1_3 trim_1_2 trim_1_1 trim_1_0
*   +  trim_0_6 trim_0_5 trim_0_4 trim_0_3 trim_0_2 trim_0_1 trim_0_0
*   +  sel6 sel5 sel4 sel3 sel2 sel1 sel0 cal_done cal] cal_fsm_vl
*
* The first node in a bracket is the vector's most significant bit, so din[9]
* (t6) comes first and din[0] (clk) last, and dout[57] (trim_6_6) comes first
* and dout[0] (cal) last. Node trim_i_b is bit b of slice i's code (trim[7*i+b]).
* The constant t pattern gives a different code on neighbouring slices, and
* slice 3 compares its own MSB (t3 follows trim_3_6), which settles on 63 and
* would read 126 with the bits of a code reversed. The expected codes are
* 0, 0, 127, 63, 0, 127 and 0 for slices 0 to 6.
*
* Bits 32 and up of dout reach ngspice correctly only because the shim's
* 32-bit shift is widened when the library is built. Every output reads 0,
* not its reset value, until the first input event reaches the library.

* BENCH SOURCES
.model clock d_osc cntl_array=[-1 1] freq_array=[20meg 20meg] duty_cycle=0.5
+ init_phase=0 rise_delay=100p fall_delay=100p
.model high d_pullup
.model low d_pulldown
.model inv d_inverter rise_delay=100p fall_delay=100p
.model flop d_dff clk_delay=100p ic=0

aclk 0 clk clock
aclk_n clk clk_n inv
ahigh one high

* rst_n rises on the third falling clock edge
areset1 one clk_n null null reset1 null flop
areset2 reset1 clk_n null null reset2 null flop
areset3 reset2 clk_n null null rst_n null flop

* Comparator outputs, t = 101x011 with slice 3 tripping between codes 63 and 64
.model buffer d_buffer rise_delay=100p fall_delay=100p
at0 t0 high
at1 t1 high
at2 t2 low
at3 trim_3_6 t3 buffer
at4 t4 high
at5 t5 low
at6 t6 high
areq cal_req low

* DEVICE UNDER TEST
.model cal_fsm_vl d_cosim simulation="build/cosim/cal_fsm_cosim.so" delay=1n

afsm [t6 t5 t4 t3 t2 t1 t0 cal_req rst_n clk]
+ [trim_6_6 trim_6_5 trim_6_4 trim_6_3 trim_6_2 trim_6_1 trim_6_0
+  trim_5_6 trim_5_5 trim_5_4 trim_5_3 trim_5_2 trim_5_1 trim_5_0
+  trim_4_6 trim_4_5 trim_4_4 trim_4_3 trim_4_2 trim_4_1 trim_4_0
+  trim_3_6 trim_3_5 trim_3_4 trim_3_3 trim_3_2 trim_3_1 trim_3_0
+  trim_2_6 trim_2_5 trim_2_4 trim_2_3 trim_2_2 trim_2_1 trim_2_0
+  trim_1_6 trim_1_5 trim_1_4 trim_1_3 trim_1_2 trim_1_1 trim_1_0
+  trim_0_6 trim_0_5 trim_0_4 trim_0_3 trim_0_2 trim_0_1 trim_0_0
+  sel6 sel5 sel4 sel3 sel2 sel1 sel0 cal_done cal] cal_fsm_vl

* READOUT
.model to_analog dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p

aread [rst_n cal cal_done sel0 sel6
+  trim_6_6 trim_6_5 trim_6_4 trim_6_3 trim_6_2 trim_6_1 trim_6_0
+  trim_5_6 trim_5_5 trim_5_4 trim_5_3 trim_5_2 trim_5_1 trim_5_0
+  trim_4_6 trim_4_5 trim_4_4 trim_4_3 trim_4_2 trim_4_1 trim_4_0
+  trim_3_6 trim_3_5 trim_3_4 trim_3_3 trim_3_2 trim_3_1 trim_3_0
+  trim_2_6 trim_2_5 trim_2_4 trim_2_3 trim_2_2 trim_2_1 trim_2_0
+  trim_1_6 trim_1_5 trim_1_4 trim_1_3 trim_1_2 trim_1_1 trim_1_0
+  trim_0_6 trim_0_5 trim_0_4 trim_0_3 trim_0_2 trim_0_1 trim_0_0]
+ [v_rst_n v_cal v_cal_done v_sel0 v_sel6
+  b66 b65 b64 b63 b62 b61 b60 b56 b55 b54 b53 b52 b51 b50
+  b46 b45 b44 b43 b42 b41 b40 b36 b35 b34 b33 b32 b31 b30
+  b26 b25 b24 b23 b22 b21 b20 b16 b15 b14 b13 b12 b11 b10
+  b06 b05 b04 b03 b02 b01 b00] to_analog

.option noinit

.control
set num_threads=1
tran 1n 12u

meas tran reset_release when v(v_rst_n)=0.5 rise=1
meas tran cal_rise when v(v_cal)=0.5 rise=1
meas tran cal_fall when v(v_cal)=0.5 fall=1
meas tran done_rise when v(v_cal_done)=0.5 rise=1
meas tran sel0_rise when v(v_sel0)=0.5 rise=1
meas tran sel6_fall when v(v_sel6)=0.5 fall=1

let cal_rise_us = cal_rise / 1u
let cal_cycles = (cal_fall - cal_rise) / 50n
let done_rise_cycles = (done_rise - cal_rise) / 50n
let start_cycles = (cal_rise - reset_release) / 50n
let sel_cycles = (sel6_fall - sel0_rise) / 50n

* codes at the end of the run
let n = length(time) - 1
let code_0 = 64*b06[n] + 32*b05[n] + 16*b04[n] + 8*b03[n] + 4*b02[n] + 2*b01[n] + b00[n]
let code_1 = 64*b16[n] + 32*b15[n] + 16*b14[n] + 8*b13[n] + 4*b12[n] + 2*b11[n] + b10[n]
let code_2 = 64*b26[n] + 32*b25[n] + 16*b24[n] + 8*b23[n] + 4*b22[n] + 2*b21[n] + b20[n]
let code_3 = 64*b36[n] + 32*b35[n] + 16*b34[n] + 8*b33[n] + 4*b32[n] + 2*b31[n] + b30[n]
let code_4 = 64*b46[n] + 32*b45[n] + 16*b44[n] + 8*b43[n] + 4*b42[n] + 2*b41[n] + b40[n]
let code_5 = 64*b56[n] + 32*b55[n] + 16*b54[n] + 8*b53[n] + 4*b52[n] + 2*b51[n] + b50[n]
let code_6 = 64*b66[n] + 32*b65[n] + 16*b64[n] + 8*b63[n] + 4*b62[n] + 2*b61[n] + b60[n]
let cal_end = v(v_cal)[n]
let cal_done_end = v(v_cal_done)[n]

print cal_rise_us start_cycles cal_cycles done_rise_cycles sel_cycles
print cal_end cal_done_end
print code_0 code_1 code_2 code_3 code_4 code_5 code_6
.endc

.end
