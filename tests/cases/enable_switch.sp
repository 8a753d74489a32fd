ref_string enable switch resistance at 0.24 mA

* Run by hand at each corner: change the section, vdd and temp (tt 1.2 V 27 C, ss 1.08 V -40 C,
* ff 1.32 V 85 C).
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.param vdd=1.2
.temp 27
vdd vdd 0 {vdd}
vl low 0 0.33
vb bottom 0 0.3324
xsw low vdd bottom 0 sg13_lv_nmos w=240u l=0.13u ng=24
.control
op
let r_ohm = 2.4m / abs(i(vb))
print r_ohm
.endc
.end
