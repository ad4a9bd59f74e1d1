.subckt tektrim_startup vdd vss vbp vcn

* SENSE
* a four-unit copy of the core current against a weak pull-down; once the core
* conducts, sense rises to vdd and the pull-down alone sets the idle draw.
* A single 0.15/40 device still carries 0.6 uA because the long-channel threshold
* is low, so the pull-down is a stack of four.
xms1 sense vbp vdd vdd sg13_lv_pmos w=0.8u l=6u m=4    ; 0.65 uA
xms2 sense vdd pd1 vss sg13_lv_nmos w=0.15u l=40u
xms3 pd1 vdd pd2 vss sg13_lv_nmos w=0.15u l=40u
xms4 pd2 vdd pd3 vss sg13_lv_nmos w=0.15u l=40u
xms5 pd3 vdd vss vss sg13_lv_nmos w=0.15u l=40u      ; 0.16 to 0.2 uA

* INJECTOR
* 0.5 nA of leakage at fast and 125 C with its gate at vdd, and 2 uA into vcn from a
* 0.7 V supply at slow and cold
xmi vcn sense vdd vdd sg13_lv_pmos w=1u l=2u
.ends tektrim_startup
