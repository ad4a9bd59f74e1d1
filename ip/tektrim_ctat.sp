.subckt tektrim_ctat vdd vss vbc pd

* PMOS MIRROR
* the array's 0.8/6 unit, eight a side at about Ibase/64 each (1.3 uA a branch at 27 C),
* so a unit on vbc carries close to a unit on vbp at 27 C
xpa_0 vbc vbc vdd vdd sg13_lv_pmos w=0.8u l=6u
xpa_1 vbc vbc vdd vdd sg13_lv_pmos w=0.8u l=6u
xpa_2 vbc vbc vdd vdd sg13_lv_pmos w=0.8u l=6u
xpa_3 vbc vbc vdd vdd sg13_lv_pmos w=0.8u l=6u
xpa_4 vbc vbc vdd vdd sg13_lv_pmos w=0.8u l=6u
xpa_5 vbc vbc vdd vdd sg13_lv_pmos w=0.8u l=6u
xpa_6 vbc vbc vdd vdd sg13_lv_pmos w=0.8u l=6u
xpa_7 vbc vbc vdd vdd sg13_lv_pmos w=0.8u l=6u
xpb_0 b vbc vdd vdd sg13_lv_pmos w=0.8u l=6u
xpb_1 b vbc vdd vdd sg13_lv_pmos w=0.8u l=6u
xpb_2 b vbc vdd vdd sg13_lv_pmos w=0.8u l=6u
xpb_3 b vbc vdd vdd sg13_lv_pmos w=0.8u l=6u
xpb_4 b vbc vdd vdd sg13_lv_pmos w=0.8u l=6u
xpb_5 b vbc vdd vdd sg13_lv_pmos w=0.8u l=6u
xpb_6 b vbc vdd vdd sg13_lv_pmos w=0.8u l=6u
xpb_7 b vbc vdd vdd sg13_lv_pmos w=0.8u l=6u

* LOOP
* m1 holds its own Vgs across the resistor, so I = Vgs1/R falls with temperature. m1 sits
* near weak inversion at W/L 2, where its Vgs is lower than at W/L 1 and falls faster against
* itself, so the current falls more steeply; m2 follows in weak inversion so that b stays low
* enough for pb at 1.08 V, slow and cold. m1 is two parallel stacks of two 1.4/0.7 devices:
* 3.9 um2 of gate, four times the first 1/1 device, which halves its threshold mismatch. The
* steeper current keeps the chord at TC code 15 inside its bracket on the slow part's samples
xm1_0 b a m1s0 vss sg13_lv_nmos w=1.4u l=0.7u
xm1_1 m1s0 a vss vss sg13_lv_nmos w=1.4u l=0.7u
xm1_2 b a m1s1 vss sg13_lv_nmos w=1.4u l=0.7u
xm1_3 m1s1 a vss vss sg13_lv_nmos w=1.4u l=0.7u
* m2 is drawn as two 4/1 fingers, which keeps the block within 70 um
xm2_0 vbc b a vss sg13_lv_nmos w=4u l=1u
xm2_1 vbc b a vss sg13_lv_nmos w=4u l=1u

* RESISTOR
* about 228 kOhm of rppd as twelve equal segments, each with its own heads (140 Ohm),
* scaled with m1's lower Vgs so that a unit on vbc still carries close to a unit on vbp
xr01 a r1 vss rppd w=0.5u l=37.2u
xr02 r1 r2 vss rppd w=0.5u l=37.2u
xr03 r2 r3 vss rppd w=0.5u l=37.2u
xr04 r3 r4 vss rppd w=0.5u l=37.2u
xr05 r4 r5 vss rppd w=0.5u l=37.2u
xr06 r5 r6 vss rppd w=0.5u l=37.2u
xr07 r6 r7 vss rppd w=0.5u l=37.2u
xr08 r7 r8 vss rppd w=0.5u l=37.2u
xr09 r8 r9 vss rppd w=0.5u l=37.2u
xr10 r9 r10 vss rppd w=0.5u l=37.2u
xr11 r10 r11 vss rppd w=0.5u l=37.2u
xr12 r11 vss vss rppd w=0.5u l=37.2u

* START-UP
* the reference's own start-up block, sensing vbc, with both of its injectors on m2's gate,
* so the loop leaves its zero-current state from either temperature end
xstartup vdd vss vbc b b pdb sense tektrim_startup

* POWER-DOWN
* vbc to vdd and b to vss hold both branches and m2 off while pd is high
xpdn pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xpdp pdb pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xoffc vbc pdb vdd vdd sg13_lv_pmos w=1u l=0.5u
xoffb b pd vss vss sg13_lv_nmos w=1u l=0.5u

* BYPASS
* about 3 pF on vbc holds the kick when a TC group's gates move between vbp and vbc
xbyp_0 vdd vbc vdd vdd sg13_lv_pmos w=10u l=10u
xbyp_1 vdd vbc vdd vdd sg13_lv_pmos w=10u l=10u
xbyp_2 vdd vbc vdd vdd sg13_lv_pmos w=10u l=10u
xbyp_3 vdd vbc vdd vdd sg13_lv_pmos w=10u l=10u

.ends tektrim_ctat
