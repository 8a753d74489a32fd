comp_bank step: 2-LSB steps at vc centred on each slice's code-64 trip point
.param vdd=1.2

* trip0 to trip6 come from the corners of signoff/comp_bank.toml.

.include ../spice/comp_bank.spice

* SUPPLY AND TRIM
* Every slice sits at code 64 (bit 6 high).
vsupply vdd 0 {vdd}
vhigh high 0 {vdd}

* VC SOURCE
* Slice i: vc is centred on trip i from 40 ns + 170 ns i, steps 15 mV (one LSB at vc) up 40 ns
* later and down 80 ns after that. The centre moves on to the next trip point 160 ns into the
* slot, while the step is low.
.param lsb_vc=15m
vcentre centre 0 pwl(0 {trip0} 200n {trip0} 210n {trip1} 370n {trip1} 380n {trip2} 540n {trip2}
+ 550n {trip3} 710n {trip3} 720n {trip4} 880n {trip4} 890n {trip5} 1050n {trip5} 1060n {trip6}
+ 1230n {trip6})
vstep drive centre pulse({-lsb_vc} {lsb_vc} 80n 0.2n 0.2n 79.8n 170n)

* The attenuator seen from vc is a 5.6 kOhm Thevenin source. One rppd leg of the attenuator's
* width, 21.5 um long, has that resistance at tt and follows the legs over the corners.
xsource drive vc 0 rppd w=1u l=21.5u b=0

* BANK
xbank vc t0 t1 t2 t3 t4 t5 t6
+ 0 0 0 0 0 0 high
+ 0 0 0 0 0 0 high
+ 0 0 0 0 0 0 high
+ 0 0 0 0 0 0 high
+ 0 0 0 0 0 0 high
+ 0 0 0 0 0 0 high
+ 0 0 0 0 0 0 high
+ vdd 0 comp_bank

* OUTPUT LOADS
* About one sg13g2_inv_1 input and its wire on each output.
cload0 t0 0 5f
cload1 t1 0 5f
cload2 t2 0 5f
cload3 t3 0 5f
cload4 t4 0 5f
cload5 t5 0 5f
cload6 t6 0 5f

* Twice the default truncation-error ratio takes 10 % off the run time on the extracted bank and
* moved the latency at tt by under 0.01 ns. Without the shunts the run at ff_hot stopped with a
* time step too small at 376 ns.
.option trtol=14 rshunt=1e12 cshunt=1e-15

* The maximum step is 0.5 ns because the latency is read between time points. With 10 ns the
* solver took about 3 ns steps, and the same bank gave 16.67 or 17.62 ns at tt depending on how
* its fingers were merged. At 0.5 ns they gave 18.71 and 18.72 ns, within 0.06 ns of a 0.2 ns step.

.control
save v(drive) v(centre) t0 t1 t2 t3 t4 t5 t6
tran 1n 1230n 0 0.5n
let overdrive = v(drive) - v(centre)
set wr_singlescale
set wr_vecnames
wrdata bank_step.txt overdrive t0 t1 t2 t3 t4 t5 t6
.endc
.end
