.subckt tektrim_sink_array vdd vss vbp vcp x sn0 sn1 sn2 sn3 snx

* REFERENCE
* four PMOS units give Ibase/16 into a four-unit diode, so every NMOS unit carries
* Ibase/64. The copy is cascoded from vcp at the main cascode's current density, so
* its drain sits at x like the main device's.
xpr0 pc vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xpr1 pc vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xpr2 pc vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xpr3 pc vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xprc vsn vcp pc vdd sg13_lv_pmos w=1.25u l=1u

xnr0a vsn vsn nr0m1 vss sg13_lv_nmos w=0.4u l=7u
xnr0b nr0m1 vsn nr0m2 vss sg13_lv_nmos w=0.4u l=7u
xnr0c nr0m2 vsn vss vss sg13_lv_nmos w=0.4u l=7u
xnr1a vsn vsn nr1m1 vss sg13_lv_nmos w=0.4u l=7u
xnr1b nr1m1 vsn nr1m2 vss sg13_lv_nmos w=0.4u l=7u
xnr1c nr1m2 vsn vss vss sg13_lv_nmos w=0.4u l=7u
xnr2a vsn vsn nr2m1 vss sg13_lv_nmos w=0.4u l=7u
xnr2b nr2m1 vsn nr2m2 vss sg13_lv_nmos w=0.4u l=7u
xnr2c nr2m2 vsn vss vss sg13_lv_nmos w=0.4u l=7u
xnr3a vsn vsn nr3m1 vss sg13_lv_nmos w=0.4u l=7u
xnr3b nr3m1 vsn nr3m2 vss sg13_lv_nmos w=0.4u l=7u
xnr3c nr3m2 vsn vss vss sg13_lv_nmos w=0.4u l=7u

* BYPASS
* 2 pF only: a larger one holds the kick of bit 8 lower but must be charged by
* 0.65 uA, which would stretch start-up at the negative codes
xbyp vss vsn vss vss sg13_lv_nmos w=5u l=5u m=8

* UNIT CASCODE
* holds the units' common drain y near vsn, the diode's own drain voltage, so a sink
* unit matches a source unit. Its gate is a unit diode under a weak cascode diode,
* which puts y 30 to 70 mV above vsn at -16 and keeps the units out of their knee at
* fast and 125 C.
xcs x vcasn y vss sg13_lv_nmos w=8u l=2u
xbp vcasn vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xbc vcasn vcasn bc vss sg13_lv_nmos w=0.2u l=2u
xbua bc bc bum1 vss sg13_lv_nmos w=0.4u l=7u
xbub bum1 bc bum2 vss sg13_lv_nmos w=0.4u l=7u
xbuc bum2 bc vss vss sg13_lv_nmos w=0.4u l=7u

* UNITS
* 0.4/21 as three 0.4/7 segments, 8.4 um2. The narrow, stacked unit runs at a higher
* gate voltage than a 0.6/14 one, so an off unit leaks about half as much at fast
* and 125 C. Every unit is its own instance so each draws its own dW and dL.
xu0_0a y h0 u0_0m1 vss sg13_lv_nmos w=0.4u l=7u
xu0_0b u0_0m1 h0 u0_0m2 vss sg13_lv_nmos w=0.4u l=7u
xu0_0c u0_0m2 h0 vss vss sg13_lv_nmos w=0.4u l=7u
xu1_0a y h1 u1_0m1 vss sg13_lv_nmos w=0.4u l=7u
xu1_0b u1_0m1 h1 u1_0m2 vss sg13_lv_nmos w=0.4u l=7u
xu1_0c u1_0m2 h1 vss vss sg13_lv_nmos w=0.4u l=7u
xu1_1a y h1 u1_1m1 vss sg13_lv_nmos w=0.4u l=7u
xu1_1b u1_1m1 h1 u1_1m2 vss sg13_lv_nmos w=0.4u l=7u
xu1_1c u1_1m2 h1 vss vss sg13_lv_nmos w=0.4u l=7u
xu2_0a y h2 u2_0m1 vss sg13_lv_nmos w=0.4u l=7u
xu2_0b u2_0m1 h2 u2_0m2 vss sg13_lv_nmos w=0.4u l=7u
xu2_0c u2_0m2 h2 vss vss sg13_lv_nmos w=0.4u l=7u
xu2_1a y h2 u2_1m1 vss sg13_lv_nmos w=0.4u l=7u
xu2_1b u2_1m1 h2 u2_1m2 vss sg13_lv_nmos w=0.4u l=7u
xu2_1c u2_1m2 h2 vss vss sg13_lv_nmos w=0.4u l=7u
xu2_2a y h2 u2_2m1 vss sg13_lv_nmos w=0.4u l=7u
xu2_2b u2_2m1 h2 u2_2m2 vss sg13_lv_nmos w=0.4u l=7u
xu2_2c u2_2m2 h2 vss vss sg13_lv_nmos w=0.4u l=7u
xu2_3a y h2 u2_3m1 vss sg13_lv_nmos w=0.4u l=7u
xu2_3b u2_3m1 h2 u2_3m2 vss sg13_lv_nmos w=0.4u l=7u
xu2_3c u2_3m2 h2 vss vss sg13_lv_nmos w=0.4u l=7u
xu3_0a y h3 u3_0m1 vss sg13_lv_nmos w=0.4u l=7u
xu3_0b u3_0m1 h3 u3_0m2 vss sg13_lv_nmos w=0.4u l=7u
xu3_0c u3_0m2 h3 vss vss sg13_lv_nmos w=0.4u l=7u
xu3_1a y h3 u3_1m1 vss sg13_lv_nmos w=0.4u l=7u
xu3_1b u3_1m1 h3 u3_1m2 vss sg13_lv_nmos w=0.4u l=7u
xu3_1c u3_1m2 h3 vss vss sg13_lv_nmos w=0.4u l=7u
xu3_2a y h3 u3_2m1 vss sg13_lv_nmos w=0.4u l=7u
xu3_2b u3_2m1 h3 u3_2m2 vss sg13_lv_nmos w=0.4u l=7u
xu3_2c u3_2m2 h3 vss vss sg13_lv_nmos w=0.4u l=7u
xu3_3a y h3 u3_3m1 vss sg13_lv_nmos w=0.4u l=7u
xu3_3b u3_3m1 h3 u3_3m2 vss sg13_lv_nmos w=0.4u l=7u
xu3_3c u3_3m2 h3 vss vss sg13_lv_nmos w=0.4u l=7u
xu3_4a y h3 u3_4m1 vss sg13_lv_nmos w=0.4u l=7u
xu3_4b u3_4m1 h3 u3_4m2 vss sg13_lv_nmos w=0.4u l=7u
xu3_4c u3_4m2 h3 vss vss sg13_lv_nmos w=0.4u l=7u
xu3_5a y h3 u3_5m1 vss sg13_lv_nmos w=0.4u l=7u
xu3_5b u3_5m1 h3 u3_5m2 vss sg13_lv_nmos w=0.4u l=7u
xu3_5c u3_5m2 h3 vss vss sg13_lv_nmos w=0.4u l=7u
xu3_6a y h3 u3_6m1 vss sg13_lv_nmos w=0.4u l=7u
xu3_6b u3_6m1 h3 u3_6m2 vss sg13_lv_nmos w=0.4u l=7u
xu3_6c u3_6m2 h3 vss vss sg13_lv_nmos w=0.4u l=7u
xu3_7a y h3 u3_7m1 vss sg13_lv_nmos w=0.4u l=7u
xu3_7b u3_7m1 h3 u3_7m2 vss sg13_lv_nmos w=0.4u l=7u
xu3_7c u3_7m2 h3 vss vss sg13_lv_nmos w=0.4u l=7u
xux_0a y hx ux_0m1 vss sg13_lv_nmos w=0.4u l=7u
xux_0b ux_0m1 hx ux_0m2 vss sg13_lv_nmos w=0.4u l=7u
xux_0c ux_0m2 hx vss vss sg13_lv_nmos w=0.4u l=7u

* GATE SWITCHES
* on: the bit's gates see vsn through a transmission gate; off: pulled to vss
xin0 snb0 sn0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xip0 snb0 sn0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xin1 snb1 sn1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xip1 snb1 sn1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xin2 snb2 sn2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xip2 snb2 sn2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xin3 snb3 sn3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xip3 snb3 sn3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinx snbx snx vss vss sg13_lv_nmos w=0.3u l=0.13u
xipx snbx snx vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xtn0 vsn sn0 h0 vss sg13_lv_nmos w=0.3u l=0.13u
xtn1 vsn sn1 h1 vss sg13_lv_nmos w=0.3u l=0.13u
xtn2 vsn sn2 h2 vss sg13_lv_nmos w=0.3u l=0.13u
xtn3 vsn sn3 h3 vss sg13_lv_nmos w=0.3u l=0.13u
xtnx vsn snx hx vss sg13_lv_nmos w=0.3u l=0.13u
xtp0 vsn snb0 h0 vdd sg13_lv_pmos w=0.3u l=0.13u
xtp1 vsn snb1 h1 vdd sg13_lv_pmos w=0.3u l=0.13u
xtp2 vsn snb2 h2 vdd sg13_lv_pmos w=0.3u l=0.13u
xtp3 vsn snb3 h3 vdd sg13_lv_pmos w=0.3u l=0.13u
xtpx vsn snbx hx vdd sg13_lv_pmos w=0.3u l=0.13u
xdn0 h0 snb0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xdn1 h1 snb1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xdn2 h2 snb2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xdn3 h3 snb3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xdnx hx snbx vss vss sg13_lv_nmos w=0.3u l=0.13u

.ends tektrim_sink_array
