* tektrim_tree start-up from zero after a supply ramp, reference at code 00000, every output enabled
.include ../ip/tektrimref.sp
.include harness.sp
.include tree_load.sp

.param ramp_us=10
.param tramp={ramp_us*1u}
.param vstart=0

xbench supply rst_in b4_in b3_in b2_in b1_in b0_in t4_in t3_in t2_in t1_in t0_in c3_in c2_in c1_in c0_in pd_in iout iout_tc
+ tektrimref_bench
vamm iout iin 0
xtree supply 0 iin supply supply supply supply supply supply supply supply supply supply supply supply
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 tektrim_tree
* the tree's input near its diode voltage, as the reference's load has it
.nodeset v(iin)=0.33

* LOADS
vload0 supply load0 0
xload0 out0 load0 tektrim_tree_load
vload1 supply load1 0
xload1 out1 load1 tektrim_tree_load
vload2 supply load2 0
xload2 out2 load2 tektrim_tree_load
vload3 supply load3 0
xload3 out3 load3 tektrim_tree_load
vload4 supply load4 0
xload4 out4 load4 tektrim_tree_load
vload5 supply load5 0
xload5 out5 load5 tektrim_tree_load
vload6 supply load6 0
xload6 out6 load6 tektrim_tree_load
vload7 supply load7 0
xload7 out7 load7 tektrim_tree_load
vload8 supply load8 0
xload8 out8 load8 tektrim_tree_load
vload9 supply load9 0
xload9 out9 load9 tektrim_tree_load
vload10 supply load10 0
xload10 out10 load10 tektrim_tree_load
vload11 supply load11 0
xload11 out11 load11 tektrim_tree_load

vsup supply 0 pwl(0 {vstart} {tramp} {vdd})
vrst rst_in 0 pwl(0 {vstart} {tramp} {vdd})
vpd pd_in 0 0
vb4 b4_in 0 0
vb3 b3_in 0 0
vb2 b2_in 0 0
vb1 b1_in 0 0
vb0 b0_in 0 0

.include output2.sp
.include nodeset.sp
.csparam ramp_seconds={tramp}
.csparam vhigh={vdd}

.control
set wr_singlescale
set wr_vecnames
save vload0#branch vload1#branch vload2#branch vload3#branch vload4#branch vload5#branch vload6#branch vload7#branch vload8#branch vload9#branch vload10#branch vload11#branch vsup#branch
let step = ramp_seconds / 1000
let longest = ramp_seconds / 100
if longest > 1u
  let longest = 1u
end
let stop = ramp_seconds + 30u

* FINAL CURRENTS
alterparam vstart = $&vhigh
reset
op
let i0 = i(vload0)
let i1 = i(vload1)
let i2 = i(vload2)
let i3 = i(vload3)
let i4 = i(vload4)
let i5 = i(vload5)
let i6 = i(vload6)
let i7 = i(vload7)
let i8 = i(vload8)
let i9 = i(vload9)
let i10 = i(vload10)
let i11 = i(vload11)
echo "tree_startup_case $&ramp_seconds $&i0 $&i1 $&i2 $&i3 $&i4 $&i5 $&i6 $&i7 $&i8 $&i9 $&i10 $&i11"

* START-UP
* the operating point at zero supply is the zero initial state
alterparam vstart = 0
reset
tran $&step $&stop 0 $&longest
wrdata tree_startup.dat i(vload0) i(vload1) i(vload2) i(vload3) i(vload4) i(vload5) i(vload6) i(vload7) i(vload8) i(vload9) i(vload10) i(vload11)
echo "tektrim_end"
.endc
.end
