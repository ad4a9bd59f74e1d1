.subckt tektrim_core vdd vss vbp vbn vcn

* PMOS MIRROR
* every PMOS here is the array's unit, 0.8/6 at gm/ID near 11 and 0.16 uA, so the
* output mirror copies vbp at a plain unit ratio
* 32 units in the 1x branch (5.2 uA), 32 in the K-branch diode and two feeding the
* cascode bias, each its own instance
xp1_00 vbn vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_01 vbn vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_02 vbn vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_03 vbn vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_04 vbn vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_05 vbn vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_06 vbn vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_07 vbn vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_08 vbn vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_09 vbn vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_10 vbn vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_11 vbn vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_12 vbn vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_13 vbn vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_14 vbn vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_15 vbn vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_16 vbn vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_17 vbn vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_18 vbn vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_19 vbn vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_20 vbn vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_21 vbn vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_22 vbn vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_23 vbn vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_24 vbn vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_25 vbn vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_26 vbn vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_27 vbn vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_28 vbn vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_29 vbn vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_30 vbn vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_31 vbn vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp2_00 vbp vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp2_01 vbp vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp2_02 vbp vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp2_03 vbp vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp2_04 vbp vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp2_05 vbp vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp2_06 vbp vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp2_07 vbp vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp2_08 vbp vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp2_09 vbp vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp2_10 vbp vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp2_11 vbp vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp2_12 vbp vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp2_13 vbp vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp2_14 vbp vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp2_15 vbp vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp2_16 vbp vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp2_17 vbp vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp2_18 vbp vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp2_19 vbp vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp2_20 vbp vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp2_21 vbp vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp2_22 vbp vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp2_23 vbp vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp2_24 vbp vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp2_25 vbp vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp2_26 vbp vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp2_27 vbp vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp2_28 vbp vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp2_29 vbp vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp2_30 vbp vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp2_31 vbp vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xpc_0 vcn vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xpc_1 vcn vbp vdd vdd sg13_lv_pmos w=0.8u l=6u

* NMOS PAIR
* weak inversion (gm/ID 20 to 27), so dVgs = n Vt ln 8 and Ibase follows 1/R. Nine equal
* devices of 32 um2 each, m1 and the eight of m2, for the 1.5 % sigma budget and the
* 3 x 3 common centroid of the layout
xm1 vbn vbn vss vss sg13_lv_nmos w=16u l=2u ng=2
xm2_0 d2 vbn s2 vss sg13_lv_nmos w=16u l=2u ng=2
xm2_1 d2 vbn s2 vss sg13_lv_nmos w=16u l=2u ng=2
xm2_2 d2 vbn s2 vss sg13_lv_nmos w=16u l=2u ng=2
xm2_3 d2 vbn s2 vss sg13_lv_nmos w=16u l=2u ng=2
xm2_4 d2 vbn s2 vss sg13_lv_nmos w=16u l=2u ng=2
xm2_5 d2 vbn s2 vss sg13_lv_nmos w=16u l=2u ng=2
xm2_6 d2 vbn s2 vss sg13_lv_nmos w=16u l=2u ng=2
xm2_7 d2 vbn s2 vss sg13_lv_nmos w=16u l=2u ng=2

* CASCODE
* mda stacks on the diode m1 at a lower current density than mc2, so d2 sits 60 to
* 90 mV above vbn and m2 keeps 4 Vt of drain at fast and 125 C. The start-up injects
* into vcn, and that current reaches vbn through mda, which starts both the cascode
* gate and the pair.
xmda vcn vcn vbn vss sg13_lv_nmos w=1u l=1u
xmc2 vbp vcn d2 vss sg13_lv_nmos w=64u l=1u ng=16

* RESISTOR
* rsil at 3100 ppm/K against the pair's PTAT dVgs; the rppd share tilts the drift
* upward at 125 C, and the flattest drift came at this smallest share.
* The rsil string is 24 straight segments as drawn, each with its own heads (18 Ohm)
* and its own draw; 42.22 um keeps the 14.07 kOhm of the four 260 um segments before.
xr01 s2 r1 vss rsil w=0.5u l=42.22u
xr02 r1 r2 vss rsil w=0.5u l=42.22u
xr03 r2 r3 vss rsil w=0.5u l=42.22u
xr04 r3 r4 vss rsil w=0.5u l=42.22u
xr05 r4 r5 vss rsil w=0.5u l=42.22u
xr06 r5 r6 vss rsil w=0.5u l=42.22u
xr07 r6 r7 vss rsil w=0.5u l=42.22u
xr08 r7 r8 vss rsil w=0.5u l=42.22u
xr09 r8 r9 vss rsil w=0.5u l=42.22u
xr10 r9 r10 vss rsil w=0.5u l=42.22u
xr11 r10 r11 vss rsil w=0.5u l=42.22u
xr12 r11 r12 vss rsil w=0.5u l=42.22u
xr13 r12 r13 vss rsil w=0.5u l=42.22u
xr14 r13 r14 vss rsil w=0.5u l=42.22u
xr15 r14 r15 vss rsil w=0.5u l=42.22u
xr16 r15 r16 vss rsil w=0.5u l=42.22u
xr17 r16 r17 vss rsil w=0.5u l=42.22u
xr18 r17 r18 vss rsil w=0.5u l=42.22u
xr19 r18 r19 vss rsil w=0.5u l=42.22u
xr20 r19 r20 vss rsil w=0.5u l=42.22u
xr21 r20 r21 vss rsil w=0.5u l=42.22u
xr22 r21 r22 vss rsil w=0.5u l=42.22u
xr23 r22 r23 vss rsil w=0.5u l=42.22u
xr24 r23 rp vss rsil w=0.5u l=42.22u
xrp rp vss vss rppd w=0.5u l=1u
.ends tektrim_core
