.subckt tektrim_core vdd vss vbp vbn vcn

* PMOS MIRROR
* every PMOS here is the array's unit, 0.8/6 at gm/ID near 11 and 0.16 uA, so the
* output mirror copies vbp at a plain unit ratio
xp1 vbn vbp vdd vdd sg13_lv_pmos w=0.8u l=6u m=32    ; 32 units, 1x branch, 5.2 uA
xp2 vbp vbp vdd vdd sg13_lv_pmos w=0.8u l=6u m=32    ; 32 units, K branch diode
xpc vcn vbp vdd vdd sg13_lv_pmos w=0.8u l=6u m=2     ; 2 units, cascode bias feed

* NMOS PAIR
* weak inversion (gm/ID 20 to 27), so dVgs = n Vt ln 8 and Ibase follows 1/R
xm1 vbn vbn vss vss sg13_lv_nmos w=16u l=2u          ; 32 um2 for the 1.5 % sigma budget
xm2 d2 vbn s2 vss sg13_lv_nmos w=16u l=2u m=8        ; K = 8, 256 um2

* CASCODE
* mda stacks on the diode m1 at a lower current density than mc2, so d2 sits 60 to
* 90 mV above vbn and m2 keeps 4 Vt of drain at fast and 125 C. The start-up injects
* into vcn, and that current reaches vbn through mda, which starts both the cascode
* gate and the pair.
xmda vcn vcn vbn vss sg13_lv_nmos w=1u l=1u
xmc2 vbp vcn d2 vss sg13_lv_nmos w=4u l=1u m=16

* RESISTOR
* rsil at 3100 ppm/K against the pair's PTAT dVgs; the rppd share tilts the drift
* upward at 125 C, and the flattest drift came at this smallest share
xr1 s2 r1 vss rsil w=0.5u l=253u
xr2 r1 r2 vss rsil w=0.5u l=253u
xr3 r2 r3 vss rsil w=0.5u l=253u
xr4 r3 r4 vss rsil w=0.5u l=253u
xr5 r4 vss vss rppd w=0.5u l=1u

* WIRE LOADS
cw_vbn vbn vss 20f
cw_vcn vcn vss 10f
.ends tektrim_core
