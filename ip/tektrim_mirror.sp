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
* weak inversion at 10 uA, at the core cascode's current density, so x = vcp + Vsg sits
* where the core's 1x branch drain sits; two 10 um fingers keep it inside the model range
xcas iout vcp x vdd sg13_lv_pmos w=20u l=1u ng=2

* CASCODE BIAS
* vcp = vdd - Vsg of a 0.15/20 PMOS diode (two 0.15/10 in series, strong inversion at
* about 0.1 uA), so x sits 0.25 V (slow, -40 C) to 0.45 V (fast, 125 C) below vdd, the
* core's 1x branch drain voltage, and follows the supply. The diode's current comes from a
* self-cascoded copy of m1 (1/4 under 8/1, both on vbn): a plain NMOS copy has Early
* voltages of 2 to 10 V here, which let vcp follow vdd only 0.87 to 0.92 V/V; the stack
* holds the bottom device's drain and gives 0.99 V/V (scratch device runs, schematic).
xnb nb vbn vss vss sg13_lv_nmos w=1u l=4u
xnbt vcp vbn nb vss sg13_lv_nmos w=8u l=1u
xpda vcpm vcp vdd vdd sg13_lv_pmos w=0.15u l=10u
xpdb vcp vcp vcpm vdd sg13_lv_pmos w=0.15u l=10u
* about 0.3 pF from vcp to vdd holds it on the supply at 1 MHz against its wiring to vss;
* 1.2 pF, pulled down by the 0.1 uA copy after a wake, held the outputs past 15 us
xbypc vdd vcp vdd vdd sg13_lv_pmos w=5u l=5u

* BYPASS
* about 20 pF from vbp to vdd keeps the kick of bit 8's gates under 10 mV
xbyp vdd vbp vdd vdd sg13_lv_pmos w=10u l=10u m=16

.ends tektrim_mirror
