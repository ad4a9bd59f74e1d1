* tektrimref start-up from zero after a supply ramp, and settling after a code change
.include ../ip/tektrimref.sp
.include harness.sp

.param ramp_us=10
.param tramp={ramp_us*1u}
.param vstart=0
.param tchange=1
.param code_start=0
.param code_end=0

* pin word levels; a bit is high when its place in the code is set
.func bit(code, place) {floor(code / pow(2, place)) - 2 * floor(code / pow(2, place + 1))}

xbench supply rst_in b4_in b3_in b2_in b1_in b0_in iout tektrimref_bench
vamm iout tree 0
xload tree tektrimref_load

vsup supply 0 pwl(0 {vstart} {tramp} {vdd})
vrst rst_in 0 pwl(0 {vstart} {tramp} {vdd})
vb4 b4_in 0 pwl(0 {bit(code_start,4)*vstart} {tramp} {bit(code_start,4)*vdd} {tchange} {bit(code_start,4)*vdd} {tchange+1n} {bit(code_end,4)*vdd})
vb3 b3_in 0 pwl(0 {bit(code_start,3)*vstart} {tramp} {bit(code_start,3)*vdd} {tchange} {bit(code_start,3)*vdd} {tchange+1n} {bit(code_end,3)*vdd})
vb2 b2_in 0 pwl(0 {bit(code_start,2)*vstart} {tramp} {bit(code_start,2)*vdd} {tchange} {bit(code_start,2)*vdd} {tchange+1n} {bit(code_end,2)*vdd})
vb1 b1_in 0 pwl(0 {bit(code_start,1)*vstart} {tramp} {bit(code_start,1)*vdd} {tchange} {bit(code_start,1)*vdd} {tchange+1n} {bit(code_end,1)*vdd})
vb0 b0_in 0 pwl(0 {bit(code_start,0)*vstart} {tramp} {bit(code_start,0)*vdd} {tchange} {bit(code_start,0)*vdd} {tchange+1n} {bit(code_end,0)*vdd})

.include nodeset.sp
.csparam ramp_seconds={tramp}
.csparam vhigh={vdd}

.control
set wr_singlescale
set wr_vecnames
let step = ramp_seconds / 1000
* the largest step is a hundredth of the ramp, but at most 1 us: the 1 ms ramp stopped with a
* timestep too small at slow, -40 C on 10 us steps
let longest = ramp_seconds / 100
if longest > 1u
  let longest = 1u
end
let stop = ramp_seconds + 60u

* START-UP AT THE TWO ENDS OF THE CODE RANGE
* the operating point at zero supply is the zero initial state; uic would start
* from charges that do not match it and show a false supply spike
* 11111 removes a quarter of the output, so its window is scaled by 0.75
foreach code 0 31
  alterparam code_start = $code
  alterparam code_end = $code
  alterparam tchange = 1
  alterparam vstart = $&vhigh
  reset
  op
  let idc = i(vamm)
  if $code = 0
    echo "startup_case $code $&ramp_seconds $&idc 1"
  else
    echo "startup_case $code $&ramp_seconds $&idc 0.75"
  end
  alterparam vstart = 0
  reset
  tran $&step $&stop 0 $&longest
  let idd = i(vsup)
  wrdata startup_{$code}.dat i(vamm) idd
end

* CODE CHANGE ACROSS A MAJOR CARRY
* 00111 to 01000 moves every source unit, 10111 to 11000 every sink unit. The supply is
* already up, and the ramp point is moved ahead of the change to keep the PWL times in order.
alterparam tramp = 0.5u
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
  tran 10n 31u 0 50n
  let idd = i(vsup)
  wrdata code_{$change}.dat i(vamm) idd
end
echo "tektrim_end"
.endc
.end
