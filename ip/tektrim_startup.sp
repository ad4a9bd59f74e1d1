.subckt tektrim_startup vdd vss vbp vcn vbn pdb sense

* SENSE
* a four-unit copy of the core current (0.65 uA) against a weak pull-down; once the core
* conducts, sense rises to vdd and the pull-down alone sets the idle draw.
* A single 0.15/40 device still carries 0.6 uA because the long-channel threshold
* is low, so the pull-down is a stack of sixteen 0.15/10 segments (0.15/160 in all,
* each inside the model range).
xms1_0 sense vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xms1_1 sense vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xms1_2 sense vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xms1_3 sense vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xms2_00 sense pdb pd1 vss sg13_lv_nmos w=0.15u l=10u
xms2_01 pd1 pdb pd2 vss sg13_lv_nmos w=0.15u l=10u
xms2_02 pd2 pdb pd3 vss sg13_lv_nmos w=0.15u l=10u
xms2_03 pd3 pdb pd4 vss sg13_lv_nmos w=0.15u l=10u
xms2_04 pd4 pdb pd5 vss sg13_lv_nmos w=0.15u l=10u
xms2_05 pd5 pdb pd6 vss sg13_lv_nmos w=0.15u l=10u
xms2_06 pd6 pdb pd7 vss sg13_lv_nmos w=0.15u l=10u
xms2_07 pd7 pdb pd8 vss sg13_lv_nmos w=0.15u l=10u
xms2_08 pd8 pdb pd9 vss sg13_lv_nmos w=0.15u l=10u
xms2_09 pd9 pdb pd10 vss sg13_lv_nmos w=0.15u l=10u
xms2_10 pd10 pdb pd11 vss sg13_lv_nmos w=0.15u l=10u
xms2_11 pd11 pdb pd12 vss sg13_lv_nmos w=0.15u l=10u
xms2_12 pd12 pdb pd13 vss sg13_lv_nmos w=0.15u l=10u
xms2_13 pd13 pdb pd14 vss sg13_lv_nmos w=0.15u l=10u
xms2_14 pd14 pdb pd15 vss sg13_lv_nmos w=0.15u l=10u
xms2_15 pd15 pdb vss vss sg13_lv_nmos w=0.15u l=10u

* POWER-DOWN
* with pd high the pull-down's gates fall and xsp holds sense at vdd, so both injectors stay
* off; when pd falls the pull-down takes sense low again and the injectors fire as from a
* supply ramp
xsp sense pdb vdd vdd sg13_lv_pmos w=0.3u l=0.5u

* INJECTOR
* 0.5 nA of leakage at fast and 125 C with its gate at vdd, and 2 uA into vcn from a
* 0.7 V supply at slow and cold
xmi vcn sense vdd vdd sg13_lv_pmos w=1u l=2u
* the second injector feeds the diode's gate line beside it, so the cascode's gate and the
* pair start together; the CTAT loop joins both to b
xmi2 vbn sense vdd vdd sg13_lv_pmos w=1u l=2u
.ends tektrim_startup
