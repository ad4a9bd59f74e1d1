* the CTAT loop's devices as the netlister writes them, two units a side
.subckt tektrim_ctat vdd vss vbc
xpa_0 vbc vbc vdd vdd sg13_lv_pmos w=0.8u l=6u
xpa_1 vbc vbc vdd vdd sg13_lv_pmos w=0.8u l=6u
xpb_0 b vbc vdd vdd sg13_lv_pmos w=0.8u l=6u
xpb_1 b vbc vdd vdd sg13_lv_pmos w=0.8u l=6u
xm1_0 b a m1s0 vss sg13_lv_nmos w=1.4u l=0.7u
xm1_1 m1s0 a vss vss sg13_lv_nmos w=1.4u l=0.7u
xm1_2 b a m1s1 vss sg13_lv_nmos w=1.4u l=0.7u
xm1_3 m1s1 a vss vss sg13_lv_nmos w=1.4u l=0.7u
xm2 vbc b a vss sg13_lv_nmos w=8u l=1u
xr01 a r1 vss rppd w=0.5u l=37.2u
xr02 r1 vss vss rppd w=0.5u l=37.2u
xstartup vdd vss vbc b tektrim_startup
xbyp_0 vdd vbc vdd vdd sg13_lv_pmos w=10u l=10u
cw_vbc vbc vss 30f
.ends tektrim_ctat
