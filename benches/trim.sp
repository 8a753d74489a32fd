plexflash trim: ramps of the signal path at the codes around each carry

* Written by scripts/harness.py; edit the script, not this file.
* Under superposition the steps at the carries (2^k - 1 to 2^k) are the only distinct
* steps of a binary trim, so these fourteen codes give the range and the largest step.
* Code k of 0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127 is set at 1.5 us + k us, and VIN
* ramps from 0.1 to 1.05 V over the next 0.9 us.
.param vdd=1.2
.include ../spice/plexflash.spice

vsupply vdd 0 pwl(0 0 1u {vdd})
vrefl_source vrefl 0 0.33
vrefh_source vrefh 0 0.81
vcal cal 0 0
vsel sel 0 0
vsignal vin_source 0 pwl(0 0.1 1550n 0.1 2450n 1.05 2470n 0.1 2550n 0.1 3450n 1.05 3470n 0.1 3550n 0.1 4450n 1.05 4470n 0.1 4550n 0.1 5450n 1.05 5470n 0.1 5550n 0.1 6450n 1.05 6470n 0.1 6550n 0.1 7450n 1.05 7470n 0.1 7550n 0.1 8450n 1.05 8470n 0.1 8550n 0.1 9450n 1.05 9470n 0.1 9550n 0.1 10450n 1.05 10470n 0.1 10550n 0.1 11450n 1.05 11470n 0.1 11550n 0.1 12450n 1.05 12470n 0.1 12550n 0.1 13450n 1.05 13470n 0.1 13550n 0.1 14450n 1.05 14470n 0.1 14550n 0.1 15450n 1.05 15470n 0.1)
rsignal vin_source vin 100
vbit0 bit0 0 pwl(0 0 1500.0n 0 1500.2n 0 2500.0n 0 2500.2n {vdd} 3500.0n {vdd} 3500.2n 0 4500.0n 0 4500.2n {vdd} 5500.0n {vdd} 5500.2n 0 6500.0n 0 6500.2n {vdd} 7500.0n {vdd} 7500.2n 0 8500.0n 0 8500.2n {vdd} 9500.0n {vdd} 9500.2n 0 10500.0n 0 10500.2n {vdd} 11500.0n {vdd} 11500.2n 0 12500.0n 0 12500.2n {vdd} 13500.0n {vdd} 13500.2n 0 14500.0n 0 14500.2n {vdd})
vbit1 bit1 0 pwl(0 0 1500.0n 0 1500.2n 0 2500.0n 0 2500.2n 0 3500.0n 0 3500.2n {vdd} 4500.0n {vdd} 4500.2n {vdd} 5500.0n {vdd} 5500.2n 0 6500.0n 0 6500.2n {vdd} 7500.0n {vdd} 7500.2n 0 8500.0n 0 8500.2n {vdd} 9500.0n {vdd} 9500.2n 0 10500.0n 0 10500.2n {vdd} 11500.0n {vdd} 11500.2n 0 12500.0n 0 12500.2n {vdd} 13500.0n {vdd} 13500.2n 0 14500.0n 0 14500.2n {vdd})
vbit2 bit2 0 pwl(0 0 1500.0n 0 1500.2n 0 2500.0n 0 2500.2n 0 3500.0n 0 3500.2n 0 4500.0n 0 4500.2n 0 5500.0n 0 5500.2n {vdd} 6500.0n {vdd} 6500.2n {vdd} 7500.0n {vdd} 7500.2n 0 8500.0n 0 8500.2n {vdd} 9500.0n {vdd} 9500.2n 0 10500.0n 0 10500.2n {vdd} 11500.0n {vdd} 11500.2n 0 12500.0n 0 12500.2n {vdd} 13500.0n {vdd} 13500.2n 0 14500.0n 0 14500.2n {vdd})
vbit3 bit3 0 pwl(0 0 1500.0n 0 1500.2n 0 2500.0n 0 2500.2n 0 3500.0n 0 3500.2n 0 4500.0n 0 4500.2n 0 5500.0n 0 5500.2n 0 6500.0n 0 6500.2n 0 7500.0n 0 7500.2n {vdd} 8500.0n {vdd} 8500.2n {vdd} 9500.0n {vdd} 9500.2n 0 10500.0n 0 10500.2n {vdd} 11500.0n {vdd} 11500.2n 0 12500.0n 0 12500.2n {vdd} 13500.0n {vdd} 13500.2n 0 14500.0n 0 14500.2n {vdd})
vbit4 bit4 0 pwl(0 0 1500.0n 0 1500.2n 0 2500.0n 0 2500.2n 0 3500.0n 0 3500.2n 0 4500.0n 0 4500.2n 0 5500.0n 0 5500.2n 0 6500.0n 0 6500.2n 0 7500.0n 0 7500.2n 0 8500.0n 0 8500.2n 0 9500.0n 0 9500.2n {vdd} 10500.0n {vdd} 10500.2n {vdd} 11500.0n {vdd} 11500.2n 0 12500.0n 0 12500.2n {vdd} 13500.0n {vdd} 13500.2n 0 14500.0n 0 14500.2n {vdd})
vbit5 bit5 0 pwl(0 0 1500.0n 0 1500.2n 0 2500.0n 0 2500.2n 0 3500.0n 0 3500.2n 0 4500.0n 0 4500.2n 0 5500.0n 0 5500.2n 0 6500.0n 0 6500.2n 0 7500.0n 0 7500.2n 0 8500.0n 0 8500.2n 0 9500.0n 0 9500.2n 0 10500.0n 0 10500.2n 0 11500.0n 0 11500.2n {vdd} 12500.0n {vdd} 12500.2n {vdd} 13500.0n {vdd} 13500.2n 0 14500.0n 0 14500.2n {vdd})
vbit6 bit6 0 pwl(0 0 1500.0n 0 1500.2n 0 2500.0n 0 2500.2n 0 3500.0n 0 3500.2n 0 4500.0n 0 4500.2n 0 5500.0n 0 5500.2n 0 6500.0n 0 6500.2n 0 7500.0n 0 7500.2n 0 8500.0n 0 8500.2n 0 9500.0n 0 9500.2n 0 10500.0n 0 10500.2n 0 11500.0n 0 11500.2n 0 12500.0n 0 12500.2n 0 13500.0n 0 13500.2n {vdd} 14500.0n {vdd} 14500.2n {vdd})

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
