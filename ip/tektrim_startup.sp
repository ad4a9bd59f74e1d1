.subckt tektrim_startup vdd vss vbp vcn

* SENSE
* a four-unit copy of the core current against a weak pull-down; once the core
* conducts, sense rises to vdd and the pull-down alone sets the idle draw.
* A single narrow device still carries 0.6 uA at 160 um because the long-channel
* threshold is low, so the pull-down is a stack of four.
xms1 sense vbp vdd vdd sg13_lv_pmos w=0.8u l=6u m=4    ; 0.65 uA
xms2 sense vdd pd1 vss sg13_lv_nmos w=0.15u l=40u
xms3 pd1 vdd pd2 vss sg13_lv_nmos w=0.15u l=40u
xms4 pd2 vdd pd3 vss sg13_lv_nmos w=0.15u l=40u
xms5 pd3 vdd vss vss sg13_lv_nmos w=0.15u l=40u      ; about 0.15 uA

* INJECTOR
* long enough to leak under 1 nA at fast and 125 C with its gate at vdd
xmi vcn sense vdd vdd sg13_lv_pmos w=2u l=1u
.ends tektrim_startup
