cal_mux gate resistance over the detector's range

* Run at a corner with scripts/run_block.sh CORNER tests/cases/mux_gate.sp.
.param vdd=1.2
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../../spice/cal_mux.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0

* y follows x 1 mV higher, so 1 mV drives the gate at each level.
vx x 0 0.57
ey y_bias 0 x 0 1
vdrop y y_bias 1m
xgate x y en enb 0 vdd cal_mux_gate

.control
dc vx 0.33 0.81 0.005
let r_kohm = 1m / abs(i(vdrop)) / 1000
meas dc r_0v33_kohm find r_kohm at=0.33
meas dc r_0v45_kohm find r_kohm at=0.45
meas dc r_0v57_kohm find r_kohm at=0.57
meas dc r_0v63_kohm find r_kohm at=0.63
meas dc r_0v69_kohm find r_kohm at=0.69
meas dc r_0v81_kohm find r_kohm at=0.81
meas dc r_max_kohm max r_kohm
meas dc level_at_max_v max_at r_kohm
print r_0v33_kohm r_0v45_kohm r_0v57_kohm r_0v63_kohm r_0v69_kohm r_0v81_kohm r_max_kohm level_at_max_v
.endc
.end
