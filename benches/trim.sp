plexflash trim: DC sweeps of the signal path at the codes around each carry

* Every slice gets the same code. Under superposition the steps at the carries
* (2^k - 1 to 2^k) are the only distinct steps of a binary trim, so these fourteen
* codes give the range and the largest step.
.param vdd=1.2
.param code=64
.include ../spice/plexflash.spice

vsupply vdd 0 {vdd}
vrefl_source vrefl 0 0.33
vrefh_source vrefh 0 0.81
vcal cal 0 0
vsel sel 0 0
vsignal vin 0 0.57
vbit0 bit0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vbit1 bit1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vbit2 bit2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vbit3 bit3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vbit4 bit4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vbit5 bit5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vbit6 bit6 0 {vdd*(floor(code/64) - 2*floor(code/128))}

xdut vin vrefl vrefh t0 t1 t2 t3 t4 t5 t6 cal sel sel sel sel sel sel sel
+ bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit0 bit1 bit2 bit3 bit4 bit5 bit6
+ bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit0 bit1 bit2 bit3 bit4 bit5 bit6
+ bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit0 bit1 bit2 bit3 bit4 bit5 bit6
+ bit0 bit1 bit2 bit3 bit4 bit5 bit6 vdd 0 plexflash

vload vdd_load 0 {vdd}
xload0 t0_b t0 vdd_load 0 sg13g2_inv_1
xload1 t1_b t1 vdd_load 0 sg13g2_inv_1
xload2 t2_b t2 vdd_load 0 sg13g2_inv_1
xload3 t3_b t3 vdd_load 0 sg13g2_inv_1
xload4 t4_b t4 vdd_load 0 sg13g2_inv_1
xload5 t5_b t5 vdd_load 0 sg13g2_inv_1
xload6 t6_b t6 vdd_load 0 sg13g2_inv_1

.control
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3 4 7 8 15 16 31 32 63 64 127
  alterparam code=$code
  reset
  dc vsignal 0 1.08 0.002
  wrdata trim_{$code}.txt v(xdut.xbank.c0) v(xdut.xbank.c1) v(xdut.xbank.c2) v(xdut.xbank.c3) v(xdut.xbank.c4) v(xdut.xbank.c5) v(xdut.xbank.c6)
end
.endc
.end
