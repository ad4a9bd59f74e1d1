.subckt tektrim_mirror vdd vss vbp vbn x iout vcp

* MAIN DEVICE
* 64 units, Ibase; every unit is its own instance so each draws its own dW and dL
xmain00 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain01 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain02 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain03 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain04 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain05 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain06 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain07 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain08 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain09 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain10 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain11 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain12 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain13 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain14 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain15 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain16 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain17 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain18 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain19 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain20 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain21 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain22 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain23 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain24 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain25 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain26 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain27 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain28 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain29 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain30 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain31 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain32 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain33 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain34 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain35 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain36 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain37 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain38 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain39 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain40 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain41 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain42 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain43 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain44 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain45 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain46 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain47 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain48 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain49 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain50 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain51 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain52 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain53 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain54 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain55 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain56 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain57 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain58 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain59 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain60 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain61 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain62 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u
xmain63 x vbp vdd vdd sg13_lv_pmos w=0.8u l=6u

* OUTPUT CASCODE
* weak inversion at 10 uA keeps its source-gate voltage low, so x holds the main
* device about 0.3 V below vdd; two 10 um fingers keep it inside the model range
xcas iout vcp x vdd sg13_lv_pmos w=20u l=1u ng=2

* CASCODE BIAS
* a weak diode against a quarter copy of m1, so vcp = vdd - Vsg follows the supply
* and the main device keeps its drain voltage from 1.08 V up
xnb vcp vbn vss vss sg13_lv_nmos w=4u l=2u           ; 1.3 uA
xpd vcp vcp vdd vdd sg13_lv_pmos w=0.3u l=8u

* BYPASS
* about 20 pF from vbp to vdd keeps the kick of bit 8's gates under 10 mV
xbyp vdd vbp vdd vdd sg13_lv_pmos w=10u l=10u m=16

.ends tektrim_mirror
