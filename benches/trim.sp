plexflash trim: ramps of the signal path at the codes around each carry

* Written by scripts/harness.py; edit the script, not this file.
* VIN runs a triangle at 6 mV/ns, one ramp a code pair (slices 0 to 3 from the low list, 4 to 6
* from the high list), between levels beyond the thresholds that the pair can have at any
* corner. The codes change 10 ns after each turn. Code 0 ramps up to VDD + 0.1 V and code
* 127 from -0.3 V. VIN goes below ground only in this bench, to reach the code 127 threshold
* of the lowest slices at ff_hot.
* Low codes: 63 60 64 59 62 56 61 55 32 48 31 47 0 127
* High codes: 63 67 64 68 65 71 66 72 95 79 96 80 0 127
* Rising: 1 0 1 0 1 0 1 0 1 0 1 0 1 1
* Windows: --window 1.1000e-6:1.2660e-6 --window 1.3370e-6:1.5030e-6 --window 1.5740e-6:1.7400e-6 --window 1.8110e-6:1.9770e-6 --window 2.0480e-6:2.2140e-6 --window 2.2850e-6:2.4510e-6 --window 2.5220e-6:2.6880e-6 --window 2.7590e-6:2.9250e-6 --window 2.9960e-6:3.1940e-6 --window 3.2650e-6:3.4530e-6 --window 3.5240e-6:3.7250e-6 --window 3.7960e-6:3.9850e-6 --window 4.0560e-6:4.2850e-6 --window 4.3860e-6:4.5950e-6
.param vdd=1.2
.include ../spice/plexflash.spice

vsupply vdd 0 pwl(0 0 1u {vdd})
vrefl_source vrefl 0 0.33
vrefh_source vrefh 0 0.81
vcal cal 0 0
vsel sel 0 0
vsignal vin_source 0 pwl(0 0.10 1100.0n 0.10 1257.0n 1.04 1337.0n 1.04 1494.0n 0.10 1574.0n 0.10 1731.0n 1.04 1811.0n 1.04 1968.0n 0.10 2048.0n 0.10 2205.0n 1.04 2285.0n 1.04 2442.0n 0.10 2522.0n 0.10 2679.0n 1.04 2759.0n 1.04 2916.0n 0.10 2921.0n 0.04 2996.0n 0.04 3185.0n 1.17 3265.0n 1.17 3444.0n 0.10 3449.0n 0.03 3524.0n 0.03 3716.0n 1.18 3796.0n 1.18 3976.0n 0.10 4056.0n 0.10 {4.0560e-06+(vdd+0.1-0.10)/6e+06} {vdd+0.1} 4286.0n {vdd+0.1} 4306.0n -0.3 4386.0n -0.30 4586.0n 0.90)
rsignal vin_source vin 100
cvin vin 0 0.5p
vlow0 low0 0 pwl(0 0 1000.0n 0 1000.2n {vdd} 1267.0n {vdd} 1267.2n 0 1504.0n 0 1504.2n 0 1741.0n 0 1741.2n {vdd} 1978.0n {vdd} 1978.2n 0 2215.0n 0 2215.2n 0 2452.0n 0 2452.2n {vdd} 2689.0n {vdd} 2689.2n {vdd} 2926.0n {vdd} 2926.2n 0 3195.0n 0 3195.2n 0 3454.0n 0 3454.2n {vdd} 3726.0n {vdd} 3726.2n {vdd} 3986.0n {vdd} 3986.2n 0 4316.0n 0 4316.2n {vdd})
vlow1 low1 0 pwl(0 0 1000.0n 0 1000.2n {vdd} 1267.0n {vdd} 1267.2n 0 1504.0n 0 1504.2n 0 1741.0n 0 1741.2n {vdd} 1978.0n {vdd} 1978.2n {vdd} 2215.0n {vdd} 2215.2n 0 2452.0n 0 2452.2n 0 2689.0n 0 2689.2n {vdd} 2926.0n {vdd} 2926.2n 0 3195.0n 0 3195.2n 0 3454.0n 0 3454.2n {vdd} 3726.0n {vdd} 3726.2n {vdd} 3986.0n {vdd} 3986.2n 0 4316.0n 0 4316.2n {vdd})
vlow2 low2 0 pwl(0 0 1000.0n 0 1000.2n {vdd} 1267.0n {vdd} 1267.2n {vdd} 1504.0n {vdd} 1504.2n 0 1741.0n 0 1741.2n 0 1978.0n 0 1978.2n {vdd} 2215.0n {vdd} 2215.2n 0 2452.0n 0 2452.2n {vdd} 2689.0n {vdd} 2689.2n {vdd} 2926.0n {vdd} 2926.2n 0 3195.0n 0 3195.2n 0 3454.0n 0 3454.2n {vdd} 3726.0n {vdd} 3726.2n {vdd} 3986.0n {vdd} 3986.2n 0 4316.0n 0 4316.2n {vdd})
vlow3 low3 0 pwl(0 0 1000.0n 0 1000.2n {vdd} 1267.0n {vdd} 1267.2n {vdd} 1504.0n {vdd} 1504.2n 0 1741.0n 0 1741.2n {vdd} 1978.0n {vdd} 1978.2n {vdd} 2215.0n {vdd} 2215.2n {vdd} 2452.0n {vdd} 2452.2n {vdd} 2689.0n {vdd} 2689.2n 0 2926.0n 0 2926.2n 0 3195.0n 0 3195.2n 0 3454.0n 0 3454.2n {vdd} 3726.0n {vdd} 3726.2n {vdd} 3986.0n {vdd} 3986.2n 0 4316.0n 0 4316.2n {vdd})
vlow4 low4 0 pwl(0 0 1000.0n 0 1000.2n {vdd} 1267.0n {vdd} 1267.2n {vdd} 1504.0n {vdd} 1504.2n 0 1741.0n 0 1741.2n {vdd} 1978.0n {vdd} 1978.2n {vdd} 2215.0n {vdd} 2215.2n {vdd} 2452.0n {vdd} 2452.2n {vdd} 2689.0n {vdd} 2689.2n {vdd} 2926.0n {vdd} 2926.2n 0 3195.0n 0 3195.2n {vdd} 3454.0n {vdd} 3454.2n {vdd} 3726.0n {vdd} 3726.2n 0 3986.0n 0 3986.2n 0 4316.0n 0 4316.2n {vdd})
vlow5 low5 0 pwl(0 0 1000.0n 0 1000.2n {vdd} 1267.0n {vdd} 1267.2n {vdd} 1504.0n {vdd} 1504.2n 0 1741.0n 0 1741.2n {vdd} 1978.0n {vdd} 1978.2n {vdd} 2215.0n {vdd} 2215.2n {vdd} 2452.0n {vdd} 2452.2n {vdd} 2689.0n {vdd} 2689.2n {vdd} 2926.0n {vdd} 2926.2n {vdd} 3195.0n {vdd} 3195.2n {vdd} 3454.0n {vdd} 3454.2n 0 3726.0n 0 3726.2n {vdd} 3986.0n {vdd} 3986.2n 0 4316.0n 0 4316.2n {vdd})
vlow6 low6 0 pwl(0 0 1000.0n 0 1000.2n 0 1267.0n 0 1267.2n 0 1504.0n 0 1504.2n {vdd} 1741.0n {vdd} 1741.2n 0 1978.0n 0 1978.2n 0 2215.0n 0 2215.2n 0 2452.0n 0 2452.2n 0 2689.0n 0 2689.2n 0 2926.0n 0 2926.2n 0 3195.0n 0 3195.2n 0 3454.0n 0 3454.2n 0 3726.0n 0 3726.2n 0 3986.0n 0 3986.2n 0 4316.0n 0 4316.2n {vdd})
vhigh0 high0 0 pwl(0 0 1000.0n 0 1000.2n {vdd} 1267.0n {vdd} 1267.2n {vdd} 1504.0n {vdd} 1504.2n 0 1741.0n 0 1741.2n 0 1978.0n 0 1978.2n {vdd} 2215.0n {vdd} 2215.2n {vdd} 2452.0n {vdd} 2452.2n 0 2689.0n 0 2689.2n 0 2926.0n 0 2926.2n {vdd} 3195.0n {vdd} 3195.2n {vdd} 3454.0n {vdd} 3454.2n 0 3726.0n 0 3726.2n 0 3986.0n 0 3986.2n 0 4316.0n 0 4316.2n {vdd})
vhigh1 high1 0 pwl(0 0 1000.0n 0 1000.2n {vdd} 1267.0n {vdd} 1267.2n {vdd} 1504.0n {vdd} 1504.2n 0 1741.0n 0 1741.2n 0 1978.0n 0 1978.2n 0 2215.0n 0 2215.2n {vdd} 2452.0n {vdd} 2452.2n {vdd} 2689.0n {vdd} 2689.2n 0 2926.0n 0 2926.2n {vdd} 3195.0n {vdd} 3195.2n {vdd} 3454.0n {vdd} 3454.2n 0 3726.0n 0 3726.2n 0 3986.0n 0 3986.2n 0 4316.0n 0 4316.2n {vdd})
vhigh2 high2 0 pwl(0 0 1000.0n 0 1000.2n {vdd} 1267.0n {vdd} 1267.2n 0 1504.0n 0 1504.2n 0 1741.0n 0 1741.2n {vdd} 1978.0n {vdd} 1978.2n 0 2215.0n 0 2215.2n {vdd} 2452.0n {vdd} 2452.2n 0 2689.0n 0 2689.2n 0 2926.0n 0 2926.2n {vdd} 3195.0n {vdd} 3195.2n {vdd} 3454.0n {vdd} 3454.2n 0 3726.0n 0 3726.2n 0 3986.0n 0 3986.2n 0 4316.0n 0 4316.2n {vdd})
vhigh3 high3 0 pwl(0 0 1000.0n 0 1000.2n {vdd} 1267.0n {vdd} 1267.2n 0 1504.0n 0 1504.2n 0 1741.0n 0 1741.2n 0 1978.0n 0 1978.2n 0 2215.0n 0 2215.2n 0 2452.0n 0 2452.2n 0 2689.0n 0 2689.2n {vdd} 2926.0n {vdd} 2926.2n {vdd} 3195.0n {vdd} 3195.2n {vdd} 3454.0n {vdd} 3454.2n 0 3726.0n 0 3726.2n 0 3986.0n 0 3986.2n 0 4316.0n 0 4316.2n {vdd})
vhigh4 high4 0 pwl(0 0 1000.0n 0 1000.2n {vdd} 1267.0n {vdd} 1267.2n 0 1504.0n 0 1504.2n 0 1741.0n 0 1741.2n 0 1978.0n 0 1978.2n 0 2215.0n 0 2215.2n 0 2452.0n 0 2452.2n 0 2689.0n 0 2689.2n 0 2926.0n 0 2926.2n {vdd} 3195.0n {vdd} 3195.2n 0 3454.0n 0 3454.2n 0 3726.0n 0 3726.2n {vdd} 3986.0n {vdd} 3986.2n 0 4316.0n 0 4316.2n {vdd})
vhigh5 high5 0 pwl(0 0 1000.0n 0 1000.2n {vdd} 1267.0n {vdd} 1267.2n 0 1504.0n 0 1504.2n 0 1741.0n 0 1741.2n 0 1978.0n 0 1978.2n 0 2215.0n 0 2215.2n 0 2452.0n 0 2452.2n 0 2689.0n 0 2689.2n 0 2926.0n 0 2926.2n 0 3195.0n 0 3195.2n 0 3454.0n 0 3454.2n {vdd} 3726.0n {vdd} 3726.2n 0 3986.0n 0 3986.2n 0 4316.0n 0 4316.2n {vdd})
vhigh6 high6 0 pwl(0 0 1000.0n 0 1000.2n 0 1267.0n 0 1267.2n {vdd} 1504.0n {vdd} 1504.2n {vdd} 1741.0n {vdd} 1741.2n {vdd} 1978.0n {vdd} 1978.2n {vdd} 2215.0n {vdd} 2215.2n {vdd} 2452.0n {vdd} 2452.2n {vdd} 2689.0n {vdd} 2689.2n {vdd} 2926.0n {vdd} 2926.2n {vdd} 3195.0n {vdd} 3195.2n {vdd} 3454.0n {vdd} 3454.2n {vdd} 3726.0n {vdd} 3726.2n {vdd} 3986.0n {vdd} 3986.2n 0 4316.0n 0 4316.2n {vdd})

xdut vin vrefl vrefh t0 t1 t2 t3 t4 t5 t6 cal sel sel sel
+ sel sel sel sel low0 low1 low2 low3 low4 low5 low6 low0 low1 low2 low3 low4 low5 low6 low0 low1
+ low2 low3 low4 low5 low6 low0 low1 low2 low3 low4 low5 low6 high0 high1 high2 high3 high4 high5
+ high6 high0 high1 high2 high3 high4 high5 high6 high0 high1 high2 high3 high4 high5 high6 vdd 0
+ plexflash

vload vdd_load 0 {vdd}
xload0 t0_b t0 vdd_load 0 sg13g2_inv_1
xload1 t1_b t1 vdd_load 0 sg13g2_inv_1
xload2 t2_b t2 vdd_load 0 sg13g2_inv_1
xload3 t3_b t3 vdd_load 0 sg13g2_inv_1
xload4 t4_b t4 vdd_load 0 sg13g2_inv_1
xload5 t5_b t5 vdd_load 0 sg13g2_inv_1
xload6 t6_b t6 vdd_load 0 sg13g2_inv_1

.control
save vin t0 t1 t2 t3 t4 t5 t6
tran 1n 4596.0n 0 1n
set wr_singlescale
set wr_vecnames
wrdata trim.txt vin t0 t1 t2 t3 t4 t5 t6
rusage time tranpoints traniter
.endc
.end
