* plexflash
.subckt plexflash vin vrefl vrefh t0 t1 t2 t3 t4 t5 t6 cal sel0 sel1 sel2 sel3 sel4 sel5 sel6
+ trim_0_0 trim_0_1 trim_0_2 trim_0_3 trim_0_4 trim_0_5 trim_0_6
+ trim_1_0 trim_1_1 trim_1_2 trim_1_3 trim_1_4 trim_1_5 trim_1_6
+ trim_2_0 trim_2_1 trim_2_2 trim_2_3 trim_2_4 trim_2_5 trim_2_6
+ trim_3_0 trim_3_1 trim_3_2 trim_3_3 trim_3_4 trim_3_5 trim_3_6
+ trim_4_0 trim_4_1 trim_4_2 trim_4_3 trim_4_4 trim_4_5 trim_4_6
+ trim_5_0 trim_5_1 trim_5_2 trim_5_3 trim_5_4 trim_5_5 trim_5_6
+ trim_6_0 trim_6_1 trim_6_2 trim_6_3 trim_6_4 trim_6_5 trim_6_6 vdd vss

xstring vrefl vrefh tap0 tap1 tap2 tap3 tap4 tap5 tap6 cal vdd vss ref_string
xmux vin a tap0 tap1 tap2 tap3 tap4 tap5 tap6 cal sel0 sel1 sel2 sel3 sel4 sel5 sel6 vdd vss cal_mux
xatt a vc vdd vss attenuator
xbank vc t0 t1 t2 t3 t4 t5 t6
+ trim_0_0 trim_0_1 trim_0_2 trim_0_3 trim_0_4 trim_0_5 trim_0_6
+ trim_1_0 trim_1_1 trim_1_2 trim_1_3 trim_1_4 trim_1_5 trim_1_6
+ trim_2_0 trim_2_1 trim_2_2 trim_2_3 trim_2_4 trim_2_5 trim_2_6
+ trim_3_0 trim_3_1 trim_3_2 trim_3_3 trim_3_4 trim_3_5 trim_3_6
+ trim_4_0 trim_4_1 trim_4_2 trim_4_3 trim_4_4 trim_4_5 trim_4_6
+ trim_5_0 trim_5_1 trim_5_2 trim_5_3 trim_5_4 trim_5_5 trim_5_6
+ trim_6_0 trim_6_1 trim_6_2 trim_6_3 trim_6_4 trim_6_5 trim_6_6 vdd vss comp_bank

* ESTIMATED WIRE LOADS
* Metal at about 0.1 fF/um over the floorplan's distances: string taps to the mux 60 um,
* node a 80 um. vc along the bank is in the bank's extracted netlist.
cwire_a a vss 8f
cwire_tap0 tap0 vss 6f
cwire_tap1 tap1 vss 6f
cwire_tap2 tap2 vss 6f
cwire_tap3 tap3 vss 6f
cwire_tap4 tap4 vss 6f
cwire_tap5 tap5 vss 6f
cwire_tap6 tap6 vss 6f
.ends plexflash
