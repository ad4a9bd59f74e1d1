* tektrimref wake after pd falls, bias block, CTAT loop and second output alone at TC code 15 and word 00000
.include harness.sp

* TIMING
* the supply and pd ramp up together from zero over t_ramp, so the blocks come up in power-down from the zero
* state; pd falls at t_wake. vstart at vdd gives the operating point with pd low, the final current.
.param t_ramp=1u
.param t_wake=10u
.param edge=10n
.param vstart=0

* BIAS, CTAT LOOP AND SECOND OUTPUT
* the TC pins sit on vdd and the word's pins on vss, in place of the decoder
rsource supply vdd 1
xbias vdd 0 vbp vbn pd tektrim_bias
xctat vdd 0 vbc pd tektrim_ctat
xtc vdd 0 vbp vbn vbc iout_tc 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd tektrim_tc
cline_tc iout_tc 0 1p
vamm_tc iout_tc tree_tc 0
xload_tc tree_tc tektrimref_load

vsup supply 0 pwl(0 {vstart} {t_ramp} {vdd})
vpd pd 0 pwl(0 0 {t_ramp} {vdd} {t_wake} {vdd} {t_wake+edge} 0)

.nodeset v(vbp)={vdd-0.55} v(vbn)=0.22 v(xbias.vcn)=0.5 v(vbc)={vdd-0.5} v(xtc.x)={vdd-0.3}
.nodeset v(xctat.sense)={vdd-0.02}
.csparam t_wake={t_wake}
.csparam vhigh={vdd}

.control
set wr_singlescale
set wr_vecnames
let stop = t_wake + 30u

* FINAL CURRENT, pd low
alterparam vstart = $&vhigh
reset
op
let idc_tc = i(vamm_tc)
echo "pd_wake_case 15 $&t_wake $&idc_tc 1"

* POWER-DOWN, THEN WAKE
alterparam vstart = 0
reset
save vamm_tc#branch vsup#branch
tran 10n $&stop 0 50n
let idd = i(vsup)
wrdata pd_wake_15.dat i(vamm_tc) idd
echo "tektrim_end"
.endc
.end
