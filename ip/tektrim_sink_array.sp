.subckt tektrim_sink_array vdd vss vbp x sn0 sn1 sn2 sn3 snx

* REFERENCE
* four PMOS units give Ibase/16 into a four-unit diode, so every NMOS unit carries Ibase/64
xpr vsn vbp vdd vdd sg13_lv_pmos w=0.8u l=6u m=4
xnr vsn vsn vss vss sg13_lv_nmos w=0.6u l=14u m=4

* BYPASS
* 2 pF only: a larger one holds the kick of bit 8 lower but must be charged by
* 0.65 uA, which would stretch start-up at the negative codes
xbyp vss vsn vss vss sg13_lv_nmos w=5u l=5u m=8

* UNITS
* 0.6/14 at gm/ID near 12 and 8.4 um2; one off unit leaks about 2 % of a unit
* at fast and 125 C, so 16 off units stay near 0.5 % of Ibase
xu0 x h0 vss vss sg13_lv_nmos w=0.6u l=14u m=1
xu1 x h1 vss vss sg13_lv_nmos w=0.6u l=14u m=2
xu2 x h2 vss vss sg13_lv_nmos w=0.6u l=14u m=4
xu3 x h3 vss vss sg13_lv_nmos w=0.6u l=14u m=8
xux x hx vss vss sg13_lv_nmos w=0.6u l=14u m=1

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

* WIRE LOADS
cw_vsn vsn vss 30f
cw_h0 h0 vss 10f
cw_h1 h1 vss 15f
cw_h2 h2 vss 25f
cw_h3 h3 vss 40f
cw_hx hx vss 10f
.ends tektrim_sink_array

