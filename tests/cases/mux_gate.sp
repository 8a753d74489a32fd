cal_mux gate resistance over the detector's range at ss_cold

* Run by hand: ngspice -b tests/cases/mux_gate.sp (with the kit's .spiceinit beside it).
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.include ../../spice/cal_mux.spice
.param vdd=1.08
.temp -40
vdd vdd 0 {vdd}
vx x 0 0.57
vy y 0 0.57
ven en 0 {vdd}
venb enb 0 0
xgate x y en enb 0 vdd cal_mux_gate
.control
foreach level 0.33 0.39 0.45 0.51 0.57 0.63 0.69 0.75 0.81
  alter vx dc = $level
  alter vy dc = $level
  alter vy dc = $level + 0.001
  op
  let r_kohm = 1m / abs(i(vy)) / 1000
  echo gate at $level V: $&r_kohm kOhm
end
.endc
.end
