* attenuator
.subckt attenuator a vc vdd vss
* vc = 0.25 a + 0.295 VDD. Conductance shares 0.25, 0.295 and 0.455 of 1/5.625 kOhm give
* R_in = 30 kOhm. The VDD share sits under the trip points' own supply slope (0.35 to 0.51),
* which keeps the ripple shift of every slice under 0.3 LSB where 0.381 gave 0.42 LSB.
* One width and one material for all three legs, so the ratio holds over temperature and process.
xra a vc vss rppd w=1u l=86.785u b=0
xrvdd vdd vc vss rppd w=1u l=73.505u b=0
xrvss vc vss vss rppd w=1u l=47.565u b=0
.ends attenuator
