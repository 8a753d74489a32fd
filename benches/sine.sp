plexflash sine: calibration, then a full-scale 2 MHz sine for two periods

.param vdd=1.2
.param t_reset=0.7u

.include ../spice/plexflash.spice
.include harness.spice

vsupply vdd 0 pwl(0 0 0.5u {vdd})
vsignal vin_source 0 sin(0.57 0.24 2meg 11.5u)
rsignal vin_source vin 100
cvin vin 0 0.5p

.control
save vin t0 t1 t2 t3 t4 t5 t6 cal_done
tran 1n 12.5u 0 1n
set wr_singlescale
set wr_vecnames
wrdata sine.txt vin t0 t1 t2 t3 t4 t5 t6 cal_done
rusage time tranpoints traniter
.endc
.end
