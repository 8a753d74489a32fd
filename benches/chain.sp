plexflash chain: start-up, untrimmed ramp, calibration, ramps up and down

* Untrimmed ramp 1.2 to 4.2 us, calibration from 4.5 us (10.5 us), then ramps
* up 15.5 to 19.5 us and down 19.5 to 23.5 us. scripts/measure.py reads the windows.
.param vdd=1.2
.param t_reset=4.5u

.include ../spice/plexflash.spice
.include harness.spice

* SUPPLY
vsupply vdd 0 pwl(0 0 1u {vdd})

* INPUT
* 100 Ohm and 0.5 pF, the detector's output stage
vsignal vin_source 0 pwl(0 0.33 1.2u 0.33 4.2u 0.81 4.5u 0.33 15.5u 0.33 19.5u 0.81 23.5u 0.33)
rsignal vin_source vin 100
cvin vin 0 0.5p

.control
save vin t0 t1 t2 t3 t4 t5 t6 cal_done
tran 1n 23.5u 0 2n
set wr_singlescale
set wr_vecnames
wrdata chain.txt vin t0 t1 t2 t3 t4 t5 t6 cal_done
.endc
.end
