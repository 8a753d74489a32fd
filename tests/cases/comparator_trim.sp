comparator trim range, MSB step and delay of slice 0

* Run at a corner with scripts/run_block.sh CORNER tests/cases/comparator_trim.sp.
* Slice 0 (nn=20, np=15) has the smallest trim range upwards, the largest offset at ss_cold and
* the largest step at ff_hot in the k sweep. 1 LSB at the input is 15 mV at vc.
.param vdd=1.2
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../spice/comparator.spice
.include ../../spice/dh_trigger.spice
.option method=gear maxord=2 reltol=1e-4 abstol=1e-11 vntol=1e-5 rshunt=1e12 cshunt=1e-15

* TRANSFER CURVES
* The ends and the MSB carry: the k sweep finds the largest step at 126 to 127 or 63 to 64.
vdd vdd 0 {vdd}
vvc vc 0 0.45
xcode0 vc o0 0 0 0 0 0 0 0 vdd 0 comparator nn=20 np=15
xcode1 vc o1 vdd 0 0 0 0 0 0 vdd 0 comparator nn=20 np=15
xcode63 vc o63 vdd vdd vdd vdd vdd vdd 0 vdd 0 comparator nn=20 np=15
xcode64 vc o64 0 0 0 0 0 0 vdd vdd 0 comparator nn=20 np=15
xcode126 vc o126 0 vdd vdd vdd vdd vdd vdd vdd 0 comparator nn=20 np=15
xcode127 vc o127 vdd vdd vdd vdd vdd vdd vdd vdd 0 comparator nn=20 np=15

* DELAY INTO ONE TRIGGER
* The slice runs from vdd, so its replica bias is settled at the start of the transient. The
* trigger and its load get a supply of their own that ramps from zero. vbase is set to the
* code-64 switching level before the transient, and the step takes vc 15 mV either side of it
* through 6 kOhm.
vsupply supply 0 pwl(0 0 10n {vdd})
vbase base 0 0.45
vstep step base pulse(-15m 15m 100n 0.1n 0.1n 100n 1u)
rsource step vc_delay 6k
xslice vc_delay c_delay 0 0 0 0 0 0 vdd vdd 0 comparator nn=20 np=15
xtrigger c_delay t_delay supply 0 dh_trigger
xload t_load t_delay supply 0 sg13g2_inv_1

.control
dc vvc 0.25 0.75 0.25m
let vdd_v = v(vdd)[0]
let half = vdd_v / 2
* A trip point is where out crosses VDD/2, near the trigger's threshold. The clamp on out pulls
* the point where out equals vc towards its own rest level, so that point no longer marks where
* the slice switches.
let diff_0 = v(o0) - half
let diff_1 = v(o1) - half
let diff_63 = v(o63) - half
let diff_64 = v(o64) - half
let diff_126 = v(o126) - half
let diff_127 = v(o127) - half
meas dc trip_0 when diff_0=0
meas dc trip_1 when diff_1=0
meas dc trip_63 when diff_63=0
meas dc trip_64 when diff_64=0
meas dc trip_126 when diff_126=0
meas dc trip_127 when diff_127=0
meas dc switch_64 when v(o64)=half

* Offset against the slice's target 0.25 x 0.39 V + 0.295 VDD.
let trip_64_mv = trip_64 * 1000
let offset_lsb = (trip_64 - 0.25 * 0.39 - 0.295 * vdd_v) / 15m
let range_up_lsb = (trip_0 - trip_64) / 15m
let range_down_lsb = (trip_64 - trip_127) / 15m
let step_msb_lsb = (trip_63 - trip_64) / 15m
let step_ends_lsb = max(trip_0 - trip_1, trip_126 - trip_127) / 15m
print trip_64_mv offset_lsb range_up_lsb range_down_lsb step_msb_lsb step_ends_lsb

* The DC plot's vectors are gone once the transient runs, so the levels go into variables.
set switch_level = $&switch_64
set half_level = $&half
alter vbase dc = $switch_level
save v(step) v(c_delay) v(t_delay)
tran 0.1n 300n 0 0.5n
meas tran comp_fall trig v(step) val=$switch_level rise=1 td=90n targ v(c_delay) val=$half_level fall=1 td=90n
meas tran comp_rise trig v(step) val=$switch_level fall=1 td=190n targ v(c_delay) val=$half_level rise=1 td=190n
meas tran slice_rise trig v(step) val=$switch_level rise=1 td=90n targ v(t_delay) val=$half_level rise=1 td=90n
meas tran slice_fall trig v(step) val=$switch_level fall=1 td=190n targ v(t_delay) val=$half_level fall=1 td=190n
let comparator_delay_ns = max(comp_fall, comp_rise) * 1e9
let slice_delay_ns = max(slice_rise, slice_fall) * 1e9
print comparator_delay_ns slice_delay_ns
.endc
.end
