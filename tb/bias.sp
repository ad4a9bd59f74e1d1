* tektrimref start-up from zero after a 10 us supply ramp, code 00000, drawn bias block
.include ../ip/tektrimref.sp
.include ../ip/tektrim_decoder.sp
.include harness.sp

.param tramp=10u

xbench supply rst_in b4_in b3_in b2_in b1_in b0_in t4_in t3_in t2_in t1_in t0_in c3_in c2_in c1_in c0_in pd_in iout iout_tc
+ tektrimref_bench
vamm iout tree 0
xload tree tektrimref_load

vsup supply 0 pwl(0 {vstart} {tramp} {vdd})
vrst rst_in 0 pwl(0 {vstart} {tramp} {vdd})
vpd pd_in 0 0
vb4 b4_in 0 0
vb3 b3_in 0 0
vb2 b2_in 0 0
vb1 b1_in 0 0
vb0 b0_in 0 0
.param vstart=0

.include output2.sp
.include nodeset.sp
.csparam ramp_seconds={tramp}
.csparam vhigh={vdd}

.control
set wr_singlescale
set wr_vecnames
let step = ramp_seconds / 1000
let longest = ramp_seconds / 100
let stop = ramp_seconds + 60u

* the operating point at zero supply is the zero initial state
alterparam vstart = $&vhigh
reset
op
let idc = i(vamm)
echo "startup_case 0 $&ramp_seconds $&idc 1"
alterparam vstart = 0
reset
tran $&step $&stop 0 $&longest
let idd = i(vsup)
wrdata startup_0.dat i(vamm) idd
echo "tektrim_end"
.endc
.end
