plexflash latency: calibration, then 2-LSB steps centred on each threshold

* Slice i sees VIN step from threshold i - 1 LSB to threshold i + 1 LSB at
* t_steps + 400 ns * i and back 200 ns later, with 0.2 ns edges. Between slices the base
* level moves up one LSB in 50 ns, 100 ns ahead of the next step.
.param vdd=1.2
.param t_reset=0.7u
.param t_steps=11.6u

.include ../spice/plexflash.spice
.include harness.spice

vsupply vdd 0 pwl(0 0 0.5u {vdd})
vbase vin_source base pwl(0 0.33 {t_steps+250n} 0.33 {t_steps+300n} 0.39 {t_steps+650n} 0.39 {t_steps+700n} 0.45
+ {t_steps+1050n} 0.45 {t_steps+1100n} 0.51 {t_steps+1450n} 0.51 {t_steps+1500n} 0.57 {t_steps+1850n} 0.57 {t_steps+1900n} 0.63
+ {t_steps+2250n} 0.63 {t_steps+2300n} 0.69)
vstep base 0 pulse(0 0.12 {t_steps} 0.2n 0.2n 199.8n 400n)
rsignal vin_source vin 100
cvin vin 0 0.5p

.control
save vin t0 t1 t2 t3 t4 t5 t6 cal_done
tran 0.5n 14.4u 0 1n
set wr_singlescale
set wr_vecnames
wrdata latency.txt vin t0 t1 t2 t3 t4 t5 t6 cal_done
rusage time tranpoints traniter
.endc
.end
