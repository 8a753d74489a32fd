* ref_string
.subckt ref_string vrefl vrefh tap0 tap1 tap2 tap3 tap4 tap5 tap6 cal vdd vss

* ENABLE
xinv calb cal vdd vss ref_string_inv_small
xbuf en calb vdd vss ref_string_inv_large
* 240/0.13 um: 4.9 Ohm at tt, 10.5 at ss_cold, 3.8 at ff_hot. The 7.1 Ohm mean of the
* extremes is taken out of segment 0, leaving +-3.4 Ohm of spread (0.8 mV at tap 0).
xsw vrefl en bottom vss sg13_lv_nmos w=240u l=0.13u ng=24

* SEGMENTS
* 2 kOhm in all, 0.24 mA from the references. Each tap is placed for its own load, since only
* the selected tap sees node a (31 kOhm to 0.393 VDD): lengths from scripts/ref_taps.py.
* w = 4 um keeps each segment's random error near 0.3%.
xr0 bottom tap0 vss rppd w=4u l=3.435u b=0
xr1 tap0 tap1 vss rppd w=4u l=3.6u b=0
xr2 tap1 tap2 vss rppd w=4u l=3.635u b=0
xr3 tap2 tap3 vss rppd w=4u l=3.645u b=0
xr4 tap3 tap4 vss rppd w=4u l=3.635u b=0
xr5 tap4 tap5 vss rppd w=4u l=3.595u b=0
xr6 tap5 tap6 vss rppd w=4u l=3.54u b=0
xr7 tap6 vrefh vss rppd w=4u l=3.46u b=0
.ends ref_string

.subckt ref_string_inv_small y a vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends ref_string_inv_small

.subckt ref_string_inv_large y a vdd vss
* drives the 240 um switch gate (about 0.35 pF) in a few ns
xn y a vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xp y a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
.ends ref_string_inv_large
