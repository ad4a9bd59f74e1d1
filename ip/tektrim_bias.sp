.subckt tektrim_bias vdd vss vbp vbn pd
xstartup vdd vss vbp vcn vbn pdb sense tektrim_startup
xcore vdd vss vbp vbn vcn y1 tektrim_core

* START-UP BYPASS OF THE 1X BRANCH CASCODE
* while sense is low, xbyc joins y1 to vbn around xc1: at zero current vq sits a threshold
* below vdd and leaves xc1 nearly off, and with only its 0.1 uA copy to pull vq down once vbn
* rises, the core stayed half-started past 30 us at slow and -40 C (extracted bias block)
xbyc vbn sense y1 vdd sg13_lv_pmos w=0.3u l=1u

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
