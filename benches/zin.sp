plexflash input resistance over the detector's range

.param vdd=1.2
.include ../spice/plexflash.spice

vsupply vdd 0 pwl(0 0 0.5u {vdd})
vrefl_source vrefl 0 0.33
vrefh_source vrefh 0 0.81

* Signal path selected, every trim at the mid code 64, as after reset.
vcal cal 0 0
vsel sel 0 0
vmsb msb 0 {vdd}

* VIN STAIRCASE
* 0.33 to 0.81 V in 49 levels of 10 mV, 100 ns each, from 0.6 us on, every level ending in a
* 1 ns edge to the next. scripts/measure.py zin reads the current at the end of each level. This
* is a transient from the supply ramp rather than a DC sweep, because the triggers make the circuit
* bistable and the sweep's operating points came from ngspice's transient fallback, which stopped
* on one netlist and ran on the next (Design failures).
.param t_first=0.6u dwell=100n step=10m
bsignal vin_source 0 v = min(0.81, 0.33 + step * (floor(max(0, time - t_first) / dwell)
+ + max(0, (max(0, time - t_first) - dwell * floor(max(0, time - t_first) / dwell) - dwell + 1n) / 1n)))
rsignal vin_source vin 100
cvin vin 0 0.5p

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
save vin vin_source
tran 1n 5.5u 0 1n
let iin = (v(vin_source) - v(vin)) / 100
set wr_singlescale
set wr_vecnames
wrdata zin.txt vin iin
rusage time tranpoints traniter
.endc
.end
