* tektrim_tree output compliance, code 00000, out11 swept from 0.3 V to the supply
.include ../ip/tektrimref.sp
.include harness.sp
.include tree_load.sp

xbench supply rst_in b4_in b3_in b2_in b1_in b0_in t4_in t3_in t2_in t1_in t0_in c3_in c2_in c1_in c0_in pd_in iout iout_tc
+ tektrimref_bench
vamm iout iin 0
xtree supply 0 iin supply supply supply supply supply supply supply supply supply supply supply supply
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 tektrim_tree
* the tree's input near its diode voltage, as the reference's load has it
.nodeset v(iin)=0.33

* LOADS
* out11, at the far end of the gate line, is driven in place of its load
vout out11 0 {vdd}
xload0 out0 supply tektrim_tree_load
xload1 out1 supply tektrim_tree_load
xload2 out2 supply tektrim_tree_load
xload3 out3 supply tektrim_tree_load
xload4 out4 supply tektrim_tree_load
xload5 out5 supply tektrim_tree_load
xload6 out6 supply tektrim_tree_load
xload7 out7 supply tektrim_tree_load
xload8 out8 supply tektrim_tree_load
xload9 out9 supply tektrim_tree_load
xload10 out10 supply tektrim_tree_load

vsup supply 0 {vdd}
vrst rst_in 0 {vdd}
vpd pd_in 0 0
vb4 b4_in 0 0
vb3 b3_in 0 0
vb2 b2_in 0 0
vb1 b1_in 0 0
vb0 b0_in 0 0

.include output2.sp
.include nodeset.sp
.csparam vhigh={vdd}

.control
set wr_singlescale
set wr_vecnames
save vout#branch
dc vout 0.3 $&vhigh 0.01
wrdata tree_compliance.dat i(vout)
echo "tektrim_end"
.endc
.end
