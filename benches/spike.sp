plexflash spike: calibration, slow ramps, a 30 mV 2 ns spike against each crossing

* Ramps up 11.5 to 15.0 us and down 15.0 to 18.5 us. About 1 ns after any T
* switches, VIN is pushed 30 mV back across the threshold for 2 ns.
.param vdd=1.2
.param t_reset=0.7u

.include ../spice/plexflash.spice
.include harness.spice
.include spike_shaper.spice

vsupply vdd 0 pwl(0 0 0.5u {vdd})
vsignal vin_ramp 0 pwl(0 0.33 11.4u 0.33 11.5u 0.36 15.0u 0.78 18.5u 0.36)
bspike vin_source vin_ramp v = 0.03 * (v(spike_down) - v(spike_up))
rsignal vin_source vin 100
cvin vin 0 0.5p

.control
save vin t0 t1 t2 t3 t4 t5 t6 cal_done
tran 0.5n 18.5u 0 1n
set wr_singlescale
set wr_vecnames
wrdata spike.txt vin t0 t1 t2 t3 t4 t5 t6 cal_done
rusage time tranpoints traniter
.endc
.end
