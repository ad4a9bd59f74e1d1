.subckt tektrimref_bench supply rst_in b4_in b3_in b2_in b1_in b0_in t4_in t3_in t2_in t1_in t0_in
+ c3_in c2_in c1_in c0_in pd_in iout iout_tc

* SUPPLY
rsource supply vdd 1

* PIN DRIVERS
xbuf_rst rst_n rst_in vdd 0 sg13g2_buf_1
xbuf_b4 b4 b4_in vdd 0 sg13g2_buf_1
xbuf_b3 b3 b3_in vdd 0 sg13g2_buf_1
xbuf_b2 b2 b2_in vdd 0 sg13g2_buf_1
xbuf_b1 b1 b1_in vdd 0 sg13g2_buf_1
xbuf_b0 b0 b0_in vdd 0 sg13g2_buf_1
xbuf_t4 t4 t4_in vdd 0 sg13g2_buf_1
xbuf_t3 t3 t3_in vdd 0 sg13g2_buf_1
xbuf_t2 t2 t2_in vdd 0 sg13g2_buf_1
xbuf_t1 t1 t1_in vdd 0 sg13g2_buf_1
xbuf_t0 t0 t0_in vdd 0 sg13g2_buf_1
xbuf_c3 c3 c3_in vdd 0 sg13g2_buf_1
xbuf_c2 c2 c2_in vdd 0 sg13g2_buf_1
xbuf_c1 c1 c1_in vdd 0 sg13g2_buf_1
xbuf_c0 c0 c0_in vdd 0 sg13g2_buf_1
xbuf_pd pd pd_in vdd 0 sg13g2_buf_1

xdut vdd 0 iout iout_tc rst_n pd b4 b3 b2 b1 b0 t4 t3 t2 t1 t0 c3 c2 c1 c0 tektrimref

* OUTPUT LINES
cline iout 0 1p
cline_tc iout_tc 0 1p
.ends tektrimref_bench

.subckt tektrimref_load tree
* Equivalent of the bias tree's input (ip/tektrim_tree.sp): its diode, here with the drain on the gate, and the
* gate charge of its twelve sinks and bias copy as fourteen 40/10 NMOS capacitors. Against the whole tree fed
* with 10 uA this gives 59.9, 59.3 and 61.2 pF for 59.1, 58.5 and 58.7 pF at typ, slow and fast, and an input
* 1.9 and 1.3 mV lower at typ and slow. At fast and 125 C it sits 28 mV lower, as the tree's regulated diode
* drain is at about 0.14 V there (scratch ngspice runs, schematic).
* gmin stepping from zero failed at code 31 at typ and 27 C without a node set on the input
.nodeset v(tree)=0.33
xdiode_a tree tree mid 0 sg13_lv_nmos w=36u ng=4 l=9u
xdiode_b mid tree 0 0 sg13_lv_nmos w=36u ng=4 l=9u
xgate0 0 tree 0 0 sg13_lv_nmos w=40u ng=4 l=10u
xgate1 0 tree 0 0 sg13_lv_nmos w=40u ng=4 l=10u
xgate2 0 tree 0 0 sg13_lv_nmos w=40u ng=4 l=10u
xgate3 0 tree 0 0 sg13_lv_nmos w=40u ng=4 l=10u
xgate4 0 tree 0 0 sg13_lv_nmos w=40u ng=4 l=10u
xgate5 0 tree 0 0 sg13_lv_nmos w=40u ng=4 l=10u
xgate6 0 tree 0 0 sg13_lv_nmos w=40u ng=4 l=10u
xgate7 0 tree 0 0 sg13_lv_nmos w=40u ng=4 l=10u
xgate8 0 tree 0 0 sg13_lv_nmos w=40u ng=4 l=10u
xgate9 0 tree 0 0 sg13_lv_nmos w=40u ng=4 l=10u
xgate10 0 tree 0 0 sg13_lv_nmos w=40u ng=4 l=10u
xgate11 0 tree 0 0 sg13_lv_nmos w=40u ng=4 l=10u
xgate12 0 tree 0 0 sg13_lv_nmos w=40u ng=4 l=10u
xgate13 0 tree 0 0 sg13_lv_nmos w=40u ng=4 l=10u
.ends tektrimref_load
