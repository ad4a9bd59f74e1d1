.subckt tektrimref_bench supply rst_in b4_in b3_in b2_in b1_in b0_in iout

* SUPPLY
rsource supply vdd 1

* PIN DRIVERS
xbuf_rst rst_n rst_in vdd 0 sg13g2_buf_1
xbuf_b4 b4 b4_in vdd 0 sg13g2_buf_1
xbuf_b3 b3 b3_in vdd 0 sg13g2_buf_1
xbuf_b2 b2 b2_in vdd 0 sg13g2_buf_1
xbuf_b1 b1 b1_in vdd 0 sg13g2_buf_1
xbuf_b0 b0 b0_in vdd 0 sg13g2_buf_1

xdut vdd 0 iout rst_n b4 b3 b2 b1 b0 tektrimref

* OUTPUT LINE
cline iout 0 1p
.ends tektrimref_bench

.subckt tektrimref_load tree
* next stage of the bias tree, a diode sized like the tree's own NMOS unit pair
xtree tree tree 0 0 sg13_lv_nmos w=2u l=2u
.ends tektrimref_load
