* Written by scripts/harness.py; edit the script, not this file.

* LOGIC AND BRIDGES
* Included by every bench that calibrates. The deck sets t_reset (rst_n release) before it.
* The d_cosim input vector is [t6..t0 cal_req rst_n clk] and the output vector
* [trim_6_6..trim_0_0 sel6..sel0 cal_done cal], first node most significant.
.model to_digital adc_bridge in_low={vdd/2-1m} in_high={vdd/2+1m} rise_delay=0.1n fall_delay=0.1n
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
.model cal_fsm_vl d_cosim simulation="$ROOT/build/cosim/cal_fsm_cosim.so" delay=1n

* CLOCK, RESET, REQUEST
* The clock feeds only the logic, so it is made digital. An analog pulse cost every period about
* 24 extra time points at its edges in the chain at tt.
vclk_control clk_control 0 0
aclk clk_control d_clk clock
.model clock d_osc cntl_array=[-1 1] freq_array=[20meg 20meg] duty_cycle=0.5 init_phase=0
+ rise_delay=0.1n fall_delay=0.1n
vrst rst_source 0 pwl(0 0 {t_reset} 0 {t_reset+0.2n} {vdd})
rrst rst_source rst_n 50
vreq cal_req 0 0

* CALIBRATION LOGIC
aadc [t6 t5 t4 t3 t2 t1 t0 cal_req rst_n]
+ [d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_cal_req d_rst_n] to_digital
afsm [d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_cal_req d_rst_n d_clk]
+ [
+ d_trim_6_6 d_trim_6_5 d_trim_6_4 d_trim_6_3 d_trim_6_2 d_trim_6_1 d_trim_6_0 d_trim_5_6
+ d_trim_5_5 d_trim_5_4 d_trim_5_3 d_trim_5_2 d_trim_5_1 d_trim_5_0 d_trim_4_6 d_trim_4_5
+ d_trim_4_4 d_trim_4_3 d_trim_4_2 d_trim_4_1 d_trim_4_0 d_trim_3_6 d_trim_3_5 d_trim_3_4
+ d_trim_3_3 d_trim_3_2 d_trim_3_1 d_trim_3_0 d_trim_2_6 d_trim_2_5 d_trim_2_4 d_trim_2_3
+ d_trim_2_2 d_trim_2_1 d_trim_2_0 d_trim_1_6 d_trim_1_5 d_trim_1_4 d_trim_1_3 d_trim_1_2
+ d_trim_1_1 d_trim_1_0 d_trim_0_6 d_trim_0_5 d_trim_0_4 d_trim_0_3 d_trim_0_2 d_trim_0_1
+ d_trim_0_0 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_cal_done d_cal] cal_fsm_vl
adac [
+ d_trim_6_6 d_trim_6_5 d_trim_6_4 d_trim_6_3 d_trim_6_2 d_trim_6_1 d_trim_6_0 d_trim_5_6
+ d_trim_5_5 d_trim_5_4 d_trim_5_3 d_trim_5_2 d_trim_5_1 d_trim_5_0 d_trim_4_6 d_trim_4_5
+ d_trim_4_4 d_trim_4_3 d_trim_4_2 d_trim_4_1 d_trim_4_0 d_trim_3_6 d_trim_3_5 d_trim_3_4
+ d_trim_3_3 d_trim_3_2 d_trim_3_1 d_trim_3_0 d_trim_2_6 d_trim_2_5 d_trim_2_4 d_trim_2_3
+ d_trim_2_2 d_trim_2_1 d_trim_2_0 d_trim_1_6 d_trim_1_5 d_trim_1_4 d_trim_1_3 d_trim_1_2
+ d_trim_1_1 d_trim_1_0 d_trim_0_6 d_trim_0_5 d_trim_0_4 d_trim_0_3 d_trim_0_2 d_trim_0_1
+ d_trim_0_0 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_cal_done d_cal]
+ [
+ trim_6_6 trim_6_5 trim_6_4 trim_6_3 trim_6_2 trim_6_1 trim_6_0 trim_5_6 trim_5_5 trim_5_4
+ trim_5_3 trim_5_2 trim_5_1 trim_5_0 trim_4_6 trim_4_5 trim_4_4 trim_4_3 trim_4_2 trim_4_1
+ trim_4_0 trim_3_6 trim_3_5 trim_3_4 trim_3_3 trim_3_2 trim_3_1 trim_3_0 trim_2_6 trim_2_5
+ trim_2_4 trim_2_3 trim_2_2 trim_2_1 trim_2_0 trim_1_6 trim_1_5 trim_1_4 trim_1_3 trim_1_2
+ trim_1_1 trim_1_0 trim_0_6 trim_0_5 trim_0_4 trim_0_3 trim_0_2 trim_0_1 trim_0_0 sel6 sel5 sel4
+ sel3 sel2 sel1 sel0 cal_done cal] to_analog

* REFERENCES
* 5 Ohm is the largest source impedance the datasheet allows.
vrefl_source vrefl_ideal 0 0.33
rrefl vrefl_ideal vrefl 5
vrefh_source vrefh_ideal 0 0.81
rrefh vrefh_ideal vrefh 5

* DEVICE UNDER TEST
xdut vin vrefl vrefh t0 t1 t2 t3 t4 t5 t6 cal sel0 sel1 sel2
+ sel3 sel4 sel5 sel6 trim_0_0 trim_0_1 trim_0_2 trim_0_3 trim_0_4 trim_0_5 trim_0_6 trim_1_0
+ trim_1_1 trim_1_2 trim_1_3 trim_1_4 trim_1_5 trim_1_6 trim_2_0 trim_2_1 trim_2_2 trim_2_3
+ trim_2_4 trim_2_5 trim_2_6 trim_3_0 trim_3_1 trim_3_2 trim_3_3 trim_3_4 trim_3_5 trim_3_6
+ trim_4_0 trim_4_1 trim_4_2 trim_4_3 trim_4_4 trim_4_5 trim_4_6 trim_5_0 trim_5_1 trim_5_2
+ trim_5_3 trim_5_4 trim_5_5 trim_5_6 trim_6_0 trim_6_1 trim_6_2 trim_6_3 trim_6_4 trim_6_5
+ trim_6_6 vdd 0 plexflash

* OUTPUT LOADS
* one kit inverter on each T, fed apart so that the quantizer's supply current is its own
vload vdd_load 0 {vdd}
xload0 t0_b t0 vdd_load 0 sg13g2_inv_1
xload1 t1_b t1 vdd_load 0 sg13g2_inv_1
xload2 t2_b t2 vdd_load 0 sg13g2_inv_1
xload3 t3_b t3 vdd_load 0 sg13g2_inv_1
xload4 t4_b t4 vdd_load 0 sg13g2_inv_1
xload5 t5_b t5 vdd_load 0 sg13g2_inv_1
xload6 t6_b t6 vdd_load 0 sg13g2_inv_1
