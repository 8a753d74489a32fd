ref_string enable switch resistance at 0.24 mA

* Run at a corner with scripts/run_block.sh CORNER tests/cases/enable_switch.sp.
.param vdd=1.2
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt

vdd vdd 0 {vdd}
vl low 0 0.33
vb bottom 0 0.3324
xsw low vdd bottom 0 sg13_lv_nmos w=240u l=0.13u ng=24

.control
op
* 7.1 Ohm is taken out of segment 0, so only the difference shifts the taps.
let r_ohm = 2.4m / abs(i(vb))
let r_spread_ohm = r_ohm - 7.1
print r_ohm r_spread_ohm
.endc
.end
