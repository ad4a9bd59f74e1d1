.subckt tektrim_source_array vdd vss vbp x sp0 sp1 sp2 sp3

* UNITS
* every unit is its own instance so each draws its own dW and dL
xu0_0 x g0 vdd vdd sg13_lv_pmos w=0.8u l=6u
xu1_0 x g1 vdd vdd sg13_lv_pmos w=0.8u l=6u
xu1_1 x g1 vdd vdd sg13_lv_pmos w=0.8u l=6u
xu2_0 x g2 vdd vdd sg13_lv_pmos w=0.8u l=6u
xu2_1 x g2 vdd vdd sg13_lv_pmos w=0.8u l=6u
xu2_2 x g2 vdd vdd sg13_lv_pmos w=0.8u l=6u
xu2_3 x g2 vdd vdd sg13_lv_pmos w=0.8u l=6u
xu3_0 x g3 vdd vdd sg13_lv_pmos w=0.8u l=6u
xu3_1 x g3 vdd vdd sg13_lv_pmos w=0.8u l=6u
xu3_2 x g3 vdd vdd sg13_lv_pmos w=0.8u l=6u
xu3_3 x g3 vdd vdd sg13_lv_pmos w=0.8u l=6u
xu3_4 x g3 vdd vdd sg13_lv_pmos w=0.8u l=6u
xu3_5 x g3 vdd vdd sg13_lv_pmos w=0.8u l=6u
xu3_6 x g3 vdd vdd sg13_lv_pmos w=0.8u l=6u
xu3_7 x g3 vdd vdd sg13_lv_pmos w=0.8u l=6u

* GATE SWITCHES
* on: the bit's gates see vbp through a transmission gate; off: pulled to vdd
xin0 spb0 sp0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xip0 spb0 sp0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xin1 spb1 sp1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xip1 spb1 sp1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xin2 spb2 sp2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xip2 spb2 sp2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xin3 spb3 sp3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xip3 spb3 sp3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xtn0 vbp sp0 g0 vss sg13_lv_nmos w=0.3u l=0.13u
xtn1 vbp sp1 g1 vss sg13_lv_nmos w=0.3u l=0.13u
xtn2 vbp sp2 g2 vss sg13_lv_nmos w=0.3u l=0.13u
xtn3 vbp sp3 g3 vss sg13_lv_nmos w=0.3u l=0.13u
xtp0 vbp spb0 g0 vdd sg13_lv_pmos w=0.3u l=0.13u
xtp1 vbp spb1 g1 vdd sg13_lv_pmos w=0.3u l=0.13u
xtp2 vbp spb2 g2 vdd sg13_lv_pmos w=0.3u l=0.13u
xtp3 vbp spb3 g3 vdd sg13_lv_pmos w=0.3u l=0.13u
xup0 g0 sp0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xup1 g1 sp1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xup2 g2 sp2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xup3 g3 sp3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u

.ends tektrim_source_array

