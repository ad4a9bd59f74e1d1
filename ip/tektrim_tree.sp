.subckt tektrim_tree vdd vss iin en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11

* INPUT
* the diode is a single sink unit: four units as two stacks of two, the same W/L, ran 0.3 % apart
* from the two-segment sinks (scratch block runs, schematic)
xcin iin ain din vss sg13_lv_nmos w=10u ng=2 l=2u
xdia din iin dim vss sg13_lv_nmos w=36u ng=4 l=9u
xdib dim iin vss vss sg13_lv_nmos w=36u ng=4 l=9u
xain ain din vss vss sg13_lv_nmos w=6u l=10u
xpin ain vbp vdd vdd sg13_lv_pmos w=2u l=4u
xcpin vss ain vss vss sg13_lv_nmos w=7u l=7u

* an open pass gate, so that ain loses the same leakage as a unit's amplifier output
xgin ain vss gin vss sg13_lv_nmos w=1u l=0.5u
xgip ain vdd gin vdd sg13_lv_pmos w=1u l=0.5u
xdin gin vdd vss vss sg13_lv_nmos w=0.15u l=4u

* AMPLIFIER BIAS
* quarter-width copy on the gate line into five PMOS units, 0.5 uA a unit
xbsa vbp iin bsm vss sg13_lv_nmos w=9u ng=2 l=9u
xbsb bsm iin vss vss sg13_lv_nmos w=9u ng=2 l=9u
xbp0 vbp vbp vdd vdd sg13_lv_pmos w=2u l=4u
xbp1 vbp vbp vdd vdd sg13_lv_pmos w=2u l=4u
xbp2 vbp vbp vdd vdd sg13_lv_pmos w=2u l=4u
xbp3 vbp vbp vdd vdd sg13_lv_pmos w=2u l=4u
xbp4 vbp vbp vdd vdd sg13_lv_pmos w=2u l=4u

* UNITS
* The sink is two 36/9 segments in series (W/L 2, 648 um2), each its own instance. At W/L 2 iin
* stays near 0.39 V at slow and -40 C and the copy sigma is about 0.24 % against the one-unit
* diode (scratch block runs, 30 samples, schematic).
* At fast and 125 C the sink's knee sits within 0.1 V of iin, and a plain cascode moved d by
* 20 mV over the output range (scratch runs, schematic). Each unit therefore regulates its own
* cascode: xa (6/10 at 0.5 uA) holds d at its Vgs, so the output keeps its current down to 0.3 V.
* The enable passes the amplifier output a either to the output cascode xc or to the steer
* cascode xt, whose drain is vdd, and pulls the other gate to vss through a slow 0.15/4 device.
* The sink and d stay where they are, so the gate line never sees an enable. xc and xt are the
* same device, so that a keeps its level across the change.
* About 0.5 pF of MOS gate on a (7/7) keeps the loop stable against the pole at d. A smaller
* one lets the cascode gate that an enable edge connects pull a further, and the kick reaches the
* gate line through the sink (5/5 gave 0.84 % on the other outputs at fast, schematic).

* unit 0
xs0a d0 iin s0 vss sg13_lv_nmos w=36u ng=4 l=9u
xs0b s0 iin vss vss sg13_lv_nmos w=36u ng=4 l=9u
xc0 out0 gc0 d0 vss sg13_lv_nmos w=10u ng=2 l=2u
xt0 vdd gt0 d0 vss sg13_lv_nmos w=10u ng=2 l=2u
xa0 a0 d0 vss vss sg13_lv_nmos w=6u l=10u
xp0 a0 vbp vdd vdd sg13_lv_pmos w=2u l=4u
xcp0 vss a0 vss vss sg13_lv_nmos w=7u l=7u
xib0p enb0 en0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xib0n enb0 en0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xie0p ena0 enb0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xie0n ena0 enb0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgc0n a0 ena0 gc0 vss sg13_lv_nmos w=1u l=0.5u
xgc0p a0 enb0 gc0 vdd sg13_lv_pmos w=1u l=0.5u
xgt0n a0 enb0 gt0 vss sg13_lv_nmos w=1u l=0.5u
xgt0p a0 ena0 gt0 vdd sg13_lv_pmos w=1u l=0.5u
xdc0 gc0 enb0 vss vss sg13_lv_nmos w=0.15u l=4u
xdt0 gt0 ena0 vss vss sg13_lv_nmos w=0.15u l=4u

* unit 1
xs1a d1 iin s1 vss sg13_lv_nmos w=36u ng=4 l=9u
xs1b s1 iin vss vss sg13_lv_nmos w=36u ng=4 l=9u
xc1 out1 gc1 d1 vss sg13_lv_nmos w=10u ng=2 l=2u
xt1 vdd gt1 d1 vss sg13_lv_nmos w=10u ng=2 l=2u
xa1 a1 d1 vss vss sg13_lv_nmos w=6u l=10u
xp1 a1 vbp vdd vdd sg13_lv_pmos w=2u l=4u
xcp1 vss a1 vss vss sg13_lv_nmos w=7u l=7u
xib1p enb1 en1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xib1n enb1 en1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xie1p ena1 enb1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xie1n ena1 enb1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgc1n a1 ena1 gc1 vss sg13_lv_nmos w=1u l=0.5u
xgc1p a1 enb1 gc1 vdd sg13_lv_pmos w=1u l=0.5u
xgt1n a1 enb1 gt1 vss sg13_lv_nmos w=1u l=0.5u
xgt1p a1 ena1 gt1 vdd sg13_lv_pmos w=1u l=0.5u
xdc1 gc1 enb1 vss vss sg13_lv_nmos w=0.15u l=4u
xdt1 gt1 ena1 vss vss sg13_lv_nmos w=0.15u l=4u

* unit 2
xs2a d2 iin s2 vss sg13_lv_nmos w=36u ng=4 l=9u
xs2b s2 iin vss vss sg13_lv_nmos w=36u ng=4 l=9u
xc2 out2 gc2 d2 vss sg13_lv_nmos w=10u ng=2 l=2u
xt2 vdd gt2 d2 vss sg13_lv_nmos w=10u ng=2 l=2u
xa2 a2 d2 vss vss sg13_lv_nmos w=6u l=10u
xp2 a2 vbp vdd vdd sg13_lv_pmos w=2u l=4u
xcp2 vss a2 vss vss sg13_lv_nmos w=7u l=7u
xib2p enb2 en2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xib2n enb2 en2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xie2p ena2 enb2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xie2n ena2 enb2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgc2n a2 ena2 gc2 vss sg13_lv_nmos w=1u l=0.5u
xgc2p a2 enb2 gc2 vdd sg13_lv_pmos w=1u l=0.5u
xgt2n a2 enb2 gt2 vss sg13_lv_nmos w=1u l=0.5u
xgt2p a2 ena2 gt2 vdd sg13_lv_pmos w=1u l=0.5u
xdc2 gc2 enb2 vss vss sg13_lv_nmos w=0.15u l=4u
xdt2 gt2 ena2 vss vss sg13_lv_nmos w=0.15u l=4u

* unit 3
xs3a d3 iin s3 vss sg13_lv_nmos w=36u ng=4 l=9u
xs3b s3 iin vss vss sg13_lv_nmos w=36u ng=4 l=9u
xc3 out3 gc3 d3 vss sg13_lv_nmos w=10u ng=2 l=2u
xt3 vdd gt3 d3 vss sg13_lv_nmos w=10u ng=2 l=2u
xa3 a3 d3 vss vss sg13_lv_nmos w=6u l=10u
xp3 a3 vbp vdd vdd sg13_lv_pmos w=2u l=4u
xcp3 vss a3 vss vss sg13_lv_nmos w=7u l=7u
xib3p enb3 en3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xib3n enb3 en3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xie3p ena3 enb3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xie3n ena3 enb3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgc3n a3 ena3 gc3 vss sg13_lv_nmos w=1u l=0.5u
xgc3p a3 enb3 gc3 vdd sg13_lv_pmos w=1u l=0.5u
xgt3n a3 enb3 gt3 vss sg13_lv_nmos w=1u l=0.5u
xgt3p a3 ena3 gt3 vdd sg13_lv_pmos w=1u l=0.5u
xdc3 gc3 enb3 vss vss sg13_lv_nmos w=0.15u l=4u
xdt3 gt3 ena3 vss vss sg13_lv_nmos w=0.15u l=4u

* unit 4
xs4a d4 iin s4 vss sg13_lv_nmos w=36u ng=4 l=9u
xs4b s4 iin vss vss sg13_lv_nmos w=36u ng=4 l=9u
xc4 out4 gc4 d4 vss sg13_lv_nmos w=10u ng=2 l=2u
xt4 vdd gt4 d4 vss sg13_lv_nmos w=10u ng=2 l=2u
xa4 a4 d4 vss vss sg13_lv_nmos w=6u l=10u
xp4 a4 vbp vdd vdd sg13_lv_pmos w=2u l=4u
xcp4 vss a4 vss vss sg13_lv_nmos w=7u l=7u
xib4p enb4 en4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xib4n enb4 en4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xie4p ena4 enb4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xie4n ena4 enb4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgc4n a4 ena4 gc4 vss sg13_lv_nmos w=1u l=0.5u
xgc4p a4 enb4 gc4 vdd sg13_lv_pmos w=1u l=0.5u
xgt4n a4 enb4 gt4 vss sg13_lv_nmos w=1u l=0.5u
xgt4p a4 ena4 gt4 vdd sg13_lv_pmos w=1u l=0.5u
xdc4 gc4 enb4 vss vss sg13_lv_nmos w=0.15u l=4u
xdt4 gt4 ena4 vss vss sg13_lv_nmos w=0.15u l=4u

* unit 5
xs5a d5 iin s5 vss sg13_lv_nmos w=36u ng=4 l=9u
xs5b s5 iin vss vss sg13_lv_nmos w=36u ng=4 l=9u
xc5 out5 gc5 d5 vss sg13_lv_nmos w=10u ng=2 l=2u
xt5 vdd gt5 d5 vss sg13_lv_nmos w=10u ng=2 l=2u
xa5 a5 d5 vss vss sg13_lv_nmos w=6u l=10u
xp5 a5 vbp vdd vdd sg13_lv_pmos w=2u l=4u
xcp5 vss a5 vss vss sg13_lv_nmos w=7u l=7u
xib5p enb5 en5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xib5n enb5 en5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xie5p ena5 enb5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xie5n ena5 enb5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgc5n a5 ena5 gc5 vss sg13_lv_nmos w=1u l=0.5u
xgc5p a5 enb5 gc5 vdd sg13_lv_pmos w=1u l=0.5u
xgt5n a5 enb5 gt5 vss sg13_lv_nmos w=1u l=0.5u
xgt5p a5 ena5 gt5 vdd sg13_lv_pmos w=1u l=0.5u
xdc5 gc5 enb5 vss vss sg13_lv_nmos w=0.15u l=4u
xdt5 gt5 ena5 vss vss sg13_lv_nmos w=0.15u l=4u

* unit 6
xs6a d6 iin s6 vss sg13_lv_nmos w=36u ng=4 l=9u
xs6b s6 iin vss vss sg13_lv_nmos w=36u ng=4 l=9u
xc6 out6 gc6 d6 vss sg13_lv_nmos w=10u ng=2 l=2u
xt6 vdd gt6 d6 vss sg13_lv_nmos w=10u ng=2 l=2u
xa6 a6 d6 vss vss sg13_lv_nmos w=6u l=10u
xp6 a6 vbp vdd vdd sg13_lv_pmos w=2u l=4u
xcp6 vss a6 vss vss sg13_lv_nmos w=7u l=7u
xib6p enb6 en6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xib6n enb6 en6 vss vss sg13_lv_nmos w=0.15u l=0.13u
xie6p ena6 enb6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xie6n ena6 enb6 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgc6n a6 ena6 gc6 vss sg13_lv_nmos w=1u l=0.5u
xgc6p a6 enb6 gc6 vdd sg13_lv_pmos w=1u l=0.5u
xgt6n a6 enb6 gt6 vss sg13_lv_nmos w=1u l=0.5u
xgt6p a6 ena6 gt6 vdd sg13_lv_pmos w=1u l=0.5u
xdc6 gc6 enb6 vss vss sg13_lv_nmos w=0.15u l=4u
xdt6 gt6 ena6 vss vss sg13_lv_nmos w=0.15u l=4u

* unit 7
xs7a d7 iin s7 vss sg13_lv_nmos w=36u ng=4 l=9u
xs7b s7 iin vss vss sg13_lv_nmos w=36u ng=4 l=9u
xc7 out7 gc7 d7 vss sg13_lv_nmos w=10u ng=2 l=2u
xt7 vdd gt7 d7 vss sg13_lv_nmos w=10u ng=2 l=2u
xa7 a7 d7 vss vss sg13_lv_nmos w=6u l=10u
xp7 a7 vbp vdd vdd sg13_lv_pmos w=2u l=4u
xcp7 vss a7 vss vss sg13_lv_nmos w=7u l=7u
xib7p enb7 en7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xib7n enb7 en7 vss vss sg13_lv_nmos w=0.15u l=0.13u
xie7p ena7 enb7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xie7n ena7 enb7 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgc7n a7 ena7 gc7 vss sg13_lv_nmos w=1u l=0.5u
xgc7p a7 enb7 gc7 vdd sg13_lv_pmos w=1u l=0.5u
xgt7n a7 enb7 gt7 vss sg13_lv_nmos w=1u l=0.5u
xgt7p a7 ena7 gt7 vdd sg13_lv_pmos w=1u l=0.5u
xdc7 gc7 enb7 vss vss sg13_lv_nmos w=0.15u l=4u
xdt7 gt7 ena7 vss vss sg13_lv_nmos w=0.15u l=4u

* unit 8
xs8a d8 iin s8 vss sg13_lv_nmos w=36u ng=4 l=9u
xs8b s8 iin vss vss sg13_lv_nmos w=36u ng=4 l=9u
xc8 out8 gc8 d8 vss sg13_lv_nmos w=10u ng=2 l=2u
xt8 vdd gt8 d8 vss sg13_lv_nmos w=10u ng=2 l=2u
xa8 a8 d8 vss vss sg13_lv_nmos w=6u l=10u
xp8 a8 vbp vdd vdd sg13_lv_pmos w=2u l=4u
xcp8 vss a8 vss vss sg13_lv_nmos w=7u l=7u
xib8p enb8 en8 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xib8n enb8 en8 vss vss sg13_lv_nmos w=0.15u l=0.13u
xie8p ena8 enb8 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xie8n ena8 enb8 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgc8n a8 ena8 gc8 vss sg13_lv_nmos w=1u l=0.5u
xgc8p a8 enb8 gc8 vdd sg13_lv_pmos w=1u l=0.5u
xgt8n a8 enb8 gt8 vss sg13_lv_nmos w=1u l=0.5u
xgt8p a8 ena8 gt8 vdd sg13_lv_pmos w=1u l=0.5u
xdc8 gc8 enb8 vss vss sg13_lv_nmos w=0.15u l=4u
xdt8 gt8 ena8 vss vss sg13_lv_nmos w=0.15u l=4u

* unit 9
xs9a d9 iin s9 vss sg13_lv_nmos w=36u ng=4 l=9u
xs9b s9 iin vss vss sg13_lv_nmos w=36u ng=4 l=9u
xc9 out9 gc9 d9 vss sg13_lv_nmos w=10u ng=2 l=2u
xt9 vdd gt9 d9 vss sg13_lv_nmos w=10u ng=2 l=2u
xa9 a9 d9 vss vss sg13_lv_nmos w=6u l=10u
xp9 a9 vbp vdd vdd sg13_lv_pmos w=2u l=4u
xcp9 vss a9 vss vss sg13_lv_nmos w=7u l=7u
xib9p enb9 en9 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xib9n enb9 en9 vss vss sg13_lv_nmos w=0.15u l=0.13u
xie9p ena9 enb9 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xie9n ena9 enb9 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgc9n a9 ena9 gc9 vss sg13_lv_nmos w=1u l=0.5u
xgc9p a9 enb9 gc9 vdd sg13_lv_pmos w=1u l=0.5u
xgt9n a9 enb9 gt9 vss sg13_lv_nmos w=1u l=0.5u
xgt9p a9 ena9 gt9 vdd sg13_lv_pmos w=1u l=0.5u
xdc9 gc9 enb9 vss vss sg13_lv_nmos w=0.15u l=4u
xdt9 gt9 ena9 vss vss sg13_lv_nmos w=0.15u l=4u

* unit 10
xs10a d10 iin s10 vss sg13_lv_nmos w=36u ng=4 l=9u
xs10b s10 iin vss vss sg13_lv_nmos w=36u ng=4 l=9u
xc10 out10 gc10 d10 vss sg13_lv_nmos w=10u ng=2 l=2u
xt10 vdd gt10 d10 vss sg13_lv_nmos w=10u ng=2 l=2u
xa10 a10 d10 vss vss sg13_lv_nmos w=6u l=10u
xp10 a10 vbp vdd vdd sg13_lv_pmos w=2u l=4u
xcp10 vss a10 vss vss sg13_lv_nmos w=7u l=7u
xib10p enb10 en10 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xib10n enb10 en10 vss vss sg13_lv_nmos w=0.15u l=0.13u
xie10p ena10 enb10 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xie10n ena10 enb10 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgc10n a10 ena10 gc10 vss sg13_lv_nmos w=1u l=0.5u
xgc10p a10 enb10 gc10 vdd sg13_lv_pmos w=1u l=0.5u
xgt10n a10 enb10 gt10 vss sg13_lv_nmos w=1u l=0.5u
xgt10p a10 ena10 gt10 vdd sg13_lv_pmos w=1u l=0.5u
xdc10 gc10 enb10 vss vss sg13_lv_nmos w=0.15u l=4u
xdt10 gt10 ena10 vss vss sg13_lv_nmos w=0.15u l=4u

* unit 11
xs11a d11 iin s11 vss sg13_lv_nmos w=36u ng=4 l=9u
xs11b s11 iin vss vss sg13_lv_nmos w=36u ng=4 l=9u
xc11 out11 gc11 d11 vss sg13_lv_nmos w=10u ng=2 l=2u
xt11 vdd gt11 d11 vss sg13_lv_nmos w=10u ng=2 l=2u
xa11 a11 d11 vss vss sg13_lv_nmos w=6u l=10u
xp11 a11 vbp vdd vdd sg13_lv_pmos w=2u l=4u
xcp11 vss a11 vss vss sg13_lv_nmos w=7u l=7u
xib11p enb11 en11 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xib11n enb11 en11 vss vss sg13_lv_nmos w=0.15u l=0.13u
xie11p ena11 enb11 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xie11n ena11 enb11 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgc11n a11 ena11 gc11 vss sg13_lv_nmos w=1u l=0.5u
xgc11p a11 enb11 gc11 vdd sg13_lv_pmos w=1u l=0.5u
xgt11n a11 enb11 gt11 vss sg13_lv_nmos w=1u l=0.5u
xgt11p a11 ena11 gt11 vdd sg13_lv_pmos w=1u l=0.5u
xdc11 gc11 enb11 vss vss sg13_lv_nmos w=0.15u l=4u
xdt11 gt11 ena11 vss vss sg13_lv_nmos w=0.15u l=4u

.ends tektrim_tree
