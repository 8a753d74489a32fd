plexflash power: calibration, then VIN held at midscale (0.57 V, threshold 3)

.param vdd=1.2
.param t_reset=1.5u

.include ../spice/plexflash.spice
.include harness.spice

vsupply vdd 0 pwl(0 0 1u {vdd})
vsignal vin_source 0 0.57
rsignal vin_source vin 100
cvin vin 0 0.5p

* Average over 2 us, 0.5 us after cal_done, with the string off.
.meas tran supply_current avg i(vsupply) from=12.5u to=14.5u
.meas tran done_level find v(cal_done) at=12.5u
.meas tran power_mw param='-supply_current*vdd*1000'
.save i(vsupply) v(cal_done)
.tran 1n 14.5u 0 2n
.end
