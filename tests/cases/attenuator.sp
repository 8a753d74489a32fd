attenuator gain, supply share and input resistance

* Run at a corner with scripts/run_block.sh CORNER tests/cases/attenuator.sp.
.param vdd=1.2
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../../spice/attenuator.spice

vdd vdd 0 {vdd}
va a 0 0.57
xatt a vc vdd 0 attenuator

.control
dc va 0.33 0.81 0.01
let vdd_v = v(vdd)[0]
meas dc vc_low find v(vc) at=0.33
meas dc vc_high find v(vc) at=0.81
let gain = (vc_high - vc_low) / 0.48
let offset_v = vc_low - gain * 0.33
let share = offset_v / vdd_v
let rin = deriv(v(a)) / deriv(-i(va))
meas dc rin_min min rin
meas dc rin_max max rin
let rin_min_kohm = rin_min / 1000
let rin_max_kohm = rin_max / 1000
print gain offset_v share rin_min_kohm rin_max_kohm
.endc
.end
