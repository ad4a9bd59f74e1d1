.subckt tektrim_mirror vdd vss vbp vbn x iout

* MAIN DEVICE
xmain x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u m=64    ; 64 units, Ibase

* OUTPUT CASCODE
* weak inversion at 10 uA keeps its source-gate voltage low, so x holds the main
* device about 0.3 V below vdd
xcas iout vcp x vdd sg13_lv_pmos w=20u l=1u

* CASCODE BIAS
* a weak diode against a quarter copy of m1, so vcp = vdd - Vsg follows the supply
* and the main device keeps its drain voltage from 1.08 V up
xnb vcp vbn vss vss sg13_lv_nmos w=4u l=2u           ; 1.3 uA
xpd vcp vcp vdd vdd sg13_lv_pmos w=0.3u l=8u

* BYPASS
* about 20 pF from vbp to vdd keeps the kick of bit 8's gates under 10 mV
xbyp vdd vbp vdd vdd sg13_lv_pmos w=10u l=10u m=16

* WIRE LOADS
cw_vbp vbp vss 100f
cw_x x vss 60f
cw_iout iout vss 40f
.ends tektrim_mirror
