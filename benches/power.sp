plexflash power: calibration, then VIN held at midscale (0.57 V, threshold 3)

.param vdd=1.2
.param t_reset=0.7u

.include ../spice/plexflash.spice
.include harness.spice

vsupply vdd 0 pwl(0 0 0.5u {vdd})
vsignal vin_source 0 0.57
rsignal vin_source vin 100
cvin vin 0 0.5p

* Average over 2 us from 11.5 us, 0.17 us after cal_done, with the string off.
.meas tran supply_current avg i(vsupply) from=11.5u to=13.5u
.meas tran done_level find v(cal_done) at=11.5u
.meas tran power_mw param='-supply_current*vdd*1000'
.save i(vsupply) v(cal_done)
.tran 1n 13.5u 0 1n
.end
