plexflash trim: ramps of the signal path at the codes around each carry

* Written by scripts/harness.py; edit the script, not this file.
* Codes 0 and 127 give the range. The other pairs are the carries into each bit nearest
* to code 64, which keep every threshold inside the ramp at every corner.
* Code k of 0, 63, 64, 65, 66, 67, 68, 71, 72, 79, 80, 95, 96, 127 is set at 1.5 us + k us, and VIN
* ramps from 0.05 to 1.07 V over the next 0.9 us.
.param vdd=1.2
.include ../spice/plexflash.spice

vsupply vdd 0 pwl(0 0 1u {vdd})
vrefl_source vrefl 0 0.33
vrefh_source vrefh 0 0.81
vcal cal 0 0
vsel sel 0 0
vsignal vin_source 0 pwl(0 0.05 1550n 0.05 2450n 1.07 2470n 0.05 2550n 0.05 3450n 1.07 3470n 0.05 3550n 0.05 4450n 1.07 4470n 0.05 4550n 0.05 5450n 1.07 5470n 0.05 5550n 0.05 6450n 1.07 6470n 0.05 6550n 0.05 7450n 1.07 7470n 0.05 7550n 0.05 8450n 1.07 8470n 0.05 8550n 0.05 9450n 1.07 9470n 0.05 9550n 0.05 10450n 1.07 10470n 0.05 10550n 0.05 11450n 1.07 11470n 0.05 11550n 0.05 12450n 1.07 12470n 0.05 12550n 0.05 13450n 1.07 13470n 0.05 13550n 0.05 14450n 1.07 14470n 0.05 14550n 0.05 15450n 1.07 15470n 0.05)
rsignal vin_source vin 100
vbit0 bit0 0 pwl(0 0 1500.0n 0 1500.2n 0 2500.0n 0 2500.2n {vdd} 3500.0n {vdd} 3500.2n 0 4500.0n 0 4500.2n {vdd} 5500.0n {vdd} 5500.2n 0 6500.0n 0 6500.2n {vdd} 7500.0n {vdd} 7500.2n 0 8500.0n 0 8500.2n {vdd} 9500.0n {vdd} 9500.2n 0 10500.0n 0 10500.2n {vdd} 11500.0n {vdd} 11500.2n 0 12500.0n 0 12500.2n {vdd} 13500.0n {vdd} 13500.2n 0 14500.0n 0 14500.2n {vdd})
vbit1 bit1 0 pwl(0 0 1500.0n 0 1500.2n 0 2500.0n 0 2500.2n {vdd} 3500.0n {vdd} 3500.2n 0 4500.0n 0 4500.2n 0 5500.0n 0 5500.2n {vdd} 6500.0n {vdd} 6500.2n {vdd} 7500.0n {vdd} 7500.2n 0 8500.0n 0 8500.2n {vdd} 9500.0n {vdd} 9500.2n 0 10500.0n 0 10500.2n {vdd} 11500.0n {vdd} 11500.2n 0 12500.0n 0 12500.2n {vdd} 13500.0n {vdd} 13500.2n 0 14500.0n 0 14500.2n {vdd})
vbit2 bit2 0 pwl(0 0 1500.0n 0 1500.2n 0 2500.0n 0 2500.2n {vdd} 3500.0n {vdd} 3500.2n 0 4500.0n 0 4500.2n 0 5500.0n 0 5500.2n 0 6500.0n 0 6500.2n 0 7500.0n 0 7500.2n {vdd} 8500.0n {vdd} 8500.2n {vdd} 9500.0n {vdd} 9500.2n 0 10500.0n 0 10500.2n {vdd} 11500.0n {vdd} 11500.2n 0 12500.0n 0 12500.2n {vdd} 13500.0n {vdd} 13500.2n 0 14500.0n 0 14500.2n {vdd})
vbit3 bit3 0 pwl(0 0 1500.0n 0 1500.2n 0 2500.0n 0 2500.2n {vdd} 3500.0n {vdd} 3500.2n 0 4500.0n 0 4500.2n 0 5500.0n 0 5500.2n 0 6500.0n 0 6500.2n 0 7500.0n 0 7500.2n 0 8500.0n 0 8500.2n 0 9500.0n 0 9500.2n {vdd} 10500.0n {vdd} 10500.2n {vdd} 11500.0n {vdd} 11500.2n 0 12500.0n 0 12500.2n {vdd} 13500.0n {vdd} 13500.2n 0 14500.0n 0 14500.2n {vdd})
vbit4 bit4 0 pwl(0 0 1500.0n 0 1500.2n 0 2500.0n 0 2500.2n {vdd} 3500.0n {vdd} 3500.2n 0 4500.0n 0 4500.2n 0 5500.0n 0 5500.2n 0 6500.0n 0 6500.2n 0 7500.0n 0 7500.2n 0 8500.0n 0 8500.2n 0 9500.0n 0 9500.2n 0 10500.0n 0 10500.2n 0 11500.0n 0 11500.2n {vdd} 12500.0n {vdd} 12500.2n {vdd} 13500.0n {vdd} 13500.2n 0 14500.0n 0 14500.2n {vdd})
vbit5 bit5 0 pwl(0 0 1500.0n 0 1500.2n 0 2500.0n 0 2500.2n {vdd} 3500.0n {vdd} 3500.2n 0 4500.0n 0 4500.2n 0 5500.0n 0 5500.2n 0 6500.0n 0 6500.2n 0 7500.0n 0 7500.2n 0 8500.0n 0 8500.2n 0 9500.0n 0 9500.2n 0 10500.0n 0 10500.2n 0 11500.0n 0 11500.2n 0 12500.0n 0 12500.2n 0 13500.0n 0 13500.2n {vdd} 14500.0n {vdd} 14500.2n {vdd})
vbit6 bit6 0 pwl(0 0 1500.0n 0 1500.2n 0 2500.0n 0 2500.2n 0 3500.0n 0 3500.2n {vdd} 4500.0n {vdd} 4500.2n {vdd} 5500.0n {vdd} 5500.2n {vdd} 6500.0n {vdd} 6500.2n {vdd} 7500.0n {vdd} 7500.2n {vdd} 8500.0n {vdd} 8500.2n {vdd} 9500.0n {vdd} 9500.2n {vdd} 10500.0n {vdd} 10500.2n {vdd} 11500.0n {vdd} 11500.2n {vdd} 12500.0n {vdd} 12500.2n {vdd} 13500.0n {vdd} 13500.2n {vdd} 14500.0n {vdd} 14500.2n {vdd})

xdut vin vrefl vrefh t0 t1 t2 t3 t4 t5 t6 cal sel sel sel
+ sel sel sel sel bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit0 bit1
+ bit2 bit3 bit4 bit5 bit6 bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit0 bit1 bit2 bit3 bit4 bit5 bit6
+ bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit0 bit1 bit2 bit3 bit4 bit5 bit6 vdd 0 plexflash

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
tran 1n 15.5u
set wr_singlescale
set wr_vecnames
wrdata trim.txt vin t0 t1 t2 t3 t4 t5 t6
.endc
.end
