# tektrimref datasheet

tektrimref sources a trimmed 10 uA reference current into the bias tree of a power-management chip. It runs from 1.08
to 1.32 V and -40 to 125 C on IHP SG13G2 lv devices. A self-biased beta-multiplier core sets Ibase near 10.3 uA, a
cascoded PMOS mirror copies it to the output, and a 5-bit sign-magnitude word adds or removes multiples of Ibase/64
at the source of the output cascode. Every trim unit is switched at its gate, so the steps keep their size at low
supply, slow and cold.

## Figures and their sources

Every figure below names the run that made it and says whether it comes from the model, the schematic or the
extracted layout. Transistor figures come from the sign-off run of .ci/run on a clean clone of the commit that drew
the second output, the CTAT loop and the tree (343cf1c; `signoff run` on signoff/tektrimref.toml, and on the five
configurations of the drawn blocks for their rows). The last clean-clone run, of 69a670e, judged the same rows with
the plan's targets in signoff/tektrimref_targets.toml beside tektrimref and printed the same worst figure for every
row; its second output's verification reads every 5 K from -40 to 125 C at both supply ends. All five analog blocks are extracted from their layouts,
capacitance only: tektrim_bias (start-up, core and power-down), tektrim_array (output mirror and both arrays),
tektrim_tc (second output), tektrim_ctat (CTAT loop) and tektrim_tree. The decoder's kit cells and the pin buffers are
schematics. The trim bench, the tree's benches and the power-down benches feed the tree from iout; elsewhere iout and
iout_tc are loaded by an equivalent of the tree's input. Model figures come from the model bench of the same run. The
corners are typ (tt, 1.2 V, 27 C), slow (ss with wcs passives, 1.08 V, -40 C) and fast (ff with bcs passives, 1.32 V,
125 C).

## Function

Iout = Ibase (1 + (Sp - Sn)/64), with the word B = b4..b0, sign in b4:

- Sp = (1 - b4) (8 b3 + 4 b2 + 2 b1 + b0), the source units switched on,
- Sn = b4 (1 + 8 b3 + 4 b2 + 2 b1 + b0), the sink units switched on, the extra one included.

The signed code k = Sp - Sn runs from -16 (B = 11111, 0.75 Ibase) to +15 (B = 01111, 1.234 Ibase) in steps of
Ibase/64 (1.5625 %). While rst_n is low every array switch is off and the output is the untrimmed Ibase.

| B | k | Iout / Ibase | B | k | Iout / Ibase |
|---|---|---|---|---|---|
| 11111 | -16 | 0.7500 | 00000 | 0 | 1.0000 |
| 11110 | -15 | 0.7656 | 00001 | +1 | 1.0156 |
| 11101 | -14 | 0.7812 | 00010 | +2 | 1.0312 |
| 11100 | -13 | 0.7969 | 00011 | +3 | 1.0469 |
| 11011 | -12 | 0.8125 | 00100 | +4 | 1.0625 |
| 11010 | -11 | 0.8281 | 00101 | +5 | 1.0781 |
| 11001 | -10 | 0.8438 | 00110 | +6 | 1.0938 |
| 11000 | -9 | 0.8594 | 00111 | +7 | 1.1094 |
| 10111 | -8 | 0.8750 | 01000 | +8 | 1.1250 |
| 10110 | -7 | 0.8906 | 01001 | +9 | 1.1406 |
| 10101 | -6 | 0.9062 | 01010 | +10 | 1.1562 |
| 10100 | -5 | 0.9219 | 01011 | +11 | 1.1719 |
| 10011 | -4 | 0.9375 | 01100 | +12 | 1.1875 |
| 10010 | -3 | 0.9531 | 01101 | +13 | 1.2031 |
| 10001 | -2 | 0.9688 | 01110 | +14 | 1.2188 |
| 10000 | -1 | 0.9844 | 01111 | +15 | 1.2344 |

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | |
| iout | output | reference current, sourced into a load between 0 and 0.5 V |
| iout_tc | output | second reference current with a trimmed temperature coefficient, into a load between 0 and 0.5 V |
| rst_n | input | low holds every trim switch off and the TC code at 0 |
| pd | input | high powers the reference down: vbp and vbc at vdd, vbn at vss, both injectors off, both outputs and the tree fed by iout off; low runs it, and it starts as from a supply ramp |
| b4 | input | sign of the trim word of iout |
| b3 to b0 | input | magnitude of the trim word of iout |
| t4 | input | sign of the trim word of iout_tc |
| t3 to t0 | input | magnitude of the trim word of iout_tc |
| c3 to c0 | input | TC code of iout_tc |

The trim pins are static CMOS inputs on vdd, written once at production test. Each output switch of the decoder is a
kit standard cell. pd is a static CMOS input on vdd as well; the decoder keeps its words while pd is high, since it is
combinational and its pins stay driven.

## Second output

iout_tc follows the same trim equation on its own word t4..t0. Its TC code c = 8 c3 + 4 c2 + 2 c1 + c0 moves c of the
output's 64 main units from the core's gate voltage vbp to vbc, the gate voltage of a self-biased loop whose current
falls with temperature (about -2,890 ppm/K at typ, -2,440 at slow and -3,580 at fast, model bench of the sign-off
run). A unit on vbc carries close to a unit on vbp at 27 C, so the code turns the output's slope about a point near
35 C by about -55 ppm/K a step at typ (tc_trim of the sign-off run: +290.2 ppm/K at TC code 0, -536.0 at 15).

Production trims iout_tc with readings at 27 C and 125 C:

1. At 27 C and 1.2 V with c = 0, measure code 00000 and walk from the predicted code to the closest one, as for iout.
2. With that code, measure c = 0 and c = 15 at 27 C and at 125 C. Take the c whose chord from 27 to 125 C, linear in c
   between the two readings, lies closest to a rise of 0.45 % over the 98 K.
3. Correct the magnitude code by the level change per unit of c measured at 27 C.

![iout_tc over temperature at TC codes 0 to 15](plots/tc_codes.png)

The curves come from the tc_sweep bench at typical (`make tc-plots` on the clean clone of 343cf1c, every analog block
extracted). The second output's targets are the project's own, held at every corner of the sign-off run, both chords,
the drift and the total error on 10 mismatch samples a corner and the rest on the nominal part (tc_trim, tc_steps,
startup, ctat_startup and loop benches, every analog block extracted):

| Parameter | Conditions | Target | Worst | Status |
|---|---|---|---|---|
| Chord from 27 to 125 C at TC code 0 | magnitude code of the part, 10 samples a corner | at least +100 ppm/K | +209.1 ppm/K (fast) | met |
| Chord from 27 to 125 C at TC code 15 | magnitude code of the part, 10 samples a corner | at most -300 ppm/K | -312.7 ppm/K (slow) | met |
| The same, nominal part | magnitude code of the part | at most -300 ppm/K | -385.4 ppm/K (slow) | met |
| Level change from TC code 0 to 15 | 27 C, 1.2 V | +/-3 % | +5.57 % (slow), -5.60 % (fast) | missed |
| Drift after both trims | 1.08 to 1.32 V, -40 to 125 C, 10 samples a corner | +/-1.2 % (stretch +/-0.75 %) | -0.987 % (slow) | met (stretch met, 0.729 % on the nominal part at fast) |
| Total error after both trims | 1.08 to 1.32 V, -40 to 125 C, 10 samples a corner | +/-2.5 % (stretch +/-2 %) | +1.676 % (fast) | met |
| Adjacent step of t4..t0 | 1.08 V, -40 C | 0.8 to 2.4 % | 1.554 to 1.576 % | met |
| Settling to 1 % after a 10 us ramp | -40 and 125 C, from the ramp's end, TC code 0 and, with trimmed words, 15 | 20 us | 10.63 us (slow, 125 C) | met |
| Settling to 1 % after a 1 ms ramp | -40 and 125 C, from the ramp's end | 20 us | 0 us | met |
| Settling of iout to 1 % after t4..t0 and c3..c0 change together | -40 and 125 C | 20 us | 2.85 us (slow, -40 C) | met |
| Settling of iout_tc at TC code 15, bias, CTAT loop and second output alone | 10 us ramp, -40 and 125 C, from the ramp's end | 20 us | 6.24 us (slow, 125 C) | met |
| Phase margin of the CTAT loop | TC codes 15 and 0, -40 and 125 C | at least 45 degrees | 72.5 degrees at 26.5 MHz (fast, -40 C) | met |
| Supply current of both outputs | typical, start-up included | 50 uA | 38.4 uA | met |

The trimmed parts take TC codes 4, 6 and 3 and magnitude codes -2, 7 and -10 at typ, slow and fast. The level change
is open. A Vgs/R current moves about 22 % against Ibase over the process corners, and the magnitude correction of the
trim absorbs the change, so the trimmed figures are met.

TC yield: the model bench draws 10,000 samples a corner with the core's and the CTAT loop's mismatch at each fit
temperature and trims each by the same procedure; a rerun of `make tc-yield` trimmed 40 transistor samples a corner
(schematic second output and CTAT loop, the bias block and array extracted). Both columns below are from the design
before the supply-rejection repair; `make tc-yield` has not been run on the repaired or the drawn design yet. With
every block drawn, the model bench of the sign-off run gives, at typ, slow and fast: least chord at TC code 0 +173.7,
+188.9 and +147.3 ppm/K; greatest chord at TC code 15 -433.4, -292.6 and -656.0 ppm/K, with 100, 99.94 and 100 % of
samples inside -300 ppm/K; farthest drift 1.089, 1.073 and 1.085 % with every sample inside 1.2 %; farthest total
error 1.744, 1.632 and 1.855 %. The TC code 15 chord at slow has little margin: Ibase's own coefficient rose from
about 160 to 269 ppm/K at typ with the regulated cascode (model fit), which lifts every chord.

| Figure | Target | typ: 40 transistor samples, model | slow: transistors, model | fast: transistors, model |
|---|---|---|---|---|
| Chord at TC code 0, least | at least +100 ppm/K | +141.6, +112.2 | +149.9, +119.5 | +145.6, +104.8 |
| Chord at TC code 15, greatest | at most -300 ppm/K | -553.6, -492.1 | -406.5, -360.9 | -731.8, -680.3 |
| Drift, farthest | +/-1.2 % | 1.054, 1.088 % | 0.953, 1.029 % | 1.212, 1.222 % |
| Total error, farthest | +/-2.5 % | 1.649, 1.889 % | 1.534, 1.684 % | 1.967, 2.170 % |
| Share inside both chords, the drift and the total error | | 100 %, 100 % | 100 %, 100 % | 97.5 % (1 of 40 misses the drift), 99.90 % |

The level change misses on every slow and fast sample, as on the nominal part. The rows of the sign-off take samples 1
to 10 of the same fixed seeds; the one drift miss is sample 31.

Second output after both trims over temperature at 1.08 and 1.32 V, the nominal part of each corner (every analog
block extracted, sign-off run):

![Second output over the range](plots/tc_range.png)

## Bias tree

tektrim_tree carries iout to twelve loads as currents. iout flows into an NMOS input diode, and each output sinks a
cascoded copy of it from the load's own PMOS diode at vdd. Every unit regulates its own cascode, so its sink's drain
sits at the diode's from 0.3 V up to vdd on the output. A disabled output keeps its sink on the gate line and steers
its current into vdd through a second cascode, while its output cascode's gate goes to vss. The gate line's charge
therefore never changes when an output is switched.

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | |
| iin | input | the reference current from iout, at 0.31 to 0.39 V (sign-off run, drawn tree extracted) |
| en0 to en11 | input | high enables the output, static CMOS on vdd |
| out0 to out11 | output | sinks the copy of iin from its load while enabled, from 0.3 V to vdd |

The tree draws about 9 uA of bias from vdd, and each disabled output 10 uA more (scratch block runs, schematic). Its targets are the project's own.
They are held with the reference feeding the tree, every analog block extracted, each output loaded by a 20/2 PMOS
diode at vdd through 2 mm of Metal2 (sign-off run, trim, tree_range, tree_compliance, tree_enable, tree_startup and loop
benches). The copies are read with the reference trimmed:

| Parameter | Conditions | Target | Worst | Status |
|---|---|---|---|---|
| Copy of every output against the input | 27 C, 1.2 V, 40 samples at each corner | +/-1.5 % | +0.734 % (slow) | met |
| Copy over the range | 1.08 to 1.32 V, -40 to 125 C, every corner | +/-1 % | -0.567 % (fast, 125 C) | met |
| Input voltage with the reference trimmed to 10 uA | 27 C, 1.2 V, 40 samples at each corner | at most 0.45 V | 0.374 V (slow) | met |
| Input voltage with the reference trimmed to 10 uA | -40 and 125 C, nominal part | at most 0.45 V | 0.386 V (slow, -40 C) | met |
| Output change from 0.3 V to vdd | 1.08 V, every corner | under 1 % | 0.274 % (fast) | met |
| Largest move of the other outputs when one is disabled and enabled | every corner, reference at code 00000 | under 1 % | 0.578 % (fast) | met |
| Settling of the other outputs to 0.1 % | every corner, reference at code 00000 | 5 us | 0.86 us (fast) | met |
| Current of a disabled output from its load | operating point with it disabled, every corner, reference at code 00000 | under 10 nA | 5.72 nA (fast, 125 C) | met |
| Every output against 10 uA, reference trimmed at 27 C, 1.2 V | 40 samples at each corner | +/-2.5 % | +1.561 % (fast) | met |
| Every output within 1 % of its final value after a 10 us supply ramp | -40 and 125 C, from the ramp's end | 20 us | 11.69 us (slow, 125 C) | met |
| Peak of any output over its final current after the ramp | -40 and 125 C | at most 2 | 1.17 (slow, -40 C) | met |
| Phase margin of an output's cascode loop (output 0) | -40 and 125 C | at least 45 degrees | 80.1 degrees at 1.46 MHz (fast, 125 C) | met |
| Phase margin of the input's cascode loop | -40 and 125 C | at least 45 degrees | 78.8 degrees at 1.48 MHz (fast, 125 C) | met |

With the reference trimmed at fast, a disabled output's current from its load is higher than in the row at code 00000
(scratch run of the whole circuit into the drawn tree, 1.32 V, 125 C; no sign-off row reads it).

Over the 480 copies of each corner the copy sigma is 0.255, 0.252 and 0.259 % at typ, slow and fast, of which the
common part (the sigma of each sample's mean) is 0.193, 0.192 and 0.195 %. The model takes 0.172 % for an output's own
devices and 0.179 % for the input side from the kit's four terms (0.249 % in all at typ, drawn tree), and its 10,000
samples all keep every output inside 2.5 % of 10 uA after trim (worst -1.72, -1.66 and -1.85 % at typ, slow and fast,
model bench of the sign-off run).

Copy error of the twelve outputs over the 40 samples of each corner, reference trimmed (sign-off run):

![Tree copies](plots/tree.png)

Output 11, at the far end of the gate line, disabled at 1 us and enabled at 8 us, with the largest move of the other
eleven outputs, reference at code 00000 (sign-off run):

![Tree enable](plots/tree_enable.png)

## Supply rejection and power-down

The supply-rejection and power-down targets are the project's own, from the plan's section 'Supply rejection and
power-down'. The supply rows drive the supply with 1 V of AC at code 00000 and TC code 0, both outputs into the
tree's input equivalent (psrr bench); the power-down rows hold words 00000 and TC code 15 with the tree fed by iout
and every tree output loaded, and take the supply current of the reference and the tree from the transient, as its
mean over the 10 us before the wake (pd bench). Every analog block extracted, sign-off run:

| Parameter | Conditions | Target | Worst | Status |
|---|---|---|---|---|
| Output change with the supply at 1 Hz | both outputs, every corner | at most 0.5 %/V | 0.454 %/V (slow, iout) | met |
| Output change with the supply at 1 MHz | both outputs, every corner | at most 5 %/V | 4.48 %/V (slow, iout_tc) | met |
| Supply current with pd high, reference and tree | typical, 27 C; the current that the tree's outputs sink from their loads not included | at most 100 nA | 39.4 nA | met |
| Supply current with pd high, reference and tree | 125 C, every corner; the current that the tree's outputs sink from their loads not included | at most 2 uA | 2.40 uA (fast); 0.91 uA typ, 0.36 uA slow | missed |
| Both outputs under 100 nA after pd rises | -40 and 125 C, every corner | 5 us | 1.00 us (fast, 125 C) | met |
| Both outputs and every tree output within 1 % after pd falls | -40 and 125 C, every corner | 20 us | 14.96 us (slow, 125 C) | met |
| iout_tc within 1 % after pd falls, bias, CTAT loop and second output alone | -40 and 125 C | 20 us | 9.06 us (slow, 125 C) | met |
| Phase margin of the core's regulated cascode | -40 and 125 C | at least 45 degrees | 83.7 degrees at 6.7 MHz (fast, -40 C) | met |

At 1 Hz the outputs move 0.242 %/V at typ, 0.454 and 0.454 %/V at slow and 0.253 %/V at fast; at 1 MHz 3.41 and
3.17 %/V at typ, 4.45 and 4.48 %/V at slow and 2.10 and 2.23 %/V at fast (iout and iout_tc). Before the repair they
moved 2.9 to 4.0 %/V at 1 Hz and about 18 %/V at 1 MHz (psrr deck before the repair, design notes). The supply current with pd high misses at
fast and 125 C, where the tree's sinks and steer cascodes leak 1.17 uA and the decoder's cells 0.53 uA with their
inputs held (scratch pd runs, schematic); it is open in signoff/pending.

![Output change against supply frequency](plots/psrr.png)

![iout and the supply current through pd high, the wake and pd high again](plots/pd.png)

## Operating conditions

| Parameter | Range |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -40 to 125 C |
| Output voltage | 0 to 0.5 V |
| Load used in every bench | the bias tree's input, or its equivalent (the tree's diode and 60 pF of MOS gate, scratch AC runs against the tree), and 1 pF of line |
| Trim pins and pd | driven by kit buffers (sg13g2_buf_1) on vdd |

## Performance

Limits are the specification's. Transistor rows hold every analog block extracted, at every corner, with the
conditions and fixed-seed mismatch samples of each row.

| Parameter | Conditions | Limit | Worst | Margin | Source |
|---|---|---|---|---|---|
| Trimmed output error | 27 C, 1.2 V, 40 samples at each corner | +/-2 % | -0.929 % (fast) | 1.07 % | extracted blocks |
| Trimmed output error | 1.08 to 1.32 V, -40 to 125 C, trimmed at 27 C, 1.2 V | +/-7 % (stretch +/-5 %) | +2.82 % (fast) | 4.18 % (stretch 2.18 %) | extracted blocks |
| Adjacent step | 1.08 V, -40 C, 40 samples at each corner | 0.8 to 2.4 % | 1.317 to 1.854 % | 0.52 % | extracted blocks |
| Output change, 0 to 0.5 V output | 1.08 V, code 00000 | 2 % | 0.066 % (fast) | 1.93 % | extracted blocks |
| Settling to 1 % after a 10 us supply ramp | -40 and 125 C, from the ramp's end | 20 us | 10.62 us (slow, 125 C) | 9.38 us | extracted blocks |
| Settling to 1 % after a 1 ms supply ramp | -40 and 125 C, from the ramp's end | 20 us | 0 us | 20 us | extracted blocks |
| Supply current with both outputs, start-up included | typical | 60 uA | 38.4 uA | 21.6 uA | extracted blocks |
| Model against transistors, 32 codes | 27 C, 1.2 V | 0.4 % of 10 uA | 0.015 % (fast) | 0.385 % | model and extracted blocks |
| Output change with the supply at 1 Hz (project's own target) | code 00000, TC code 0, both outputs | 0.5 %/V | 0.454 %/V (slow) | 0.046 %/V | extracted blocks |
| Output change with the supply at 1 MHz (project's own target) | the same, tree input as the load | 5 %/V | 4.48 %/V (slow, iout_tc) | 0.52 %/V | extracted blocks |
| Decoder outputs against the trim equations | RTL and mapped netlist | 0 failures | 0 | | Icarus |
| Unknown decoder outputs with reset held | trim word unknown | 0 | 0 | | Icarus |
| Decoder setup and hold slack | slow and fast cells, 5 % derate | at least 0 ns | 6.305 and 1.418 ns | | OpenROAD flow |
| Decoder routing, antenna and electrical violations | routed block | 0 | 0 | | OpenROAD flow |

Typical figures of the same run:

| Parameter | typ | slow | fast | Source |
|---|---|---|---|---|
| Untrimmed Ibase at 27 C, 1.2 V, mean of 40 samples | 10.27 uA | 8.86 uA | 12.12 uA | extracted blocks |
| Mismatch sigma of Ibase, 40 samples | 1.10 % | 1.12 % | 1.09 % | extracted blocks |
| Mismatch sigma of Ibase from the kit's four terms | 1.14 % | 1.16 % | 1.12 % | model |
| Sink-to-source unit ratio, mean of 40 samples | 1.0048 | 1.0071 | 1.0018 | extracted blocks |
| Trimmed code of the nominal part | -2 | +8 | -11 | extracted blocks |
| Supply coefficient of Ibase, s | 0.25 %/V | 0.28 %/V | 0.23 %/V | model |
| Temperature coefficient of Ibase, a1 | 269 ppm/K | 303 ppm/K | 226 ppm/K | model |
| Off-leakage of one sink unit at 125 C | 0.48 nA | 0.15 nA | 1.42 nA | model |
| Share of 10,000 samples inside 2 % at 27 C and inside 7 % over the range | 100 %, 100 % | 100 %, 100 % | 100 %, 100 % | model |

## Curves

Output against code at 1.08 V and -40 C, 40 mismatch samples at each corner (every analog block extracted, sign-off run):

![Output against code](plots/steps.png)

Trimmed error over temperature at 1.08, 1.2 and 1.32 V, each corner trimmed at 27 C and 1.2 V (every analog block
extracted, sign-off run):

![Trimmed error over temperature](plots/trim_range.png)

Start-up from zero after a 10 us supply ramp, and the output after a code change from 00111 to 01000, which moves
every source unit (every analog block extracted, sign-off run):

![Start-up and code change](plots/startup.png)

Output change over the output voltage at 1.08 V, code 00000 (every analog block extracted, sign-off run):

![Output compliance](plots/compliance.png)

Trimmed error of the model's 10,000 samples at each corner (model, fitted from the block runs of the sign-off run):

![Model yield](plots/yield.png)

## Trimming in production

Production measures the output at code 00000 at 27 C and 1.2 V, looks up the starting code in the production trim
table (tektrimref/trim_table.csv, generated by `make trim-table` from the model at the three corners), measures that
code and steps to the neighbour while the error to 10 uA falls. The table alone cannot see the strength of a part's
sink units, so the walk is needed. Over the 10,000 samples of the model at each corner the table's start and walk end
at the same code as a search over all 32 codes for every sample, after 2.8 to 3.1 measurements a part on average and
4 at most (`make trim-table`, model).

A code change across a major carry (00111 to 01000 and 10111 to 11000) settles to 1 % within 1.96 to 2.86 us at every
corner and both temperature ends (startup bench, every analog block extracted, sign-off run); the bench times no other
change of b4..b0. Changes that switch more units the same way, such as 10000 to 11111 or 11111 to 01111, settle more
slowly at the slow corner and 125 C (scratch startup runs of the whole circuit into the drawn tree, 1.08 V).

## Noise

The output noise current at code 00000 is an estimate from .noise of the whole circuit with every analog block
extracted (model bench of the sign-off run): 20.6 pA/rtHz at 1 kHz at typical (18.8 at slow, 23.0 at fast), and
2.80 nA rms from 0.1 Hz to 100 kHz at typical (2.56 and 3.12 nA). The poly resistors of the core give 6.7 % of the noise power at
typical, and the rest comes from the other devices.

## Layout

Five blocks are drawn, and only the decoder's kit cells are not. The sizes are the scripts' bounding boxes, which
the width and height rows of the blocks' configurations judge.

| Block | Size | Area target |
|---|---|---|
| tektrim_array (output mirror and both arrays) | 142.4 x 144.7 um | 150 x 150 um |
| tektrim_bias (start-up, core and power-down) | 111.9 x 116.8 um | 120 x 120 um |
| tektrim_tc (second output) | 137.3 x 147.1 um | 140 x 150 um |
| tektrim_ctat (CTAT loop) | 68.1 x 68.9 um | 70 x 70 um |
| tektrim_tree (bias tree) | 199.6 x 119.5 um | 200 x 120 um |

tektrim_array's PMOS and NMOS units sit in two common-centroid grids inside rings of dummies, with every bit centred on
its grid. tektrim_bias has its NMOS pair as a 3 x 3 common-centroid grid with m1 in the centre, its 66 PMOS units
share one centroid for the 1x branch, the diode and the regulation amplifier's load, and its rsil string is 24 equal
segments between two dummy segments, each beside an outer active segment. 10 pF of vbp bypass runs across its top.
tektrim_tc is drawn as the array, with the TC groups of 1, 2, 4 and 8 units and the 49 units on vbp sharing the
centre of the PMOS grid (TC bit 0 in the centre). tektrim_ctat has its two PMOS branches in one 4 x 4
common-centroid grid and its rppd string as twelve segments between two dummies. tektrim_tree stands its twelve units
as columns along the gate line, six on each side of the input and its bias copy, each unit's two sink segments in one
strip of eight fingers between two dummies. In every block the lines referred to vdd (vbp, vcp, vq, vbc and the TC
lines) run between vdd shields in each channel that holds vdd, and beside vdd on the spine.

![tektrim_array](plots/layout.png)

![tektrim_bias](plots/bias_layout.png)

![tektrim_tc](plots/tc_layout.png)

![tektrim_ctat](plots/ctat_layout.png)

![tektrim_tree](plots/tree_layout.png)
