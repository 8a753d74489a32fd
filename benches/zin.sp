plexflash input resistance over the detector's range

.param vdd=1.2
.include ../spice/plexflash.spice

vsupply vdd 0 {vdd}
vrefl_source vrefl 0 0.33
vrefh_source vrefh 0 0.81

* Signal path selected, every trim at the mid code 64, as after reset.
vcal cal 0 0
vsel sel 0 0
vmsb msb 0 {vdd}
vsignal vin 0 0.57

xdut vin vrefl vrefh t0 t1 t2 t3 t4 t5 t6 cal sel sel sel sel sel sel sel
+ sel sel sel sel sel sel msb sel sel sel sel sel sel msb sel sel sel sel sel sel msb
+ sel sel sel sel sel sel msb sel sel sel sel sel sel msb sel sel sel sel sel sel msb
+ sel sel sel sel sel sel msb vdd 0 plexflash

vload vdd_load 0 {vdd}
xload0 t0_b t0 vdd_load 0 sg13g2_inv_1
xload1 t1_b t1 vdd_load 0 sg13g2_inv_1
xload2 t2_b t2 vdd_load 0 sg13g2_inv_1
xload3 t3_b t3 vdd_load 0 sg13g2_inv_1
xload4 t4_b t4 vdd_load 0 sg13g2_inv_1
xload5 t5_b t5 vdd_load 0 sg13g2_inv_1
xload6 t6_b t6 vdd_load 0 sg13g2_inv_1

.control
* The triggers make the circuit bistable, so ngspice finds the operating point by its transient
* fallback. On the present slice that ramp stops at ff_hot under ngspice's default chgtol (1e-14)
* and runs through under the transient benches' 1e-16, which the configuration already sets.
* The slice before the cascodes stopped the other way round (Design failures).
dc vsignal 0.33 0.81 0.005
let rin = deriv(v(vin)) / deriv(-i(vsignal))
meas dc rin_min min rin
let rin_kohm = rin_min / 1000
print rin_kohm
rusage time tranpoints traniter
.endc
.end
