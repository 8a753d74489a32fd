plexflash trim: ramps of the signal path at the codes around each carry

* Written by scripts/harness.py; edit the script, not this file.
* Each 1 us segment sets a code pair (slices 0 to 3 from the low list, 4 to 6 from the high
* list), holds VIN at -0.3 V for 200 ns and ramps it to VDD + 0.1 V by 950 ns, past the
* threshold at code 0 or 127 at every corner. VIN goes below ground only in this bench, to reach
* the code 127 threshold of the lowest slices at ff_hot.
* Low codes: 0 63 64 62 61 60 59 56 55 48 47 32 31 127
* High codes: 0 63 64 65 66 67 68 71 72 79 80 95 96 127
.param vdd=1.2
.include ../spice/plexflash.spice

vsupply vdd 0 pwl(0 0 1u {vdd})
vrefl_source vrefl 0 0.33
vrefh_source vrefh 0 0.81
vcal cal 0 0
vsel sel 0 0
vsignal vin_source 0 pwl(0 -0.3 1700n -0.3 2450n {vdd+0.1} 2470n -0.3 2700n -0.3 3450n {vdd+0.1} 3470n -0.3 3700n -0.3 4450n {vdd+0.1} 4470n -0.3 4700n -0.3 5450n {vdd+0.1} 5470n -0.3 5700n -0.3 6450n {vdd+0.1} 6470n -0.3 6700n -0.3 7450n {vdd+0.1} 7470n -0.3 7700n -0.3 8450n {vdd+0.1} 8470n -0.3 8700n -0.3 9450n {vdd+0.1} 9470n -0.3 9700n -0.3 10450n {vdd+0.1} 10470n -0.3 10700n -0.3 11450n {vdd+0.1} 11470n -0.3 11700n -0.3 12450n {vdd+0.1} 12470n -0.3 12700n -0.3 13450n {vdd+0.1} 13470n -0.3 13700n -0.3 14450n {vdd+0.1} 14470n -0.3 14700n -0.3 15450n {vdd+0.1} 15470n -0.3)
rsignal vin_source vin 100
cvin vin 0 0.5p
vlow0 low0 0 pwl(0 0 1500.0n 0 1500.2n 0 2500.0n 0 2500.2n {vdd} 3500.0n {vdd} 3500.2n 0 4500.0n 0 4500.2n 0 5500.0n 0 5500.2n {vdd} 6500.0n {vdd} 6500.2n 0 7500.0n 0 7500.2n {vdd} 8500.0n {vdd} 8500.2n 0 9500.0n 0 9500.2n {vdd} 10500.0n {vdd} 10500.2n 0 11500.0n 0 11500.2n {vdd} 12500.0n {vdd} 12500.2n 0 13500.0n 0 13500.2n {vdd} 14500.0n {vdd} 14500.2n {vdd})
vlow1 low1 0 pwl(0 0 1500.0n 0 1500.2n 0 2500.0n 0 2500.2n {vdd} 3500.0n {vdd} 3500.2n 0 4500.0n 0 4500.2n {vdd} 5500.0n {vdd} 5500.2n 0 6500.0n 0 6500.2n 0 7500.0n 0 7500.2n {vdd} 8500.0n {vdd} 8500.2n 0 9500.0n 0 9500.2n {vdd} 10500.0n {vdd} 10500.2n 0 11500.0n 0 11500.2n {vdd} 12500.0n {vdd} 12500.2n 0 13500.0n 0 13500.2n {vdd} 14500.0n {vdd} 14500.2n {vdd})
vlow2 low2 0 pwl(0 0 1500.0n 0 1500.2n 0 2500.0n 0 2500.2n {vdd} 3500.0n {vdd} 3500.2n 0 4500.0n 0 4500.2n {vdd} 5500.0n {vdd} 5500.2n {vdd} 6500.0n {vdd} 6500.2n {vdd} 7500.0n {vdd} 7500.2n 0 8500.0n 0 8500.2n 0 9500.0n 0 9500.2n {vdd} 10500.0n {vdd} 10500.2n 0 11500.0n 0 11500.2n {vdd} 12500.0n {vdd} 12500.2n 0 13500.0n 0 13500.2n {vdd} 14500.0n {vdd} 14500.2n {vdd})
vlow3 low3 0 pwl(0 0 1500.0n 0 1500.2n 0 2500.0n 0 2500.2n {vdd} 3500.0n {vdd} 3500.2n 0 4500.0n 0 4500.2n {vdd} 5500.0n {vdd} 5500.2n {vdd} 6500.0n {vdd} 6500.2n {vdd} 7500.0n {vdd} 7500.2n {vdd} 8500.0n {vdd} 8500.2n {vdd} 9500.0n {vdd} 9500.2n 0 10500.0n 0 10500.2n 0 11500.0n 0 11500.2n {vdd} 12500.0n {vdd} 12500.2n 0 13500.0n 0 13500.2n {vdd} 14500.0n {vdd} 14500.2n {vdd})
vlow4 low4 0 pwl(0 0 1500.0n 0 1500.2n 0 2500.0n 0 2500.2n {vdd} 3500.0n {vdd} 3500.2n 0 4500.0n 0 4500.2n {vdd} 5500.0n {vdd} 5500.2n {vdd} 6500.0n {vdd} 6500.2n {vdd} 7500.0n {vdd} 7500.2n {vdd} 8500.0n {vdd} 8500.2n {vdd} 9500.0n {vdd} 9500.2n {vdd} 10500.0n {vdd} 10500.2n {vdd} 11500.0n {vdd} 11500.2n 0 12500.0n 0 12500.2n 0 13500.0n 0 13500.2n {vdd} 14500.0n {vdd} 14500.2n {vdd})
vlow5 low5 0 pwl(0 0 1500.0n 0 1500.2n 0 2500.0n 0 2500.2n {vdd} 3500.0n {vdd} 3500.2n 0 4500.0n 0 4500.2n {vdd} 5500.0n {vdd} 5500.2n {vdd} 6500.0n {vdd} 6500.2n {vdd} 7500.0n {vdd} 7500.2n {vdd} 8500.0n {vdd} 8500.2n {vdd} 9500.0n {vdd} 9500.2n {vdd} 10500.0n {vdd} 10500.2n {vdd} 11500.0n {vdd} 11500.2n {vdd} 12500.0n {vdd} 12500.2n {vdd} 13500.0n {vdd} 13500.2n 0 14500.0n 0 14500.2n {vdd})
vlow6 low6 0 pwl(0 0 1500.0n 0 1500.2n 0 2500.0n 0 2500.2n 0 3500.0n 0 3500.2n {vdd} 4500.0n {vdd} 4500.2n 0 5500.0n 0 5500.2n 0 6500.0n 0 6500.2n 0 7500.0n 0 7500.2n 0 8500.0n 0 8500.2n 0 9500.0n 0 9500.2n 0 10500.0n 0 10500.2n 0 11500.0n 0 11500.2n 0 12500.0n 0 12500.2n 0 13500.0n 0 13500.2n 0 14500.0n 0 14500.2n {vdd})
vhigh0 high0 0 pwl(0 0 1500.0n 0 1500.2n 0 2500.0n 0 2500.2n {vdd} 3500.0n {vdd} 3500.2n 0 4500.0n 0 4500.2n {vdd} 5500.0n {vdd} 5500.2n 0 6500.0n 0 6500.2n {vdd} 7500.0n {vdd} 7500.2n 0 8500.0n 0 8500.2n {vdd} 9500.0n {vdd} 9500.2n 0 10500.0n 0 10500.2n {vdd} 11500.0n {vdd} 11500.2n 0 12500.0n 0 12500.2n {vdd} 13500.0n {vdd} 13500.2n 0 14500.0n 0 14500.2n {vdd})
vhigh1 high1 0 pwl(0 0 1500.0n 0 1500.2n 0 2500.0n 0 2500.2n {vdd} 3500.0n {vdd} 3500.2n 0 4500.0n 0 4500.2n 0 5500.0n 0 5500.2n {vdd} 6500.0n {vdd} 6500.2n {vdd} 7500.0n {vdd} 7500.2n 0 8500.0n 0 8500.2n {vdd} 9500.0n {vdd} 9500.2n 0 10500.0n 0 10500.2n {vdd} 11500.0n {vdd} 11500.2n 0 12500.0n 0 12500.2n {vdd} 13500.0n {vdd} 13500.2n 0 14500.0n 0 14500.2n {vdd})
vhigh2 high2 0 pwl(0 0 1500.0n 0 1500.2n 0 2500.0n 0 2500.2n {vdd} 3500.0n {vdd} 3500.2n 0 4500.0n 0 4500.2n 0 5500.0n 0 5500.2n 0 6500.0n 0 6500.2n 0 7500.0n 0 7500.2n {vdd} 8500.0n {vdd} 8500.2n {vdd} 9500.0n {vdd} 9500.2n 0 10500.0n 0 10500.2n {vdd} 11500.0n {vdd} 11500.2n 0 12500.0n 0 12500.2n {vdd} 13500.0n {vdd} 13500.2n 0 14500.0n 0 14500.2n {vdd})
vhigh3 high3 0 pwl(0 0 1500.0n 0 1500.2n 0 2500.0n 0 2500.2n {vdd} 3500.0n {vdd} 3500.2n 0 4500.0n 0 4500.2n 0 5500.0n 0 5500.2n 0 6500.0n 0 6500.2n 0 7500.0n 0 7500.2n 0 8500.0n 0 8500.2n 0 9500.0n 0 9500.2n {vdd} 10500.0n {vdd} 10500.2n {vdd} 11500.0n {vdd} 11500.2n 0 12500.0n 0 12500.2n {vdd} 13500.0n {vdd} 13500.2n 0 14500.0n 0 14500.2n {vdd})
vhigh4 high4 0 pwl(0 0 1500.0n 0 1500.2n 0 2500.0n 0 2500.2n {vdd} 3500.0n {vdd} 3500.2n 0 4500.0n 0 4500.2n 0 5500.0n 0 5500.2n 0 6500.0n 0 6500.2n 0 7500.0n 0 7500.2n 0 8500.0n 0 8500.2n 0 9500.0n 0 9500.2n 0 10500.0n 0 10500.2n 0 11500.0n 0 11500.2n {vdd} 12500.0n {vdd} 12500.2n {vdd} 13500.0n {vdd} 13500.2n 0 14500.0n 0 14500.2n {vdd})
vhigh5 high5 0 pwl(0 0 1500.0n 0 1500.2n 0 2500.0n 0 2500.2n {vdd} 3500.0n {vdd} 3500.2n 0 4500.0n 0 4500.2n 0 5500.0n 0 5500.2n 0 6500.0n 0 6500.2n 0 7500.0n 0 7500.2n 0 8500.0n 0 8500.2n 0 9500.0n 0 9500.2n 0 10500.0n 0 10500.2n 0 11500.0n 0 11500.2n 0 12500.0n 0 12500.2n 0 13500.0n 0 13500.2n {vdd} 14500.0n {vdd} 14500.2n {vdd})
vhigh6 high6 0 pwl(0 0 1500.0n 0 1500.2n 0 2500.0n 0 2500.2n 0 3500.0n 0 3500.2n {vdd} 4500.0n {vdd} 4500.2n {vdd} 5500.0n {vdd} 5500.2n {vdd} 6500.0n {vdd} 6500.2n {vdd} 7500.0n {vdd} 7500.2n {vdd} 8500.0n {vdd} 8500.2n {vdd} 9500.0n {vdd} 9500.2n {vdd} 10500.0n {vdd} 10500.2n {vdd} 11500.0n {vdd} 11500.2n {vdd} 12500.0n {vdd} 12500.2n {vdd} 13500.0n {vdd} 13500.2n {vdd} 14500.0n {vdd} 14500.2n {vdd})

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
tran 1n 15.5u 0 2n
set wr_singlescale
set wr_vecnames
wrdata trim.txt vin t0 t1 t2 t3 t4 t5 t6
.endc
.end
