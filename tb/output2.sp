* second output at code 00000 with TC code 0000, loaded like iout
vamm_tc iout_tc tree_tc 0
xload_tc tree_tc tektrimref_load
vt4 t4_in 0 0
vt3 t3_in 0 0
vt2 t2_in 0 0
vt1 t1_in 0 0
vt0 t0_in 0 0
vc3 c3_in 0 0
vc2 c2_in 0 0
vc1 c1_in 0 0
vc0 c0_in 0 0
