dh_trigger block testbench
.param vdd=1.2
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/dh_trigger.spice
.option method=gear maxord=2 reltol=1e-4 abstol=1e-11 vntol=1e-5 rshunt=1e12 cshunt=1e-15 chgtol=1e-16

* STIMULUS
* mode 1: 2 ns edges, each followed by two 2 ns glitches reaching VDD/2 +- glitch
* mode 2: coarse triangle through the threshold, 0.1 mV/ns
* mode 3: to vstart, ramp to vnear in 200 ns, then to vpark in tslow, then stay
.param mode=1 glitch=0.25 vstart=0.5 vnear=0.6 vpark=0.6 tslow=1n
.param gup={vdd/2+glitch} gdown={vdd/2-glitch} vlow={vdd/2-0.12} vhigh={vdd/2+0.12}
vsup vdd 0 pwl(0 0 100n {vdd})
.if (mode == 1)
vsrc src 0 pwl(0 0 100n {vdd} 400n {vdd} 402n 0
+ 404n 0 404.5n {gup} 405.5n {gup} 406n 0 411n 0 411.5n {gup} 412.5n {gup} 413n 0
+ 600n 0 602n {vdd}
+ 604n {vdd} 604.5n {gdown} 605.5n {gdown} 606n {vdd} 611n {vdd} 611.5n {gdown} 612.5n {gdown} 613n {vdd})
.elseif (mode == 2)
vsrc src 0 pwl(0 0 100n {vlow} 300n {vlow} 2700n {vhigh} 2900n {vhigh} 5300n {vlow})
.else
vsrc src 0 pwl(0 0 100n {vstart} 300n {vstart} 500n {vnear} {500n+tslow} {vpark})
.endif

* WEAK COMPARATOR OUTPUT
rdrive src in 20k
cdrive in 0 10f
vsense in pin 0

* TRIGGER AND LOAD
xdut pin out vdd 0 dh_trigger
xload tb out vdd 0 sg13g2_inv_1

.control

* EDGES AND GLITCHES
save v(in) v(out) v(vdd) v(xdut.delayed) i(vsense)
tran 20p 800n
let vh = v(vdd)[length(v(vdd))-1]/2
meas tran delay_fall trig v(in) val=$&vh fall=1 td=300n targ v(out) val=$&vh rise=1 td=300n
meas tran delay_rise trig v(in) val=$&vh rise=1 td=590n targ v(out) val=$&vh fall=1 td=590n
meas tran hold_high trig v(out) val=$&vh rise=1 td=300n targ v(xdut.delayed) val=$&vh rise=1 td=300n
meas tran hold_low trig v(out) val=$&vh fall=1 td=300n targ v(xdut.delayed) val=$&vh fall=1 td=300n
meas tran charge_in integ i(vsense) from=399n to=403.9n
let last = length(v(out)) - 1
let above = v(out) gt vh
let changes = abs(above[1,last] - above[0,last-1]) * (time[1,last] ge 300n)
let extra_transitions_glitch = mean(changes) * length(changes) - 2
let hold_ns = min(hold_high, hold_low) * 1e9
let delay_ns = max(delay_fall, delay_rise) * 1e9
let cin_ff = abs(charge_in) / (2 * vh) * 1e15
print hold_ns delay_ns cin_ff extra_transitions_glitch
wrdata dh_trigger_edges.txt v(in) v(out) v(xdut.delayed)
set vh_s = $&vh
destroy all

* STATIC HYSTERESIS
alterparam mode = 2
reset
save v(src) v(out) v(vdd)
tran 2n 5300n
meas tran trip_up find v(src) when v(out)=$vh_s fall=1 td=300n
meas tran trip_down find v(src) when v(out)=$vh_s rise=1 td=300n
set up_coarse = $&trip_up
set down_coarse = $&trip_down
destroy all

* The coarse triangle reads several mV high at ss_cold, where the trigger
* regenerates slowly near its trip point, so each trip point is taken again
* at 5 uV/ns. v(src) is read because the switching kicks v(in).
let start = $down_coarse - 30m
let near = $up_coarse - 15m
let stop = $up_coarse + 5m
alterparam mode = 3
alterparam vstart = $&start
alterparam vnear = $&near
alterparam vpark = $&stop
alterparam tslow = 4u
reset
save v(src) v(out) v(vdd)
tran 2n 4700n
meas tran trip_up find v(src) when v(out)=$vh_s fall=1 td=300n
set trip_up_s = $&trip_up
destroy all

let start = $up_coarse + 30m
let near = $down_coarse + 15m
let stop = $down_coarse - 5m
alterparam vstart = $&start
alterparam vnear = $&near
alterparam vpark = $&stop
reset
save v(src) v(out) v(vdd)
tran 2n 4700n
meas tran trip_down find v(src) when v(out)=$vh_s rise=1 td=300n
let hysteresis_mv = ($trip_up_s - trip_down) * 1e3
let threshold_v = ($trip_up_s + trip_down) / 2
print hysteresis_mv threshold_v
set trip_down_s = $&trip_down
set mid_s = $&threshold_v
alterparam tslow = 1n
destroy all

* PARKED INPUT
* Each level is approached from 100 mV below and from 100 mV above and held
* for 2 us. One crossing of VDD/2 is allowed per run.
let mid = $mid_s
let level1 = mid - 15m
let level2 = mid - 5m
let level4 = mid + 5m
let level5 = mid + 15m
set extra_park = 0
set rail_error = 0
foreach target $&level1 $&level2 $mid_s $&level4 $&level5 $trip_up_s $trip_down_s
  foreach side -100m 100m
    let start = $mid_s + $side
    alterparam mode = 3
    alterparam vstart = $&start
    alterparam vnear = $target
    alterparam vpark = $target
    reset
    save v(out) v(vdd)
    tran 1n 2500n
    let last = length(v(out)) - 1
    let above = v(out) gt v(vdd)/2
    let changes = abs(above[1,last] - above[0,last-1]) * (time[1,last] ge 300n)
    let count = mean(changes) * length(changes)
    let extra = $extra_park + max(count - 1, 0)
    set extra_park = $&extra
    let final = v(out)[last]
    let error = min(final, v(vdd)[last] - final) * 1e3
    let worst = max($rail_error, error)
    set rail_error = $&worst
    echo park at $target from $&start: $&count crossings, out ends at $&final
    destroy all
  end
end
let extra_transitions_park = $extra_park
let park_rail_error_mv = $rail_error
print extra_transitions_park park_rail_error_mv
.endc
.end
