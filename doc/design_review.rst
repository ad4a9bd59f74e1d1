Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each
finding below came with a failing case worked by hand. A second reading of the plan added R-10 and R-11, and the
review of the first circuit added R-12 to R-19, the review of the drawn core, the model and the plan beyond the
specification added R-20 to R-25, and the review of the drawn bias block, the second output and the bias tree added
R-26 to R-34.
"Runs yet" says whether the covering test or run is part of CI today.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 22 6

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Runs yet
   * - DR-1
     - high
     - With K = 4 the pair sits in moderate inversion and Ibase follows about R^-1.4, so bcs resistors with ss
       devices leave Ibase above the 13.6 uA edge of the trim window.
     - Pair in weak inversion (gm/ID 20 to 27 /V), K = 8, gate areas 32 and 256 um2. Ibase follows 1/R.
     - trim_27c, 40 samples at each corner, prints i0_ua beside err27_pct. The resistor crossings are not run yet.
     - yes (crossings: no)
   * - DR-2
     - high
     - The K-side drain follows vdd, and drain-induced threshold shift moves Ibase 1 to 3 % over the supply range.
     - The K-side pair device is cascoded (mc2); since the supply-rejection repair (R-31) its gate is driven by the
       regulation amplifier xma, which holds m2's drain at its own Vgs (the diode stacked on m1 is gone).
     - trim_range at 1.08, 1.2 and 1.32 V, with supply_pct printed as its own figure
     - yes
   * - DR-3
     - high
     - A settling time counted from the ramp end goes negative on the 1 ms ramp, and a core that falls back to zero
       passes against its own final value.
     - settle_us counts from the ramp end, is zero where the current settled earlier, is judged against the same
       corner's DC value, and fails where the final current lies outside 7.9 to 13.6 uA.
     - startup_10us and startup_1ms rows, pytest cases for early settling and for a core that never starts
     - yes
   * - DR-4
     - medium
     - A cascode output loses current as the output rises, so a signed change is negative against a lone maximum.
       A signed model difference has the same fault.
     - change_pct = 100 (max - min) / I(0 V). agree_pct is the largest absolute difference over the 32 codes.
     - compliance and model_agree rows, pytest cases for a falling current and a negative model difference
     - yes
   * - DR-5
     - medium
     - A bench on the drawn core alone must drive vbp and vbn from ideal sources and drops the core's mismatch.
     - The array bench is the whole circuit with only tektrim_array drawn and extracted.
     - array_steps row of the tektrim_array configuration (tb/array.sp), which lists only the drawn leaves and their
       children and includes the decoder's schematic (R-20)
     - yes
   * - DR-6
     - medium
     - Long NMOS sink units leak 1.4 to 4.8 % of a unit each when off at fast and 125 C.
     - Summed off-leakage budget of 1 % of Ibase at fast and 125 C. The 0.6/14 unit leaks 3.8 nA (2 % of a unit, scratch device run at fast and 125 C, schematic),
       so 16 off units take about 0.5 % of Ibase and the stack of shorter segments was not needed.
     - trim_range at 125 C and steps at the fast corner. The model bench fits an off-leakage term per unit that is
       exponential in temperature, 1.42 nA per off sink unit at fast and 125 C (model bench of the sign-off run),
       so 16 off units take 0.19 % of Ibase.
     - yes
   * - DR-7
     - medium
     - Releasing reset into 01111 swings 60 um2 of unit gates from vdd to vbp and pulls vbp by 60 to 80 mV.
       Sink bit 8 does the same to the sink diode node.
     - MOS bypass of about 20 pF on vbp. The sink diode node gets 2 pF only (see R-10).
     - startup deck prints code_settle_us for 00111 to 01000 and 10111 to 11000
     - yes
   * - DR-8
     - medium
     - A failed DC operating point becomes ngspice's pseudo-transient, about 2 % short of settled, and moves steps
       and the trim search.
     - .nodeset on vbp, vbn, vcn and x in every DC deck. The measurement code fails on the fallback note.
     - pytest case with a log that holds the fallback note. Every post-processor and command bench checks its log.
     - yes
   * - DR-9
     - medium
     - About 390 runs and a 1 ms transient at a 10 ns step take 35 minutes against the 30-minute aim.
     - The start-up time step is a thousandth of the ramp. Faults aim at rows of at most six runs.
     - .ci/run prints its wall time. doc/notes.md records each bench's one-sample CPU time.
     - yes
   * - R-10
     - medium
     - The start-up row ran only code 00000, with the sink array off. A fast part trimmed near k = -14 depends on the
       sink diode node, whose bypass had no settling budget. Sized for a 10 mV kick it would need about 33 pF and
       25 us to charge from 0.65 uA.
     - The startup deck runs 00000 and 11111 (window scaled by 0.75) and prints the worse settling. The sink bypass
       is 2 pF, so the node charges within the ramp, and the code change 10111 to 11000 is timed too.
     - startup_10us and startup_1ms rows, code_settle_us
     - yes
   * - R-11
     - medium
     - A production table indexed by the code-00000 current cannot see sink strength, so a 3-sigma part trimmed
       from the table misses 2 % while the search picks the right code.
     - The table gives a starting code. Production measures it and walks to the neighbour while the error falls,
       and keeps the closest. The trim bench uses this procedure now, and the yield model will use it too.
     - trim and trim_range benches, the model's yield (same procedure), and the production trim table, whose
       start-and-walk procedure is checked against the closest-code search over every yield sample (design notes)
     - yes
   * - R-12
     - high
     - The sink units ran 8 to 9 % strong (unit ratio 1.080 to 1.091 at 1.08 V, -40 C), so code 11111 gave 0.729
       Ibase and the ratio's drift tilted the strongly negative codes over temperature.
     - Cascodes on the sink reference copy (xprc) and between x and the unit drains (xcs), so the diode and the units
       see matching drain voltages. Attempts and figures are in the design notes.
     - steps bench prints unit_ratio at each corner (1.0012 to 1.0066 with the array extracted, from `signoff run
       signoff/tektrim_array.toml` in the design notes), trim_range
     - yes
   * - R-13
     - medium
     - With ss transistors and bcs passives Ibase reached 12.65 uA, within 1.2 % of the 13.33 uA that code 11111
       brings to 10 uA with exact sink units.
     - rsil of 14.07 kOhm (four 260 um segments, drawn now as 24 segments of 42.22 um), typical Ibase 10.26 uA (trim
       bench of the sign-off run, both blocks extracted). The 3-sigma margins of the crossing runs are in the design
       notes.
     - trim_27c prints i0_ua at 40 samples at every corner, crossing runs of ss with bcs and ff with wcs (design notes)
     - yes (crossings run once, outside CI)
   * - R-14
     - medium
     - The sink units and diode (0.6/14), start-up pull-down (0.15/40), core pair and output cascode (single fingers
       of 16 and 20 um) lay outside the models' stated range.
     - Long devices as series segments, wide devices as fingers.
     - tests/test_sizes.py scans every netlist
     - yes
   * - R-15
     - high
     - The trim benches included ip/tektrim_array.sp after the signoff netlist and left tektrim_array off their cell
       lists, so they would still have simulated the schematic array after it was drawn.
     - tektrim_array is listed with its layout for both configurations of the whole reference (signoff/drawn/top.toml)
       and in every command bench's cells, and no deck or command bench includes an ip/ file of a listed cell.
     - tests/test_decks.py writes the trim deck and fails on such an include, trim_27c and steps over 40 samples
     - yes
   * - R-16
     - medium
     - A rules bench that read the GDS already in build/ would never see a patched drawing.
     - The rules bench draws the GDS into its own run folder from the script, then measures it. A missing or empty
       GDS is its own error.
     - rule_latchup and rule_wide_metal rows, the planted fault wide_spine_spacing, tests/test_rules.py
     - yes
   * - R-17
     - medium
     - Every operating point starts with gmin stepping after itl1 = 1000 failed Newton iterations.
     - Node sets and a single code sweep were tried and did not remove the fallback (design notes). itl1 is 250, which
       halves the steps run with the same currents.
     - design notes record the attempts and the one-run times, .ci/run prints its wall time
     - partly (the fallback remains)
   * - R-18
     - medium
     - m copies share one dW and dL draw, and a model from the Pelgrom terms alone underestimates a unit's sigma.
     - Every unit is its own instance. The model applies all four kit terms to every unit instance at the units'
       operating points, and each side's weight has a temperature term fitted at -40, 27 and 125 C.
     - steps and trim_27c with 40 samples, the model bench's fitted terms, range_agree_pct at the trim_range extremes
     - yes
   * - R-19
     - low
     - The combinational decoder has no constrained path without a virtual clock, so the flow's slacks pass vacuously.
     - A virtual clock with input and output delays, and a flow bench that fails when no path is constrained.
     - flow bench, which prints constrained_paths (26 at each corner and check) and fails at zero
     - yes
   * - R-20
     - high
     - The 'tool:' row of signoff/pending was not a fault of signoff. The tektrim_array configuration listed the
       start-up, core and decoder, which had no layout, so signoff held array_steps on the schematic.
     - Each analog configuration lists only the drawn leaves with their layouts and their children. The decks include
       the decoder's schematic themselves. The pending row is gone.
     - `signoff run signoff/tektrim_array.toml` ends SIGNOFF PASS in .ci/run
     - yes
   * - R-21
     - high
     - A TC trim made before the magnitude trim and aimed at the 27 C reading leaves the magnitude code's units tilting
       the output, about +1.3 % at -40 C at fast against a 0.75 % drift target.
     - Magnitude first, then the TC code with that code applied and aimed at the minimax slope, then the magnitude
       corrected by the level change per unit of c. Drift target +/-1.2 % (stretch 0.75 %), total +/-2.5 %.
     - tc_trim bench (tektrimref/tc_trim.py) with the rows tc_drift and tc_total at every corner, `make tc-yield` with
       40 samples a corner, and the model's yield, which runs the same procedure (design notes)
     - yes
   * - R-22
     - high
     - A gate-switched enable on the bias tree moves the shared gate line by about 17 mV and the other outputs by 20 to
       30 % for microseconds, and an off sink of matching size leaks about 0.2 uA at fast and 125 C.
     - Sink devices stay on the line. A disabled output's current is steered into vdd through a second cascode while
       its output cascode's gate goes to vss. Each unit's regulating amplifier passes between the two cascode gates,
       which are the same device, so the sink's drain does not move either.
     - tree_enable bench with the rows tree_enable_peak, tree_enable_settle and tree_off at every corner, and the
       planted fault tree_enable_gate_switch, a gate-switched unit that tree_enable_peak catches
     - yes
   * - R-23
     - medium
     - Every operating point started with itl1 plain Newton iterations before the gmin fallback, which left no CI time
       for the second output and the tree.
     - noopiter skips the plain attempt and gminfactor=3 takes smaller gmin steps, which cut one steps run by about
       three times with the currents unchanged to 1.3e-6 (design notes). The steps decks are then one DC sweep over
       the 32 codes, in which forcing sources walk the logic and the unit gates from code to code and fade to zero
       at every read point, so only the first point takes gmin stepping. That halves each steps run again, with the
       currents within 1e-5 of the deck of one op a code. A failed operating point of the Python benches is solved
       once more with gminfactor=2.
     - doc/notes.md records each bench's one-run time before and after, .ci/run prints its wall time (1,118 s)
     - yes
   * - R-24
     - medium
     - The tree's copy row holds 1,440 copies. With 0.4 % sigma and 0.3 % systematic error the 1.5 % limit lies 3
       sigma out, so the row would pass in only a few percent of draws.
     - Copy sigma at most 0.30 % and systematic error at most 0.2 %, about 7,400 um2 of sink gate. The twelve
       sinks hold 7,776 um2, and their drains are held at the diode's by a regulating amplifier in each unit.
     - tree_copy row with 40 samples at typ, slow and fast, and the model's copy sigma from the kit's four terms at
       the tree units' operating points
     - yes
   * - R-25
     - medium
     - The deck test read the cells of the reference's configuration for every deck, so an analog deck that includes
       the decoder's schematic would fail it, and each analog configuration that listed only its own leaf would
       simulate the other drawn leaf as a schematic.
     - The deck test reads the configuration that runs each deck, with every file that the deck includes. Every
       configuration lists both drawn leaves with their layouts. tektrim_bias.limits.toml is locked beside the others.
     - tests/test_decks.py, with its planted cases, and `signoff lock`
     - yes
   * - R-26
     - high
     - A clean-clone .ci/run with TERM=dumb hung in yosys's ABC step, in the logic bench and its planted decoder
       fault, until signoff's 30-minute limit: the bench set TMPDIR to its long run folder, and with TERM unset or
       dumb ABC's readline never completes a command line past 80 characters.
     - Every yosys call of a bench or make target runs with a fresh short temporary folder under the system's
       temporary directory, removed afterwards, and under a time limit (300 s) whose time-out fails the bench at once
       with that message (tektrimref/tools.py).
     - tests/test_tools.py: the logic bench maps the decoder with TERM unset from a run folder whose path is over 100
       characters; a stand-in yosys that never returns fails with the time-out. .ci/run on a clean clone with TERM
       unset. doc/notes.md records the case.
     - yes
   * - R-27
     - high
     - The start-up rows of the second output ran at TC code 0, where iout_tc does not depend on the CTAT loop, so a
       loop that stays at zero current would pass them.
     - The start-up cases also run at TC code 15 with both words at the trimmed codes of the slow part; a short deck
       starts the bias block, the CTAT loop and the second output alone at TC code 15.
     - tc_startup_10us and tc_startup_1ms judge the TC code 15 cases; the row ctat_startup of the short deck catches
       the planted fault ctat_injector_off (the loop's injector on vbc in place of m2's gate)
     - yes
   * - R-28
     - high
     - The TC rows held the nominal part only, while `make tc-yield` missed the c = 15 bracket in 5 of 40 samples at
       slow and the drift in 1 of 40 at fast. The loop's 1 x 1 um m1 carried most of a vbc unit's chord spread.
     - m1 on four times its gate area as two parallel stacks of two devices. At W/L 1 (1/1 devices) 2 of 40 slow
       samples still missed the c = 15 bracket, whose spread is mostly the core's; m1 is now 1.4/0.7 (W/L 2), whose
       steeper current widens the bracket at slow (design notes, three recorded attempts). tc_trim verifies over
       temperature at both supply ends (seven temperatures then, every 5 K now), and the TC rows take mismatch
       samples at every corner. The model draws the core's and the CTAT loop's mismatch at each fit temperature.
     - tc_bracket_c0, tc_bracket_c15, tc_drift and tc_total with 10 samples at each corner; the model bench's
       10,000-sample TC yield beside a rerun of `make tc-yield` in the datasheet
     - yes
   * - R-29
     - medium
     - Thirteen regulated-cascode amplifiers in the tree and the CTAT loop had no loop-gain check, and without their
       capacitors the tree's loops had rung.
     - A loop-gain bench by Tian's method, each loop cut at a MOS gate in a copy of the netlist with its loading
       kept, for tree output 0, the tree's input and the CTAT loop at TC codes 15 and 0.
     - loop bench with the rows tree_unit_pm, tree_input_pm and ctat_pm (at least 45 degrees) at every corner and
       both temperature ends, the unity-gain frequency printed beside each; tests/test_loop.py
     - yes
   * - R-30
     - medium
     - No bench started the tree from a supply ramp, and from a 10 us ramp the outputs peak at up to 1.46 times their
       final current.
     - A start-up bench of the reference feeding the loaded tree from a 10 us ramp at both temperature ends.
     - tree_startup bench with the rows tree_startup (every output within 1 % within 20 us of the ramp's end) and
       tree_startup_peak (at most 2 times the final current)
     - yes
   * - R-31
     - medium
     - The output moves 2.9 to 4.0 %/V with the supply at DC and about 19 %/V at 1 MHz with the tree's input as its
       load.
     - The DC term was split by scratch runs (m2's drain through the plain cascode, the 1x branch's drain, the
       output cascode's gate) and repaired where it came from: m2's drain held by a regulation amplifier on the
       cascode's gate, the 1x branch cascoded with its drain 0.25 to 0.45 V below vdd, both cascode gates and the
       outputs' biased from vdd by a PMOS diode on a self-cascoded copy of m1; vbp bypassed to vdd in the bias block
       and in the second output, the lines referred to vdd run between vdd shields in the drawn leaves (design notes,
       Supply rejection and power-down).
     - psrr bench with the rows psrr_dc and psrr_1mhz, both outputs, every corner; the core's new loop in the loop
       bench (core_cascode_pm); pd, pd_wake benches of the power-down pin built with it
     - yes
   * - R-32
     - medium
     - At the resistor crossings the level change of the second output went beyond the figure that signoff/pending
       recorded.
     - The crossing runs include tc_trim, and the pending row gives the worst figure with its case.
     - tc_trim at the six crossings (design notes, Crossings of the second output); the tc_level row of
       signoff/pending
     - yes (crossings: outside CI, as the other crossing runs)
   * - R-33
     - medium
     - The tree's schematic holds about 11,300 um2 of gate against the 7,400 um2 that its 200 x 120 um area was set
       for.
     - Cut what lies outside the sinks before the tree is drawn, and keep the area target. The thirteen
       compensation capacitors went from 10/10 to 7/7, which leaves 10,688 um2 of gate (design notes, Gate area of
       the tree).
     - the rows tree_width and tree_height of signoff/tektrim_tree.toml on the drawn tree (199.6 x 119.5 um); the
       loop, tree_enable and tree_startup rows with the smaller capacitors
     - yes
   * - R-34
     - low
     - The README's sign-off paragraph was stale; tree_off was read while the load line recharged; tree_input was
       judged at 27 C only; the bias block's right-hand rsil dummy sat beyond the rppd segment; no case changed the
       second word and the TC code while iout was watched.
     - The paragraph from the last run; tree_off from an operating point with the output disabled; tree_input at -40
       and 125 C as well; the dummy beside the last active rsil segment; a code-change case of t and c together.
     - README; the rows tree_off, tree_input_ends and kick_settle; `signoff run signoff/tektrim_bias.toml` (DRC and
       LVS of the redrawn block)
     - yes
