dh_trigger block testbench
.param vdd=1.2
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/dh_trigger.spice
.option method=gear maxord=2 reltol=1e-4 abstol=1e-11 vntol=1e-5 rshunt=1e12 cshunt=1e-15 chgtol=1e-16

* PARTS
* edges = 0 leaves out the edges and glitches, parked = 0 the hysteresis and the parked input.
* The control section reads them through these two sources, since it can't read a parameter.
.param edges=1 parked=1
vedges edges_flag 0 {edges}
vparked parked_flag 0 {parked}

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
* slice = 1 (parked input only) is the clamped slice output at its trip point: 1/(13 uS),
* 1/(90 uS) and 1/(190 uS) at ss_cold, tt and ff_hot, told apart by the supply, and 25.7 fF,
* the smallest wiring total of c0..c6 less its couplings to the trigger. The slice's output
* devices are left out, which can only raise a kick.
.param slice=0
.param rslice={vdd < 1.14 ? 77k : vdd < 1.26 ? 11.1k : 5.26k}
rdrive src in {slice ? rslice : 20k}
cdrive in 0 {slice ? 25.7f : 10f}
vsense in pin 0

* EXTRACTED COUPLINGS
* Twice the largest over c0..c6 in Magic's netlist of the bank, which has none from delayed,
* receiver_p, receiver_n, out_b, hold_p, hold_n or out. Nodes of xdut are reached by name.
ck_trip xdut.trip in {slice * 2 * 0.3529f}
ck_stack_p xdut.stack_p in {slice * 2 * 0.1058f}
ck_stack_n xdut.stack_n in {slice * 2 * 0.0731f}
ck_rc xdut.rc in {slice * 2 * 0.0121f}
ck_trip_b xdut.trip_b in {slice * 2 * 0.0041f}

* TRIGGER AND LOAD
xdut pin out vdd 0 dh_trigger
xload tb out vdd 0 sg13g2_inv_1

.control

* EDGES AND GLITCHES
if @vedges[dc] > 0.5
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
  destroy all
end

if @vparked[dc] > 0.5

  * STATIC HYSTERESIS
  alterparam mode = 2
  reset
  save v(src) v(out) v(vdd)
  tran 2n 5300n 0 1n
  let vh = v(vdd)[length(v(vdd))-1]/2
  set vh_s = $&vh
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
  tran 2n 4700n 0 1n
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
  tran 2n 4700n 0 1n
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
  * for 2 us, with the slice's output and the couplings in place. One crossing
  * of VDD/2 is allowed per run.
  * The kick is in less src, which stands still by then, from 5 ns before to
  * 20 ns after delayed crosses VDD/2 on release. Only its part in the direction
  * that would switch the trigger back is judged. The release of stack_n or
  * stack_p pulls in the other way, deeper into the new state, by several times
  * the hysteresis, and that part is printed alone.
  alterparam slice = 1
  let mid = $mid_s
  let level1 = mid - 15m
  let level2 = mid - 5m
  let level4 = mid + 5m
  let level5 = mid + 15m
  set extra_park = 0
  set rail_error = 0
  set kick_worst = -1
  set away_worst = 0
  foreach target $&level1 $&level2 $mid_s $&level4 $&level5 $trip_up_s $trip_down_s
    foreach side -100m 100m
      let start = $mid_s + $side
      alterparam mode = 3
      alterparam vstart = $&start
      alterparam vnear = $target
      alterparam vpark = $target
      reset
      save v(src) v(in) v(out) v(vdd) v(xdut.delayed)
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
      let held = v(xdut.delayed) gt v(vdd)/2
      let settled = (time ge 390n) * (time le 400n)
      let before = mean(held * settled) / mean(settled)
      let released = abs(held - before) * (time ge 400n)
      if vecmax(released) > 0.5
        let release = vecmin(time + 1 - released)
        let window = (time ge release - 5n) * (time le release + 20n)
        let back = (v(in) - v(src)) * (1 - 2 * before) * window * 1e3
        let kick = vecmax(back)
        let away = -vecmin(back)
        let largest = max($kick_worst, kick)
        set kick_worst = $&largest
        let largest = max($away_worst, away)
        set away_worst = $&largest
        echo released at $&release s, kick $&kick mV back, $&away mV away
      end
      destroy all
    end
  end
  let extra_transitions_park = $extra_park
  let park_rail_error_mv = $rail_error
  print extra_transitions_park park_rail_error_mv
  if $kick_worst < 0
    echo no parked run released the trigger, so no kick was measured
  else
    let kick_mv = $kick_worst
    let kick_away_mv = $away_worst
    print kick_mv kick_away_mv
    if kick_mv > 0
      let hysteresis_to_kick = ($trip_up_s - $trip_down_s) * 1e3 / kick_mv
      print hysteresis_to_kick
    else
      echo in never moved towards the threshold at release, so the ratio is not defined
    end
  end
end
rusage time tranpoints traniter
.endc
.end
