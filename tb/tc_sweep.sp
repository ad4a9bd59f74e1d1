* tektrimref second output over temperature at several TC codes, both words at 00000
.include ../ip/tektrimref.sp
.include harness.sp

xbench supply rst_in b4_in b3_in b2_in b1_in b0_in t4_in t3_in t2_in t1_in t0_in c3_in c2_in c1_in c0_in pd_in iout iout_tc
+ tektrimref_bench
vamm iout tree 0
xload tree tektrimref_load
vamm_tc iout_tc tree_tc 0
xload_tc tree_tc tektrimref_load

vsup supply 0 {vdd}
vrst rst_in 0 {vdd}
vpd pd_in 0 0
vb4 b4_in 0 0
vb3 b3_in 0 0
vb2 b2_in 0 0
vb1 b1_in 0 0
vb0 b0_in 0 0
vt4 t4_in 0 0
vt3 t3_in 0 0
vt2 t2_in 0 0
vt1 t1_in 0 0
vt0 t0_in 0 0
vc3 c3_in 0 0
vc2 c2_in 0 0
vc1 c1_in 0 0
vc0 c0_in 0 0

.include nodeset.sp
.csparam vhigh={vdd}

.control
foreach code 0 4 8 12 15
  let level3 = floor($code / 8) * vhigh
  let level2 = (floor($code / 4) - 2 * floor($code / 8)) * vhigh
  let level1 = (floor($code / 2) - 2 * floor($code / 4)) * vhigh
  let level0 = ($code - 2 * floor($code / 2)) * vhigh
  alter vc3 dc = $&level3
  alter vc2 dc = $&level2
  alter vc1 dc = $&level1
  alter vc0 dc = $&level0
  foreach temperature -40 -25 -10 5 20 27 40 55 70 85 105 125
    option temp=$temperature
    op
    let current = i(vamm_tc)
    echo "tc_sweep_point $code $temperature $&current"
  end
end
echo "tektrim_end"
.endc
.end
