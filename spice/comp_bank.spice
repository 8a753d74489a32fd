* comp_bank
.include comparator.spice
.include dh_trigger.spice

.subckt comp_bank vc t0 t1 t2 t3 t4 t5 t6
+ trim_0_0 trim_0_1 trim_0_2 trim_0_3 trim_0_4 trim_0_5 trim_0_6
+ trim_1_0 trim_1_1 trim_1_2 trim_1_3 trim_1_4 trim_1_5 trim_1_6
+ trim_2_0 trim_2_1 trim_2_2 trim_2_3 trim_2_4 trim_2_5 trim_2_6
+ trim_3_0 trim_3_1 trim_3_2 trim_3_3 trim_3_4 trim_3_5 trim_3_6
+ trim_4_0 trim_4_1 trim_4_2 trim_4_3 trim_4_4 trim_4_5 trim_4_6
+ trim_5_0 trim_5_1 trim_5_2 trim_5_3 trim_5_4 trim_5_5 trim_5_6
+ trim_6_0 trim_6_1 trim_6_2 trim_6_3 trim_6_4 trim_6_5 trim_6_6 vdd vss

* SLICES
* Finger pairs from scripts/ksweep.py for trip points 0.4515 + 0.015 i V at vc at tt.
xc0 vc c0 trim_0_0 trim_0_1 trim_0_2 trim_0_3 trim_0_4 trim_0_5 trim_0_6 vdd vss comparator nn=20 np=15
xh0 c0 t0 vdd vss dh_trigger
xc1 vc c1 trim_1_0 trim_1_1 trim_1_2 trim_1_3 trim_1_4 trim_1_5 trim_1_6 vdd vss comparator nn=18 np=17
xh1 c1 t1 vdd vss dh_trigger
xc2 vc c2 trim_2_0 trim_2_1 trim_2_2 trim_2_3 trim_2_4 trim_2_5 trim_2_6 vdd vss comparator nn=17 np=20
xh2 c2 t2 vdd vss dh_trigger
xc3 vc c3 trim_3_0 trim_3_1 trim_3_2 trim_3_3 trim_3_4 trim_3_5 trim_3_6 vdd vss comparator nn=14 np=20
xh3 c3 t3 vdd vss dh_trigger
xc4 vc c4 trim_4_0 trim_4_1 trim_4_2 trim_4_3 trim_4_4 trim_4_5 trim_4_6 vdd vss comparator nn=13 np=23
xh4 c4 t4 vdd vss dh_trigger
xc5 vc c5 trim_5_0 trim_5_1 trim_5_2 trim_5_3 trim_5_4 trim_5_5 trim_5_6 vdd vss comparator nn=11 np=24
xh5 c5 t5 vdd vss dh_trigger
xc6 vc c6 trim_6_0 trim_6_1 trim_6_2 trim_6_3 trim_6_4 trim_6_5 trim_6_6 vdd vss comparator nn=10 np=27
xh6 c6 t6 vdd vss dh_trigger

* END DUMMIES
* A shorted finger group at each end of the array, so that the outer slices see the same
* neighbours as the inner ones in the drawn bank.
xdummy_n0 vss vss vss vss sg13_lv_nmos w=3u l=0.5u ng=20
xdummy_p0 vdd vdd vdd vdd sg13_lv_pmos w=3u l=0.5u ng=20
xdummy_n1 vss vss vss vss sg13_lv_nmos w=3u l=0.5u ng=20
xdummy_p1 vdd vdd vdd vdd sg13_lv_pmos w=3u l=0.5u ng=20
.ends comp_bank
