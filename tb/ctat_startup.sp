* tektrim_ctat start-up after a supply ramp, second output at TC code 15 and word 00000
.include harness.sp

.param ramp_us=10
.param tramp={ramp_us*1u}
.param vstart=0

* BIAS, CTAT LOOP AND SECOND OUTPUT
* the TC pins sit on vdd and the word's pins on vss, in place of the decoder
rsource supply vdd 1
xbias vdd 0 vbp vbn 0 tektrim_bias
xctat vdd 0 vbc 0 tektrim_ctat
xtc vdd 0 vbp vbn vbc iout_tc 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd tektrim_tc
cline_tc iout_tc 0 1p
vamm_tc iout_tc tree_tc 0
xload_tc tree_tc tektrimref_load

vsup supply 0 pwl(0 {vstart} {tramp} {vdd})

.nodeset v(vbp)={vdd-0.55} v(vbn)=0.22 v(xbias.vcn)=0.5 v(vbc)={vdd-0.5} v(xtc.x)={vdd-0.3}
.nodeset v(xctat.sense)={vdd-0.02}
.csparam ramp_seconds={tramp}
.csparam vhigh={vdd}

.control
set wr_singlescale
set wr_vecnames
let step = ramp_seconds / 1000
let longest = ramp_seconds / 100
if longest > 1u
  let longest = 1u
end
let stop = ramp_seconds + 30u

* the operating point at zero supply is the zero initial state
alterparam vstart = $&vhigh
reset
op
let idc_tc = i(vamm_tc)
echo "tc_startup_case 15 $&ramp_seconds $&idc_tc 1"
alterparam vstart = 0
reset
save vamm_tc#branch vsup#branch
tran $&step $&stop 0 $&longest
let idd = i(vsup)
wrdata startup_tc_15.dat i(vamm_tc) idd
echo "tektrim_end"
.endc
.end
