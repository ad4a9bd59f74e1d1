.subckt tektrim_bias vdd vss vbp vbn pd
xstartup vdd vss vbp vcn vbn pdb tektrim_startup
xcore vdd vss vbp vbn vcn tektrim_core

* POWER-DOWN
* pd is static CMOS on vdd, high for off; its inverse drives the PMOS clamps
xpdn pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xpdp pdb pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* vbp to vdd and vbn to vss turn off the core, every mirror on vbp and the cascode biases
* on vbn; 0.5 um keeps their leakage onto the lines low at fast and 125 C
xoffp vbp pdb vdd vdd sg13_lv_pmos w=1u l=0.5u
xoffn vbn pd vss vss sg13_lv_nmos w=1u l=0.5u
* vcn to vss turns mc2 off, so m2's 128 um of off channel no longer leaks from the clamped vbp
* through the resistor at fast and 125 C
xoffc vcn pd vss vss sg13_lv_nmos w=1u l=0.5u
.ends tektrim_bias
