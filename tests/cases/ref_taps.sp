ref_string tap voltages with node a's load, calibration on

* Run at a corner with scripts/run_block.sh CORNER tests/cases/ref_taps.sp.
.param vdd=1.2
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../../spice/ref_string.spice
.include ../../spice/cal_mux.spice
.include ../../spice/attenuator.spice

* One copy of string, mux and attenuator for each selected tap, so a single operating point
* gives every tap under its own load. The references come through 5 Ohm, as in the benches.
.subckt loaded_string vdd sel0 sel1 sel2 sel3 sel4 sel5 sel6
vrefl_source refl_source 0 0.33
rrefl refl_source vrefl 5
vrefh_source refh_source 0 0.81
rrefh refh_source vrefh 5
vsignal vin 0 0.57
xstring vrefl vrefh tap0 tap1 tap2 tap3 tap4 tap5 tap6 vdd vdd 0 ref_string
xmux vin a tap0 tap1 tap2 tap3 tap4 tap5 tap6 vdd sel0 sel1 sel2 sel3 sel4 sel5 sel6 vdd 0 cal_mux
xatt a vc vdd 0 attenuator
.ends loaded_string

vdd vdd 0 {vdd}
x0 vdd vdd 0 0 0 0 0 0 loaded_string
x1 vdd 0 vdd 0 0 0 0 0 loaded_string
x2 vdd 0 0 vdd 0 0 0 0 loaded_string
x3 vdd 0 0 0 vdd 0 0 0 loaded_string
x4 vdd 0 0 0 0 vdd 0 0 loaded_string
x5 vdd 0 0 0 0 0 vdd 0 loaded_string
x6 vdd 0 0 0 0 0 0 vdd loaded_string

.control
op
let err_0_mv = (v(x0.tap0) - 0.39) * 1000
let err_1_mv = (v(x1.tap1) - 0.45) * 1000
let err_2_mv = (v(x2.tap2) - 0.51) * 1000
let err_3_mv = (v(x3.tap3) - 0.57) * 1000
let err_4_mv = (v(x4.tap4) - 0.63) * 1000
let err_5_mv = (v(x5.tap5) - 0.69) * 1000
let err_6_mv = (v(x6.tap6) - 0.75) * 1000
let errors = vector(7)
let errors[0] = abs(err_0_mv)
let errors[1] = abs(err_1_mv)
let errors[2] = abs(err_2_mv)
let errors[3] = abs(err_3_mv)
let errors[4] = abs(err_4_mv)
let errors[5] = abs(err_5_mv)
let errors[6] = abs(err_6_mv)
let tap_error_mv = vecmax(errors)
let string_current_ua = abs(i(v.x0.vrefh_source)) * 1e6
print err_0_mv err_1_mv err_2_mv err_3_mv err_4_mv err_5_mv err_6_mv tap_error_mv string_current_ua
.endc
.end
