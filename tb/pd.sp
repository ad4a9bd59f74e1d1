* tektrimref power-down: supply current with pd high, both outputs off after pd rises, wake after pd falls;
* words 00000 and TC code 15, the tree fed by iout with every output enabled and loaded
.include ../ip/tektrimref.sp
.include harness.sp
.include tree_load.sp

* TIMING
* the supply and pd ramp up together from zero over t_ramp, so the circuit comes up in power-down from the zero
* state; pd falls at t_wake and rises again at t_off. The supply current is read over the 10 us before t_wake,
* 9 us after the ramp. vstart at vdd gives the operating point with pd low, the final currents.
.param t_ramp=1u
.param t_wake=20u
.param t_off=45u
.param t_stop=50u
.param edge=10n
.param vstart=0

* with pd high most of the drawn tree's nodes float, and at the default gmin of 1e-12 the transient stopped in
* power-down at typ and -40 C (timestep too small on a load's line)
.option gmin=1e-13

* the reference and the tree draw through vidd alone; the loads' mirror diodes and the pins' sources do not
vsup supply 0 pwl(0 {vstart} {t_ramp} {vdd})
vidd supply vdd 0
xdut vdd 0 iout iout_tc rst_n pd b4 b3 b2 b1 b0 t4 t3 t2 t1 t0 c3 c2 c1 c0 tektrimref
vpd pd 0 pwl(0 0 {t_ramp} {vdd} {t_wake} {vdd} {t_wake+edge} 0 {t_off} 0 {t_off+edge} {vdd})
vrst rst_n 0 pwl(0 {vstart} {t_ramp} {vdd})
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vc3 c3 0 pwl(0 {vstart} {t_ramp} {vdd})
vc2 c2 0 pwl(0 {vstart} {t_ramp} {vdd})
vc1 c1 0 pwl(0 {vstart} {t_ramp} {vdd})
vc0 c0 0 pwl(0 {vstart} {t_ramp} {vdd})

* OUTPUTS
* iout feeds the tree, iout_tc the tree's input equivalent
cline iout 0 1p
vamm iout iin 0
xtree vdd 0 iin vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 tektrim_tree
cline_tc iout_tc 0 1p
vamm_tc iout_tc tree_tc 0
xload_tc tree_tc tektrimref_load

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

.nodeset v(iin)=0.33
.nodeset v(xdut.vbp)={vdd-0.55} v(xdut.vbn)=0.22 v(xdut.xbias.vcn)=0.5
.nodeset v(xdut.xarray.x)={vdd-0.3} v(xdut.vbc)={vdd-0.5} v(xdut.xtc.x)={vdd-0.3}
.nodeset v(xdut.xctat.sense)={vdd-0.02}
.csparam t_wake={t_wake}
.csparam t_off={t_off}
.csparam t_stop={t_stop}
.csparam vhigh={vdd}

.control
set wr_singlescale
set wr_vecnames
save vidd#branch vamm#branch vamm_tc#branch vload0#branch vload1#branch vload2#branch vload3#branch vload4#branch vload5#branch vload6#branch vload7#branch vload8#branch vload9#branch vload10#branch vload11#branch

* FINAL CURRENTS, pd low
alterparam vstart = $&vhigh
reset
op
let iref = i(vamm)
let itc = i(vamm_tc)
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
echo "pd_final $&iref $&itc $&i0 $&i1 $&i2 $&i3 $&i4 $&i5 $&i6 $&i7 $&i8 $&i9 $&i10 $&i11"
echo "pd_times $&t_wake $&t_off"

* POWER-DOWN, WAKE AND POWER-DOWN AGAIN
alterparam vstart = 0
reset
tran 10n $&t_stop 0 100n
wrdata pd.dat i(vidd) i(vamm) i(vamm_tc) i(vload0) i(vload1) i(vload2) i(vload3) i(vload4) i(vload5) i(vload6) i(vload7) i(vload8) i(vload9) i(vload10) i(vload11)
echo "tektrim_end"
.endc
.end
