comp_bank step: 2-LSB steps at vc centred on each slice's own trip point
.param vdd=1.2

.include ../spice/comp_bank.spice

* SUPPLY AND TRIM
* Every slice sits at the same code, 64 unless code is set.
.param code=64
vsupply vdd 0 {vdd}
vbit0 bit0 0 {vdd*(code-2*floor(code/2))}
vbit1 bit1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vbit2 bit2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vbit3 bit3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vbit4 bit4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vbit5 bit5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vbit6 bit6 0 {vdd*(floor(code/64)-2*floor(code/128))}

* VC SOURCE
* The first run ramps vc from vc_low to vc_high and back at 1 mV/ns, and the control section
* sets trip0 to trip6 to the middle of each slice's rising and falling trip point at vc. The
* default 0.4 V to 0.64 V spans the trip points of the configured corners at code 64. Codes far
* from 64, and ff at 1.08 V, need a wider ramp. The second run holds vc on trip i from
* 40 ns + 170 ns i, steps it 15 mV (one LSB at vc) up 40 ns later and down 80 ns after that. The
* centre moves on to the next trip point 160 ns into the slot, while the step is low.
* The ramp starts from 0.3 V, or from vc_low where that is lower, below every trip point of the
* configured corners, because the operating point at 0.4 V at ff_hot, where slice 0 trips at
* 0.44 V, failed in ngspice's transient fallback.
.param sweep=1 lsb_vc=15m vc_low=0.4 vc_high=0.64
.csparam ramp_end={20n+2*(vc_high-vc_low)*1u}
.param trip0=0 trip1=0 trip2=0 trip3=0 trip4=0 trip5=0 trip6=0
vcentre centre 0 pwl(0 {trip0} 200n {trip0} 210n {trip1} 370n {trip1} 380n {trip2} 540n {trip2}
+ 550n {trip3} 710n {trip3} 720n {trip4} 880n {trip4} 890n {trip5} 1050n {trip5} 1060n {trip6}
+ 1230n {trip6})
vramp ramp centre pwl(0 {min(vc_low,0.3)*sweep} 20n {vc_low*sweep} {20n+(vc_high-vc_low)*1u} {vc_high*sweep}
+ {20n+2*(vc_high-vc_low)*1u} {vc_low*sweep})
vstep drive ramp pulse({-lsb_vc*(1-sweep)} {lsb_vc*(1-sweep)} 80n 0.2n 0.2n 79.8n 170n)

* The attenuator seen from vc is a 5.6 kOhm Thevenin source. One rppd leg of the attenuator's
* width, 21.5 um long, has that resistance at tt and follows the legs over the corners.
xsource drive vc 0 rppd w=1u l=21.5u b=0

* BANK
xbank vc t0 t1 t2 t3 t4 t5 t6
+ bit0 bit1 bit2 bit3 bit4 bit5 bit6
+ bit0 bit1 bit2 bit3 bit4 bit5 bit6
+ bit0 bit1 bit2 bit3 bit4 bit5 bit6
+ bit0 bit1 bit2 bit3 bit4 bit5 bit6
+ bit0 bit1 bit2 bit3 bit4 bit5 bit6
+ bit0 bit1 bit2 bit3 bit4 bit5 bit6
+ bit0 bit1 bit2 bit3 bit4 bit5 bit6
+ vdd 0 comp_bank

* OUTPUT LOADS
* one kit inverter on each T, as in the whole-chain benches
xload0 t0_b t0 vdd 0 sg13g2_inv_1
xload1 t1_b t1 vdd 0 sg13g2_inv_1
xload2 t2_b t2 vdd 0 sg13g2_inv_1
xload3 t3_b t3 vdd 0 sg13g2_inv_1
xload4 t4_b t4 vdd 0 sg13g2_inv_1
xload5 t5_b t5 vdd 0 sg13g2_inv_1
xload6 t6_b t6 vdd 0 sg13g2_inv_1

* The whole-chain benches' solver settings (Design failures, Time step too small). With the
* default trapezoidal rule the cascoded, clamped slice rang from one 2 ns step to the next at
* ff_hot, and slices 0 and 1 fell back at the end of their hold on the ramp. Twice the default
* truncation-error ratio stopped the ramp at ff, 1.08 V, 85 C and code 127 with a time step too
* small, so the ratio is the default.
.option method=gear maxord=2 reltol=1e-3 chgtol=1e-16 rshunt=1e12 cshunt=1e-15

.control
* TRIP POINTS
save v(vc) v(vdd) t0 t1 t2 t3 t4 t5 t6
tran 1n $&ramp_end 0 1n
let half = v(vdd)[0] / 2
let missing = 0
foreach slice 0 1 2 3 4 5 6
  let rise = -1
  let fall = -1
  meas tran rise find v(vc) when v(t$slice)=$&half rise=1
  meas tran fall find v(vc) when v(t$slice)=$&half fall=1
  if rise < 0
    let missing = 1
  end
  if fall < 0
    let missing = 1
  end
  let centre = (rise + fall) / 2
  echo slice $slice trips at $&rise V rising and $&fall V falling
  alterparam trip$slice = $&centre
end

* STEPS
* The maximum step is 0.5 ns because the latency is read between time points. On an earlier
* drawing, a 10 ns maximum (about 3 ns steps in practice) gave 16.67 and 17.62 ns at tt on the
* merged and the unmerged netlist, and 0.5 ns gave 18.71 and 18.72 ns, within 0.06 ns of 0.2 ns.
* A slice that never tripped on the ramp leaves no waveform file, so the figure fails.
if missing = 0
  alterparam sweep = 0
  reset
  save v(drive) v(centre) t0 t1 t2 t3 t4 t5 t6
  tran 1n 1230n 0 0.5n
  let overdrive = v(drive) - v(centre)
  set wr_singlescale
  set wr_vecnames
  wrdata bank_step.txt overdrive t0 t1 t2 t3 t4 t5 t6
else
  echo error: a slice did not trip on the ramp
end
.endc
.end
