# Design notes

## Design failures

- **Cascode on both pair devices.** The first core cascoded m1 as well as m2. At 125 C vbn falls to 0.16 V, which
  cannot hold m1 and its cascode both in saturation (4 Vt is 0.14 V there), and Ibase rose 4 % from 27 to 125 C.
  We dropped the 1x-side cascode and stacked the cascode bias diode mda on m1 instead.
- **Cascode bias too low.** With mda at the current density of mc2, the drain of m2 sat only 20 mV above vbn and m2
  left saturation at 125 C (60 mV of drain), so Ibase fell 3 % there. A weaker mda (1/1) lifts that drain to about
  vbn + 80 mV, and Ibase at typical moves by less than 1 % from -40 to 125 C (scratch core runs, schematic).
- **Start-up pull-down too strong.** A single 0.15/20 NMOS was meant to sink tens of nA, but the long-channel
  threshold is low and it carried 1.2 uA. The injector never released and the output doubled to 21 uA. The pull-down
  is now a stack of sixteen 0.15/10 segments (0.15/160 in all, about 0.15 uA) against a four-unit sense copy of
  0.65 uA. A stack of two such segments is kept as the planted fault tests/faults/startup_pulldown.patch.
- **Injector leaking into vcn.** The first injector (2/1) leaked 1.6 nA at fast and 125 C with 1 V across it,
  above its 1 nA budget, and that current lands in the core. A 1/2 device leaks 0.5 nA there and still drives 2 uA
  from a 0.7 V supply at slow and cold (scratch device runs, schematic).
- **Sink bypass drawn as a diode.** The MOS capacitor on vsn had its drain on vsn, which made it a wide diode in
  parallel with the reference, and vsn fell to 0.15 V so the sink units carried almost nothing. Its drain and source
  now go to vss.
- **Main device starved at low supply.** The first cascode bias diode (0.5/3) put x within 0.17 V of vdd at the
  slow corner. A 0.3/8 diode gives about 0.3 V across the main device.
- **False supply spike in start-up.** Starting the transient with uic gave a 559 uA supply spike at the first time
  point, from device charges that do not match the all-zero state. The deck now takes the operating point at zero
  supply, which is the zero initial state, and the spike is gone (23 uA peak at typical). Both figures come from
  `signoff sim signoff/tektrimref.toml startup --corner typ` on the schematic.

## Repairs after the review of the first circuit

### Sink units strong (R-12)

The sink units ran 8 to 9 % strong against the source units. Two scratch runs split the error. Holding the drain of
the PMOS reference copy at x took off about 1 point, and holding every unit drain at vsn took off the rest, so the
NMOS diode and the units saw different drain voltages. The fix puts a cascode (xprc, gate on vcp) on the PMOS copy and
a cascode (xcs, gate on vcasn) between x and the unit drains, with its bias from the diode xbc on a unit-sized stack.
The ratio is the mean negative step over the mean positive step, from the steps deck at 1.08 V and -40 C
(`signoff sim signoff/tektrimref.toml steps`, schematic, one run at each corner):

| Run | typ | slow | fast |
|---|---|---|---|
| Before the repair | 1.0777 | 1.0927 | 1.0325 |
| PMOS drain held at x (scratch) | 1.0688 | 1.0775 | 1.0281 |
| Unit drains held at vsn (scratch) | 1.0090 | 1.0164 | 0.9837 |
| Units 2 x 0.6/7, xcs 4/1, xbc 0.5/1 | | | 0.9762 |
| Units 3 x 0.4/7 | | | 0.9794 |
| xcs 8/2 | | | 0.9822 |
| xbc 0.3/1.5 | | | 0.9840 |
| xbc 0.2/2 (kept) | 1.0036 | 1.0065 | 0.9855 |

The kept design also gives 1.0044 at typical and -40 C, 0.9995 at typical and 125 C, 1.0047 at slow and 125 C and
1.0016 at fast and -40 C (scratch steps runs, schematic). With the array extracted the steps bench prints
unit_ratio 1.0042, 1.0066 and 1.0012 at typ, slow and fast (`signoff run signoff/tektrim_array.toml`).

### Ibase centring (R-13)

With exact units, codes +15 and -16 bring 8.10 and 13.33 uA to 10 uA. After R-12 we moved the four rsil segments
from 253 to 261 um, then back to 260 um to even the margins. The untrimmed Ibase at 27 C and 1.2 V is then 10.264 uA
at typical, 12.290 uA with ss and bcs passives and 8.777 uA with ff and wcs passives, which with the 1.37 % mismatch
sigma at 3 sigma leaves about 3.9 % below and 4.2 % above (trim bench at each of those corners, schematic). The drift
at typical is -0.78 % at -40 C and +2.19 % at 125 C against 27 C, as flat as before.

### Devices outside the model range (R-14)

Every MOS now lies inside L 0.13 to 10 um and W 0.15 to 10 um a finger, and tests/test_sizes.py scans every
netlist for it. The sink units and their diode are three 0.4/7 segments in series (one 0.6/14 device before), the
start-up pull-down is sixteen 0.15/10 segments (four 0.15/40 before), and the core pair devices and the output cascode
are drawn with two fingers (16 and 20 um wide before, as one finger).

### One instance a unit (R-18)

The kit draws dW and dL once an instance, so m copies share them. Every unit of the arrays, the mirror and the core
is its own instance.

### DC convergence (R-17)

Every operating point still starts with dynamic gmin stepping. Newton from the node sets does not converge, and each
op spends itl1 iterations before the fallback (about 2 ms an iteration). The attempts, all at 32 codes of the steps
deck:

1. Node sets on vbp, vbn, vcn, x and vsn, and on the buffered pins and decoder outputs for each code (set through
   alterparam and reset): 13 of 32 codes still took the fallback at typical and 27 C (scratch ngspice runs of the
   steps deck, schematic).
2. Adding the sink nodes y and h0 to hx for each code: 5 of 32 took the fallback at typical and 27 C, none at fast,
   125 C and 1.32 V, but all 32 at typical and at slow, -40 C and 1.08 V, which is where the steps row runs. Node
   values taken from a -40 C run did not help (31 of 32 at typical). The codes that failed at 27 C did not converge
   within 4,000 Newton iterations either.
3. The 32 codes as one DC sweep of a code source, with the pins driven from it through tables and the kit buffers:
   the sweep points took the fallback too, 23 of the first 30.
4. The same sweep with every pin ramped linearly between adjacent codes in steps of a twentieth of a code, so that
   each point starts from its neighbour: 21 gmin fallbacks within the first 150 s, slower than 32 plain operating
   points, and stopped there (scratch run of the extracted steps deck at typical, -40 C, 1.08 V).

Solver options were each timed with one `signoff sim` steps run at typical beside a loaded sign-off run (42 s with
noopiter, which skips the first Newton attempt): KLU 99 s, source stepping in place of gmin stepping (gminsteps=0)
69 s, gminfactor=100 47 s and rshunt=1e12 59 s.
The older spice3 gmin stepping (gminsteps=3 and 10) failed at every point and fell through to source stepping, 92 s. Each still needed a stepping fallback at all 32 points and gave the same
steps to within 0.001 %, so none was kept.

The full set of about 1,300 node voltages from a previous run converges in 4 iterations, so the difficulty lies in
the many stacked nodes (unit segments, the start-up pull-down) that the short lists miss, and most of those nets do
not survive extraction under their names. We kept the fallback and cut itl1 from 1000 to 250. The currents are the
same to the printed digit and one steps run at typical, -40 C and 1.08 V went from 99 to 43 s (scratch runs of the
extracted deck on a loaded machine). The 40-sample runs of CI check that no operating point falls through to the
transient op.

### Operating points (R-23)

noopiter skips the plain Newton attempt, which never converges here, and goes straight to dynamic gmin stepping.
gminfactor=3 takes smaller gmin steps, which fail less often and back off less. On one extracted steps deck at
typical, 1.2 V and 27 C (scratch ngspice runs of the same deck, 8 cores otherwise idle):

| Options beside reltol=1e-4, gear and itl1=250 | Time |
|---|---|
| none (before) | 30.8 s |
| noopiter | 15.3 s |
| noopiter, gminfactor=3 (kept) | 10.5 s |
| noopiter, gminfactor=1.5, 2, 30 or 100 | 17.3, 12.3, 19.5 and 21.1 s |
| noopiter, gminfactor=3, gmin=1e-11 | 9.5 s |

Every code's current stayed within one unit of the sixth printed digit of the run before (8.4e-6 relative at most,
9.9e-6 with gminfactor=100). The runs with a gminfactor ran four at a time, which slows a run by about a tenth
(eight such runs at a time took 33 s each against 29 s alone).

The gmin option moves the devices' own minimum conductance, so it was not taken. At 1.08 V and -40 C, where the
steps row runs, the same deck with both drawn blocks extracted took 54.8 s before, 31.5 s with noopiter and 29.1 s
with gminfactor=3 as well, and gminfactor from 2 to 7 gave 28 to 32 s. The three corners at 1.08 V and -40 C gave the
same steps to the printed digit with and without the options (`signoff sim` of the steps bench, schematic). A single
operating point there takes about 330 Newton iterations of 2.9 ms, nearly all of it device evaluation.

We tried again to converge without the fallback:

1. The core alone (start-up and core) converges with plain Newton once the start-up's sense node has a node set near
   vdd. Without it, the pull-down stack and the injector send Newton off.
2. The whole reference at code 00000 then also needs the buffered pins (b4 to b0 and rst_n) set to their logic
   levels. With those six node sets it converges in about 40 ms.
3. For the other codes the pin node sets must follow the code, which needs alterparam and reset. A reset takes
   0.86 s, as long as the gmin stepping it would save, and 31 of 32 codes still fell back (scratch run, schematic).
4. A DC sweep of the code, with the pins driven through the kit buffers from behavioural sources, starts each point
   from its neighbour: 24 of 32 points still fell back, with itl2 of 50 and of 400 alike. Turning a sink unit on from
   the neighbouring solution fails every time, and some source units too, since the kit's PSP model brings no
   limiting of Newton's steps.

So every operating point still ended in gmin stepping, a third of the time per point.

5. The DC sweep with forcing, kept for the steps decks. tb/steps_gen.py types out tb/steps.sp, tb/array.sp and
   tb/tc_steps.sp as one DC sweep of a control voltage u over the 32 codes, four units of u a code in steps of
   0.125. Within a code's span, behavioural current sources pull the buffered pins, the decoder outputs, the array's
   inverter outputs (spb, snb) and every unit's gate toward the new code's levels through 10 mS: gates that turn on
   move first, the pins and logic next, gates that turn off last. The forcing then fades to exactly zero at
   u = 4n + 3, where the code is read, so every printed point is an operating point of the circuit with no forcing at
   all, reached from its neighbour with reltol=1e-5. Only the first point takes gmin stepping (2 notes in the log
   against 64). The decoder is combinational, so the forcing cannot leave it in a state that its inputs would not
   give. At typical, 1.08 V and -40 C the 32 currents of each deck matched the deck of one `op` a code within
   9.6e-6 relative (the two `signoff sim ... --samples 0` runs of the table below).

We tried shortening each code's span of u to cut the sweep's points. A span of 2 with every phase halved gave one
more gmin fallback at typ and the same run time, since the larger steps take more Newton iterations (25.6 s against
27.2 s for one run, ngspice alone). A span of 3.25, with the forcing engaged again over 0.25 in place of 1 after the
read, matched within 7e-6 at the three corners and saved about 4 %, but in the next sign-off run the slow sample 4
stopped at u = 90.875, on that short re-engaging ramp, with every fallback failed. The span is 4 again, as in the
two sign-off runs in which all 240 steps runs completed.

The trim, model and second-output benches in Python still take one `op` a point. In two sign-off runs with the
second output, 3 and then 2 of the 3,840 operating points of the 120 steps runs (then one `op` a code) failed every
fallback (dynamic and true gmin stepping, source stepping and the transient op), and each voided its run. Each of the
five converged when solved again from where the failed attempt left it, with gminfactor=2 (scratch ngspice runs of
their decks). The session (tektrimref/spice.py) now does that once: the failed attempt goes to the session log
with its reason, the gmin factor of the deck is restored, and a second failure voids the run as before. The log
ends with the count of retried points.

## Crossings

Each block's shortest bench ran once at the crossings of the specification's ranges, outside CI, with
`signoff sim tb/crossings.toml BENCH --corner NAME --samples 0`, last with both drawn blocks extracted (the table
below, rerun after the bias block was drawn). The slow corner of CI is already slow and cold. Rows with their own
conditions keep them at each crossing: Ibase and the trimmed error at 27 C and 1.2 V, compliance at 1.08 V, and
start-up settling as the worse of -40 and 125 C after a 10 us ramp. Steps run at the crossing's own supply and
temperature, and the supply column is the peak supply current during start-up there. The runs were made with
`--corner` listing all six crossings, `--out build/crossings/dc` for trim, steps and compliance, and `--at ramp_us=10
--out build/crossings/startup` for the start-up.

| Crossing | Ibase at 27 C, 1.2 V | Trimmed error (code) | Steps | unit_ratio | Compliance | Start-up 10 us | Supply |
|---|---|---|---|---|---|---|---|
| fast_hot_low (ff, bcs, 1.08 V, 125 C) | 12.157 uA | +0.69 % (-11) | 1.5246 to 1.5583 % | 0.9852 | 0.1191 % | 0.35 us | 27.9 uA |
| slow_hot_low (ss, wcs, 1.08 V, 125 C) | 8.8326 uA | -0.65 % (8) | 1.5541 to 1.5715 % | 1.0047 | 0.0521 % | 3.35 us | 19.7 uA |
| ss_bcs (ss, bcs, 1.2 V, 27 C) | 12.23 uA | -0.72 % (-12) | 1.5576 to 1.5756 % | 1.0055 | 0.021 % | 1.99 us | 26.9 uA |
| ff_wcs (ff, wcs, 1.2 V, 27 C) | 8.8086 uA | +0.45 % (9) | 1.5522 to 1.5724 % | 0.9998 | 0.0212 % | 0.40 us | 19.9 uA |
| rppd_high_rsil_low (tt, rppd 286 and rsil 6.02 ohm/sq) | 12.097 uA | +0.12 % (-11) | 1.5583 to 1.5748 % | 1.0034 | 0.0306 % | 0.56 us | 26.8 uA |
| rppd_low_rsil_high (tt, rppd 234 and rsil 7.98 ohm/sq) | 8.9009 uA | +0.11 % (8) | 1.5583 to 1.5767 % | 1.0038 | 0.0186 % | 1.04 us | 19.8 uA |

Every row of the specification that these benches judge is met at every crossing, so no row or pending item was
added. The highest and lowest crossings, 12.23 uA (ss_bcs) and 8.81 uA (ff_wcs), moved by 3 sigma of the 1.07 %
Ibase sigma of trim_27c at typical, keep 5.3 % from 13.33 uA and 5.3 % from 8.10 uA, the currents that codes -16
and +15 bring to 10 uA with exact units. Before the bias block was drawn the same runs gave 12.29 and 8.777 uA.

## Drawn core

layout/tektrim_array.py draws tektrim_array in 134.2 by 142.6 um: the 64 main, 15 source, 4 reference and one bias
PMOS units in one common-centroid grid, the 16 sink NMOS units, their four-unit diode and the bias unit in another,
dummies around both, and the cascodes, bias devices and switches in a periphery row. `signoff run
signoff/tektrim_array.toml` gives zero DRC errors and an LVS match (137 devices, 81 nets), and array_steps lies
between 1.5548 and 1.5774 % at 1.08 V and -40 C at every corner with the array extracted. That configuration first
listed the start-up, core and decoder as well, which had no layout, and signoff held the row on the schematic for it.
We had taken that for a limit of signoff and kept a 'tool:' row in signoff/pending, but it was our configuration
(R-20). Each analog configuration now lists only the drawn leaves with their layouts and their children, and tb/array.sp
and tb/bias.sp include the decoder's schematic themselves.

The rules bench draws the GDS afresh and measures it with layout/rules.py (`signoff sim signoff/tektrimref.toml
rules`). The clean drawing gives lu_b_um 16.76 and wide_space_errors 0. The planted fault
tests/faults/wide_spine_spacing.patch draws the Metal3 spine at the narrow spacing throughout and gives
wide_space_errors 4 with lu_b_um unchanged (layout/rules.py on the patched drawing).

## Drawn bias block

tektrim_bias is the level above the start-up and the core (ip/tektrim_bias.sp, ports vdd, vss, vbp and vbn, with vcn
inside). layout/tektrim_bias.py draws it in 111.9 by 99.5 um with the drawing helpers of the array script:

- the NMOS pair as a 3 x 3 grid of nine equal 16/2 devices of two fingers, m1 in the centre and the eight devices of
  m2 around it, inside a dummy ring and a ptap ring;
- the 66 PMOS units (32 of the 1x branch, 32 of the diode, 2 of the cascode feed) in a 6 x 11 grid mirrored through
  its centre, so the three groups share one centroid, with a dummy ring, an ntap ring and an ntap bar across the
  middle;
- the rsil string as 24 straight 0.5 by 42.22 um segments at a 0.8 um pitch, joined on Metal1 at alternating ends,
  a shorted dummy segment at each end and the rppd segment, all in a ptap ring;
- the cascodes xmda and xmc2 and the sixteen pull-down segments in rows beside the pair, and the four sense units
  and the injector in a row above the PMOS grid, inside its NWell;
- the four ports labelled on a Metal3 spine.

The block has no bypass capacitor of its own. The vbp bypass sits in the mirror of tektrim_array, beside the source
units whose gate charge it absorbs.

The schematic takes the layout's segmentation. Each rsil head adds about 18 Ohm, so the 24 segments are 42.22 um long
to keep the 14.07 kOhm of the four 260 um segments before, and typical Ibase moved from 10.2642 to 10.2639 uA (trim
bench at typ with the core as a schematic, before and after). The heads do not follow the body's sheet resistance
across the resistor corners, so Ibase moved from 8.801 to 8.833 uA at slow and from 12.217 to 12.158 uA at fast, by
+0.4 and -0.5 % (I0 of the model bench in the sign-off runs before and after). m2 is eight instances and the sense copy four, so
every device of the drawing draws its own mismatch, and the estimated wire loads have left the core.

`signoff run signoff/tektrim_bias.toml` finds no DRC error, matches LVS (123 devices, 4 ports) and extracts 1,105 fF
of wiring. The rules bench measures LU.b at 14.65 um and no wide-metal error on the drawn block.

- **Stacked rows over 120 um.** With the cascode and pull-down rows below the pair and the PMOS grid on top, the block
  came to about 124 um high. Those rows now sit beside the pair, each at the foot of a pair row, so that their Metal2
  crosses the pair between its own channels. The script checks every pair of Metal2 tracks for spacing.
- **Long pull-down strips and LU.b.** A strip of four 0.15/10 segments put its middle 21.4 um from the nearest ptap.
  The stack is drawn as eight strips of two segments with a ptap between them.
- **Resistor pitch.** Neighbouring EXTBlock shapes must merge or keep 0.31 um apart, and the rppd's pSD must keep
  0.31 um from the rsil EXTBlock, so the rsil segments sit at 0.8 um (merged) and the rppd at 1.3 um.
- **Dummy segments in the noise run.** The model bench took every extracted resistor of the bias block into its noise
  shares and stopped on the two shorted dummies, which add no noise. It now skips a resistor whose ends are one net.
- **Start-up fault on a drawn block.** The planted fault startup_pulldown first patched only the schematic, which no
  bench simulates once the block is drawn. It now patches the schematic and the drawing alike, and its build redraws
  the GDS.

## Second output

The second output, iout_tc, is built like output 1 (ip/tektrim_tc.sp): 64 main units, one output cascode with its
bias, and its own instances of the source and sink arrays on the word t4..t0. Of its 64 main units, 49 stay on vbp
and four TC groups of 1, 2, 4 and 8 units take vbp or vbc on their gates through transmission gates (TC code
c3..c0), so every unit stays in the current path. vbc comes from tektrim_ctat (ip/tektrim_ctat.sp), a self-biased
loop in which m1 (NMOS 1/1) holds its Vgs across 243 kOhm of rppd (twelve 39.58 um segments) and m2 (8/1, weak
inversion) follows, with an eight-unit PMOS mirror of the array's 0.8/6 unit on each side and the reference's own
start-up injector feeding m2's gate. A unit on vbc carries 1.01 times a unit on vbp at typical and 27 C, and its
current falls at about -2,000 ppm/K from -40 to 27 C and -2,500 ppm/K from 27 to 125 C (scratch block runs at
typical, schematic). So each unit of TC code turns the second output's slope by about -45 ppm/K, and the CTAT's
curvature, of the opposite sign to Ibase's, flattens the output at the codes in use.

We sized the loop for 1.08 V at slow and cold, where m2 keeps 108 mV of drain (vbc 0.51 V against a at 0.40 V) and
pb keeps 0.32 V. A wider m1 in weak inversion has a lower Vgs, whose temperature coefficient runs away at 125 C (the
current of a 10/1 device fell by 80 % from 27 to 125 C), and a 0.3/2 device in stronger inversion has too weak a
coefficient (about -1,000 ppm/K). A bypass of four 10/10 PMOS units (about 3 pF) holds vbc when a TC group's gates
move between vbp and vbc.

tektrimref/tc_trim.py trims each part the way production would, with readings at 27 C and 125 C only: the magnitude
at 27 C and 1.2 V by output 1's closest-code walk with TC code 0, then readings at TC codes 0 and 15 at both
temperatures with that code applied, then the TC code whose 27 to 125 C chord lies closest to 0.45 % / 98 K (linear in
the code between the two readings), then the magnitude corrected by the level change per unit of TC code measured at
27 C. The 0.45 % is the rise from 27 to 125 C that leaves the smallest largest drift over -40 to 125 C with the curvature
of Ibase at typical (a2 = 0.68 ppm/K^2), fixed at design time. The trimmed part is then measured over 1.08, 1.2 and
1.32 V at twelve temperatures.

### Level change at 27 C (tc_level)

The level at 27 C moves by 15/(64 + k) (r - 1) from TC code 0 to 15, where r is the ratio of a vbc unit's current to a
vbp unit's and k the magnitude code. r follows Vgs/R_rppd against the core's PTAT voltage over R_rsil, and the process
corners move an NMOS Vgs by about 60 mV of 0.32 V while rppd and rsil move by about 10 and 14 %, so r lies about 22 %
above its typical value at slow and 21 % below at fast. The row misses at both, and stands in signoff/pending with the
best figure, that of the design kept. The attempts:

1. NMOS 1/1 across 243 kOhm of rppd: +0.31 % at typ, +5.05 % at slow and -5.59 % at fast (tc_trim bench at each
   corner, schematic second output). The loop's m1 is now two stacks of two 1.4/0.7 devices across about 228 kOhm
   (R-28 below), which gives +0.68, +5.73 and -5.58 % (sign-off run of .ci/run, below); the level follows the loop's Vgs/R against Ibase whatever m1's size.
2. m1 as 0.3/2 nearer strong inversion (Vgs 0.42 V): r at slow and fast is 1.226 and 0.789 times its typical value
   (scratch block runs at 27 C), no better, with a coefficient of only about -1,000 ppm/K.
3. rsil in place of rppd, so that the loop's resistor follows the core's: r moves by +16.6 and -15.3 % (scratch block
   runs), which leaves about +3.5 and -4.3 % of level change, and the 243 kOhm would take about 17 mm of rsil. A PMOS
   Vsg in place of the NMOS Vgs moves about 11 % over the corners (scratch device runs), which still leaves about +3.6
   and -4.8 % and a coefficient of about -1,500 ppm/K.

A Vgs/R current cannot follow Ibase over the process corners closer than the Vgs's own spread. The magnitude
correction of the trim takes the level change up, so the drift and total error of the trimmed part are met at every
corner.

Design failures met on the way:

- **Reused blocks in the analog configurations.** The second output instantiates the array's own source and sink
  blocks and the start-up block, which the analog configurations listed as children of the drawn leaves. signoff
  then found them in the decks outside their drawn parents and held array_steps and bias_startup on the schematic.
  The analog configurations now list only the two drawn leaves and give each its schematics as a file list for LVS,
  and the decks include the schematics of the undrawn blocks themselves.
- **Operating points that failed.** In the first sign-off run with the second output, 3 of the 120 steps runs
  stopped at one code each (1, 12 and -7, two at slow and one at typical), where dynamic gmin stepping, true gmin
  stepping, source stepping and the transient op all failed. Other gminfactor values converged there, and so did
  gminfactor=3 once the CTAT loop's start-up sense node had a node set near vdd, as the core's did in plain Newton
  runs. The three runs then completed (scratch runs of their decks), but the next sign-off run on a clean clone lost
  2 of the 120 steps runs in the same way. The steps decks are now one DC sweep from code to code, and the
  Python benches solve a failed point once more (Operating points, R-23).
- **Start-up bench time.** The grown circuit made a start-up run about 110 s. The code changes now run after the
  10 us ramp only, since they start with the supply up, each code-change transient stops 10 us after the change, and
  the start-up transients 30 us after the ramp, which covers the 20 us limit. A run at typical and -40 C went from
  107 to 81 s with the same figures (`signoff sim` of the start-up bench).

### Production spread of the second output (make tc-yield)

`make tc-yield` runs tc_trim with 40 mismatch samples at each corner (`signoff sim signoff/tektrimref.toml tc_trim
--corner typ,slow,fast --samples 40`, second output and CTAT loop as schematics, both drawn blocks extracted) and
summarises the samples with tektrimref/tc_yield.py. The run at the commit that added the second output, at twelve verification
temperatures, gave:

| Figure | Target | typ | slow | fast |
|---|---|---|---|---|
| tc_slope_c0_ppm, least | at least +100 | 148.2 | 161.9 | 139.1 |
| tc_slope_c15_ppm, greatest | at most -300 | -372.2 | -256.8 (5 of 40 miss) | -517.6 |
| tc_level_pct, farthest | within +/-3 | +1.39 | +5.96 (40 of 40 miss) | -6.79 (40 of 40 miss) |
| tc_drift_pct, farthest | within +/-1.2 | 1.030 | 0.957 | 1.200 (1 of 40 misses) |
| tc_total_pct, farthest | within +/-2.5 | 1.664 | 1.325 | 2.010 |
| Samples that meet every target | | 40 of 40 | 0 of 40 | 0 of 40 |

- **Level change.** Every sample at slow and fast misses, as the nominal part does (see above).
- **Bracket at TC code 15, slow.** The CTAT loop's coefficient is weakest at slow (about -1,975 ppm/K against
  -2,800 at fast, model bench), so the chord at code 15 of the nominal part is only -332 ppm/K, and mismatch pushes 5
  of 40 samples above -300. A steeper loop current or two units for each step of the TC code would widen the bracket,
  at the price of a coarser step.
- **Drift at fast.** One sample reaches 1.2001 %, just over the target, and the next 1.123 %. The supply term of about 0.4 % and the
  half-step of the TC code make up most of it.

The model's 10,000-sample yield runs the same procedure but applies each sample's mismatch as one scale taken at
27 C, so a sample's drift does not change with temperature in it. It therefore finds every sample inside 1.2 % of
drift (worst 0.88, 0.85 and 1.01 %), where the transistor samples spread further. Perturbation runs at 27 and 125 C
showed the core's mismatch spreading the 27 to 125 C chord at TC code 0 by 28.7 ppm/K (35 ppm/K over the 40
transistor samples) and the CTAT loop's spreading a vbc unit's chord by 69 ppm/K, mostly through m1. Drawing each
sample's error at each fit temperature would close the gap. Both this and a larger m1 are done since, and the
rerun is under Mismatch of the second output (R-28) below.

## Bias tree

tektrim_tree (ip/tektrim_tree.sp) takes iout into an NMOS input diode and gives twelve sink copies of it. Each sink
is two 36/9 segments in series (W/L 2, 648 um2 a unit, 7,776 um2 for the twelve), every segment its own instance.
At W/L 2 the input stays below 0.39 V at slow and -40 C, and the sinks run at a gm/Id of about 11, which puts the
copy sigma near 0.2 %. The input diode is one such unit.

A plain low-voltage cascode does not hold the output at fast and 125 C. The long-channel NMOS threshold is only
about 0.1 V there, so the sink's knee sits within 0.1 V of the input, and even a 40/10 cascode let the sink drain move
about 25 mV per volt of output. That gave 2.6 % over the compliance sweep and +0.2 to +0.9 % of copy error at fast
(scratch block runs, schematic). Each unit therefore regulates its own cascode. A 6/10 NMOS with a 2/4 PMOS load at
0.5 uA holds the sink drain d at its own Vgs (0.14 V at fast and 125 C, 0.29 V at slow and -40 C), and the input
branch has the same amplifier on its input cascode, so every d matches the diode's drain. The PMOS loads take their
bias from a quarter-width sink copy on the gate line into five PMOS units, the small copy inside the tree.

The enable steers. The amplifier output passes through a transmission gate either to the output cascode or to a
second cascode whose drain is vdd, and a slow 0.15/4 NMOS pulls the other gate to vss. The sink and d never move,
so the gate line sees no enable, and no switch sits in the current path (R-22). Both cascodes are the same 10/2
device, so the amplifier keeps its level across the change. The gate line and the amplifier bias line carry
estimated wire loads (2.6 Ohm and 1.2 fF a unit, Metal2 0.5 um wide, 15 um sections) until the block is drawn.

Each output of every tree bench is loaded by a 20/2 PMOS diode at vdd through 2 mm of Metal2, 1 um wide, as four
sections of 44 Ohm and 43.9 fF (88 mOhm/sq, 18.18 aF/um2 and 34.798 aF/um from the kit's Magic extraction deck).

Design failures met on the way (scratch block runs with an ideal 10 uA input, schematic):

- **Plain cascode at fast and 125 C.** See above. Fixed with a regulating amplifier in every unit.
- **Four-unit diode.** Two stacks of two units at the same W/L ran 0.3 % away from the two-segment sinks. The diode
  is now a single unit.
- **Loops without compensation.** An enable kick set the twelve loops ringing and the outputs collapsed. About 1 pF of
  MOS gate (10/10) on each amplifier output fixed it.
- **Steer cascode on its own bias line.** On enable the amplifier output had to climb from vss at 0.5 uA, so d fell
  and kicked the gate line by 5 %. The amplifier output itself now passes between the two cascode gates.
- **Cascodes of different length.** An output cascode of 2 um and a steer cascode of 1 um needed gate levels 50 mV
  apart, so the amplifier slewed at each edge and the peak reached 0.59 % at fast. Both are now the same device.
- **Pass-gate leakage at fast and 125 C.** It took current from the units' amplifier outputs but not from the
  input's, which offset d by 0.9 mV. An open pass gate on the input amplifier and 0.5 um long pass devices fixed it.
- **Minimum pass gates at slow.** The output cascode's gate charged slowly and the peak reached 0.9 %. 1/0.5 pass
  devices with the slow pull-downs fixed it.
- **2/2 load diode.** It drops 0.85 V at slow, which leaves the output at 0.23 V at 1.08 V, below the tree's
  compliance. The load diode is 20/2.

### The tree as the reference's load

Every whole-circuit bench outside the tree's own benches loads iout, and iout_tc alike, with tektrimref_load in
tb/harness.sp, an equivalent of the tree's input. It holds the tree's input diode, with its drain on its gate, and
fourteen 40/10 NMOS capacitors for the gate charge of the twelve sinks and the bias copy. An AC run of the whole tree
fed with 10 uA and of the equivalent gave (scratch ngspice runs, schematic, corner models at their own temperature
and 1.2 V):

| Corner | Tree input capacitance | Equivalent | Tree input voltage | Equivalent |
|---|---|---|---|---|
| typ | 59.1 pF | 59.9 pF | 0.3413 V | 0.3394 V |
| slow | 58.5 pF | 59.3 pF | 0.3856 V | 0.3843 V |
| fast | 58.7 pF | 61.2 pF | 0.3135 V | 0.2853 V |

At fast and 125 C the equivalent sits 28 mV lower because the tree's regulated diode drain is at about 0.14 V and
the equivalent's at its gate. The reference's output changes by at most 0.12 % over 0 to 0.5 V, so the step moves
iout by less than 0.01 %. The capacitance is within 5 %.

- **Start-up deck with the new load.** The operating point at code 31, typ, 27 C and 1.2 V failed every fallback
  (3.5 min, then an error), every time. A node set of 0.33 V on the load's input inside tektrimref_load made it
  converge in 15 s. With it, the start-up rows hold with the new load: startup_10us 3.72 us at slow and 125 C
  against 3.75 us with the old 2/2 diode (`signoff sim` of the start-up bench at the three corners).

### Model of the tree

The model bench runs the tree alone with an ideal 10 uA at 27 C and 1.2 V and takes each output's systematic copy
error. Output 0's own devices are those on its current path from out0 (both cascodes and the sink's two segments)
and its amplifier, and they stand for every output's. The common devices are the input's cascode, diode and
amplifier, which move every output alike. Each gets the four kit terms at its operating point from perturbation
runs, as the reference's groups do, with the tree solved at reltol 1e-6. The yield draws a common term and twelve
own terms for each sample, applies them to the sample's trimmed output at 27 C and 1.2 V, and counts the samples
whose twelve outputs all lie within 2.5 % of 10 uA.

A first version moved every MOS group of the tree by 1 mV and sorted the groups by which outputs moved. That took 247
operating points and 76 s of the model bench in the sign-off run, and found the same devices: the largest group it
kept beyond those above was the load of output 0's amplifier at 0.011 % against 0.172 % for the output's own sigma.
Taking the devices from the netlist's connections cut the model bench at typ from 156 to 124 s (`signoff sim` of
the model bench) with the sigmas unchanged to 0.0004 %.

## Model

tektrimref/model.py states the output as Ibase(T, V) (1 + t (Sp wp - Sn wn)/64) plus the leakage of the off units,
with Ibase(T, V) = I0 (1 + a1 dT + a2 dT^2)(1 + s dV), a weight for each bit on each side, one temperature term for
each side's weights, a leakage per off unit that is exponential in temperature, a transfer t of a step at x to the
output, and a compression term for the sink bits (each loses c ln(N_on / n_bit) as more sink units switch on). The
model bench (tektrimref/model_bench.py) fits them from its own block runs at the corner that it runs at:

- the reference block (start-up, core and the drawn array with every array pin low through kit buffers) for Ibase
  over -40, 27 and 125 C and 1.08 to 1.32 V, and vbp and vbn;
- the mirror's schematic for x, vcp and the transfer t (1.5 uA injected at x each way);
- the two arrays' schematics, with vbp, vcp and x held, one pin on at a time, all pins off, and all sink pins on;
- perturbation runs of each MOS group of the core and mirror and of the bit-8 units, each term (delvto, factuo, w,
  l) weighted by the kit's sigma for it, for the Ibase spread and the unit sigmas.

It then simulates the whole circuit on all 32 codes and prints agree_pct. Figures of `signoff sim
signoff/tektrimref.toml model --corner C` (the three corners side by side, 2.6 to 3.0 minutes each):

| Figure | typ | slow | fast |
|---|---|---|---|
| agree_pct, 32 codes at 27 C, 1.2 V | 0.0120 % | 0.0093 % | 0.0169 % |
| range_agree_pct, trimmed code at the trim_range extremes | 0.107 % | 0.122 % | 0.118 % |
| I0 | 10.265 uA | 8.801 uA | 12.217 uA |
| a1, a2 | 162.2 ppm/K, 0.683 ppm/K^2 | 188.4, 0.472 | 145.2, 0.865 |
| s | 3.10 %/V | 3.33 %/V | 2.95 %/V |
| sink weights, bits 1, 2, 4, 8 | 1.0105, 2.0182, 4.0302, 8.0461 | 1.0125 to 8.0643 | 1.0074 to 8.0182 |
| sink temperature term | -17.5 ppm/K | -6.1 ppm/K | -65.5 ppm/K |
| off-leakage per unit at 125 C, source and sink | 85 and 477 pA | 54 and 151 pA | 185 and 1,416 pA |
| sigma of Ibase, of a source unit, of a sink unit | 1.11, 1.21, 1.33 % | 1.13, 1.27, 1.41 % | 1.09, 1.14, 1.25 % |
| output noise at 1 kHz (.noise estimate) | 20.2 pA/rtHz | 18.4 pA/rtHz | 22.7 pA/rtHz |
| integrated noise, 0.1 Hz to 100 kHz (.noise estimate) | 2.85 nA rms | 2.60 nA rms | 3.16 nA rms |
| share of noise power from rsil and rppd | 7.6 % | 7.8 % | 7.4 % |
| share of 10,000 samples inside 2 % at 27 C, 1.2 V | 100 % | 100 % | 100 % |
| share inside 7 % over the range | 100 % | 100 % | 100 % |
| worst sample at 27 C, over the range | +0.87 %, +3.47 % | -0.77 %, +3.43 % | -1.01 %, +3.78 % |

The model's Ibase sigma at typical (1.11 %) matches that of the 40 transistor samples of trim_27c (1.11 %). The
yield seeds are 1027, 2027 and 3027. The planted fault tests/faults/sink_extra_unit_gate.patch takes the extra sink
unit's gates from bit 0's gate net in the schematic, which the drawn array does not share. The block runs then fit
no weight to snx and two units to sn0, and agree_pct becomes 1.62 % at typ and 1.92 % at fast, with its miss at code
-1 (`signoff sim` from a patched copy).

- **Sink weights taken one bit at a time.** As more sink units switch on, their common drain falls and each unit
  weakens (1.0105 for one unit, 1.0058 a unit in bit 8 at typ), and x rises with the output, which takes about
  0.16 % off every step. The first model missed by 0.142, 0.115 and 0.185 % at code -16. The transfer and sink
  compression terms, each fitted from its own block run, bring the miss to 0.012, 0.009 and 0.017 %.
- **Probes on the drawn array's inner nets.** Under a schematic slip LVS no longer matches and the extracted nets
  lose their names (x became net_32_36_73_51), so a node set on xarray.x stops the deck. The model bench takes x and
  vcp from the mirror's block run and sets nodes on top-level nets only. tb/nodeset.sp still names xarray.x, so
  trim, trim_range and steps would stop under such a slip, which is a failed run, never a pass.
- **.noise without an AC input.** ngspice stopped with too many iterations when the input source had no AC value.
  vsup now carries `ac 1`, and the whole-circuit deck of the model saves every vector.
- **libngspice started twice.** A second ngSpice_Init in one process lost the OSDI models, so every deck of the
  model bench shares one session and is sourced after remcirc.
- **Perturbations at the wrong temperature.** The first unit perturbations ran at the node voltages of 125 C and gave
  a source unit gm/ID of 13.5 and unit sigmas of 1.43 and 1.56 %, against 11.2, 1.21 and 1.33 % at 27 C.
- **A dead bit stopped the fit.** The weights' temperature term was divided by each weight, so the planted fault
  ended in an error instead of a missed row. It is now one least-squares fit over all bits.

## Production trim table

`make trim-table` runs the model bench at typ, slow and fast (`signoff sim signoff/tektrimref.toml model --corner
typ,slow,fast -j 3 --out build/trim_table`, 142 s) and writes tektrimref/trim_table.csv with tektrimref/trim_table.py.
Each band of the code-00000 current at 27 C and 1.2 V gets the code whose output, by the model's weights averaged
over the three corners, lies closest to 10 uA. Production measures code 00000, starts at the band's code and steps
to the neighbour while the error falls. The script checks this procedure against the closest-code search over all
32 codes for every one of the 10,000 samples that the model's yield draws at each corner (same seeds):

| Corner | Same code as the closest-code search | Start already the closest code | Measurements a part, mean and most |
|---|---|---|---|
| typ | 100 % | 98.2 % | 2.84, 4 |
| slow | 100 % | 97.0 % | 3.03, 4 |
| fast | 100 % | 90.9 % | 3.09, 4 |

The start from ideal unit weights, which the trim bench uses, also ends at the closest code for every sample. Its
start is already the closest code for 97.9, 96.7 and 91.3 % of the samples, with the same mean and most
measurements (a scratch run of the same samples through trim.closest_code with its default start). Since R-12 the
sink units run within about 1 % of the source units, so the table gains little over the ideal start. It keeps the
production procedure tied to the fitted weights should they move.

## Decoder logic and flow

The logic bench (`signoff sim signoff/tektrimref.toml logic`, 4.5 s) maps rtl/trim_decoder.sv afresh with Yosys in
its run folder and runs tb/trim_decoder_tb.sv in Icarus on the RTL and on the mapped netlist with the kit's cell
models. The decoder serves both outputs: the word b4..b0 for output 1, the word t4..t0 with the same equations for the
second output, and the TC code c3..c0, passed on as tc3..tc0 and held at 0 with reset. The testbench works out Sp,
Sn and k of both words from the trim equations for every b, t and c with reset released and held, and holds reset
low with all 14 inputs unknown and with each bit unknown alone for every value of the other 13 (147,457 vectors in
each run). Both runs give 0 failures and 0 unknown outputs. The planted fault
tests/faults/decoder_sign_unmasked_source.patch drops the sign mask on output 1's source side, so every negative b
code gives k = -1 there, and the bench counts 15,360 failures in each run. Five more broken variants of the second
word and the TC code are caught by tests/test_logic.py.

- **$isunknown in Icarus.** Icarus returns 1 from `$isunknown` for any argument other than a plain variable or bit
  select, even with every bit known, so the first testbench failed all 64 words. The check now uses the reduction
  XOR (`(^bits) === 1'bx`).
- **Reset with an unknown word.** The mapped decoder is 22 sg13g2_and2_1 and two sg13g2_nor2b_1, which gate each
  source side with rst_n, so every output is a known 0 while reset is held.
- **Counting functions in Icarus.** `$countones` and `$countbits` miscount on a concatenation (two ones counted as
  three), the same kind of fault as `$isunknown`, so the testbench keeps the reduction XOR.
- **Bench run time and message flood.** The first exhaustive testbench checked every output bit on all 114,688 reset
  vectors and took 6.4 s a run. The bit-by-bit check now runs only where the outputs are not all 0 (1.8 s). A broken
  decoder fails thousands of vectors, so each kind of message is capped at 32 lines, each kind on its own, since one
  shared cap left the log of a reset fault with no reset line.
- iverilog warns that specify blocks with edge-sensitive paths are not supported in the kit's cell models. Specify
  blocks are not simulated without -gspecify, so the warning does not bear on the result.

The flow bench (`signoff sim signoff/tektrimref.toml flow`, 73 s with two cores) takes the decoder through the
stock OpenROAD flow of the ihp-sg13g2 platform with flow/config.mk, then times the routed block with its extracted
parasitics at the slow and fast Liberty corners with a 5 % derate (flow/timing.tcl). A virtual 50 MHz clock stands
for the register that writes the trim word, with 30 % of the period at each end (flow/constraint.sdc). Setup slack
is 6.305 ns (slow), hold slack 1.418 ns (fast), with 60 constrained paths at each corner and check, reaching all 22
outputs, and no routing, antenna, slew, capacitance or fanout violation. The grown decoder holds 24 logic cells and
fits the same floorplan with its 37 pins. The constraints give every output about 3 fF of switch gates and 0.2 pF of
line, which covers the TC code's four switch inverters.

- **Power grid stopped the floorplan (PDN-0185).** Each TopMetal1 and TopMetal2 strap pair of the stock grid needs
  53.6 um of core, so 21.6 and 30.24 um cores stopped at the grid step. The core is now 54.24 by 56.7 um inside an
  89.76 by 94.5 um die, which leaves room for the supply rings.
- **OpenSTA crash.** `sta::max_fanout_violation_count` crashed when it ran before any check report, so
  flow/timing.tcl reports the check types first.
- **Density rules.** The flow's own KLayout deck gives 15 errors on the final GDS, every one a global or 800 um
  window density rule that a 90 um block cannot meet alone. The kit's full deck gives 0 errors with antenna checks on
  and density off (`run_drc.py --no_density --antenna`, run once outside the bench). Density is left to chip-level
  fill and is not counted in flow.violations.
- The kit's slow cell corner is 1.08 V at 125 C and its fast corner 1.32 V at -40 C, the opposite temperature pairing
  to the analog corners. These are the only 1.08 and 1.32 V cell views in the kit. The flow extracts one RC corner
  and both timing corners use it.

## Repairs after the review of the second output and the tree

### yosys under TERM unset (R-26)

A clean-clone .ci/run with TERM=dumb hung in the logic bench and again in its planted decoder fault until signoff's
30-minute limit. ABC, inside yosys's mapping, had written its result and sat in readline waiting for its next command,
while yosys waited for ABC's end marker. The bench had set TMPDIR to its run folder, so ABC's command line ('source'
and the script's path under TMPDIR) ran past 80 characters, and with TERM unset or dumb readline never completed it.
`timeout 20 yosys` of the decoder's script with TERM unset and a 75-character TMPDIR ended with status 124 (scratch
run); with TMPDIR at /tmp it finishes in about a second.

Fix: tektrimref/tools.py runs every yosys call of a bench or make target (decoder mapping, logic bench, the flow's
synthesis) with TMPDIR set to a fresh folder under the system's temporary directory, removed afterwards, and under a
time limit (YOSYS_LIMIT, 300 s; the flow's other steps FLOW_LIMIT, 1,200 s). A time-out kills the call's whole process
group and fails the bench at once with the limit in its message. The flow now runs `make synth` alone under the yosys
limit and then the rest of the flow. tests/test_tools.py maps the decoder with TERM unset from a run folder whose path
is over 100 characters, and fails a stand-in yosys that never returns with the time-out. After the change both rows
of the logic bench gave 0 with TERM unset (`env -u TERM signoff sim signoff/tektrimref.toml logic`), the flow the same
slacks as before, 6.3051 and 1.418 ns, and the clean-clone .ci/run below ran with TERM unset.

### CTAT loop start-up (R-27)

The start-up deck now also starts the part at TC code 15 with both words at the codes of the nominal part trimmed at
slow (01000 on b4..b0 and 00111 on t4..t0), where start-up is slowest, after the 10 us and the 1 ms ramp at -40 and
125 C, and tc_startup_10us and tc_startup_1ms judge these cases with the others. At TC code 15 the second output needs
the CTAT loop to carry its fifteen units on vbc. A short deck, tb/ctat_startup.sp, starts the bias block, the CTAT
loop and the second output alone at TC code 15 from a 10 us ramp; its row ctat_startup catches the planted fault
tests/faults/ctat_injector_off.patch (the loop's injector drain on vbc in place of m2's gate). In the sign-off run
below the fault left 4 of the 6 cases unsettled for the whole 30 us window, the first at typ and -40 C; the others
still start from leakage. Without the fault the short deck settles within 0.055 us of the ramp's end and the TC code
15 cases of the start-up deck within 2.96 us (slow, 125 C), against 20 us.

### Mismatch of the second output (R-28)

The model now takes perturbation runs of the core's and the CTAT loop's devices at -40, 27 and 125 C, so that each
draw carries its own error at each fit temperature, and a sample's drift is the quadratic through those three
points. The first cut of this code fed each group's terms to the covariance transposed, which mixed terms with
temperatures and gave a core chord sigma of 144 ppm/K in place of 28.6; a test of the covariance of two groups with
known terms now guards the assembly.

tc_trim verifies the trimmed part at seven temperatures (-40, -20, 0, 27, 55, 90 and 125 C) at 1.08 and 1.32 V, and
at 1.2 V at 27 C as the reference, in place of twelve temperatures at three supplies: the output rises with the
supply at every temperature, and the drift's bowl is flat near its bottom. A run took 82 s before and about 38 s
after (`signoff sim` at typ, and six at a time at three corners with 10 samples). tc_bracket_c0, tc_bracket_c15,
tc_drift and tc_total then take 10 mismatch samples at each corner. The planted TC fault is judged on
tc_bracket_c15_nominal, the same chord of the nominal part at each corner, since a fault runs its row on one core and
30 sampled runs would take about 20 minutes there.

The chord at TC code 15 spreads by about 22 ppm/K over the samples at every corner, and most of that is the core's
own chord spread (28.6 ppm/K on Ibase, model bench at typ, through the 49 units left on vbp), which m1 does not touch.
The slow corner, where the CTAT current is least steep, therefore needs more nominal margin. The attempts, each a
`signoff sim signoff/tektrimref.toml tc_trim` run with 10 samples a corner on the schematic second output unless
said:

1. m1 as two parallel stacks of two 1/1 devices (W/L 1 on 4 um2), rppd segments of 39.58 um: chord at TC code 15 of
   the nominal slow part -338 ppm/K; in the 40-sample rerun of `make tc-yield` 2 of 40 slow samples missed (worst
   -297.6 ppm/K), and the model's 10,000 samples at slow put 92.3 % inside. Drift worst 1.150 % (fast).
2. m1 as two stacks of two 1.7/0.58 (W/L 2.9 on 3.9 um2), segments of 35.9 um: slow chord -506 ppm/K (samples to
   -475.7), but the coarser TC step took one fast sample's drift to 1.232 %, over 1.2 %.
3. m1 as two stacks of two 1.2/0.8 (W/L 1.5 on 3.8 um2), segments of 38.3 um: slow chord -403 ppm/K (samples to
   -374.0), drift worst 1.153 % (fast) and 1.026 % on the nominal typical part.
4. m1 as two stacks of two 1.4/0.7 (W/L 2 on 3.9 um2), segments of 37.2 um (kept): slow chord -449 ppm/K (samples to
   -419.5), drift worst 1.092 % (fast), level change +0.68 % at typ. The CTAT loop's phase margin is 55.6 to 65.1
   degrees (loop bench at the three corners), against 54.3 to 62.0 with attempt 1's m1.

With m1 at W/L 2 a unit of TC code turns the output's slope by about 54 ppm/K at typ in place of 45, so the TC
code's half-step leaves more drift; the kept sizes balance that against the slow bracket. The gate area is four
times the first m1's, as the review asked, but the W/L is 2, not 1: at W/L 1 the slow bracket does not hold on the
samples.

The rerun of `make tc-yield` with the kept design (40 samples a corner, schematic second output, both drawn blocks
extracted) and the model bench's 10,000 samples a corner, which now draw the core's and the loop's mismatch at each
fit temperature, compare as follows (the model bench at the three corners, `signoff sim signoff/tektrimref.toml model
--corner typ,slow,fast`, and `make tc-yield`, both scratch runs of the kept design):

| Figure | Target | typ: transistors, model | slow: transistors, model | fast: transistors, model |
|---|---|---|---|---|
| tc_slope_c0_ppm, least | at least +100 | 141.6, 112.2 | 149.9, 119.5 | 145.6, 104.8 |
| tc_slope_c15_ppm, greatest | at most -300 | -553.6, -492.1 | -406.5, -360.9 | -731.8, -680.3 |
| tc_drift_pct, farthest | within +/-1.2 | 1.054, 1.088 | 0.953, 1.029 | 1.212 (1 of 40 misses), 1.222 (99.90 % inside) |
| tc_total_pct, farthest | within +/-2.5 | 1.649, 1.889 | 1.534, 1.684 | 1.967, 2.170 |
| Share inside the four sampled rows | | 100 %, 100 % | 100 %, 100 % | 97.5 %, 99.90 % |

The level change misses on every sample at slow and fast, as on the nominal part. The one drift miss is fast sample
31 at 1.2117 %; the rows of CI take samples 1 to 10 of the same fixed seeds, where the worst drift at fast is 1.092 %
(the sign-off run gave the same figures to the printed digit). About 0.35 % of the drift at fast is the output's
supply term (2.89 %/V at fast, model bench, over the 0.12 V from 1.2 to 1.32 V), which the supply-rejection work of
the plan is to cut to 0.5 %/V. The model's drift tail now reaches as far as the transistors', where before it found
every sample inside 1.2 % while the transistor samples spread further.

### Loop stability (R-29)

tektrimref/loop.py cuts each loop at a MOS gate in a copy of the sign-off netlist and probes it by Tian's method
(two AC runs, a voltage and a current injection at the cut), with the reference feeding the loaded tree: tree output
0's cascode amplifier (xa0 at d0), the tree input's (xain at din), and the CTAT loop at m2's gate (xm2 at b, at TC
codes 15 and 0). The rows tree_unit_pm, tree_input_pm and ctat_pm ask at least 45 degrees at both temperature ends
and every corner, and the bench prints the unity-gain frequency beside each. tests/test_loop.py checks the cut and
the margin's reading on stored cases. In the sign-off run below the tree unit has 84.98 to 86.23 degrees at 0.74 to
1.63 MHz, the tree's input 83.38 to 87.25 degrees at 0.72 to 1.44 MHz and the CTAT loop 55.6 to 65.1 degrees at 35 to
104 MHz, its least at fast and -40 C. With m1 as one 1/1 device the CTAT loop had 70 to 75 degrees, and with two
stacks of two 1/1 devices 54.3 to 62.0 (scratch loop runs at the three corners), since m1's larger gate loads the
loop's node a. Each loop run takes about 20 s a corner and temperature.

### The tree from a supply ramp (R-30)

tb/tree_startup.sp feeds the whole tree, every output on its load line and diode, from the reference at code 00000
after a 10 us supply ramp, and reads every output against its operating point. In the sign-off run below every
output settles within 2.74 us of the ramp's end (slow, -40 C) and peaks at most 1.47 times its final current (slow,
-40 C; 1.36 at typ and 1.25 at fast, both at -40 C, and at most 1.024 at 125 C). The peak is the load lines and
diodes charging while the cascode loops start, as the review found. Both temperature ends at typ took 28 s
(`signoff sim` with two runs at a time, schematic tree).

### Crossings of the second output (R-32)

tc_trim ran at the six crossings (`signoff sim tb/crossings.toml tc_trim --corner` with all six, `--samples 0`):

| Crossing | Codes (magnitude, TC) | Chord at c = 0 | Chord at c = 15 | Level change | Drift | Total error |
|---|---|---|---|---|---|---|
| fast_hot_low (ff, bcs) | -11, 3 | +213.8 ppm/K | -775.7 ppm/K | -5.58 % | 0.661 % | -0.830 % |
| slow_hot_low (ss, wcs) | 7, 4 | +232.4 ppm/K | -449.0 ppm/K | +5.73 % | 0.757 % | -1.044 % |
| ss_bcs | -12, 4 | +254.1 ppm/K | -566.0 ppm/K | +4.65 % | 0.660 % | +1.177 % |
| ff_wcs | 9, 2 | +159.4 ppm/K | -658.9 ppm/K | -2.72 % | 0.898 % | +0.957 % |
| rppd_high_rsil_low | -10, 4 | +258.8 ppm/K | -547.1 ppm/K | -6.21 % | 0.916 % | +1.270 % |
| rppd_low_rsil_high | 7, 3 | +196.0 ppm/K | -618.5 ppm/K | +7.08 % | 0.566 % | +0.706 % |

tc_trim sets its own temperatures and supplies, so fast_hot_low and slow_hot_low give the fast and slow corners'
figures again. The level change is worst where rppd and rsil move apart: +7.08 % at rppd_low_rsil_high and -6.21 % at
rppd_high_rsil_low, and the tc_level row of signoff/pending now gives those. Every other TC figure holds at every
crossing. The run before the last change of m1 (attempt 1 of R-28) gave +7.51 and -6.01 % there.

### Smaller corrections (R-34)

- tree_off is read from an operating point with the output disabled (tb/tree_enable.sp echoes it before the
  transient), no longer 7 us after the edge, where the load line was still recharging: 4.01 nA at fast, 0.011 nA at
  typ (sign-off run below). A test feeds the post script missing, wrong, repeated and garbled records of it.
- tree_input_ends judges the tree's input voltage at -40 and 125 C on the nominal part: 0.3123 to 0.3861 V, worst at
  slow and -40 C (sign-off run below), beside tree_input's 40 samples at 27 C (at most 0.3742 V).
- The bias block's right-hand rsil dummy now sits beside the last active rsil segment, with the rppd dummy after it,
  and rp is bridged over it on Metal1. The block is 111.36 x 99.49 um, and `signoff run signoff/tektrim_bias.toml`
  ended SIGNOFF PASS with it.
- The start-up deck's kick case changes the second word (00111 to 01000, every source unit of the second output) and
  the TC code (0 to 15) together while iout is watched at code 00000; the row kick_settle asks iout within 1 % in
  20 us: 0.73 to 1.05 us (sign-off run below, worst at slow and -40 C).

## Supply rejection and power-down

### Split of the DC term (R-31)

With the supply driven by 1 V of AC at code 00000 and TC code 0, both outputs into the tree's input equivalent, the
outputs moved 2.91 %/V at typ, 4.03 and 4.05 %/V at slow and 2.95 %/V at fast at 1 Hz, and 6.2 to 17.6 %/V at
1 MHz (psrr deck, schematic; 2.91 and 18.3 %/V at typ with both leaves extracted). Scratch runs at typ held one node
at a time with an ideal source that followed vdd or vss, and split the DC term:

- m2's drain, through the plain cascode mc2 (gate on a diode stacked on m1): d2 moved 36 mV/V as vbp followed vdd,
  about 1.49 %/V of Ibase through m2's Early voltage. A longer mc2 barely helped (23 mV/V at L = 4 um).
- the core's 1x PMOS branch, its drain at vbn while the diode's sits at vbp: about 0.77 %/V; the two units feeding
  the cascode bias about 0.1 %/V.
- the output mirror: about 0.55 %/V. Its cascode bias (a 4/2 NMOS copy into a 0.3/8 PMOS diode) left xnb in triode
  and vcp near 0.15 V, moving 0.75 V/V, so x moved 0.78 V/V; with vcp held to vdd the term fell to 0.024 %/V.

### The repair, step by step (scratch runs, schematic, at each corner's own supply and temperature)

1. A regulation amplifier xma (gate on d2, drain on mc2's gate, two units of PMOS load) in place of the diode, and a
   PMOS cascode xc1 on the 1x branch, its gate from a plain NMOS copy of m1 into a strong-inversion PMOS diode:
   3.04 %/V at typ, 22.5 %/V at slow, 0.99 %/V at fast. At slow the 1x branch kept only 0.09 V of drain. Failed.
2. The wide-swing form, a second cascode xc2 on the diode side so that both PMOS halves see the same drain voltage:
   0.07 %/V at typ and 0.34 %/V at slow, but 2.52 %/V at fast, where vbp sits only 0.37 V below vdd at 125 C and
   left xc2 0.03 V of drain. Rejected: the diode's 0.19 to 0.34 V difference over the corners has no room there.
3. Back to a plain diode with xc1 alone, and the cause of the weak tracking found: a plain NMOS copy has an Early
   voltage of 2 to 10 V in these models even at L = 8 um (halo implants), so vq and vcp followed vdd at only 0.87 to
   0.92 V/V. A self-cascoded copy (1/4 under 8/1, both on vbn) gives 0.99 V/V at all three corners (scratch device
   runs). With a 0.15/10 diode: 0.29, 0.68 and 2.27 %/V; with 0.15/20 (two 0.15/10 in series), which puts the 1x
   branch's drain 0.25 to 0.45 V below vdd: 0.19, 0.31 and 2.24 %/V.
4. The fast term traced: d2 sat at xma's Vgs, 0.105 V, against s2 at 0.07 V, so m2 worked in triode at fast and
   125 C and d2's 3 mV/V moved Ibase 2 %/V. xma at 0.6/5 (W/L 0.12) lifts d2 to 0.25 V there and keeps mc2 0.16 V
   of drain at slow: 0.21, 0.37 and 0.23 %/V. The rsil segments went from 42.22 to 40.58 um to bring Ibase back to
   10.3 uA at typ, since xpc's current no longer reaches m1.

At 1 MHz the schematic then gave 5.5 to 18.6 %/V. vcp no longer followed vdd (0.19 and 0.34 V/V off at slow in the
two outputs), and the TC groups' gate lines, reaching vbp through 0.3 um pass gates, sat 46 mV/V off against their
wire loads to vss. A 0.3 pF bypass on vcp and on vq, 2 um NMOS pass gates on the TC lines (on with their gate at vdd,
so their channel adds to vdd), mc2 from 16 to 8 um and 10 pF from vbp to vdd in the core gave 2.9/3.4, 3.6/4.1 and
2.1/2.8 %/V (out1/out2 at typ, slow and fast).

### Extracted

With both leaves drawn anew the first extracted run gave 7.9 to 8.4, 10.3 to 10.8 and 5.9 to 6.5 %/V at 1 MHz
(`signoff sim ... psrr`, extracted leaves): vbp sat 7 mV/V off vdd. The extracted netlists put about 150 fF of
wiring between vbp and nodes held to vss (the spine beside vss and vbn, channel tracks beside d2, vcn and vss).
Three repairs, each measured on the extracted deck at slow:

1. vcp's and vq's bypasses from 0.3 to 1.2 pF: 8.8/8.9 %/V; adding another 10 pF on vbp as well: 7.1/7.4 %/V.
2. vdd shields: in each channel that holds vdd, vbp, vcp and vq run between the vdd track and a vdd shield of their
   own, and on the spine beside vdd. vbp's wiring to vss-held nodes fell from about 150 to about 55 fF: 5.3/5.7 %/V.
3. 20 pF from vbp to vdd in the second output's block, as in output 1's mirror: 3.6/4.1 %/V at slow, 2.9/3.7 at
   typ and 2.0/3.3 at fast.

The 1.2 pF bypasses then held the core's start-up (vq, charged by its 0.1 uA copy while vbn is still low, left xc1
nearly off) and the outputs' wake (vcp comes down from near vdd after pd) past 15 us at slow and 125 C. Both are back
at 0.3 pF, which gives 4.37/4.60 %/V at slow (scratch `signoff sim` of the extracted deck). Even so the core came up
half-started at slow and -40 C with the second output at 2.5 uA after 30 us in ctat_startup: with vq a threshold
below vdd at zero current, xc1 let the 1x branch feed m1 only through its subthreshold current. xbyc, a PMOS on
sense, joins y1 to vbn while the start-up is active; ctat_startup then settles in 6.4 us at worst and bias_startup
in 9 to 11 us at slow and 125 C (extracted).

### Power-down

pd is static CMOS on vdd, high for off, with an inverter in each of tektrim_bias and tektrim_ctat. With pd high
PMOS clamps hold vbp and vbc at vdd, NMOS clamps hold vbn, vcn and the CTAT loop's b at vss, the start-up's pull-down
stack takes pd's inverse on its gates, and a PMOS holds sense at vdd, so both injectors stay off; when pd falls the
pull-down takes sense low and the injectors fire as from a supply ramp. The pd deck takes the supply current from
the transient, as the mean over the 10 us before the wake, and the wake against the pd-low operating point.

pd_idd_hot misses at fast and 125 C. Recorded attempts (scratch pd runs at fast and 125 C):

1. The clamps alone: 2.60 uA against 2 uA. Split by an ammeter in each block's supply: the tree 1.17 uA, the decoder
   0.53 uA, the bias block 0.56 uA, the CTAT loop 0.19 uA, the second output 0.09 uA and the array 0.05 uA. The tree's
   share is its twelve steer cascodes (10/2 at Vgs 0, 103 nA each) leaking into the drains of its off sinks; the bias
   block's is the clamped vbp leaking through mc2 and m2's 128 um into the resistor (wide lv NMOS leak 30 to 50 nA
   an um at Vgs 0 there, nearly whatever their length).
2. mc2's gate held at vss with pd high: 2.55 uA.
3. mc2 from 16 to 8 um (which also lowers vbp's capacitance to vss): 2.36 uA in the schematic, 2.38 uA extracted.

The tree and the decoder alone take 1.70 uA of the 2 uA, neither is changed by this repair, and the reference's own
blocks would have to fall from 0.68 to under 0.3 uA with vbp and vbc held at vdd as the plan asks. The row stays in
signoff/pending with its figure. pd_idd_typ is 38.9 nA at 27 C.

The wake is slower than a supply ramp, since vq and vcp start near vdd rather than at zero and come down through
their 0.1 uA copies: 14.7 us at slow and 125 C with the 0.3 pF bypasses (17.8 us with 1.2 pF), against 20 us
(extracted).

### The core's regulation loop

The loop bench cuts the regulated cascode at mc2's gate (in the drawn block every finger of mc2 with its gate on vcn).
Cut at xma's gate instead, the return ratio read -180 degrees at 1 Hz: xma's current is its load's, a copy of Ibase,
so its gate voltage is held by that current and the small pull of d2 on Ibase through m2's Early voltage sets the sign
of the voltage run, whose gate moved by -0.0104 V against 1 V in the series source.

## Drawn second output, CTAT loop and tree

### Gate area of the tree (R-33)

The tree's schematic held 11,351 um2 of gate against the 7,400 um2 of sink gate that its 200 x 120 um area was set
for. The sinks and the input diode alone hold 8,424 um2 (26 segments of 36/9), and they set the copy sigma, so the cut
was made outside them.

- **First trial, not kept.** Every unit's amplifier bias halved (the bias copy at 4.5/9), its xa at 3/10 and its 1 pF
  capacitor at 5/10, the input's alike, took 1,120 um2 away. Every tree row stayed met, but tree_copy_range went from
  -0.50 to -0.78 % at fast, tree_enable_peak from 0.25 to 0.39 % and tree_startup_peak from 1.24 to 1.55 (`signoff
  sim` of the loop, tree_enable, tree_startup, tree_compliance and tree_range benches, tree schematic, both leaves
  extracted). The input loop's gain at hot, which R-36 asks back, falls with a smaller bias, so the bias stays.
- **Compensation alone.** The thirteen 10/10 capacitors left every regulation loop 83 to 87 degrees of phase margin,
  far more than it needs. At 5/5 the margin fell to 69 degrees (fast, 125 C), but tree_enable_peak rose from 0.25 to
  0.84 % at fast, against its 1 % limit: the cascode gate that an enable edge connects to a shares its charge with a
  smaller capacitor, a dips further, and the dip reaches the gate line through the sink. At 6/6 the peak was 0.60 %,
  at 7/7 0.45 % (`signoff sim` of tree_enable at fast, tree schematic, both leaves extracted).
- **Kept: 7/7.** The thirteen capacitors at 7/7 take 663 um2 away, which leaves 10,688 um2 of gate. With them the loop
  bench gives the units 78.9 degrees and the input 78.4 degrees at fast and 125 C (80.7 and 82.5 degrees at -40 C),
  tree_copy_range is -0.507 % at fast (-0.503 % before), and the tree settles from a 10 us ramp in 11.40 us at slow and
  125 C with a peak of 1.0 (11.36 us and 1.24 before; `signoff sim` of the loop, tree_range and tree_startup benches,
  tree schematic, both leaves extracted).

### Drawn second output (tektrim_tc)

layout/tektrim_tc.py draws output 2 as the array script draws output 1, with the TC groups in the main device. It
measures 137.3 x 147.1 um (the script's own print, and the tc_width and tc_height rows of the tektrim_tc
configuration). The PMOS grid is the array's 13 x 7 with the main device split:

```
M 3 M d M M b M M d M 3 M
M 2 M c M R M R M c M 2 M
D M 3 M d M 1 M d M 3 M D
D M M M B 0 a M M D M M D
```

and its mirror image above (M main on vbp, a to d the TC groups on k0 to k3, 0 to 3 the source bits, R the sink
reference, B the cascode bias unit, D a dummy). TC bit 0 takes the centre, so source bit 0 and B sit beside it as
singles. 49 main units around a taken centre cannot pair off by mirroring, so three unpaired main units at -3, +1 and
+2 in the middle row balance each other, and the mirror image of the one at -3 is a dummy at +3. Every other group
has its centroid at the centre. The NMOS grid and the periphery are the array's, through functions that both scripts
call.

- **Too wide.** The array's cascode row with eight bypass gates ended at 142.5 um, and this block's spine holds 39
  lines against 30. The 16 bypass gates are split 6 and 10 over the two periphery rows.
- **TC switches in the switch row.** Their 14 tracks would have made the block 150.6 um tall. They sit in a row of
  their own beside the NMOS periphery, with their channel below the periphery's.
- **TC lines beside vss.** Unshielded in the switch channel they had 25 to 33 fF each to vss or logic nodes. They run
  between vdd shields there and beside the shielded lines on the spine.
- **Supply rejection with the block drawn.** With tektrim_tc and tektrim_ctat extracted, psrr_1mhz at slow rose to
  4.70 and 5.09 %/V (iout, iout_tc) against 3.54 and 3.59 %/V with the second output's schematic (`signoff sim` of
  the psrr bench at slow, the tree as schematic). vdd - vbp moved 3.04 mV/V against 2.12 mV/V. Moving the wiring
  capacitance of vbp and of the TC lines onto vdd in a copy of the extracted netlist brought vbp back to 2.13 mV/V,
  and moving that of vcp or x did not. At TC code 0 the TC lines sit on vbp through their pass gates, and in the grid
  channels k2 ran beside pc (30 fF), while on the spine k3 ran beside vcp (17 fF), both drains that move against
  vdd. The grid channels now put the TC lines and the source bits' lines next to vbp's shield, and the spine puts
  vcp left of vdd: 4.45 and 4.48 %/V at slow.

### Drawn CTAT loop (tektrim_ctat)

layout/tektrim_ctat.py measures 68.1 x 68.9 um. The sixteen PMOS units are a 4 x 4 grid (ABBA, BAAB and their mirror
image, A the vbc diode, B the b branch) in a dummy ring, with the start-up PMOS and the vbc bypass above it in one
NWell. The rppd string stands beside it as twelve segments with a dummy at each end in a ptap ring. Below, four
NMOS rows hold the pull-down stack in pairs, with m1 (one strip of four 0.7 um gates, two stacks of two sharing the
vss diffusion), m2 and the power-down devices at their ends.

- **m2 as one 8/1 device.** Its row stood 4 um taller and the block 72.9 um tall. m2 is two 4/1 fingers, in the
  schematic as well.
- **rppd bodies 0.9 um apart.** EXTBlock and pSD left 0.04 um gaps beside the heads (EXTB.b and pSD notch errors);
  at 1.0 um Sal.b and EXTB.c failed. At 0.85 um every layer merges across neighbours.

### Drawn tree (tektrim_tree)

layout/tektrim_tree.py measures 199.6 x 119.5 um. Each unit is a band drawn along x and the whole cell is mirrored
about the diagonal at the end, so the units stand as columns with the gate line across them. A unit's sink is one
strip of eight 9/9 fingers in the order b b a a a a b b, between two dummies with every terminal on vss, and above it
the amplifier column (xa, xcp), the cascode column (xc and xt as two 5 um fingers) and the load column in one NWell
strip that crosses every band. The bands run units 0 to 5, the input, the bias copy, units 6 to 11, at a pitch of
14.6 um. vss runs as two 8 um Metal3 bars over the sink strips' vss diffusions, so that a sink's current leaves
without running along its channel, and the gate line as a 1 um Metal3 bar over the gate contacts.

- **Floorplans on paper.** Columns of one-finger strips came to about 200 x 140 um, and a strip a band with 9 um long
  dummies to about 200 x 138 um. The dummies are 9/1: a 9 um dummy costs 16 um of height, and every unit has the
  same ones.
- **pSD.b in the copy band.** The tie bar's pSD lay 0.18 um from the bias diodes'. The bar stops on either side of
  that NWell island.
- **M2.d.** A one-pin track had 0.142 um2 of Metal2. Every track now runs at least 0.5 um between via centres.
- **V1.c1.** After the bar was cut, the vss via stacks landed where it had been. They follow the bar's real spans.
- **The planted enable fault.** The gate-switched enable of unit 11 needs two more devices in its band, and the band
  has no room for their lanes. The fault's two switches take the places of unit 11's sink dummies instead.

The drawn tree keeps the other outputs within 0.58 % at fast while out11 is disabled and enabled (tree_enable_drawn,
`signoff run signoff/tektrim_tree.toml`), against 0.45 % with the schematic.

### Sign-off with every analog block drawn

With the three new blocks extracted in every bench, a first local `signoff run signoff/tektrimref.toml --only spec`
took 1,403 s against 1,238 s in the last clean-clone run, and its runs' own times added up to about 11,900 s. The
rest of `make test` (five analog configurations, pytest) runs beside it on the same eight cores, so .ci/run would have
gone past 30 minutes. What was tried and what was kept:

- **KLU, not kept.** `.option klu` made one extracted steps run 18 % faster (30.2 against 24.6 s, the 32 currents
  within 1e-6 relative) and one start-up run 9 % faster. In the next local `make test` one of the 120 steps runs at
  slow and -40 C failed every fallback of its first operating point, with KLU's "singular matrix" warnings during gmin
  stepping. The sparse solver stays.
- **A looser reltol in the steps sweep, not kept.** reltol=1e-4 in place of 1e-5 saved 3 % of a steps run.
- **Model groups.** The model bench perturbs every MOS group of the blocks that its block runs instantiate. An
  extracted block gives each finger its own junction areas and may put a finger's drain on either side, so the drawn
  CTAT loop and tree split into many more groups than their schematics, and one model run took 339 s against about
  142 s. Groups now ignore the junction terms and the side of the drain.
- **One trim bench for the reference and the tree.** The trim bench trimmed the reference into the tree's
  equivalent, the tree_trim bench trimmed it again into the tree for the tree's input and trimmed rows, and the tree
  bench read the copies at code 00000, each with 40 samples at every corner: 369 runs. The trim bench now trims the
  reference into the tree itself and prints the tree's copies, its input voltage and its trimmed outputs as well, so
  trim_27c, the function rows, tree_copy, tree_input, tree_input_ends and tree_trimmed read the same 129 runs. The
  copies are now read at the trimmed code, within 1 % of 10 uA, rather than at code 00000.
- **The pd deck.** With the tree drawn the pd transient stopped in power-down at typ and -40 C (timestep too small on
  a load's line), with and without KLU. gmin=1e-13 in the deck, or rshunt=1e12, let it through; rshunt would add
  its own current to the pd supply figures, so the deck takes the smaller gmin.

Planted faults on the drawn blocks:

- A schematic patch no longer reaches a drawn block, so tc_bit_on_vbp, ctat_injector_off, ctat_startup_on_pd and
  tree_enable_gate_switch patch the block's drawing script as well and rebuild the layout (`make layout`), as
  startup_pulldown did for the bias block. ctat_injector_off and tree_enable_gate_switch moved to the configurations
  of their blocks, where ctat_startup and tree_enable_drawn catch them.
- startup_pulldown shortens the shared start-up's pull-down, which the CTAT loop's drawing draws as well. The CTAT
  script now lays out however many pull-down strips there are, so both drawings follow the patched schematic.
- ctat_startup_on_pd was judged on pd_wake_blocks. With the CTAT loop drawn, the loop wakes within 9.1 us with its
  injectors held off as without (4.45 against 4.43 us at fast and -40 C, 9.07 against 9.06 us at slow and 125 C), so
  the row no longer sees it. The same fault leaves both injectors on while pd is high, which takes the supply current
  in power-down to 28.7 uA at typ and 27 C (`signoff sim` of the pd bench on a patched copy), so it is judged on
  pd_idd_typ now.
- A spacing fault in the tree script (its Metal2 lanes at the narrow spacing) was tried for the rules bench, but the
  script's own track check refuses to draw it, and a bench that errors is not a catch. The new scripts check their
  own Metal2 and Metal3 spacing, so their planted faults are the connectivity faults above.

.ci/run on a clean clone of the commit that drew the three blocks (343cf1c), with an empty HOME and TERM unset, was
green in 2,589 s. The five analog configurations ended SIGNOFF PASS (DRC 0, LVS matched, each row met, three planted
faults caught), tektrimref ended SIGNOFF OPEN on tc_level and pd_idd_hot alone, and its five planted faults were
caught. That is over the 30 minutes aimed at: tektrimref's rows took 1,799 s and its faults 789 s. The faults' runs
went one corner after another, so the sink-unit fault's three model runs (about 280 s each, against 142 s before the
blocks were drawn) set the 789 s. Every run is slower with the three blocks extracted: a trim operating point of the
whole circuit took 7.3 s, and 6.2 s with the extracted blocks' 338 dummies whose every terminal sits on one net taken
out of a copy of the netlist (scratch ngspice run; the dummies carry no current, but each is a PSP instance). What is
left to try: fewer or cheaper operating points in the model bench's whole-circuit comparisons, the faults' corners
side by side, and a cheaper solve of the steps sweep.

Against the run before, these figures moved by more than their printed scatter (the same run against the clean-clone
run of 2112806):

- The settling of iout after the second word and the TC code change together went from 0.89 to 2.85 us (slow,
  -40 C), still far inside 20 us. We did not trace it further than the drawn second output and CTAT loop.
- The CTAT loop's phase margin went from 56.5 degrees at 99.8 MHz to 72.5 degrees at 26.5 MHz (fast, -40 C) with the
  loop drawn and extracted. We did not split the change between its wiring and its redrawn m2.
- tree_enable_peak went from 0.25 to 0.58 % (fast), from the 7/7 capacitors (0.45 % on the schematic) and the drawn
  tree. tree_off went from 4.04 to 5.72 nA (fast, 125 C).
- The worst copy of tree_copy went from -0.854 % (fast) to +0.734 % (slow), now read at the trimmed code, and
  tree_trimmed from -1.731 to +1.561 % (fast).

### Sign-off time with every block drawn

A later clean-clone .ci/run of 4a4402a (empty HOME, TERM unset, nothing else running but scratch runs of one core
for part of it) took 3,117 s: tektrimref's rows 2,069 s and its faults 1,046 s, with 17,517 s of user time in all.
The landing run of the same commit took 2,252 s (rows 1,564 s, faults 687 s) and failed on a pytest case, below.
From the load average every 15 s, the rows kept all eight cores busy from about 8 to 34 minutes, and the faults ran
on one or two, so the time goes to two things: the sum of the runs, and a tail in which the sink-unit fault's three
model runs went one after another on one core each (signoff gives each of a configuration's faults the cores divided
by the number of faults, 8 // 5 = 1).

What one run costs (scratch ngspice runs of the sign-off's decks):

- A steps run solves its 1,025 sweep points in 3,719 Newton iterations, 3.6 a point, and 46 of its 58 s go to
  loading the devices, 12.5 ms an iteration for about 1,300 PSP instances. The sweep's first operating point takes
  1.4 s.
- Every `op` starts afresh. On the trim deck with the tree, an operating point took 265 iterations at code 00000
  and 451 at the other codes, with or without a `reset` between them, and a second `op` with nothing changed took
  513 iterations without noopiter. A DC sweep of the temperature solves each point from the one before in 3.7
  iterations a point in steps of 1 K and 6.6 in steps of 5 K.
- 338 of the 1,300 MOS in the whole circuit are dummies whose every terminal sits on one net. Taken out of a copy of
  the extracted netlist they cut a steps run's analysis from 57.7 to 38.4 s, and they also moved sample 4's
  code-00000 current by 0.4 %, because each dummy takes its own mismatch draw and the draws of the devices after it
  shift. The netlist is signoff's extraction, so the dummies stay.

What was changed, with no row, sample or corner less:

- The plan's targets beyond the specification now run in their own configuration, signoff/tektrimref_targets.toml,
  beside tektrimref: the loops, the second output's trim, steps and start-up bench, supply rejection, power-down and
  the tree's own benches, with the planted TC and power-down faults. The rows that read the trim, start-up and model
  benches stay with tektrimref, so no bench runs twice. Both take the whole reference from signoff/drawn/top.toml.
- The model bench perturbs each MOS group from one state and solved the unperturbed operating point again for every
  group. It now solves it once a state, which took a model run at typ from 361.9 to 316.4 s (scratch run of the
  bench on the sign-off's typ netlist). Since an `op` converges within its tolerance by a path of its own, a few
  group sigmas moved in their last printed digit (xm1's chord sigma 28.29 to 28.30 ppm/K) and worst27_pct from
  0.8710 to 0.8711 %.
- tc_trim verifies the trimmed part with one DC sweep of the temperature at each supply end, every 5 K from -40 to
  125 C (34 points, against seven temperatures before). A run at typ took 44.3 s against 58.5 s before (`signoff sim
  ... tc_trim --corner typ --samples 0 -j 1`), with the same codes and chords and tc_drift_pct 0.7073 % against
  0.7076 %. The sweep's point at 1.32 V and 125 C gave 10.0050 uA against 10.0057 uA from an `op` there, within the
  relative tolerance of 1e-4.
- Clean-clone .ci/run of 999f846 (the configurations split, tektrimref on 12 cores, the TC sweep; empty HOME, TERM
  unset): green in 2,628 s, with 17,529 s of user time. tektrimref's rows took 2,282 s and its faults 346 s, now in
  one wave. tektrimref_targets ended at 1,330 s. The tail is tektrimref's: its locked rows queue the start-up and
  model benches after the 129 trim and 120 steps runs, so the three model runs started at 1,911 s and ran with little
  else beside them, and the model fault followed.
- A next clean-clone .ci/run of 9c6af9e gave tektrimref 16 cores, tektrimref_targets 8 and each analog leaf 4, to
  let the reference's queue reach its model bench sooner. It was green in 2,783 s with 18,296 s of user time: with
  up to 37 runs sharing eight cores every run took longer, the model runs started at 1,801 s and took 607 s. That
  split of the cores was not kept, and make test gives tektrimref 12 again.
- test_time_out_ends_the_children failed in the landing run: the killed `sleep` was still running when the test
  looked, since SIGKILL takes effect when the process is next scheduled and all eight cores were busy. The test now
  looks up to 500 times, 10 ms apart, and checks that the process under that id is still the `sleep`.
- The final clean-clone .ci/run of 69a670e (tektrimref on 12 cores, the others on eight; empty HOME, TERM unset)
  was green in 2,486 s with 17,278 s of user time. The five analog configurations and tektrimref ended SIGNOFF PASS,
  tektrimref_targets SIGNOFF OPEN on tc_level and pd_idd_hot alone, and all eight planted faults were caught. Every
  row printed the same worst figure as the run of 343cf1c. tektrimref's rows took 2,205 s and its faults 280 s;
  tektrimref_targets ended at 1,362 s. The steps runs ran from 662 to 1,762 s, the start-up runs from 1,703 to
  2,057 s and the model runs from 1,909 to 2,204 s.

So the run stays over 30 minutes on this machine. Its user time alone fills the eight cores for 36 minutes, and the
tail is the model bench, which the locked rows queue late, and its planted fault. What is left to try: fewer Newton
iterations in the steps sweep (120 runs of about 46 s alone, a third of the user time), a trim walk that reaches its
second and third codes by a forced sweep from the first in place of two fresh operating points, and the start-up
deck's cases set by `alter` of its sources in place of `alterparam` and `reset` (about 3 s a reset, eight a run).

## Open points

- .ci/run takes 2,486 s with every analog block drawn, over the 30 minutes aimed at (Sign-off time with every block
  drawn, above).
- The decoder leaks 1.1 nA at typical and 27 C, inside its 10 nA budget, but 160 to 270 nA at fast and 125 C
  (scratch ngspice run of the mapped netlist). One kit inverter alone leaks 5 to 15 nA there, so no mapping meets
  10 nA hot. The supply limit of the specification is set at typical only.
- The operating points of the Python benches still take the gmin fallback; those of the steps decks take it at the
  first code only (R-17 and R-23 above).
- In the rerun of `make tc-yield` one of the 40 fast samples drifts 1.2117 %, just over the 1.2 % target, and the
  model puts 99.90 % of its fast samples inside; the rows of CI hold on their 10 samples a corner. The output's supply
  term was about a third of that drift; the supply-rejection repair (R-31) cut it from 2.9 to 0.25 %/V at fast, and
  `make tc-yield` has not been rerun since.

## Bench run times

Wall time of one `signoff sim CONFIG BENCH --corner typ --samples 0 -j 1` of each bench, two such commands at a time
on 8 cores. Before is the landed design with tektrim_array extracted and the start-up and core as schematics, with
the options reltol=1e-4, gear and itl1=250. After is this design, with both drawn blocks extracted and noopiter and
gminfactor=3 added. The start-up bench makes six runs at typical (10 us and 1 ms ramps at 27, -40 and 125 C), and its
figure is for all six. The array and bias benches run at their rows' conditions (1.08 V and -40 C, and -40 and
125 C).

| Bench | Before | After | Runs in the sign-off |
|---|---|---|---|
| trim | 5.3 s | 4.1 s | 123 (function rows and trim_27c) |
| trim_range | 36 s | 25 s | 3 |
| steps | 34 s | 17 s | 120, at 1.08 V and -40 C (29 s a run) |
| compliance | 5.5 s | 4.3 s | 3 |
| startup, six runs | 183 s | 220 s | 14, and the planted start-up fault (6) |
| array (tektrim_array configuration) | 32 s | 31 s | 3 |
| bias (tektrim_bias configuration), two runs | | 22 s | 6 |
| model | 67 s | 34 s | 3, and the planted model fault (3) |
| rules | 4.6 s | 11 s | 1, and the planted layout fault |
| logic | 1.1 s | 1.0 s | 1, and the planted logic fault |
| flow | 38 s | 39 s | 1 |

With the second output, the steps decks became one DC sweep each (R-23, attempt 5). One run of each, with the same
command and two at a time, old deck (one `op` a code) and new deck side by side:

| Bench | One `op` a code | One DC sweep | Runs in the sign-off |
|---|---|---|---|
| steps | 51.3 s | 27.0 s | 120, at 1.08 V and -40 C |
| tc_steps | 62.6 s | 31.2 s | 3 |
| array (tektrim_array configuration) | 53.4 s | 28.7 s | 3 |

The extracted bias block adds 219 devices, 72 of them shorted dummies, and 486 wiring capacitors to every deck, so
the decks that the options barely speed up (the transients of the start-up bench, and the steps decks at -40 C) are
no faster or slower than before. The rules bench now draws both blocks.

### Bias tree benches

One `signoff sim signoff/tektrimref.toml BENCH --corner typ --samples 0` each, with nothing else running unless said:

| Bench | One run | Runs in the sign-off |
|---|---|---|
| tree | 7.2 s | 120 (tree_copy) |
| tree_range | 19 s (three other simulations running) | 3 |
| tree_trim | 26 s, then 11.2 s with a node set on the tree's input | 120 (tree_input and tree_trimmed) |
| tree_compliance | 7.4 s (three other simulations running) | 3 |
| tree_enable | 18.2 s (three other simulations running) | 3, and the planted enable fault (3) |
| model | 156 s, then 124 s with the tree's devices taken from the netlist | 3, and the planted model fault (3) |

The first operating point of tree_trim fell through dynamic and true gmin stepping to source stepping once the
second output was loaded by the tree's equivalent, which took 20 s. The node set of 0.33 V on the tree's input
removed that, and the trimmed run no longer repeats the operating point of its final code.

### Benches added with the review of the second output and the tree

One `signoff sim signoff/tektrimref.toml BENCH --corner typ` each, its runs at the rows' conditions two at a time,
with other scratch simulations running beside them:

| Bench | Runs at typ | Wall time | Runs in the sign-off |
|---|---|---|---|
| tc_trim, twelve temperatures at three supplies | 1 | 82 s | |
| tc_trim, seven temperatures at the supply's ends | 1 | about 38 s (six at a time) | 33 (10 samples and the nominal part a corner), and the planted TC fault (3) |
| startup, with the TC code 15 and kick cases | 4 | 83 s | 12, and no planted fault |
| ctat_startup | 2 | 13 s | 6, and the planted injector fault (6) |
| tree_startup | 2 | 28 s | 6 |
| loop | 2 | about 20 s a run | 6 |
| model, with perturbations at three temperatures | 1 | 142 s (124 s before) | 3, and the planted model fault (3) |

## Sign-off run on a clean clone

.ci/run on a clean clone of the commit that added the bench run times, with an empty HOME, ended green: SIGNOFF OPEN
for both configurations with only the rows of signoff/pending open, and the wall time printed as 2,993 s. That is
over the 20 minutes aimed at for this stage. The tektrimref sign-off took 2,432 s for its rows, of which the 120
steps runs took about 1,660 s and the 14 start-up runs about 610 s, and 465 s for the two planted faults. Both
faults were caught: startup_pulldown (two 0.15/10 segments in place of the pull-down stack) fails startup_10us, and
wide_spine_spacing fails rule_wide_metal. With eight runs at a time each steps run took 90 to 120 s, against 45 s
alone. Single scratch simulations ran beside the sign-off for about 15 of its 50 minutes.

The steps runs are bound by the gmin fallback of their 32 operating points (R-17 above). The start-up runs are bound
by the transient step. One start-up run at typical, 125 C and a 10 us ramp took 310 s with the step held to a
thousandth of the ramp and 92 s with a largest step of a hundredth of the ramp and 50 ns in the code-change runs, and
gave the same figures to 0.006 us and 0.001 uA (settle_us 0.5024 and 0.5084 us, idd_max_ua 23.436 and 23.437 uA,
code_settle_us 1.8893 and 1.8876 us; scratch `signoff sim` runs of the extracted deck). The start-up deck now takes
the larger step, but at most 1 us. With 10 us steps on the 1 ms ramp the slow run at -40 C stopped with a timestep
too small at 329 us, on the supply node, in the first sign-off run after the change. With the 1 us cap the 1 ms runs
take the same steps as before.

The first .ci/run after the model, logic and flow were added (clean clone, empty HOME) took 2,001 s and failed, because
the 1 ms start-up run at slow and -40 C stopped with a timestep too small (see above). With the step capped at 1 us
the next .ci/run on a clean clone was green in 2,078 s: SIGNOFF PASS for tektrimref with all 17 rows met and all four
planted faults caught (startup_pulldown, wide_spine_spacing, decoder_sign_unmasked_source and sink_extra_unit_gate,
290 s), and SIGNOFF OPEN for tektrim_array with only array_steps open (the 'tool:' row of signoff/pending). The
rows of tektrimref took 1,696 s, most of it the 120 steps runs, whose operating points all take the gmin fallback
(R-17 above). That is over the 30 minutes aimed at. None of the solver options tried above shortens the steps runs,
and the specification fixes their number, so the wall time stands as measured.

After small code clean-ups (one shared setting helper, vector reads in the session, the start prediction of
closest_code), .ci/run on a clean clone with an empty HOME was green again in 2,312 s, with every figure of the
README table unchanged to the printed digit and all four planted faults caught. The rows took 1,908 s this time
against 1,696 s, for the same runs.

With the bias block drawn, the analog configurations corrected (R-20) and noopiter with gminfactor=3 (R-23), .ci/run
on a clean clone of the commit that drew the bias block, with an empty HOME and nothing else running, was green in
806 s (804 s printed). All three configurations ended SIGNOFF PASS: tektrim_array (DRC, LVS, extraction and
array_steps, 1.5548 to 1.5773 %), tektrim_bias (the same checks and bias_startup, 2.00 us at slow and 125 C) and
tektrimref (17 rows in 640 s, four planted faults caught in 102 s). signoff/pending holds no row.

Against the run before, these figures moved by more than their printed scatter:

- The worst trim_range error went from +3.03 % (slow) to +3.53 % (fast). The nominal fast part now trims to code -11
  in place of -12, because its Ibase fell by 0.5 % with the resistor heads, so it sits +0.69 % above 10 uA at 27 C
  in place of -0.72 %, and the rise to 125 C adds to that residual.
- The smallest step over the 40 samples went from 1.341 to 1.266 %, and the mean sink-to-source unit ratio from
  1.0034, 1.0056 and 1.0006 to 1.0052, 1.0075 and 1.0022. The pair's eight m2 instances, the four sense instances and
  the 24 resistor segments each draw their own mismatch now, so every sample of the fixed seeds falls differently.
- The slowest start-up after a 10 us ramp went from 3.88 to 3.35 us (slow, 125 C). The core's estimated wire loads
  gave way to its extracted wiring, and its pair and resistor are split as drawn. We did not run the two changes
  apart.


With the second output, the steps decks as one DC sweep and the retry of a failed operating point (R-23), .ci/run on
a clean clone of that commit, with an empty HOME, was green in 1,118 s. tektrim_array and tektrim_bias ended SIGNOFF
PASS (array_steps 1.5547 to 1.5774 %, bias_startup 2.93 us at slow and 125 C, the start-up fault caught in 29 s).
tektrimref ended SIGNOFF OPEN with only tc_level open, the one row of signoff/pending: its 27 rows took 787 s and its
four planted faults 216 s. A helper's block-level simulations of the bias tree ran beside it, at most three
single-thread ngspice runs at a time.

Against the run before, the second output moved these figures:

- The supply current at typical rose from 22.8 to 37.6 uA, since the CTAT loop, its injector and the second output
  draw their own currents.
- The trim runs give a sigma of Ibase over the 40 samples of 1.36, 1.38 and 1.34 % at typ, slow and fast, against
  1.07, 1.09 and 1.06 % before and 1.11 % from the model's kit terms. The deck holds about 1.8 times the devices
  now, so the fixed seeds' draws fall differently, and 40 samples give a sigma only to about 11 % of its value. We
  did not establish the cause, and no larger sample count was run. The run after the bias tree was added, with the
  tree's equivalent as every bench's load and so again other draws, gave 1.14, 1.16 and 1.12 %.
- The worst trim_range error went from +3.53 to +3.16 % (fast), the smallest step over the 40 samples from 1.266 to
  1.317 %, and the slowest start-up after a 10 us ramp from 3.35 to 3.75 us (slow, 125 C), where the CTAT loop's
  start-up now shares the supply ramp.

With the bias tree, .ci/run on a clean clone of the commit that added it was green in 1,902 s, over the 30 minutes
aimed at: tektrimref's 35 rows took 1,234 s and its five planted faults 507 s, the model fault alone about 250 s. The
runs' own times summed to 9,660 s of CPU for the rows, of which the 120 steps runs took 3,825 s, the 120 tree_trim
runs 1,433 s, the 123 trim runs 1,035 s, the 14 start-up runs 1,093 s and the 120 tree runs 699 s. The node set on the
tree's input, the single final operating point of tree_trim and the model's tree devices from the netlist then
brought the next .ci/run to 1,647 s, but in that run one of the 120 steps runs failed at the shortened span of u
(Operating points, R-23), so it ended SIGNOFF FAIL. The span is back at 4.

With the span back at 4, .ci/run on a clean clone of that commit, with an empty HOME and nothing else running, was
green in 1,496 s. tektrim_array and tektrim_bias ended SIGNOFF PASS (array_steps 1.5548 to 1.5773 %, bias_startup
2.96 us at slow and 125 C). tektrimref ended SIGNOFF OPEN with only tc_level open: its 35 rows took 1,016 s and its
five planted faults 344 s, all five caught (tree_enable_gate_switch by tree_enable_peak at 11.5 to 17.2 %). Every row
of the bias tree is met, and the README and datasheet figures come from this run.

With the repairs after the review of the second output and the tree (R-26 to R-34), .ci/run on a clean clone of the
commit that sized the CTAT loop's m1 at W/L 2, with an empty HOME and TERM unset and nothing else running, was green
in 1,540 s. make test now runs the three configurations side by side. tektrim_array and tektrim_bias ended SIGNOFF
PASS (array_steps 1.5548 to 1.5773 %, bias_startup 2.96 us at slow and 125 C, the start-up fault caught). tektrimref
ended SIGNOFF OPEN with only tc_level open, the one row of signoff/pending: its 44 rows took 1,135 s and its six
planted faults 374 s, all six caught (ctat_injector_off by ctat_startup at 30 us, tc_bit_on_vbp by
tc_bracket_c15_nominal at -94.8 ppm/K). The README and datasheet figures come from this run. A second .ci/run on a
clean clone of the commit that wrote them into the docs, under the same conditions, was green in 1,569 s (rows
1,153 s, faults 385 s) with every value of spec/values.csv the same.

Against the run before, these figures moved by more than their printed scatter:

- The CTAT loop's m1 went from one device to four, so every sample of the fixed seeds draws differently: the sigma of
  Ibase over the 40 trim samples is 1.08, 1.10 and 1.05 % at typ, slow and fast (1.14, 1.16 and 1.12 % before), the
  smallest step over the 40 samples 1.277 % (1.317 % before), and the tree's worst copy +0.80 % at slow (-0.75 % at
  fast before).
- The model draws the core's mismatch at each fit temperature, so its 10,000 samples of output 1 spread further over
  the range: worst +4.34 % at fast, against +3.47 % when each sample kept its 27 C error.
- The peak supply current at typical rose from 37.6 to 40.1 uA. It comes from the new TC code 15 case, whose words
  (01000 and 00111) raise both outputs; the cases at codes 00000 and 11111 peak at 37.6 uA as before (start-up
  traces of the sign-off run at typ and a 10 us ramp).

With the supply-rejection repair and the power-down pin, .ci/run on a clean clone of 59b43b0, with an empty HOME and
TERM unset and nothing else running, was green with a make test wall time of 1,742 s, about 30 minutes in all with the
set-up: too close to the 30 minutes aimed at. tektrim_array and tektrim_bias ended SIGNOFF PASS (array_steps 1.5535 to
1.5757 %, bias_startup 10.34 us at slow and 125 C, the start-up fault caught). tektrimref ended SIGNOFF OPEN on
tc_level and pd_idd_hot, the two rows of signoff/pending: its 52 rows took 1,238 s and its seven planted faults 486 s,
all seven caught (ctat_startup_on_pd by pd_wake_blocks at 30 us, fast and -40 C). Every value of spec/values.csv
outside the pd rows, whose deck had changed, matched the make test run before it. Two changes then cut the wall time without a row or a sample less: the pd deck runs 50 us instead of 80 us with a largest
step of 100 ns (57.6 s against 92.5 s for its seven runs alone, pd figures within 0.02 us and 0.1 nA), and make test
runs pytest beside the configurations. The pd figures of the shorter deck were first read from a `signoff sim` of the pd
bench on the same design.

.ci/run on a clean clone of 2112806, the commit with both changes, under the same conditions, was green in 1,654 s
(make test 1,652 s): tektrimref's rows took about 20 minutes and its seven planted faults 459 s, pytest 47 s beside
them. Every value of spec/values.csv matched the run on 59b43b0 except the pd rows, which matched the shorter deck's
`signoff sim` run (pd_off_us 1.0295 us and pd_wake_us 14.6936 us at worst). The README and datasheet figures and
plots come from this run (`make plots`), the TC codes plot from a tc_sweep run at typ on the same design.
