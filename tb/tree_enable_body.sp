.include harness.sp
.include tree_load.sp

.param tdisable=1u
.param tenable=8u
.param tstop=15u

xbench supply rst_in b4_in b3_in b2_in b1_in b0_in t4_in t3_in t2_in t1_in t0_in c3_in c2_in c1_in c0_in pd_in iout iout_tc
+ tektrimref_bench
vamm iout iin 0
xtree supply 0 iin en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 tektrim_tree
* the tree's input near its diode voltage, as the reference's load has it
.nodeset v(iin)=0.33

* ENABLE DRIVERS
* out11 sits at the far end of the gate line, the worst place by a small margin in scratch block runs
* at typ (peak 0.092 % against 0.091 % at out0 and out5, ideal input, schematic)
xbuf_en0 en0 en_on supply 0 sg13g2_buf_1
xbuf_en1 en1 en_on supply 0 sg13g2_buf_1
xbuf_en2 en2 en_on supply 0 sg13g2_buf_1
xbuf_en3 en3 en_on supply 0 sg13g2_buf_1
xbuf_en4 en4 en_on supply 0 sg13g2_buf_1
xbuf_en5 en5 en_on supply 0 sg13g2_buf_1
xbuf_en6 en6 en_on supply 0 sg13g2_buf_1
xbuf_en7 en7 en_on supply 0 sg13g2_buf_1
xbuf_en8 en8 en_on supply 0 sg13g2_buf_1
xbuf_en9 en9 en_on supply 0 sg13g2_buf_1
xbuf_en10 en10 en_on supply 0 sg13g2_buf_1
xbuf_en11 en11 en11_in supply 0 sg13g2_buf_1
ven_on en_on 0 {vdd}
* low for the operating point, which reads the disabled output's current with every line settled
ven11 en11_in 0 dc 0 pwl(0 {vdd} {tdisable} {vdd} {tdisable+1n} 0 {tenable} 0 {tenable+1n} {vdd})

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
.csparam disable_time={tdisable}
.csparam enable_time={tenable}
.csparam stop_time={tstop}

.control
set wr_singlescale
set wr_vecnames

* DISABLED OUTPUT
op
let off = i(vload11)
echo "tree_off_case 11 $&off"

* ENABLE EDGES
save vload0#branch vload1#branch vload2#branch vload3#branch vload4#branch vload5#branch vload6#branch vload7#branch vload8#branch vload9#branch vload10#branch vload11#branch
* the largest step is 20 ns: the edges are 1 ns and the tree settles in about a microsecond
tran 10n $&stop_time 0 20n
wrdata tree_enable.dat i(vload0) i(vload1) i(vload2) i(vload3) i(vload4) i(vload5) i(vload6) i(vload7) i(vload8) i(vload9) i(vload10) i(vload11)
echo "tree_enable_case 11 $&disable_time $&enable_time"
echo "tektrim_end"
.endc
