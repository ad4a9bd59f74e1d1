* tektrimref output compliance, code 00000, output swept from 0 to 0.5 V
.include ../ip/tektrimref.sp
.include harness.sp

xbench supply rst_in b4_in b3_in b2_in b1_in b0_in t4_in t3_in t2_in t1_in t0_in c3_in c2_in c1_in c0_in pd_in iout iout_tc
+ tektrimref_bench
vamm iout out 0
vout out 0 0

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

.control
set wr_singlescale
set wr_vecnames
dc vout 0 0.5 0.01
wrdata compliance.dat i(vamm)
echo "tektrim_end"
.endc
.end
