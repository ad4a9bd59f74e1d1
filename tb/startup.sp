* tektrimref start-up from zero after a supply ramp, and settling after a code change
.include ../ip/tektrimref.sp
.include harness.sp

.param ramp_us=10
.param tramp={ramp_us*1u}
.param vstart=0
.param tchange=1
.param code_start=0
.param code_end=0
.param word2_start=0
.param word2_end=0
.param tc_start=0
.param tc_end=0

* pin word levels; a bit is high when its place in the code is set
.func bit(code, place) {floor(code / pow(2, place)) - 2 * floor(code / pow(2, place + 1))}

xbench supply rst_in b4_in b3_in b2_in b1_in b0_in t4_in t3_in t2_in t1_in t0_in c3_in c2_in c1_in c0_in pd_in iout iout_tc
+ tektrimref_bench
vamm iout tree 0
xload tree tektrimref_load
vamm_tc iout_tc tree_tc 0
xload_tc tree_tc tektrimref_load

vsup supply 0 pwl(0 {vstart} {tramp} {vdd})
vrst rst_in 0 pwl(0 {vstart} {tramp} {vdd})
vpd pd_in 0 0
vb4 b4_in 0 pwl(0 {bit(code_start,4)*vstart} {tramp} {bit(code_start,4)*vdd} {tchange} {bit(code_start,4)*vdd} {tchange+1n} {bit(code_end,4)*vdd})
vb3 b3_in 0 pwl(0 {bit(code_start,3)*vstart} {tramp} {bit(code_start,3)*vdd} {tchange} {bit(code_start,3)*vdd} {tchange+1n} {bit(code_end,3)*vdd})
vb2 b2_in 0 pwl(0 {bit(code_start,2)*vstart} {tramp} {bit(code_start,2)*vdd} {tchange} {bit(code_start,2)*vdd} {tchange+1n} {bit(code_end,2)*vdd})
vb1 b1_in 0 pwl(0 {bit(code_start,1)*vstart} {tramp} {bit(code_start,1)*vdd} {tchange} {bit(code_start,1)*vdd} {tchange+1n} {bit(code_end,1)*vdd})
vb0 b0_in 0 pwl(0 {bit(code_start,0)*vstart} {tramp} {bit(code_start,0)*vdd} {tchange} {bit(code_start,0)*vdd} {tchange+1n} {bit(code_end,0)*vdd})
vt4 t4_in 0 pwl(0 {bit(word2_start,4)*vstart} {tramp} {bit(word2_start,4)*vdd} {tchange} {bit(word2_start,4)*vdd} {tchange+1n} {bit(word2_end,4)*vdd})
vt3 t3_in 0 pwl(0 {bit(word2_start,3)*vstart} {tramp} {bit(word2_start,3)*vdd} {tchange} {bit(word2_start,3)*vdd} {tchange+1n} {bit(word2_end,3)*vdd})
vt2 t2_in 0 pwl(0 {bit(word2_start,2)*vstart} {tramp} {bit(word2_start,2)*vdd} {tchange} {bit(word2_start,2)*vdd} {tchange+1n} {bit(word2_end,2)*vdd})
vt1 t1_in 0 pwl(0 {bit(word2_start,1)*vstart} {tramp} {bit(word2_start,1)*vdd} {tchange} {bit(word2_start,1)*vdd} {tchange+1n} {bit(word2_end,1)*vdd})
vt0 t0_in 0 pwl(0 {bit(word2_start,0)*vstart} {tramp} {bit(word2_start,0)*vdd} {tchange} {bit(word2_start,0)*vdd} {tchange+1n} {bit(word2_end,0)*vdd})
vc3 c3_in 0 pwl(0 {bit(tc_start,3)*vstart} {tramp} {bit(tc_start,3)*vdd} {tchange} {bit(tc_start,3)*vdd} {tchange+1n} {bit(tc_end,3)*vdd})
vc2 c2_in 0 pwl(0 {bit(tc_start,2)*vstart} {tramp} {bit(tc_start,2)*vdd} {tchange} {bit(tc_start,2)*vdd} {tchange+1n} {bit(tc_end,2)*vdd})
vc1 c1_in 0 pwl(0 {bit(tc_start,1)*vstart} {tramp} {bit(tc_start,1)*vdd} {tchange} {bit(tc_start,1)*vdd} {tchange+1n} {bit(tc_end,1)*vdd})
vc0 c0_in 0 pwl(0 {bit(tc_start,0)*vstart} {tramp} {bit(tc_start,0)*vdd} {tchange} {bit(tc_start,0)*vdd} {tchange+1n} {bit(tc_end,0)*vdd})

.include nodeset.sp
.csparam ramp_seconds={tramp}
.csparam vhigh={vdd}

.control
set wr_singlescale
set wr_vecnames
let step = ramp_seconds / 1000
* the largest step is a two-hundredth of the ramp, but at most 1 us: the 1 ms ramp stopped with a
* timestep too small at slow, -40 C on 10 us steps, and the 10 us ramp of the TC code 15 case at typical,
* -40 C on 100 ns steps once the drawn array carried its vdd shields (3 us into the ramp, on the supply node)
let longest = ramp_seconds / 200
if longest > 1u
  let longest = 1u
end
* 30 us after the ramp covers the 20 us limit and shows the settled current
let stop = ramp_seconds + 30u

* START-UP AT THE TWO ENDS OF THE CODE RANGE
* the operating point at zero supply is the zero initial state; uic would start
* from charges that do not match it and show a false supply spike
* 11111 removes a quarter of each output, so its window is scaled by 0.75
foreach code 0 31
  alterparam code_start = $code
  alterparam code_end = $code
  alterparam word2_start = $code
  alterparam word2_end = $code
  alterparam tc_start = 0
  alterparam tc_end = 0
  alterparam tchange = 1
  alterparam vstart = $&vhigh
  reset
  op
  let idc = i(vamm)
  let idc_tc = i(vamm_tc)
  if $code = 0
    echo "startup_case $code $&ramp_seconds $&idc 1"
    echo "tc_startup_case $code $&ramp_seconds $&idc_tc 1"
  else
    echo "startup_case $code $&ramp_seconds $&idc 0.75"
    echo "tc_startup_case $code $&ramp_seconds $&idc_tc 0.75"
  end
  alterparam vstart = 0
  reset
  tran $&step $&stop 0 $&longest
  let idd = i(vsup)
  wrdata startup_{$code}.dat i(vamm) idd
  wrdata startup_tc_{$code}.dat i(vamm_tc) idd
end

* START-UP AT TC CODE 15
* fifteen units of the second output on vbc, so that it needs the CTAT loop to start. Both words carry the
* codes of the nominal part trimmed at slow (01000 and 00111), where start-up is slowest, and a positive word
* puts the source units on vbp, which the cases above leave off. The windows follow the words' gains.
alterparam code_start = 8
alterparam code_end = 8
alterparam word2_start = 7
alterparam word2_end = 7
alterparam tc_start = 15
alterparam tc_end = 15
alterparam tchange = 1
alterparam vstart = $&vhigh
reset
op
let idc = i(vamm)
let idc_tc = i(vamm_tc)
echo "startup_case c15 $&ramp_seconds $&idc 1.125"
echo "tc_startup_case c15 $&ramp_seconds $&idc_tc 1.109"
alterparam vstart = 0
reset
tran $&step $&stop 0 $&longest
let idd = i(vsup)
wrdata startup_c15.dat i(vamm) idd
wrdata startup_tc_c15.dat i(vamm_tc) idd

* CODE CHANGES
* run after the short ramp only, since a code change starts from the supply already up and does not
* depend on the ramp
if ramp_seconds < 1e-4

* CODE CHANGE ACROSS A MAJOR CARRY
* 00111 to 01000 moves every source unit, 10111 to 11000 every sink unit. The supply is
* already up, and the ramp point is moved ahead of the change to keep the PWL times in order. A change
* settles within about 2 us, so 10 us after it show the settled current.
alterparam tramp = 0.5u
alterparam word2_start = 0
alterparam word2_end = 0
foreach change 7 23
  let newcode = $change + 1
  alterparam code_start = $&newcode
  alterparam code_end = $&newcode
  alterparam vstart = $&vhigh
  alterparam tchange = 1
  reset
  op
  let ifinal = i(vamm)
  echo "code_case $change 1e-6 $&ifinal"
  alterparam code_start = $change
  alterparam tchange = 1u
  reset
  tran 10n 11u 0 50n
  let idd = i(vsup)
  wrdata code_{$change}.dat i(vamm) idd
end

* SECOND WORD AND TC CODE TOGETHER
* 00111 to 01000 on t4..t0 moves every source unit of the second output, and TC code 0000 to 1111
* moves fifteen of its main units from vbp to vbc, a kick to vbp and both self-biased loops. The
* second output and output 1 at 00000 are watched in the same run.
alterparam code_start = 0
alterparam code_end = 0
alterparam word2_start = 8
alterparam word2_end = 8
alterparam tc_start = 15
alterparam tc_end = 15
alterparam tchange = 1
reset
op
let ifinal = i(vamm)
let ifinal_tc = i(vamm_tc)
echo "kick_case 15 1e-6 $&ifinal"
echo "tc_code_case 15 1e-6 $&ifinal_tc"
alterparam word2_start = 7
alterparam tc_start = 0
alterparam tchange = 1u
reset
tran 10n 11u 0 50n
let idd = i(vsup)
wrdata kick_15.dat i(vamm) idd
wrdata code_tc_15.dat i(vamm_tc) idd
end
echo "tektrim_end"
.endc
.end
