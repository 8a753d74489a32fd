plexflash chain: start-up, untrimmed ramp, calibration, ramps up and down

* Untrimmed ramp 0.6 to 3.6 us, calibration from 4.0 us (10.6 us), then ramps
* up 14.8 to 18.3 us and down 18.3 to 21.8 us. scripts/measure.py reads the windows.
* The calibrated ramps cover 0.36 to 0.78 V, half an LSB beyond the outer thresholds,
* at 0.12 mV/ns.
.param vdd=1.2
.param t_reset=4.0u

.include ../spice/plexflash.spice
.include harness.spice

* SUPPLY
vsupply vdd 0 pwl(0 0 0.5u {vdd})

* INPUT
* 100 Ohm and 0.5 pF, the detector's output stage
vsignal vin_source 0 pwl(0 0.33 0.6u 0.33 3.6u 0.81 3.8u 0.33 14.7u 0.33 14.8u 0.36 18.3u 0.78 21.8u 0.36)
rsignal vin_source vin 100
cvin vin 0 0.5p

.control
save vin t0 t1 t2 t3 t4 t5 t6 cal_done
tran 1n 21.8u 0 1n
set wr_singlescale
set wr_vecnames
wrdata chain.txt vin t0 t1 t2 t3 t4 t5 t6 cal_done
rusage time tranpoints traniter
.endc
.end
