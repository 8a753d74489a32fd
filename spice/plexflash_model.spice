* plexflash_model
* The deck must define the model card plexflash_fit (type plexflash_model) with the parameters
* fitted at its corner, and load build/osdi/plexflash_model.osdi.
.subckt plexflash_model vin vrefl vrefh t0 t1 t2 t3 t4 t5 t6 cal sel0 sel1 sel2 sel3 sel4 sel5 sel6
+ trim_0_0 trim_0_1 trim_0_2 trim_0_3 trim_0_4 trim_0_5 trim_0_6
+ trim_1_0 trim_1_1 trim_1_2 trim_1_3 trim_1_4 trim_1_5 trim_1_6
+ trim_2_0 trim_2_1 trim_2_2 trim_2_3 trim_2_4 trim_2_5 trim_2_6
+ trim_3_0 trim_3_1 trim_3_2 trim_3_3 trim_3_4 trim_3_5 trim_3_6
+ trim_4_0 trim_4_1 trim_4_2 trim_4_3 trim_4_4 trim_4_5 trim_4_6
+ trim_5_0 trim_5_1 trim_5_2 trim_5_3 trim_5_4 trim_5_5 trim_5_6
+ trim_6_0 trim_6_1 trim_6_2 trim_6_3 trim_6_4 trim_6_5 trim_6_6 vdd vss
nquantizer vin vrefl vrefh t0 t1 t2 t3 t4 t5 t6 cal sel0 sel1 sel2 sel3 sel4 sel5 sel6
+ trim_0_0 trim_0_1 trim_0_2 trim_0_3 trim_0_4 trim_0_5 trim_0_6
+ trim_1_0 trim_1_1 trim_1_2 trim_1_3 trim_1_4 trim_1_5 trim_1_6
+ trim_2_0 trim_2_1 trim_2_2 trim_2_3 trim_2_4 trim_2_5 trim_2_6
+ trim_3_0 trim_3_1 trim_3_2 trim_3_3 trim_3_4 trim_3_5 trim_3_6
+ trim_4_0 trim_4_1 trim_4_2 trim_4_3 trim_4_4 trim_4_5 trim_4_6
+ trim_5_0 trim_5_1 trim_5_2 trim_5_3 trim_5_4 trim_5_5 trim_5_6
+ trim_6_0 trim_6_1 trim_6_2 trim_6_3 trim_6_4 trim_6_5 trim_6_6 vdd vss plexflash_fit
.ends plexflash_model
