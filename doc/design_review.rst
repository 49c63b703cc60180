Design review
=============

The plan was reviewed before design by reviewers who had no part in it, working from the
requirements and the plan alone. Each finding below was shown with a failing case and fixed in the
plan before any circuit was drawn. A second reading of the plan and the specification added
cases C1 to C5, which were worked against the built blocks where they exist. The first circuit
was reviewed in the same way (F1 to F6, G1 to G5), and so was the model stage (H1 to H5, J1 to
J5). J2 and J5 concern the drawn sense amplifier and the faults of drawn blocks, and are covered
with those layouts. The drawn column periphery was then read with the plan for the row side and
the assembled macro (L1 to L4, K1 and K2). No limit was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 5 9 36 30 20

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - R1
     - serious
     - With SAE low, sense nodes that follow the data lines let a write or a reopened A[0] latch
       drive Q, so Q changes outside a read and the model's access, timed from SAE, is wrong.
     - The sense latch reaches the data lines only through isolation devices and has no precharge
       of its own. The output latch is transparent only while SAE and a delayed SAE are both high.
     - Macro bench sequence: read 0, write 1 elsewhere, CE-low idle, both columns of a pair back to
       back, Q sampled before every rising edge and counted in ``macro.errors``.
   * - R2
     - serious
     - An evaluate clock delayed on both edges keeps row r open while the reopened latches select
       row r+1, and row r's data is written into row r+1.
     - EVAL rises late and falls at once. LE opens the latches only after the wordlines are down.
     - Macro bench with address edges on the rising clock and ascending rows. Project row
       ``wordline_overlap`` (second-highest wordline under 10 % of VDD at tt, ss and ff).
   * - R3
     - moderate
     - A checkerboard laid out by word address stores the same data in every row, so a row copied
       into its neighbour reads back right.
     - The macro pattern is a physical checkerboard. Word w holds 1111 when (w>>1) + (w&1) is odd.
     - ``tests/test_pattern.py`` checks that every pair of physical neighbours differs.
   * - R4
     - serious
     - Parallel starving devices give steps from 0.018T to 0.5T, and TRIM-gated footers reverse the
       code, so the guard codes remove split.
     - Equal current-starved unit stages, 1, 2 and 4 of them switched in by TRIM, started from EVAL
       through a replica wordline driver.
     - sae_delay bench, the chain alone at all 8 codes, with project row ``sae_monotonic`` at
       every corner. The split each step adds is read on the real path by trim_read, project row
       ``trim_step_split`` at every corner. The chain is now one line of seven units with a tap
       chosen by the code, which adds the same one unit a code.
   * - R5
     - serious
     - At slow, 1.08 V, 125 C only access was judged, and only on reads with right data.
     - Locked rows function_ss_hot and bitline_split_ss_hot. A read with a wrong or undecided bit
       counts as the end of its cycle in ``macro.access_ns``.
     - The locked rows, and ``tests/test_macro.py`` for the access rule.
   * - R6
     - serious
     - With CLK parked low after a read, unselected decoder nodes leak down, their wordlines rise
       and row r is written into them.
     - A weak keeper on every row's dynamic node.
     - Retention bench and project row ``retention_ff``. The fs corner is left for the crossings run.
   * - R7
     - moderate
     - A part whose first error-free code is 6 or 7 gets one or no guard code and no flag.
     - The trim search flags a short guard above code 5 and a failure with no error-free code.
     - Logic bench (``tb/run_logic.py``, row ``logic_bench``): cases with the first error-free
       code at 0, 1, 5, 6 and 7 and with none, checking the chosen code and both flags. The
       planted fault ``trim_search_one_guard`` is caught by it.
   * - R8
     - serious
     - The 128-cycle macro run takes 20 to 28 CPU-minutes, past the default run limit.
     - ``minutes = 45`` on the macro bench and only the measured nodes saved.
     - The typical run's iterations, timepoints and time are recorded in the design notes.
   * - R9
     - serious
     - CI added in wall-clock time overruns the smaller machine.
     - Budget in CPU-minutes, faults aimed at short benches.
     - CI's whole time and each bench's time are recorded in the design notes.
   * - R10
     - moderate
     - Always-on periphery leaks more than its share at ff, 1.32 V, 125 C.
     - Periphery budgeted at 0.4 uA with stacked or long devices.
     - Standby bench prints the array and the periphery apart.
   * - C1
     - serious
     - With all writes of a pattern ahead of its reads and only 0000 and 1111 words, an aliased row
       decoder, two rows opening together or one data bit driving all four pass with no error.
     - The middle 64 cycles read each word and then write its inverse at once, and four words with
       one bit set are written and read.
     - ``tests/test_pattern.py`` runs the sequence on a behavioural memory with each slip and
       requires a mismatch.
   * - C2
     - serious
     - A part is trimmed once, but every row searches again at its own corner, so a code that fails
       at a supply and temperature extreme is never seen.
     - Rows that hold the code found at the production trim point, for each process corner at the
       supply and temperature extremes, with zero errors and 90 mV of split.
     - Production trim sweep (``make production``, results in the datasheet) at the four supply and
       temperature ends of every process corner, and the project rows ``production_errors`` and
       ``production_split`` at the worst point found there.
   * - C3
     - serious
     - An offset bisection by alterparam and reset can redraw the mismatch at each step and report
       too small a sigma.
     - The offset bench steps the input with ``alter`` on the sources, with no reset, so one
       mismatch draw serves the whole search.
     - The offset bench repeats the bisection in the same run and prints ``offset_repeat_mv``.
       Project row ``offset_repeat``.
   * - C4
     - moderate
     - The kit's LVS extraction has no wire resistance or capacitance, so the extracted array would
       be simulated lighter than the schematic.
     - Every macro bench simulates the capacitance extracted from the drawn array. Wordlines and
       bitlines run in metal, and their resistance is estimated from the drawn wire.
     - Block notes (Bitcell, array and precharge): extracted bitline and wordline capacitance
       against the estimates they replaced, and the wordline resistance against one trim unit.
   * - C5
     - moderate
     - A wordline-to-SAE budget of 1.2 ns lets code 0 pass everywhere, so the search never finds a
       timing limit.
     - SAE is budgeted from the intended split, and a row requires code 0 to fail and the first
       error-free code to lie between 1 and 5.
     - Row ``trim_code0_split`` at every corner, and row ``first_code`` (the search on the model
       finds its first error-free code between 1 and 5) at every corner, both on the model bench.
   * - F1
     - serious
     - At code 0 the split at SAE is already 344 to 427 mV at every corner, because the SAE base
       is about 240 ps longer than the split's onset, so no code can fail.
     - START is a NAND of the buffered clock, latched CE and latched read, ahead of EVAL's hold
       delay. The replica driver and wordline stay in the base, and no multiplexer sits on the
       code-0 path.
     - trim_read on the whole macro, inside the model bench at every corner. Project rows
       ``trim_code0_split`` (at most 5 mV) and ``trim_step_split`` (at least 45 mV).
   * - F2
     - moderate
     - The sae_delay bench carries a full array column in each of its eight transients, 31 of
       the 196 CPU-minutes of a sign-off run.
     - The sae_delay bench holds the chain alone, and the split at each code comes from trim_read.
     - Each bench's runs and CPU time, and CI's whole time, in the design notes (Run times).
   * - F3
     - moderate
     - The access at ss is spent mostly outside the trim, so a shorter trim window alone does not
       reach the access goal of 1.5 ns.
     - Where the time goes at ss is recorded before the next stage aims at it.
     - The macro bench prints the slowest read's EVAL, wordline, SAE, sense and Q times. The ss run
       on the extracted array is in the design notes (Where the access goes at ss).
   * - F4
     - moderate
     - A drawn polysilicon wordline would lose its resistance in a capacitance-only extraction.
     - Wordlines run in Metal3 and bitlines in Metal2. The drawn wire resistance is estimated.
     - Block notes (Bitcell, array and precharge), extracted against estimated capacitance and the
       wordline resistance against one trim unit.
   * - F5
     - moderate
     - The macro benches at ff stop before the first clock edge without a 1 Tohm shunt on every
       node, and the cause was not found.
     - The crossings run looks for the floating node. The shunt stays only with its reason.
     - Crossings notes, the fast and hot corner at 1.08 V run without the shunt.
   * - F6
     - moderate
     - The losing SA output rises by up to 0.42 V at fs and gates an NMOS of the output latch's
       set or reset stack, so Q can glitch if the latch opens while it is up.
     - Each stack of the output latch also takes the inverse of the other SA output, so the
       loser's stack is held off once the winner passes mid-rail.
     - Sense bench at every corner prints ``loser_open_mv`` and ``loser_stack_mv``. The figures
       are in the design notes.
   * - G1
     - serious
     - A model that adds the sense bench's SAE to Q to the control and chain delays is 10 to 13 %
       faster than the macro, so model_access fails.
     - SAE to Q is measured inside the macro with the real SAE driver, four SAs and the kit
       inverter on Q, and the model's terms must add up to the macro's access first.
     - The model's terms come from trim_read on the whole macro, and they were added up against
       the macro's access at tt and ss before the model was folded in (design notes, Timed model
       and trim search). Row ``model_access`` on the macro command at every corner and project
       row ``model_access_macro_ss_hot``, both against the whole macro run (H1).
   * - G2
     - serious
     - Benches share no results, so every macro command would rerun the search's parameter decks.
     - One command bench a corner runs the parameter decks once for the search, the model and the
       macro.
     - The macro command (``python3 -m model.bench macro``) runs trim_read, the offset draw, the
       search on the model and the macro deck in one run a corner. CI's time is in the design notes.
   * - G3
     - serious
     - The sae_delay bench's column has an ideal wordline source, so its code-0 split reads about
       0 mV even for a chain that fires far too late.
     - The split at each code is measured on the real path by trim_read.
     - trim_read inside the model bench and row ``trim_code0_split``. On the first circuit's chain
       it read the code-0 split far above 5 mV (design notes, Code 0 leaves no read margin to
       find).
   * - G4
     - serious
     - A starving device four times too wide moves the step too little for any row to see.
     - The planted fault wires each unit's switch to VSS past its starving device.
     - Planted fault ``sae_unit_switch_to_vss``, caught by ``trim_step_split``. The second entry,
       ``sae_unit_switch_to_vss_model``, aims at ``guard_split`` on the model. On the schematic
       column periphery it stayed at 101.9 to 111.3 mV with the patch and was listed as a miss;
       with the column leaves drawn and extracted it falls to 86.2 mV at ss and 80.3 mV at sf, so
       the entry catches the fault (design notes, Planted sae_delay fault on the model).
   * - G5
     - moderate
     - With code 0 at 10 mV, half of all parts pass code 0, and a chain scaled with the cut leaves
       fs behind the onset.
     - Code 0 leads the split's onset at every corner, with tt about 30 ps ahead.
     - Row ``trim_code0_split`` at all five corners, and row ``first_code`` (at least 1) on the
       model's search at all five corners. The chosen-code spread over 1,000 model parts a corner
       has no part passing code 0 (datasheet).
   * - H1
     - serious
     - model_access compared the model with the far word's reads of the very trim_read run its
       parameters come from, so it agreed by construction (0.01 to 0.26 %) and could not see a
       model that misses the whole macro's slowest read.
     - The locked row takes ``macro.access_error_pct``, the model against the worst read of the
       whole macro run at the chosen code, at every corner. The project row that did the same is
       gone. The model bench prints its own check as ``terms_error_pct``, held by no row.
     - Row ``model_access`` on the macro command. Run a-macro-ss: 0.66 % at ss.
   * - H2
     - serious
     - No planted circuit fault moved a figure of the model far enough to be caught.
     - Planted fault ``start_from_eval``: START taken from EVAL, still qualified by the latched
       read, as in the first circuit.
     - Fault entry on row ``first_code``. On a patched copy the first error-free code is 0 at all
       five corners, with 241 to 322 mV at code 0 (runs fault-start-C, design notes, Planted START
       fault).
   * - H3
     - moderate
     - The model's idle energy came from the CE-low cycle after a read, which carries that read's
       bitline restore (1.21 pJ at tt), and a deselected macro had no measured figure.
     - trim_read ends with two CE-low cycles and the model takes its idle energy from the second.
       The power bench prints a CE-low cycle after a CE-low cycle, and the datasheet states it.
     - ``tests/test_model_params.py`` (idle energy without the restore). Run a-power-tt: 31.7 uW
       deselected at tt, against the model's 0.319 pJ idle energy.
   * - H4
     - moderate
     - Every read discharges one line of all eight columns to 0 V, because the wordline stays
       open for the whole low half, and the next precharge restores the full swing.
     - Recorded as the next power lever, a wordline closed once SAE has fired. Not taken before
       the periphery is drawn.
     - None yet.
   * - H5
     - moderate
     - signoff prints the rows of the macro, model and production commands as met on the
       schematic, though those commands simulate the extracted array.
     - A pending row beside the true source in the README and datasheet. Its first reason, a
       fault of the tool, was wrong (L1).
     - ``signoff/pending``, key ``command_rows_source``, removed once the row side was drawn
       (L1).
   * - J1
     - serious
     - Adding the whole macro run to the model bench would make every model run a macro run and
       rerun it in each fault entry on that bench.
     - model_access takes its figure from the macro command instead (H1), so the model bench
       stays short.
     - Model bench runs of 276 to 318 CPU-seconds a corner, and the START fault's entry about 26
       CPU-minutes (design notes).
   * - J2
     - serious
     - A one-row ABBA layout of the sense amplifier's cross-coupled pairs gives one latch node
       two drain diffusions and the other one, 2 to 9 mV of systematic offset against a 1 mV
       budget, and no mirror-image routing.
     - Each pair drawn as a two-row cross-quad, each device's fingers about a drain of their own
       in each row, dummy poly at the row ends, node and nodeb in mirror image but for their two
       crossing bars, the tail under the centre.
     - Rows ``node_balance`` (0.0094 fF) and ``systematic_offset`` (-0.76 mV at ss, worse latch
       state) in signoff/sense_amp.toml, and sa_offset on the extracted amplifier.
   * - J3
     - serious
     - The wire loads between blocks lived inside the leaves, so a drawn leaf would drop them to
       pass LVS and they would vanish from every macro run. The wire resistors were 2.5 ohm/um.
     - The wires of LE, WEN, EVAL, PCHB, SEL0, SEL1, START, SAE and the data lines are in
       cells/sram32x4.sp at 0.44 ohm/um and 0.169 or 0.183 fF/um, tapped where the floorplan puts
       each load. The block benches use the same wires.
     - trim_read at every corner (runs a-model-C) and the macro at ss (run a-macro-ss) on the
       moved wires. Once the column leaves were drawn, the data lines and the runs across the bit
       tiles came from their extractions and the top level kept the runs from the corner (design
       notes, Wires between blocks); macro at five corners on that (runs close-macro-C).
   * - J4
     - serious
     - trim_step_split had 2.8 mV of margin at ss, and the drawn periphery adds capacitance to the
       read path.
     - Starving devices narrowed from 0.7 to 0.5 um while sae_delay is a schematic. Code 0 still
       leads the split's onset.
     - Row ``trim_step_split`` at every corner: 62.5 mV at sf and 69.7 mV at ss before the leaves
       (runs a-model-C), 57.4 mV at ss with all five column leaves extracted, after each leaf in
       turn (runs leafN-model-ss, design notes, trim_read at ss after each leaf). Row
       ``trim_code0_split`` within 0.6 mV. The mux's DL and DLB joins are drawn equal, 0.010 to
       0.019 fF apart extracted.
   * - J5
     - serious
     - The planted circuit faults patch only ``cells/*.sp``, so once their block is drawn and
       extracted a patch either moves nothing or breaks the extraction's match.
     - Each circuit fault whose block is drawn changes the layout script too, with build =
       "make gds", as the bitcell fault does.
     - The unit fault's patch changes layout/sae_delay.py and the START fault's patch
       layout/control.py, each entry with build = "make gds"; both are tried in CI on the drawn
       and extracted leaves (fault entries ``sae_unit_switch_to_vss``,
       ``sae_unit_switch_to_vss_model`` and ``start_from_eval``). No planted circuit fault lies
       in a column leaf.
   * - L1
     - serious
     - signoff labels a row "on the schematic" whenever a cell listed for its bench has no
       layout, and the row decoder, control, sae_delay, the bitcell and the kit inverter load had
       none, so the pending row that blamed the tool gave the wrong cause.
     - The array's script also writes a lone bitcell, the array's cell on one tile of its tie
       row with a strap for its second VSS wire, because the bare cell has no tie and that wire
       is joined only by the array's bus. The kit inverter is simulated from the kit's layout,
       extracted. The pending
       row names the three row-side leaves as the cause and is no 'tool:' row.
     - ``signoff extract`` matches the lone bitcell, and read_snm on it is 156.6 mV worst of 50
       at fs (run l1-snm-fs) against 151.6 mV on the schematic cell, because the extraction lists
       the six devices in another order and each sample's draw lands on other devices. Probe
       configurations whose sense bench lists only cells with layouts print the row without the
       label (runs l1-probe-A and l1-probe-B). The model command named only row_decoder,
       control and sae_delay as schematics (run k1-model-fs), and with the three drawn its rows,
       the macro command's and the standby deck's carry no label (runs sheet-model-C,
       row-macro-C and row-standby-ff). Pending row ``command_rows_source`` removed.
   * - L2
     - serious
     - CI took 270 CPU-minutes, about 135 minutes on a 2-core machine against CI's 120-minute
       limit.
     - K1.
     - The CPU table in the design notes (Run times), from the CI run of commit 3106ed7 with
       all nine leaves extracted: 228.0 CPU-minutes and 2345 s on 8 cores, against 270.2
       CPU-minutes for commit 7bbf964; the faults group fell from 1262 to 269 s. Still 8.0
       CPU-minutes over, so pending row ``ci_cpu_budget`` stays with the measured figure.
   * - L3
     - moderate
     - At ss, -40 C about 40 % of the access lies behind the sense amplifier's decision, in the
       output latch's delayed enable and its set stack (0.78 ns from SAO to Q).
     - Recorded as the lever for an access of 1.5 ns. Not taken before the macro is drawn.
     - Macro run at ss in the design notes (Where the access goes at ss, and run close-macro-ss
       in Macro at the five corners).
   * - L4
     - moderate
     - The column periphery takes 1,496 um2 against its 850 um2 budget, about 4.5 um2 a device,
       so the whole macro's 3,500 um2 no longer adds up.
     - The budgets are restated from the measured periphery, 4,300 um2 for the whole macro. The
       goal of 3,000 um2 needs a denser column periphery.
     - Area of each drawn leaf from signoff's LVS figure: sram_array 815.18, precharge 93.94,
       column_mux 223.01, write_driver 77.62, sense_amp 100.44 and output_buffer 84.14 um2
       (runs l2-leaf-LEAF, ``signoff run signoff/LEAF.toml -j 1``); row_decoder 784.32,
       control 293.97 and sae_delay 578.32 um2, 1,656.6 um2 for the row side against its
       1,500 um2. The nine leaves placed on the floorplan (layout/floorplan.py) take 56.41 by
       73.56 um, 4,149 um2, before the ring and the pins (design notes, Row side drawn).
   * - K1
     - serious
     - The three fault entries on the model bench rerun it at five corners each, about 65
       CPU-minutes, and signoff cannot try a fault at one corner of a five-corner row.
     - The macro command prints and judges trim_code0_split, trim_step_split, first_code and
       guard_split at the five corners. The model bench keeps one-corner rows at fs
       (model_step_split, model_guard_split, model_first_code), and each circuit fault is aimed
       at one of them. The guard-split entry must be rechecked once sae_delay is extracted.
     - Copies with the patches, model bench at fs: the unit fault takes the least step to
       17.9 mV and the guard split to 79.4 mV, the START fault takes the first error-free code to
       0 (runs k1-fault-model-fs). The clean model bench meets all three at fs (run k1-model-fs)
       and the macro command prints and meets the trim rows at tt (run k1-macro-tt). With
       sae_delay's first cut extracted the unit fault gave 28.4 mV and 66.8 mV at fs (run
       fault-sae-model-fs). On the final drawing, in the CI run of commit 3106ed7, the unit
       fault's entries fail model_step_split (31.1 mV) and model_guard_split (66.8 mV) at fs
       and the START fault's entry fails model_first_code (0) at fs.
   * - K2
     - serious
     - Once the macro benches simulate the flat extraction of the assembled GDS, a fault copy
       whose build is ``make gds`` would redraw only the leaves. The stale assembled GDS no
       longer matches the patched schematic and trim_read stops, which is no catch.
     - The assembly is the last step of ``make gds``, and every fault entry is rerun in the
       landing that brings in the flat netlist.
     - Comes with the assembled macro, which is not built yet; the nine leaves are placed
       for the floorplan picture only.

The moderate points of the same reading were taken as follows. SAO and SAOB are drawn in mirror
image in the output buffer, 1.3846 and 1.3827 fF of wiring (balance bench of
signoff/sense_amp.toml). The START fault keeps START qualified by the latched read, and its entry
costs about 26 CPU-minutes (runs fault-start-C). The whole macro's budget of 3,500 um2, the
replica wordline drawn as a dummy row of cells and the decoder's spacer tile beside the array's
tie row come with the drawing of the row side and the assembled macro; the column periphery as
drawn takes 1,496 um2 in outline against the 850 um2 it was given (design notes, Column periphery
drawn).

The moderate points of the reading of the drawn column periphery are taken into the plan. At the
measured density the corner under the decoder column needs about 22 um of width, so the whole
macro is budgeted at 4,300 um2 (L4). Without a Liberty view the paths between the trim search and
a macro placed beside it are untimed, so the flow and slack rows stay on the trim search alone
until that view exists.
