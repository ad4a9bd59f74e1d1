* test netlist, written by hand in the form of a bench's cell netlist
.subckt tektrim_core vdd vss vbp vbn vcn
xp1_00 vbn vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_01 vbn vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp2_00 vbp vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xm1 vbn vbn vss vss sg13_lv_nmos w=16u l=2u ng=2     ; a comment after the device
xm2 d2 vbn s2 vss sg13_lv_nmos w=16u
+ l=2u ng=2 m=8
* a comment line
xr1 s2 r1 vss rsil w=0.5u l=260u
xr5 r1 vss vss rppd w=0.5u l=1u
xbyp vdd vbp vdd vdd sg13_lv_pmos w=10u l=10u m=16
cw_vbn vbn vss 20f
.ends tektrim_core

.subckt tektrim_sink_array vdd vss y h3
xu3_0a y h3 u3_0m1 vss sg13_lv_nmos w=0.4u l=7u
xu3_0b u3_0m1 h3 u3_0m2 vss sg13_lv_nmos w=0.4u l=7u
xu3_0c u3_0m2 h3 vss vss sg13_lv_nmos w=0.4u l=7u
.ends tektrim_sink_array
