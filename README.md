# tektrimref

tektrimref is a trimmed 10 uA reference current for the bias tree of a power-management chip, on IHP SG13G2 lv
devices, for 1.08 to 1.32 V and -40 to 125 C. A self-biased beta-multiplier core sets Ibase near 10.4 uA, a cascoded
PMOS mirror copies it to the output, and two binary arrays add or remove multiples of Ibase/64 at the source of the
single output cascode. Every trim unit is switched at its gate, so no switch sits in a current path and the steps keep
their size at low supply, slow and cold.

```
 vdd ──┬────────────┬───────────────────────────────────────────────┐
       │            │                   tektrim_array               │
 ┌─────┴─────┐ ┌────┴──────┐  vbp  ┌───────────────────────────────┐│
 │ startup   │ │ core      ├──────►│ main PMOS, 64 units ───┐       ││
 │ injector  ├►│ beta mult.│       │ source array 1,2,4,8 ──┼─► x ──┤ cascode ──► iout
 │           │◄┤ rsil+rppd │  vbn  │ sink array 1,2,4,8,+1 ◄┘       │   (0 to 0.5 V load)
 └───────────┘ └───────────┘       └──────▲──────────────▲─────────┘
   vcn    vbp                              │              │
  b4..b0, rst_n ──► decoder (kit cells) ──┴ sp3..sp0      └ sn3..sn0, snx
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

## Results

All figures below come from one `signoff run signoff/tektrimref.toml`, made by .ci/run on a clean clone of the
commit that added the model, the logic bench and the flow (wall time 2,078 s), at the corners typ (tt, 1.2 V, 27 C), slow (ss with wcs passives,
1.08 V, -40 C) and fast (ff with bcs passives, 1.32 V, 125 C), with the conditions and mismatch samples that each row
of the specification asks for. Every bench simulates tektrim_array extracted from its layout (capacitance only) and
the start-up, core and decoder as schematics. The netlist column of spec/values.csv therefore says schematic for
every transistor row, since signoff names a deck extracted only when all of its blocks are drawn, and the
specification draws tektrim_array alone. The model row compares the model bench's fit with the same transistors.
The logic rows come from Icarus on the RTL and on the mapped decoder, the flow rows from the kit's OpenROAD flow, and
the two rule rows from the drawn GDS.

| Row | Limit | Worst | Status |
|---|---|---|---|
| Trimmed output at 27 C, 1.2 V, typical | +/-2 % | -0.588 % | met |
| Trimmed output at 27 C, 1.2 V, every corner | +/-2 % | -0.716 % (fast) | met |
| Trimmed output at 27 C, 1.2 V, 40 mismatch samples at each corner | +/-2 % | -0.937 % (fast) | met |
| Trimmed output over supply and temperature | +/-7 % (stretch +/-5 %) | +3.03 % (slow) | met |
| Adjacent step at 1.08 V, -40 C, 40 samples at each corner | 0.8 to 2.4 % | 1.341 to 1.785 % | met |
| Output change over 0 to 0.5 V at 1.08 V | 2 % | 0.119 % (fast) | met |
| Settling after a 10 us supply ramp, -40 and 125 C | 20 us | 3.88 us (slow, 125 C) | met |
| Settling after a 1 ms supply ramp, -40 and 125 C | 20 us | 0 us | met |
| Supply current at typical, start-up included | 60 uA | 22.8 uA | met |
| Model against transistors, 32 codes at 27 C, 1.2 V | 0.4 % | 0.017 % (fast) | met |
| Decoder against the trim equations, RTL and mapped netlist | 0 failures | 0 | met |
| Unknown decoder outputs under reset with an unknown word | 0 | 0 | met |
| Decoder setup slack, slow and fast, 5 % derate | at least 0 ns | 6.425 ns (slow) | met |
| Decoder hold slack, slow and fast, 5 % derate | at least 0 ns | 1.421 ns (fast) | met |
| Decoder routing and rule violations | 0 | 0 | met |
| Latch-up tie distance (LU.b), drawn core | 20 um | 16.76 um | met |
| Spacings beside wide metal below the rule, drawn core | 0 | 0 | met |

![Output against code at 1.08 V and -40 C, 40 mismatch samples at each corner](doc/plots/steps.png)

The plot is drawn by `make plots` from the steps runs of the same sign-off run, which also gives an untrimmed Ibase
at 27 C and 1.2 V of 10.26 uA at typical, with a mismatch sigma of 1.11 % (40 samples, mean 10.27 uA), and 8.81 and
12.23 uA mean at slow and fast. The mean sink-to-source unit ratio over the 40 samples is 1.0034, 1.0056 and 1.0006
at typ, slow and fast. The start-up deck also times a code change across a major carry (00111 to 01000 and 10111 to
11000), which settles to 1 % within 1.37 to 2.16 us at every corner and temperature end. That is the production test
time per code.

The model bench of the same run fits the model at each corner from its own block runs and draws 10,000 samples with
the kit's four mismatch terms. Every sample trims inside 2 % at 27 C and 1.2 V (worst -1.01 %, fast) and stays inside
7 % over the range (worst +3.78 %, fast). Its .noise estimate of the output noise is 18 to 23 pA/rtHz at 1 kHz and
2.6 to 3.2 nA rms from 0.1 Hz to 100 kHz. doc/datasheet.md gives the curves, pins and production trim.

## Blocks

| Block | Ports | File |
|---|---|---|
| tektrim_startup | vdd vss vbp vcn | ip/tektrim_startup.sp |
| tektrim_core | vdd vss vbp vbn vcn | ip/tektrim_core.sp |
| tektrim_mirror | vdd vss vbp vbn x iout vcp | ip/tektrim_mirror.sp |
| tektrim_source_array | vdd vss vbp x sp0..sp3 | ip/tektrim_source_array.sp |
| tektrim_sink_array | vdd vss vbp vcp x sn0..sn3 snx | ip/tektrim_sink_array.sp |
| tektrim_array | vdd vss vbp vbn iout sp0..sp3 sn0..sn3 snx | ip/tektrim_array.sp |
| tektrim_decoder | vdd vss rst_n b0..b4 sp0..sp3 sn0..sn3 snx | ip/tektrim_decoder.sp (generated from rtl/trim_decoder.sv) |
| tektrimref | vdd vss iout rst_n b4 b3 b2 b1 b0 | ip/tektrimref.sp |

The start-up injector feeds vcn, the cascode bias node of the core, whose diode stacks on the pair's diode. Its
current therefore reaches vbn too, which starts the cascode and the pair together.

The mirror hands its cascode gate (vcp) to the sink array, whose reference copy is cascoded from it, and the sink
units hang below their own NMOS cascode. Both halves of the sink mirror then see matching drain voltages, and a sink
unit carries a source unit's current within 1 % at every corner. Every unit is its own instance. Two points differ
from the plan. The mirror and arrays hold 84 PMOS and 21 NMOS units in all, since the sink cascode's bias adds one
unit of each to the 64 main, 15 source and 4 reference PMOS units and the 16 sink units and 4-unit diode. Each NMOS
unit is three 0.4/7 segments in series, so that every device stays inside the models' size range.

## Layout

tektrim_array, the output mirror with both arrays, is drawn by layout/tektrim_array.py (gdstk, run by `make layout`,
which writes build/layout/tektrim_array.gds) in 134.2 by 142.6 um. The PMOS units sit in one common-centroid grid and
the NMOS units in another, each inside a ring of dummies, with the cascodes, bias devices and switches in a periphery
row and the nets on a Metal3 spine. `signoff run signoff/tektrim_array.toml` checks it against the kit's DRC deck and
the schematic, extracts it, and reruns the steps deck with the array extracted and the other blocks as schematics.
layout/rules.py measures the latch-up tie distance and the wide-metal spacing on the GDS.

![tektrim_array as drawn by layout/tektrim_array.py](doc/plots/layout.png)

## Use

Two commands do all the set-up on a fresh machine of this kind (ngspice, Yosys and the IHP SG13G2 kit under
PDK_ROOT, as installed here):

```
make trim    # trims the reference at the typical corner and prints the code, Ibase and the trimmed error
make test    # pytest, then signoff run on every configuration in signoff/, the open items and the wall time
```

`make trim` prints `code` (the signed code k), `i0_ua` (Ibase, the code-00000 current) and `err27_pct`. Other
targets:

| Target | Does |
|---|---|
| `make trim-table` | runs the model bench at typ, slow and fast and writes the production trim table tektrimref/trim_table.csv (generated, committed) with its check |
| `make flow` | takes the decoder through the kit's stock OpenROAD flow and times it at slow and fast |
| `make plots` | draws the datasheet's curves in doc/plots from the last `make test` |
| `make layout-plot` | draws doc/plots/layout.png |
| `make gmid` | writes the gm/ID tables of the devices used to build/gmid/ and doc/plots/gmid.png |

The flow needs OpenROAD-flow-scripts under FLOW_HOME and the logic bench Icarus Verilog, both installed here. The
datasheet is doc/datasheet.md.

## Sign-off

The project needs the `signoff` command, installed on this machine, which judges every row of the specification.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in signoff/pending, which lists every figure not met and every part not built yet. The last run ended
SIGNOFF PASS for tektrimref, with all four planted faults caught, and SIGNOFF OPEN for tektrim_array. One row stands
in signoff/pending now. signoff holds array_steps in the tektrim_array configuration to every block of its deck being drawn, while the
specification draws tektrim_array alone, so that row stays open with the reason starting 'tool:', and the schematic
item array_steps/schematic, which simulates the drawn array, stands in for it.

## Files

ip/ blocks, rtl/ decoder and its netlist generator, layout/ drawing and rule scripts, flow/ the decoder's OpenROAD
configuration and timing script, tb/ decks, the bench harness, the decoder's testbench and the crossing corners,
tektrimref/ measurement code, trim benches, the model and its bench, the trim table and its generator, the logic and
flow benches and the gm/ID tables, signoff/ configuration, copied limits and open items, tests/ pytest cases, inputs
and planted faults, doc/ datasheet, design review, design notes and plots.
