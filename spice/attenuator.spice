* attenuator
.subckt attenuator a vc vdd vss
* vc = 0.25 a + 0.27 VDD: conductance shares 0.25, 0.27 and 0.48 of 1/5.625 kOhm, so R_in = 30 kOhm.
* The VDD share sits under the trip points' own supply slope (about 0.4 at midscale), which halves
* the supply sensitivity of the outer slices against a share of 0.38.
* One width and one material for all three legs, so the ratio holds over temperature and process.
xra a vc vss rppd w=1u l=86.785u b=0
xrvdd vdd vc vss rppd w=1u l=80.34u b=0
xrvss vc vss vss rppd w=1u l=45.07u b=0
.ends attenuator
