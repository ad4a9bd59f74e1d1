.subckt tektrimref_bench supply rst_in b4_in b3_in b2_in b1_in b0_in t4_in t3_in t2_in t1_in t0_in
+ c3_in c2_in c1_in c0_in iout iout_tc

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

xdut vdd 0 iout iout_tc rst_n b4 b3 b2 b1 b0 t4 t3 t2 t1 t0 c3 c2 c1 c0 tektrimref

* OUTPUT LINES
cline iout 0 1p
cline_tc iout_tc 0 1p
.ends tektrimref_bench

.subckt tektrimref_load tree
* next stage of the bias tree, a diode sized like the tree's own NMOS unit pair
xtree tree tree 0 0 sg13_lv_nmos w=2u l=2u
.ends tektrimref_load
