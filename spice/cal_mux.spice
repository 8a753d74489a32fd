* cal_mux
.subckt cal_mux vin a tap0 tap1 tap2 tap3 tap4 tap5 tap6 cal sel0 sel1 sel2 sel3 sel4 sel5 sel6 vdd vss

* BANK A
xinva calb cal vdd vss cal_mux_inv
xbufa calr calb vdd vss cal_mux_inv
xga vin a calb calr vss vdd cal_mux_gate

* BANK B
xsel0 tap0 a sel0 vdd vss cal_mux_leg
xsel1 tap1 a sel1 vdd vss cal_mux_leg
xsel2 tap2 a sel2 vdd vss cal_mux_leg
xsel3 tap3 a sel3 vdd vss cal_mux_leg
xsel4 tap4 a sel4 vdd vss cal_mux_leg
xsel5 tap5 a sel5 vdd vss cal_mux_leg
xsel6 tap6 a sel6 vdd vss cal_mux_leg
.ends cal_mux

.subckt cal_mux_leg tap a sel vdd vss
xinv selb sel vdd vss cal_mux_inv
xbuf selr selb vdd vss cal_mux_inv
xg tap a selr selb vss vdd cal_mux_gate
.ends cal_mux_leg

* Both banks use this gate, so that tap i and VIN see the same resistance on the way to node a.
.subckt cal_mux_gate x y en enb vss vdd
* At ss_cold (1.08 V, -40 C) both devices sit near threshold at midscale. L = 0.5 um has the lower
* Vt of the long channel; 8/16 um keeps R under 2.1 kOhm over 0.33 to 0.81 V there (5 kOhm allowed).
xn x en y vss sg13_lv_nmos w=8u l=0.5u ng=4
xp x enb y vdd sg13_lv_pmos w=16u l=0.5u ng=4
.ends cal_mux_gate

.subckt cal_mux_inv y a vdd vss
* drives about 110 fF of gate in well under 1 ns
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends cal_mux_inv
