* tektrimref trim steps with both drawn blocks extracted, all 32 codes in signed order
.include ../ip/tektrimref.sp
.include ../ip/tektrim_decoder.sp
.include ../ip/tektrim_ctat.sp
.include ../ip/tektrim_tc.sp
.include ../ip/tektrim_startup.sp
.include ../ip/tektrim_source_array.sp
.include ../ip/tektrim_sink_array.sp
.include harness.sp

xbench supply rst_in b4_in b3_in b2_in b1_in b0_in t4_in t3_in t2_in t1_in t0_in c3_in c2_in c1_in c0_in iout iout_tc
+ tektrimref_bench
vamm iout tree 0
xload tree tektrimref_load

vsup supply 0 {vdd}
vrst rst_in 0 {vdd}
vb4 b4_in 0 0
vb3 b3_in 0 0
vb2 b2_in 0 0
vb1 b1_in 0 0
vb0 b0_in 0 0

.include output2.sp
.include nodeset.sp
.csparam vhigh={vdd}

.control
* signed code k to pin word: k >= 0 is B = k, k < 0 is the sign with magnitude -k-1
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
  alter vb4 dc = $&level4
  alter vb3 dc = $&level3
  alter vb2 dc = $&level2
  alter vb1 dc = $&level1
  alter vb0 dc = $&level0
  op
  let current = i(vamm)
  echo "steps_point $k $&current"
end
echo "tektrim_end"
.endc
.end
