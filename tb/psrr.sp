* tektrimref supply rejection, code 00000 and TC code 0, both outputs into the tree's input equivalent
.include ../ip/tektrimref.sp
.include harness.sp

xbench supply rst_in b4_in b3_in b2_in b1_in b0_in t4_in t3_in t2_in t1_in t0_in c3_in c2_in c1_in c0_in pd_in iout iout_tc
+ tektrimref_bench
vamm iout tree 0
xload tree tektrimref_load

* the trim and reset pins hold their levels while the supply carries the ripple
vsup supply 0 dc {vdd} ac 1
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
op
let idc = i(vamm)
let idc_tc = i(vamm_tc)
echo "psrr_dc_current $&idc $&idc_tc"
save vamm#branch vamm_tc#branch xbench.xdut.vbp xbench.xdut.vbn xbench.vdd xbench.xdut.vbc xbench.xdut.xarray.xmirror.vcp xbench.xdut.xarray.x
ac dec 10 1 10meg
let out = mag(i(vamm))
let out_tc = mag(i(vamm_tc))
let gate = mag(v(xbench.vdd) - v(xbench.xdut.vbp))
wrdata psrr.dat out out_tc gate
echo "tektrim_end"
.endc
.end
