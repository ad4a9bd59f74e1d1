.subckt tektrim_core vdd vss vbp vbn vcn y1

* PMOS MIRROR
* every PMOS here is the array's unit, 0.8/6 at gm/ID near 11 and 0.16 uA, so the
* output mirror copies vbp at a plain unit ratio
* 32 units in the 1x branch (5.2 uA, under its cascode xc1), 32 in the K-branch diode and
* two as the load of the regulation amplifier xma, each its own instance
xp1_00 y1 vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_01 y1 vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_02 y1 vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_03 y1 vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_04 y1 vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_05 y1 vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_06 y1 vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_07 y1 vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_08 y1 vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_09 y1 vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_10 y1 vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_11 y1 vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_12 y1 vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_13 y1 vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_14 y1 vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_15 y1 vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_16 y1 vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_17 y1 vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_18 y1 vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_19 y1 vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_20 y1 vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_21 y1 vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_22 y1 vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_23 y1 vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_24 y1 vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_25 y1 vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_26 y1 vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_27 y1 vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_28 y1 vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_29 y1 vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_30 y1 vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xp1_31 y1 vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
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

* REGULATED CASCODE
* xma holds m2's drain d2 at its own Vgs against xpc's two units (0.33 uA), so mc2's drain
* can follow vdd on vbp while d2 stays within 2 to 4 mV/V: a plain cascode let d2 move
* 36 mV/V, 1.5 %/V of Ibase through m2's low Early voltage. At 0.6/5, d2 sits 0.38 V up at
* slow and -40 C (mc2 keeps 0.16 V of drain under vbp) and 0.25 V at fast and 125 C (m2
* keeps 4 Vt). mc2 at 8 um keeps its drain's capacitance off vbp and its leakage low with
* pd high.
xmc2 vbp vcn d2 vss sg13_lv_nmos w=8u l=1u ng=2
xma vcn d2 vss vss sg13_lv_nmos w=0.6u l=5u

* 1X BRANCH CASCODE
* xc1 holds the 1x branch's drain y1 0.25 to 0.45 V below vdd, at the output cascode's
* current density, so the branch's current no longer follows vdd through its drain
* (0.8 %/V before)
xc1 vbn vq y1 vdd sg13_lv_pmos w=10u l=1u
* its gate is the output cascode bias of the mirrors, copied: a self-cascoded copy of m1
* (1/4 under 8/1, 0.1 uA) into a 0.15/20 PMOS diode, so vq follows vdd at 0.99 V/V
xnq nq vbn vss vss sg13_lv_nmos w=1u l=4u
xnqt vq vbn nq vss sg13_lv_nmos w=8u l=1u
xpqa pq vq vdd vdd sg13_lv_pmos w=0.15u l=10u
xpqb vq vq pq vdd sg13_lv_pmos w=0.15u l=10u
* about 0.3 pF from vq to vdd, so y1 follows vdd at 1 MHz; 1.2 pF, charged by the 0.1 uA
* copy while vbn is still low, held the core's start-up past 20 us at slow and 125 C
xbypq vdd vq vdd vdd sg13_lv_pmos w=5u l=5u

* BYPASS
* about 10 pF from vbp to vdd beside the diode, against vbp's capacitance to vss (mc2's drain,
* the switches and the lines), so vbp follows vdd at 1 MHz
xbyp vdd vbp vdd vdd sg13_lv_pmos w=10u l=10u m=8

* RESISTOR
* rsil at 3100 ppm/K against the pair's PTAT dVgs; the rppd share tilts the drift
* upward at 125 C, and the flattest drift came at this smallest share.
* The rsil string is 24 straight segments as drawn, each with its own heads (18 Ohm)
* and its own draw; 40.58 um sets Ibase near 10.26 uA at typical again once xpc's current
* no longer reaches m1 (42.22 um before, 14.07 kOhm).
xr01 s2 r1 vss rsil w=0.5u l=40.58u
xr02 r1 r2 vss rsil w=0.5u l=40.58u
xr03 r2 r3 vss rsil w=0.5u l=40.58u
xr04 r3 r4 vss rsil w=0.5u l=40.58u
xr05 r4 r5 vss rsil w=0.5u l=40.58u
xr06 r5 r6 vss rsil w=0.5u l=40.58u
xr07 r6 r7 vss rsil w=0.5u l=40.58u
xr08 r7 r8 vss rsil w=0.5u l=40.58u
xr09 r8 r9 vss rsil w=0.5u l=40.58u
xr10 r9 r10 vss rsil w=0.5u l=40.58u
xr11 r10 r11 vss rsil w=0.5u l=40.58u
xr12 r11 r12 vss rsil w=0.5u l=40.58u
xr13 r12 r13 vss rsil w=0.5u l=40.58u
xr14 r13 r14 vss rsil w=0.5u l=40.58u
xr15 r14 r15 vss rsil w=0.5u l=40.58u
xr16 r15 r16 vss rsil w=0.5u l=40.58u
xr17 r16 r17 vss rsil w=0.5u l=40.58u
xr18 r17 r18 vss rsil w=0.5u l=40.58u
xr19 r18 r19 vss rsil w=0.5u l=40.58u
xr20 r19 r20 vss rsil w=0.5u l=40.58u
xr21 r20 r21 vss rsil w=0.5u l=40.58u
xr22 r21 r22 vss rsil w=0.5u l=40.58u
xr23 r22 r23 vss rsil w=0.5u l=40.58u
xr24 r23 rp vss rsil w=0.5u l=40.58u
xrp rp vss vss rppd w=0.5u l=1u
.ends tektrim_core
