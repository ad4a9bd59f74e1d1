* tektrimref second output, all 32 codes of its word in signed order
.include ../ip/tektrimref.sp
.include harness.sp

xbench supply rst_in b4_in b3_in b2_in b1_in b0_in t4_in t3_in t2_in t1_in t0_in c3_in c2_in c1_in c0_in iout iout_tc
+ tektrimref_bench
vamm iout tree 0
xload tree tektrimref_load
vamm_tc iout_tc tree_tc 0
xload_tc tree_tc tektrimref_load

vsup supply 0 {vdd}
vrst rst_in 0 {vdd}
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
* signed code k to pin word: k >= 0 is T = k, k < 0 is the sign with magnitude -k-1
foreach k -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let sign = 0
  let magnitude = $k
  if $k < 0
    let sign = 1
    let magnitude = -1 - $k
  end
  let level4 = sign * vhigh
  let level3 = floor(magnitude / 8) * vhigh
  let level2 = (floor(magnitude / 4) - 2 * floor(magnitude / 8)) * vhigh
  let level1 = (floor(magnitude / 2) - 2 * floor(magnitude / 4)) * vhigh
  let level0 = (magnitude - 2 * floor(magnitude / 2)) * vhigh
  alter vt4 dc = $&level4
  alter vt3 dc = $&level3
  alter vt2 dc = $&level2
  alter vt1 dc = $&level1
  alter vt0 dc = $&level0
  op
  let current = i(vamm_tc)
  echo "tc_steps_point $k $&current"
end
echo "tektrim_end"
.endc
.end
