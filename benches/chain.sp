plexflash chain: start-up, untrimmed ramp, calibration, ramps up and down

* Untrimmed ramp 0.6 to 2.1 us, calibration from 2.5 us (10.6 us), then ramps
* up 13.3 to 16.8 us and down 16.8 to 20.3 us. scripts/measure.py reads the windows.
* The calibrated ramps cover 0.36 to 0.78 V, half an LSB beyond the outer thresholds,
* at 0.12 mV/ns.
.param vdd=1.2
.param t_reset=2.5u

.include ../spice/plexflash.spice
.include harness.spice

* SUPPLY
vsupply vdd 0 pwl(0 0 0.5u {vdd})

* INPUT
* 100 Ohm and 0.5 pF, the detector's output stage
vsignal vin_source 0 pwl(0 0.33 0.6u 0.33 2.1u 0.81 2.3u 0.33 13.2u 0.33 13.3u 0.36 16.8u 0.78 20.3u 0.36)
rsignal vin_source vin 100
cvin vin 0 0.5p

.control
save vin t0 t1 t2 t3 t4 t5 t6 cal_done
tran 1n 20.3u 0 1n
set wr_singlescale
set wr_vecnames
wrdata chain.txt vin t0 t1 t2 t3 t4 t5 t6 cal_done
rusage time tranpoints traniter
.endc
.end
