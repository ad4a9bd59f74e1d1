.subckt tektrim_tc vdd vss vbp vbn vbc iout_tc tp0 tp1 tp2 tp3 tn0 tn1 tn2 tn3 tnx tc0 tc1 tc2 tc3

* MAIN DEVICE
* 64 units as in output 1, each its own instance. 49 stay on vbp, and the TC groups of 1, 2, 4
* and 8 units take vbp or vbc on their gates, so every unit stays in the current path and the
* TC code turns the slope about 27 C with little change of level
xmain00 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain01 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain02 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain03 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain04 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain05 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain06 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain07 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain08 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain09 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain10 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain11 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain12 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain13 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain14 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain15 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain16 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain17 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain18 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain19 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain20 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain21 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain22 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain23 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain24 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain25 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain26 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain27 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain28 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain29 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain30 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain31 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain32 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain33 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain34 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain35 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain36 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain37 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain38 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain39 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain40 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain41 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain42 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain43 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain44 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain45 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain46 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain47 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain48 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u

* TC GROUPS
xtc0_0 x k0 vdd vdd sg13_lv_pmos w=0.8u l=6u
xtc1_0 x k1 vdd vdd sg13_lv_pmos w=0.8u l=6u
xtc1_1 x k1 vdd vdd sg13_lv_pmos w=0.8u l=6u
xtc2_0 x k2 vdd vdd sg13_lv_pmos w=0.8u l=6u
xtc2_1 x k2 vdd vdd sg13_lv_pmos w=0.8u l=6u
xtc2_2 x k2 vdd vdd sg13_lv_pmos w=0.8u l=6u
xtc2_3 x k2 vdd vdd sg13_lv_pmos w=0.8u l=6u
xtc3_0 x k3 vdd vdd sg13_lv_pmos w=0.8u l=6u
xtc3_1 x k3 vdd vdd sg13_lv_pmos w=0.8u l=6u
xtc3_2 x k3 vdd vdd sg13_lv_pmos w=0.8u l=6u
xtc3_3 x k3 vdd vdd sg13_lv_pmos w=0.8u l=6u
xtc3_4 x k3 vdd vdd sg13_lv_pmos w=0.8u l=6u
xtc3_5 x k3 vdd vdd sg13_lv_pmos w=0.8u l=6u
xtc3_6 x k3 vdd vdd sg13_lv_pmos w=0.8u l=6u
xtc3_7 x k3 vdd vdd sg13_lv_pmos w=0.8u l=6u

* TC GATE SWITCHES
* a group's gates see vbp through one transmission gate while its bit is low, vbc through the
* other while it is high. The NMOS of each pass gate is 2 um, so that the group's gate line
* follows its bias line at 1 MHz against the line's capacitance to vss (a 0.3 um pass gate
* left it 46 mV/V off at slow); the NMOS is on with its gate at vdd, so its channel adds to
* the bias line's capacitance to vdd, where a wide PMOS, its gate at vss, would add to vss
xin0 tcb0 tc0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xip0 tcb0 tc0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xin1 tcb1 tc1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xip1 tcb1 tc1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xin2 tcb2 tc2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xip2 tcb2 tc2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xin3 tcb3 tc3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xip3 tcb3 tc3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpn0 vbp tcb0 k0 vss sg13_lv_nmos w=2u l=0.13u
xpp0 vbp tc0 k0 vdd sg13_lv_pmos w=0.3u l=0.13u
xcn0 vbc tc0 k0 vss sg13_lv_nmos w=2u l=0.13u
xcp0 vbc tcb0 k0 vdd sg13_lv_pmos w=0.3u l=0.13u
xpn1 vbp tcb1 k1 vss sg13_lv_nmos w=2u l=0.13u
xpp1 vbp tc1 k1 vdd sg13_lv_pmos w=0.3u l=0.13u
xcn1 vbc tc1 k1 vss sg13_lv_nmos w=2u l=0.13u
xcp1 vbc tcb1 k1 vdd sg13_lv_pmos w=0.3u l=0.13u
xpn2 vbp tcb2 k2 vss sg13_lv_nmos w=2u l=0.13u
xpp2 vbp tc2 k2 vdd sg13_lv_pmos w=0.3u l=0.13u
xcn2 vbc tc2 k2 vss sg13_lv_nmos w=2u l=0.13u
xcp2 vbc tcb2 k2 vdd sg13_lv_pmos w=0.3u l=0.13u
xpn3 vbp tcb3 k3 vss sg13_lv_nmos w=2u l=0.13u
xpp3 vbp tc3 k3 vdd sg13_lv_pmos w=0.3u l=0.13u
xcn3 vbc tc3 k3 vss sg13_lv_nmos w=2u l=0.13u
xcp3 vbc tcb3 k3 vdd sg13_lv_pmos w=0.3u l=0.13u

* OUTPUT CASCODE
* as output 1: weak inversion at 10 uA keeps x about 0.3 V below vdd
xcas iout_tc vcp x vdd sg13_lv_pmos w=20u l=1u ng=2

* CASCODE BIAS
* as output 1's mirror
xnb nb vbn vss vss sg13_lv_nmos w=1u l=4u
xnbt vcp vbn nb vss sg13_lv_nmos w=8u l=1u
xpda vcpm vcp vdd vdd sg13_lv_pmos w=0.15u l=10u
xpdb vcp vcp vcpm vdd sg13_lv_pmos w=0.15u l=10u
xbypc vdd vcp vdd vdd sg13_lv_pmos w=5u l=5u

* TRIM ARRAYS
* output 1's blocks on the second word
xsource vdd vss vbp x tp0 tp1 tp2 tp3 tektrim_source_array
xsink vdd vss vbp vcp x tn0 tn1 tn2 tn3 tnx tektrim_sink_array

* BYPASS
* about 20 pF from vbp to vdd, as in output 1's mirror: with the TC groups' gate lines reaching
* vbp through their switches, the second output needs its own share to follow the supply at 1 MHz
xbyp vdd vbp vdd vdd sg13_lv_pmos w=10u l=10u m=16

.ends tektrim_tc
