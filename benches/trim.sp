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
* Windows: --window 0.6000e-6:0.7660e-6 --window 0.8370e-6:1.0030e-6 --window 1.0740e-6:1.2400e-6 --window 1.3110e-6:1.4770e-6 --window 1.5480e-6:1.7140e-6 --window 1.7850e-6:1.9510e-6 --window 2.0220e-6:2.1880e-6 --window 2.2590e-6:2.4250e-6 --window 2.4960e-6:2.6940e-6 --window 2.7650e-6:2.9530e-6 --window 3.0240e-6:3.2250e-6 --window 3.2960e-6:3.4850e-6 --window 3.5560e-6:3.7850e-6 --window 3.8860e-6:4.0950e-6
.param vdd=1.2
.include ../spice/plexflash.spice

vsupply vdd 0 pwl(0 0 0.5u {vdd})
vrefl_source vrefl 0 0.33
vrefh_source vrefh 0 0.81
vcal cal 0 0
vsel sel 0 0
vsignal vin_source 0 pwl(0 0.10 600.0n 0.10 757.0n 1.04 837.0n 1.04 994.0n 0.10 1074.0n 0.10 1231.0n 1.04 1311.0n 1.04 1468.0n 0.10 1548.0n 0.10 1705.0n 1.04 1785.0n 1.04 1942.0n 0.10 2022.0n 0.10 2179.0n 1.04 2259.0n 1.04 2416.0n 0.10 2421.0n 0.04 2496.0n 0.04 2685.0n 1.17 2765.0n 1.17 2944.0n 0.10 2949.0n 0.03 3024.0n 0.03 3216.0n 1.18 3296.0n 1.18 3476.0n 0.10 3556.0n 0.10 {3.5560e-06+(vdd+0.1-0.10)/6e+06} {vdd+0.1} 3786.0n {vdd+0.1} 3806.0n -0.3 3886.0n -0.30 4086.0n 0.90)
rsignal vin_source vin 100
cvin vin 0 0.5p
vlow0 low0 0 pwl(0 0 500.0n 0 500.2n {vdd} 767.0n {vdd} 767.2n 0 1004.0n 0 1004.2n 0 1241.0n 0 1241.2n {vdd} 1478.0n {vdd} 1478.2n 0 1715.0n 0 1715.2n 0 1952.0n 0 1952.2n {vdd} 2189.0n {vdd} 2189.2n {vdd} 2426.0n {vdd} 2426.2n 0 2695.0n 0 2695.2n 0 2954.0n 0 2954.2n {vdd} 3226.0n {vdd} 3226.2n {vdd} 3486.0n {vdd} 3486.2n 0 3816.0n 0 3816.2n {vdd})
vlow1 low1 0 pwl(0 0 500.0n 0 500.2n {vdd} 767.0n {vdd} 767.2n 0 1004.0n 0 1004.2n 0 1241.0n 0 1241.2n {vdd} 1478.0n {vdd} 1478.2n {vdd} 1715.0n {vdd} 1715.2n 0 1952.0n 0 1952.2n 0 2189.0n 0 2189.2n {vdd} 2426.0n {vdd} 2426.2n 0 2695.0n 0 2695.2n 0 2954.0n 0 2954.2n {vdd} 3226.0n {vdd} 3226.2n {vdd} 3486.0n {vdd} 3486.2n 0 3816.0n 0 3816.2n {vdd})
vlow2 low2 0 pwl(0 0 500.0n 0 500.2n {vdd} 767.0n {vdd} 767.2n {vdd} 1004.0n {vdd} 1004.2n 0 1241.0n 0 1241.2n 0 1478.0n 0 1478.2n {vdd} 1715.0n {vdd} 1715.2n 0 1952.0n 0 1952.2n {vdd} 2189.0n {vdd} 2189.2n {vdd} 2426.0n {vdd} 2426.2n 0 2695.0n 0 2695.2n 0 2954.0n 0 2954.2n {vdd} 3226.0n {vdd} 3226.2n {vdd} 3486.0n {vdd} 3486.2n 0 3816.0n 0 3816.2n {vdd})
vlow3 low3 0 pwl(0 0 500.0n 0 500.2n {vdd} 767.0n {vdd} 767.2n {vdd} 1004.0n {vdd} 1004.2n 0 1241.0n 0 1241.2n {vdd} 1478.0n {vdd} 1478.2n {vdd} 1715.0n {vdd} 1715.2n {vdd} 1952.0n {vdd} 1952.2n {vdd} 2189.0n {vdd} 2189.2n 0 2426.0n 0 2426.2n 0 2695.0n 0 2695.2n 0 2954.0n 0 2954.2n {vdd} 3226.0n {vdd} 3226.2n {vdd} 3486.0n {vdd} 3486.2n 0 3816.0n 0 3816.2n {vdd})
vlow4 low4 0 pwl(0 0 500.0n 0 500.2n {vdd} 767.0n {vdd} 767.2n {vdd} 1004.0n {vdd} 1004.2n 0 1241.0n 0 1241.2n {vdd} 1478.0n {vdd} 1478.2n {vdd} 1715.0n {vdd} 1715.2n {vdd} 1952.0n {vdd} 1952.2n {vdd} 2189.0n {vdd} 2189.2n {vdd} 2426.0n {vdd} 2426.2n 0 2695.0n 0 2695.2n {vdd} 2954.0n {vdd} 2954.2n {vdd} 3226.0n {vdd} 3226.2n 0 3486.0n 0 3486.2n 0 3816.0n 0 3816.2n {vdd})
vlow5 low5 0 pwl(0 0 500.0n 0 500.2n {vdd} 767.0n {vdd} 767.2n {vdd} 1004.0n {vdd} 1004.2n 0 1241.0n 0 1241.2n {vdd} 1478.0n {vdd} 1478.2n {vdd} 1715.0n {vdd} 1715.2n {vdd} 1952.0n {vdd} 1952.2n {vdd} 2189.0n {vdd} 2189.2n {vdd} 2426.0n {vdd} 2426.2n {vdd} 2695.0n {vdd} 2695.2n {vdd} 2954.0n {vdd} 2954.2n 0 3226.0n 0 3226.2n {vdd} 3486.0n {vdd} 3486.2n 0 3816.0n 0 3816.2n {vdd})
vlow6 low6 0 pwl(0 0 500.0n 0 500.2n 0 767.0n 0 767.2n 0 1004.0n 0 1004.2n {vdd} 1241.0n {vdd} 1241.2n 0 1478.0n 0 1478.2n 0 1715.0n 0 1715.2n 0 1952.0n 0 1952.2n 0 2189.0n 0 2189.2n 0 2426.0n 0 2426.2n 0 2695.0n 0 2695.2n 0 2954.0n 0 2954.2n 0 3226.0n 0 3226.2n 0 3486.0n 0 3486.2n 0 3816.0n 0 3816.2n {vdd})
vhigh0 high0 0 pwl(0 0 500.0n 0 500.2n {vdd} 767.0n {vdd} 767.2n {vdd} 1004.0n {vdd} 1004.2n 0 1241.0n 0 1241.2n 0 1478.0n 0 1478.2n {vdd} 1715.0n {vdd} 1715.2n {vdd} 1952.0n {vdd} 1952.2n 0 2189.0n 0 2189.2n 0 2426.0n 0 2426.2n {vdd} 2695.0n {vdd} 2695.2n {vdd} 2954.0n {vdd} 2954.2n 0 3226.0n 0 3226.2n 0 3486.0n 0 3486.2n 0 3816.0n 0 3816.2n {vdd})
vhigh1 high1 0 pwl(0 0 500.0n 0 500.2n {vdd} 767.0n {vdd} 767.2n {vdd} 1004.0n {vdd} 1004.2n 0 1241.0n 0 1241.2n 0 1478.0n 0 1478.2n 0 1715.0n 0 1715.2n {vdd} 1952.0n {vdd} 1952.2n {vdd} 2189.0n {vdd} 2189.2n 0 2426.0n 0 2426.2n {vdd} 2695.0n {vdd} 2695.2n {vdd} 2954.0n {vdd} 2954.2n 0 3226.0n 0 3226.2n 0 3486.0n 0 3486.2n 0 3816.0n 0 3816.2n {vdd})
vhigh2 high2 0 pwl(0 0 500.0n 0 500.2n {vdd} 767.0n {vdd} 767.2n 0 1004.0n 0 1004.2n 0 1241.0n 0 1241.2n {vdd} 1478.0n {vdd} 1478.2n 0 1715.0n 0 1715.2n {vdd} 1952.0n {vdd} 1952.2n 0 2189.0n 0 2189.2n 0 2426.0n 0 2426.2n {vdd} 2695.0n {vdd} 2695.2n {vdd} 2954.0n {vdd} 2954.2n 0 3226.0n 0 3226.2n 0 3486.0n 0 3486.2n 0 3816.0n 0 3816.2n {vdd})
vhigh3 high3 0 pwl(0 0 500.0n 0 500.2n {vdd} 767.0n {vdd} 767.2n 0 1004.0n 0 1004.2n 0 1241.0n 0 1241.2n 0 1478.0n 0 1478.2n 0 1715.0n 0 1715.2n 0 1952.0n 0 1952.2n 0 2189.0n 0 2189.2n {vdd} 2426.0n {vdd} 2426.2n {vdd} 2695.0n {vdd} 2695.2n {vdd} 2954.0n {vdd} 2954.2n 0 3226.0n 0 3226.2n 0 3486.0n 0 3486.2n 0 3816.0n 0 3816.2n {vdd})
vhigh4 high4 0 pwl(0 0 500.0n 0 500.2n {vdd} 767.0n {vdd} 767.2n 0 1004.0n 0 1004.2n 0 1241.0n 0 1241.2n 0 1478.0n 0 1478.2n 0 1715.0n 0 1715.2n 0 1952.0n 0 1952.2n 0 2189.0n 0 2189.2n 0 2426.0n 0 2426.2n {vdd} 2695.0n {vdd} 2695.2n 0 2954.0n 0 2954.2n 0 3226.0n 0 3226.2n {vdd} 3486.0n {vdd} 3486.2n 0 3816.0n 0 3816.2n {vdd})
vhigh5 high5 0 pwl(0 0 500.0n 0 500.2n {vdd} 767.0n {vdd} 767.2n 0 1004.0n 0 1004.2n 0 1241.0n 0 1241.2n 0 1478.0n 0 1478.2n 0 1715.0n 0 1715.2n 0 1952.0n 0 1952.2n 0 2189.0n 0 2189.2n 0 2426.0n 0 2426.2n 0 2695.0n 0 2695.2n 0 2954.0n 0 2954.2n {vdd} 3226.0n {vdd} 3226.2n 0 3486.0n 0 3486.2n 0 3816.0n 0 3816.2n {vdd})
vhigh6 high6 0 pwl(0 0 500.0n 0 500.2n 0 767.0n 0 767.2n {vdd} 1004.0n {vdd} 1004.2n {vdd} 1241.0n {vdd} 1241.2n {vdd} 1478.0n {vdd} 1478.2n {vdd} 1715.0n {vdd} 1715.2n {vdd} 1952.0n {vdd} 1952.2n {vdd} 2189.0n {vdd} 2189.2n {vdd} 2426.0n {vdd} 2426.2n {vdd} 2695.0n {vdd} 2695.2n {vdd} 2954.0n {vdd} 2954.2n {vdd} 3226.0n {vdd} 3226.2n {vdd} 3486.0n {vdd} 3486.2n 0 3816.0n 0 3816.2n {vdd})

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
tran 1n 4096.0n 0 1n
set wr_singlescale
set wr_vecnames
wrdata trim.txt vin t0 t1 t2 t3 t4 t5 t6
rusage time tranpoints traniter
.endc
.end
