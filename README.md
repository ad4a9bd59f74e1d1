# tektrimref

tektrimref is a trimmed 10 uA reference current for the bias tree of a power-management chip, on IHP SG13G2 lv
devices, for 1.08 to 1.32 V and -40 to 125 C. A self-biased beta-multiplier core sets Ibase near 10.3 uA, a cascoded
PMOS mirror copies it to the output, and two binary arrays add or remove multiples of Ibase/64 at the source of the
single output cascode. Every trim unit is switched at its gate, so no switch sits in a current path and the steps keep
their size at low supply, slow and cold.

```
 vdd ──┬───────────────────────────┬─────────────────────────────────────┐
  pd ──┼──────┐ tektrim_bias       │ tektrim_array                       │
 ┌─────┴──────▼───────────────┐vbp ┌─────────────────────────────────┐   │
 │ startup  ──vcn──► core     ├───►│ main PMOS, 64 units ───┐        │   │
 │ injector ◄──vbp── beta     │vbn │ source array 1,2,4,8 ──┼─► x ── cascode ──► iout
 │                   rsil+rppd├───►│ sink array 1,2,4,8,+1 ◄┘        │  (0 to 0.5 V load)
 └────────────────────────────┘    └──────▲──────────────▲───────────┘
  b4..b0, rst_n ──► decoder (kit cells) ──┴ sp3..sp0     └ sn3..sn0, snx
```

## Trim code

Iout = Ibase (1 + k/64), with k = Sp - Sn, Sp = (1 - b4) sum 2^i b_i and Sn = b4 (1 + sum 2^i b_i) over i = 0 to 3.
The range is -25 % to +23.4 % in steps of 1.5625 %.

| B | k | Iout / Ibase |
|---|---|---|
| 11111 | -16 | 0.75 |
| 10000 | -1 | 0.984 |
| 00000 | 0 | 1 |
| 01111 | +15 | 1.234 |

All decoder outputs are low while rst_n is low, which leaves the untrimmed Ibase at the output.

pd is a static CMOS input on vdd, high for off. With pd high the core, the CTAT loop and both start-up injectors are
off (vbp and vbc held at vdd, vbn at vss), both outputs carry no current, and the tree fed by iout sleeps with them.
When pd falls the circuit starts as from a supply ramp, its injectors firing again. The decoder keeps its words.

## Second output

iout_tc is a second trimmed 10 uA output whose temperature coefficient is trimmed as well. It is built like iout, with
its own 64 main units, cascode and arrays on the word t4..t0, which follows the same sign-magnitude equations. A TC code
c3..c0 moves c of its 64 main units (groups of 1, 2, 4 and 8) from vbp to vbc, the gate voltage of tektrim_ctat, a
self-biased loop whose NMOS holds its Vgs across rppd, so that a unit on vbc carries close to a unit on vbp at 27 C
but falls at about -2,890 ppm/K (model bench at typ). Each unit of TC code turns the output's slope by about -55 ppm/K
about a point near 35 C (tc_sweep at typ). Reset leaves c = 0 and k = 0 on both outputs.

The part is trimmed the way production would, with readings at 27 C and 125 C only (tektrimref/tc_trim.py):

1. the magnitude at 27 C and 1.2 V with c = 0, by output 1's closest-code walk;
2. with that code, readings at c = 0 and c = 15 at 27 C and at 125 C, and the c whose 27 to 125 C chord lies closest to
   a rise of 0.45 % over the 98 K, the chord that leaves the smallest largest drift with the curvature of Ibase;
3. the magnitude code corrected by the level change per unit of c measured at 27 C.

![The second output over temperature at TC codes 0 to 15, typical](doc/plots/tc_codes.png)

## Bias tree

tektrim_tree carries iout to twelve loads across the chip as currents. iout flows into an NMOS input diode, and each
output is a cascoded NMOS sink copy of it that sinks 10 uA from its load's own PMOS diode at vdd. The twelve sinks
hold 7,776 um2 of gate for a copy sigma of 0.25 to 0.26 % over the 40 samples of each corner (sign-off run, drawn
tree extracted, copies read with the reference trimmed). Each unit regulates its own cascode with a small amplifier that
holds the sink's drain at the diode's, so an output keeps its current from 0.3 V up to vdd at every corner.

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| iin | input | the reference current, from iout |
| en0 to en11 | input | high enables the output, static CMOS on vdd |
| out0 to out11 | output | sinks the copy of iin from the load while enabled |

A disabled output keeps its sink on the gate line. Its current is steered into vdd through a second cascode, and the
output cascode's gate goes to vss, so the gate line's charge never changes when an output is switched. The tree adds
about 9 uA of bias from vdd (scratch block runs, schematic), and a disabled output draws its 10 uA from vdd as well.
The trim bench and the tree's own benches feed the whole tree from the reference. Every other whole-circuit bench
loads iout and iout_tc with an equivalent of the tree's input (its diode and, by scratch AC runs, 60 pF of gate as
MOS capacitors).

## Results

All figures below come from one .ci/run on a clean clone of the commit that drew the second output, the CTAT loop
and the tree (343cf1c; empty HOME, TERM unset, 2,589 s). The last .ci/run, on a clean clone of 69a670e (empty HOME,
TERM unset, 2,486 s), judged the specification's rows in signoff/tektrimref.toml and the plan's targets beyond it in
signoff/tektrimref_targets.toml side by side, and printed the same worst figure for every row. `signoff run` covered
the configurations at the corners typ (tt, 1.2 V, 27 C), slow (ss with wcs passives, 1.08 V, -40 C) and fast (ff with bcs passives, 1.32 V,
125 C), with the conditions and mismatch samples that each row asks for. Every transistor bench simulates the five
drawn blocks, tektrim_bias (start-up, core and power-down), tektrim_array (mirror and both arrays), tektrim_tc (second
output), tektrim_ctat (CTAT loop) and tektrim_tree, extracted from their layouts (capacitance only), and only the
decoder's kit cells and the pin buffers as schematics. The trim bench trims the reference into the tree, as do the
tree's own rows and the power-down rows, and the other benches load iout and iout_tc with the equivalent of the
tree's input. The netlist column of spec/values.csv says schematic for the reference's rows because signoff names a
deck extracted only when every block in it is drawn, and the decoder is kit cells. The model rows compare the model
bench's fit with the same transistors. The logic rows come from Icarus on the RTL and on the mapped decoder, the
flow rows from the kit's OpenROAD flow, and the two rule rows from all five drawn GDS.

| Row | Limit | Worst | Status |
|---|---|---|---|
| Trimmed output at 27 C, 1.2 V, typical | +/-2 % | -0.800 % | met |
| Trimmed output at 27 C, 1.2 V, every corner | +/-2 % | -0.800 % (typ) | met |
| Trimmed output at 27 C, 1.2 V, 40 mismatch samples at each corner | +/-2 % | -0.929 % (fast) | met |
| Trimmed output over supply and temperature | +/-7 % (stretch +/-5 %) | +2.82 % (fast) | met |
| Adjacent step at 1.08 V, -40 C, 40 samples at each corner | 0.8 to 2.4 % | 1.317 to 1.854 % | met |
| Output change over 0 to 0.5 V at 1.08 V | 2 % | 0.066 % (fast) | met |
| Settling after a 10 us supply ramp, from the ramp's end, -40 and 125 C | 20 us | 10.62 us (slow, 125 C) | met |
| Settling after a 1 ms supply ramp, from the ramp's end, -40 and 125 C | 20 us | 0 us | met |
| Supply current at typical, start-up included, both outputs | 60 uA | 38.4 uA | met |
| Model against transistors, 32 codes at 27 C, 1.2 V | 0.4 % | 0.015 % (fast) | met |
| Decoder against the trim equations, RTL and mapped netlist | 0 failures | 0 | met |
| Unknown decoder outputs under reset with an unknown word | 0 | 0 | met |
| Decoder setup slack, slow and fast, 5 % derate | at least 0 ns | 6.305 ns (slow) | met |
| Decoder hold slack, slow and fast, 5 % derate | at least 0 ns | 1.418 ns (fast) | met |
| Decoder routing and rule violations | 0 | 0 | met |
| Latch-up tie distance (LU.b), all five drawn blocks | 20 um | 16.76 um (tektrim_array, tektrim_tc) | met |
| Spacings beside wide metal below the rule, all five drawn blocks | 0 | 0 | met |

The second output's rows are the project's own targets. Both chords, the drift and the total error hold on 10
mismatch samples at each corner, each trimmed by the production procedure, and the other rows on the nominal part at
every corner:

| Row | Target | Worst | Status |
|---|---|---|---|
| Chord of iout_tc from 27 to 125 C at TC code 0, 10 samples at each corner | at least +100 ppm/K | +209.1 ppm/K (fast) | met |
| The same at TC code 15, 10 samples at each corner | at most -300 ppm/K | -312.7 ppm/K (slow) | met |
| The same at TC code 15, nominal part | at most -300 ppm/K | -385.4 ppm/K (slow) | met |
| Level change at 27 C, 1.2 V from TC code 0 to 15 | +/-3 % | +5.57 % (slow), -5.60 % (fast) | missed, open |
| Drift after both trims, 1.08 to 1.32 V, -40 to 125 C, 10 samples at each corner | +/-1.2 % (stretch +/-0.75 %) | -0.987 % (slow) | met, stretch met (0.729 %, fast, nominal) |
| Total error after both trims over the range, 10 samples at each corner | +/-2.5 % (stretch +/-2 %) | +1.676 % (fast) | met |
| Adjacent step of the word t4..t0 at 1.08 V, -40 C | 0.8 to 2.4 % | 1.554 to 1.576 % | met |
| Settling of iout_tc after a 10 us ramp, from the ramp's end, -40 and 125 C, TC code 0 and, with trimmed words, 15 | 20 us | 10.63 us (slow, 125 C) | met |
| Settling of iout_tc after a 1 ms ramp, from the ramp's end | 20 us | 0 us | met |
| Settling of iout after t4..t0 and c3..c0 change together | 20 us | 2.85 us (slow, -40 C) | met |
| Settling of iout_tc at TC code 15, bias, CTAT loop and second output alone, 10 us ramp, from the ramp's end | 20 us | 6.24 us (slow, 125 C) | met |
| Phase margin of the CTAT loop, TC codes 15 and 0, -40 and 125 C | at least 45 degrees | 72.5 degrees at 26.5 MHz (fast, -40 C) | met |
| Supply current with both outputs, typical | 50 uA | 38.4 uA | met |
| Model against transistors on iout_tc, TC codes 0 to 15 | 0.4 % | 0.043 % (fast) | met |

The level change stays in signoff/pending. A Vgs/R current moves about 22 % against Ibase over the process corners, so
the units moved to vbc carry more or less than the units they replace, and three recorded attempts did not bring it
inside (doc/notes.md). The magnitude correction of the trim absorbs it, so the drift and total error of the trimmed
part are met at every corner. At the resistor crossings it reached +7.08 % and -6.21 % (scratch tc_trim runs before the
supply-rejection repair, doc/notes.md; not run again since).

The bias tree's rows are the project's own targets, held with the reference feeding the drawn tree:

| Row | Target | Worst | Status |
|---|---|---|---|
| Copy of every output, 27 C, 1.2 V, reference trimmed, 40 samples at each corner | +/-1.5 % | +0.734 % (slow) | met |
| Copy over 1.08 to 1.32 V and -40 to 125 C | +/-1 % | -0.567 % (fast) | met |
| Tree input with the reference trimmed to 10 uA, 40 samples at each corner | at most 0.45 V | 0.374 V (slow) | met |
| Tree input with the reference trimmed, nominal part at -40 and 125 C | at most 0.45 V | 0.386 V (slow, -40 C) | met |
| Output change from 0.3 V to vdd at 1.08 V | under 1 % | 0.274 % (fast) | met |
| Largest move of the other outputs when one is disabled and enabled, reference at code 00000 | under 1 % | 0.578 % (fast) | met |
| Settling of the other outputs to 0.1 %, reference at code 00000 | 5 us | 0.86 us (fast) | met |
| Current of a disabled output, from an operating point with it disabled, reference at code 00000 | under 10 nA | 5.72 nA (fast, 125 C) | met |
| Every output after the reference's trim, 40 samples at each corner | +/-2.5 % | +1.561 % (fast) | met |
| Every output within 1 % after a 10 us supply ramp, from the ramp's end, -40 and 125 C | 20 us | 11.69 us (slow, 125 C) | met |
| Peak of any output over its final current after the ramp | at most 2 | 1.17 (slow, -40 C) | met |
| Phase margin of tree output 0's cascode loop, -40 and 125 C | at least 45 degrees | 80.1 degrees at 1.46 MHz (fast, 125 C) | met |
| Phase margin of the tree input's cascode loop, -40 and 125 C | at least 45 degrees | 78.8 degrees at 1.48 MHz (fast, 125 C) | met |

With the reference trimmed at fast, a disabled output's current from its load is higher than in the row at code
00000 (scratch run of the whole circuit into the drawn tree, 1.32 V, 125 C; no sign-off row reads it).

The supply-rejection and power-down rows are the project's own targets, from the plan's section 'Supply rejection and
power-down'. The supply rows drive the supply with 1 V of AC at code 00000 and TC code 0, both outputs into the tree's
input equivalent; the power-down rows hold words 00000 and TC code 15 with the tree fed by iout, and take the supply
current of the reference and the tree from the transient:

| Row | Target | Worst | Status |
|---|---|---|---|
| Change of each output with the supply at 1 Hz, every corner | at most 0.5 %/V | 0.454 %/V (slow, iout) | met |
| The same at 1 MHz, every corner | at most 5 %/V | 4.48 %/V (slow, iout_tc) | met |
| Supply current with pd high, reference and tree, typical, 27 C, the current that the tree's outputs sink from their loads not included | at most 100 nA | 39.4 nA | met |
| The same at 125 C, every corner, the current that the tree's outputs sink from their loads not included | at most 2 uA | 2.40 uA (fast; 0.36 uA slow, 0.91 uA typ) | missed, open |
| Both outputs under 100 nA after pd rises, -40 and 125 C | 5 us | 1.00 us (fast, 125 C) | met |
| Both outputs and every tree output within 1 % after pd falls, -40 and 125 C | 20 us | 14.96 us (slow, 125 C) | met |
| Second output within 1 % after pd falls, bias, CTAT loop and second output alone | 20 us | 9.06 us (slow, 125 C) | met |
| Phase margin of the core's regulated cascode, -40 and 125 C | at least 45 degrees | 83.7 degrees at 6.7 MHz (fast, -40 C) | met |

The supply current with pd high misses at fast and 125 C: the tree's twelve sinks and their steer cascodes leak
1.17 uA and the decoder's cells 0.53 uA with their inputs held, and the reference's own blocks about 0.7 uA with vbp
and vbc held at vdd (scratch pd runs with an ammeter in each block's supply, schematic). Three recorded attempts did not bring it inside (doc/notes.md), and it stands in signoff/pending.
Before the repair the outputs moved 2.9 to 4.0 %/V at 1 Hz and about 18 %/V at 1 MHz (psrr deck, schematic, and
18.3 %/V at typ extracted); the split of that term, the
repair step by step and its failures are in doc/notes.md.

![Change of both outputs against supply frequency, every corner](doc/plots/psrr.png)

![iout and the supply current through pd high, the wake and pd high again](doc/plots/pd.png)

The five analog configurations each check DRC, LVS and extraction of all five drawn blocks and hold one row on their
own block, beside the block's width and height:

| Configuration | Row | Limit | Worst | Status |
|---|---|---|---|---|
| tektrim_array | Adjacent step at 1.08 V, -40 C, every drawn block extracted | 0.8 to 2.4 % | 1.5536 to 1.5757 % | met |
| tektrim_bias | Start-up after a 10 us ramp at code 00000, from the ramp's end, -40 and 125 C | 20 us | 10.62 us (slow, 125 C) | met |
| tektrim_tc | Adjacent step of the second word at 1.08 V, -40 C | 0.8 to 2.4 % | 1.5536 to 1.5757 % | met |
| tektrim_ctat | Second output at TC code 15 within 1 % after a 10 us ramp, from the ramp's end, -40 and 125 C | 20 us | 6.24 us (slow, 125 C) | met |
| tektrim_tree | Largest move of the other outputs when one is disabled and enabled, reference at code 00000 | 1 % | 0.582 % (fast) | met |

The widths and heights are those of the Layout table below, each inside its target (140 x 150, 70 x 70 and 200 x 120
um for the three new blocks).

![Output against code at 1.08 V and -40 C, 40 mismatch samples at each corner](doc/plots/steps.png)

The plots are drawn by `make plots` from the runs of the same sign-off run. The trim runs of that run give an
untrimmed Ibase at 27 C and 1.2 V of 10.24 uA for the nominal part at typical, and over 40 samples a mean of 10.27,
8.86 and 12.12 uA with a mismatch sigma of 1.10, 1.12 and 1.09 % at typ, slow and fast (the model's estimate from the
kit's terms is 1.14 %). The mean sink-to-source unit ratio over the 40 samples of the steps runs is 1.0048, 1.0071 and
1.0018. The supply current of both outputs peaks at 38.4 uA at typical during start-up. After a 10 us ramp the output
settles, counted from the ramp's end, within 8.51 us at typical (125 C), 10.62 us at slow (125 C) and 6.53 us at fast
(125 C). After a 1 ms ramp it has settled before the ramp ends. The start-up deck also times a code change across a
major carry (00111 to 01000 and 10111 to 11000), which settles to 1 % within 1.96 to 2.86 us at every corner and
temperature end. That is the production test time per code.

The model bench of the same run fits the model at each corner from its own block runs and draws 10,000 samples with
the kit's four mismatch terms, the core's and the CTAT loop's at each fit temperature. Its supply term is refitted
from the block runs over supply: 0.25, 0.28 and 0.23 %/V at typ, slow and fast. Every sample trims inside 2 % at 27 C
and 1.2 V (worst +1.02 %, fast) and stays inside 7 % over the range (worst +4.58 %, slow). Of the second output's
samples, trimmed by the production procedure, every one meets the drift and the total error at every corner (worst
drift -1.09 %, typ), and every one meets both chords except 6 of the 10,000 at slow, whose chord at TC code 15 is as
shallow as -292.6 ppm/K against -300 ppm/K (the 10 transistor samples of CI meet it, worst -312.7 ppm/K). Every sample
keeps all twelve tree outputs inside 2.5 % of 10 uA (worst -1.85 %, fast). Its .noise estimate of the output noise is
19 to 23 pA/rtHz at 1 kHz and 2.6 to 3.1 nA rms from 0.1 Hz to 100 kHz. doc/datasheet.md gives the curves, pins and
production trim.

## Blocks

| Block | Ports | File |
|---|---|---|
| tektrim_startup | vdd vss vbp vcn vbn pdb sense | ip/tektrim_startup.sp |
| tektrim_core | vdd vss vbp vbn vcn y1 | ip/tektrim_core.sp |
| tektrim_bias | vdd vss vbp vbn pd | ip/tektrim_bias.sp |
| tektrim_mirror | vdd vss vbp vbn x iout vcp | ip/tektrim_mirror.sp |
| tektrim_source_array | vdd vss vbp x sp0..sp3 | ip/tektrim_source_array.sp |
| tektrim_sink_array | vdd vss vbp vcp x sn0..sn3 snx | ip/tektrim_sink_array.sp |
| tektrim_array | vdd vss vbp vbn iout sp0..sp3 sn0..sn3 snx | ip/tektrim_array.sp |
| tektrim_ctat | vdd vss vbc pd | ip/tektrim_ctat.sp |
| tektrim_tc | vdd vss vbp vbn vbc iout_tc tp0..tp3 tn0..tn3 tnx tc0..tc3 | ip/tektrim_tc.sp |
| tektrim_decoder | vdd vss rst_n b0..b4 t0..t4 c0..c3 sp0..sp3 sn0..sn3 snx tp0..tp3 tn0..tn3 tnx tc0..tc3 | ip/tektrim_decoder.sp (generated from rtl/trim_decoder.sv) |
| tektrimref | vdd vss iout iout_tc rst_n pd b4..b0 t4..t0 c3..c0 | ip/tektrimref.sp |
| tektrim_tree | vdd vss iin en0..en11 out0..out11 | ip/tektrim_tree.sp |

tektrim_bias holds the start-up and the core, with vcn, y1 and sense inside, and the power-down inverter and clamps.
m2's drain sits under a regulated cascode: the amplifier xma holds it at its own Vgs by driving the cascode's gate vcn,
so the cascode's drain can follow vdd on vbp while m2's does not. The 1x branch is cascoded too (xc1, its drain y1
0.25 to 0.45 V below vdd in scratch runs of the schematic), with its gate vq taken from vdd by a PMOS diode on a self-cascoded copy of m1, as the
outputs' cascode gates are. The start-up has two injectors, one into vcn and one into vbn, and while it is active a
PMOS joins y1 to vbn around xc1, whose gate sits near vdd at zero current. The core's resistor is 24 rsil segments of
40.58 um and one rppd segment, as drawn.

The mirror hands its cascode gate (vcp) to the sink array, whose reference copy is cascoded from it, and the sink
units hang below their own NMOS cascode. Both halves of the sink mirror then see matching drain voltages, and a sink
unit carries a source unit's current within 1 % at every corner. Every unit is its own instance. Two points differ
from the plan. The mirror and arrays hold 84 PMOS and 21 NMOS units in all, since the sink cascode's bias adds one
unit of each to the 64 main, 15 source and 4 reference PMOS units and the 16 sink units and 4-unit diode. Each NMOS
unit is three 0.4/7 segments in series, so that every device stays inside the models' size range.

## Layout

Every analog block is drawn by a gdstk script (run by `make layout`, which writes the five GDS to build/layout), so
only the decoder's kit cells are simulated as schematics:

| Block | Script | Size | Contents |
|---|---|---|---|
| tektrim_array | layout/tektrim_array.py | 142.4 x 144.7 um | the output mirror with both arrays: the PMOS units in one common-centroid grid and the NMOS units in another, each inside a ring of dummies, the cascodes, cascode bias (self-cascoded copy, diode stack, vcp bypass), bypasses and switches in periphery rows |
| tektrim_bias | layout/tektrim_bias.py | 111.9 x 116.8 um | the start-up, the core and the power-down: the NMOS pair as a 3 x 3 common-centroid grid (m1 in the centre), the 66 PMOS units in one grid with a common centroid for the 1x branch, the diode and the regulation amplifier's load, the rsil string with a dummy segment at each end beside its outer active segments, the regulated cascode, the cascode biases, the clamps and start-up devices beside them, 10 pF of vbp bypass across the top |
| tektrim_tc | layout/tektrim_tc.py | 137.3 x 147.1 um | the second output as output 1's array, with the 64 main units in one common-centroid grid in which the TC groups of 1, 2, 4 and 8 units and the units on vbp share the centre, the TC gate switches in a row of their own, 20 pF of vbp bypass |
| tektrim_ctat | layout/tektrim_ctat.py | 68.1 x 68.9 um | the CTAT loop: its sixteen PMOS units as one common-centroid grid of both branches, m1 and m2 side by side, twelve rppd segments with a dummy at each end, its own start-up, the power-down devices and the vbc bypass |
| tektrim_tree | layout/tektrim_tree.py | 199.6 x 119.5 um | twelve units as columns along the gate line, the input and its bias copy in the middle, each unit's two sink segments in one dummy-ended strip of eight 9/9 fingers with its amplifier, cascodes and enable logic above it |

Each block carries its nets on a Metal3 spine with every port labelled on it (the tree on Metal3 bars across its
columns). The lines referred to vdd (vbp, vcp, vq, vbc and the TC lines) run in each channel that holds vdd between
the vdd track and a vdd shield of their own, and on the spine beside vdd, so their wiring lands on vdd rather than
vss. `signoff run` on each analog configuration checks all five blocks against the kit's DRC deck and their
schematics, extracts them, and runs that configuration's row with every block extracted. layout/rules.py measures
the latch-up tie distance and the wide-metal spacing on all five GDS.

![tektrim_array as drawn by layout/tektrim_array.py](doc/plots/layout.png)

![tektrim_bias as drawn by layout/tektrim_bias.py](doc/plots/bias_layout.png)

![tektrim_tc as drawn by layout/tektrim_tc.py](doc/plots/tc_layout.png)

![tektrim_ctat as drawn by layout/tektrim_ctat.py](doc/plots/ctat_layout.png)

![tektrim_tree as drawn by layout/tektrim_tree.py](doc/plots/tree_layout.png)

## Use

Two commands do all the set-up on a fresh machine of this kind (ngspice, Yosys and the IHP SG13G2 kit under
PDK_ROOT, as installed here):

```
make trim    # trims the reference at the typical corner and prints the code, Ibase and the trimmed error
make test    # pytest, then signoff run on every configuration in signoff/, the open items and the wall time
```

`make trim` trims the reference into the tree and prints `code` (the signed code k), `i0_ua` (Ibase, the code-00000
current) and `err27_pct`, then each tree output's `copy_pct` and `tree_err27_pct` and the tree's `input_v`. Other
targets:

| Target | Does |
|---|---|
| `make trim-table` | runs the model bench at typ, slow and fast and writes the production trim table tektrimref/trim_table.csv (generated, committed) with its check |
| `make flow` | takes the decoder through the kit's stock OpenROAD flow and times it at slow and fast |
| `make plots` | draws the datasheet's curves in doc/plots from the last `make test` and the last `make tc-plots` sweep |
| `make layout-plot` | draws the five layout plots in doc/plots |
| `make steps-decks` | types out the steps decks tb/steps.sp, tb/array.sp, tb/tc_steps.sp and tb/tc_array.sp (generated, committed) from tb/steps_gen.py; a test fails if a committed deck differs |
| `make gmid` | writes the gm/ID tables of the devices used to build/gmid/ and doc/plots/gmid.png |
| `make tc-yield` | runs the second output's trim bench with 40 mismatch samples at each corner and summarises it (about 11 minutes on 8 cores) |
| `make tc-plots` | sweeps the second output over temperature at five TC codes at typical and draws every datasheet plot |

The flow needs OpenROAD-flow-scripts under FLOW_HOME and the logic bench Icarus Verilog, both installed here. The
datasheet is doc/datasheet.md.

## Sign-off

The project needs the `signoff` command, installed on this machine, which judges every row of the specification.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in signoff/pending, which lists every figure not met and every part not built yet. The specification's rows,
with the plan's targets that read the same trim, start-up and model benches, are tektrimref's. The plan's other
targets are tektrimref_targets', a configuration of the same whole circuit that runs beside it. In the last run
(69a670e, above) the five analog configurations and tektrimref ended SIGNOFF PASS, and tektrimref_targets ended
SIGNOFF OPEN, so it is not signed off: of its 26 rows all but two were met. tc_level, the second output's level change
from TC code 0 to 15, and pd_idd_hot, the supply current with pd high at 125 C, stand in signoff/pending, each with
its best figure and three recorded attempts. All eight planted faults were caught: three in tektrimref (a layout
rule, the decoder's sign and a sink unit's gate), two in tektrimref_targets (a TC bit on vbp in the second output's
drawing and schematic, and the CTAT loop's start-up on pd in place of its inverse, which leaves its injectors on in
power-down), and one each in tektrim_bias (the start-up pull-down), tektrim_ctat (the CTAT loop's injector) and
tektrim_tree (a gate-switched tree output). The run took 2,486 s, over the 30 minutes that the project aims at. Its
17,278 s of user time need about 36 minutes of the eight cores by themselves, and tektrimref's locked rows queue its
model bench behind the trim, steps and start-up runs, so the model runs and the model fault end the run with few
cores busy (design notes, 'Sign-off time with every block drawn').

## Files

ip/ blocks, rtl/ decoder and its netlist generator, layout/ drawing and rule scripts, flow/ the decoder's OpenROAD
configuration and timing script, tb/ decks, the bench harness, the decoder's testbench and the crossing corners,
tektrimref/ measurement code, trim benches, the model and its bench, the trim table and its generator, the logic and
flow benches and the gm/ID tables, signoff/ configuration, copied limits and open items, tests/ pytest cases, inputs
and planted faults, doc/ datasheet, design review, design notes and plots.
