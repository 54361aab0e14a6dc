Design review table
===================

This table follows each finding of the plan's design review, and each case of its second review, to the change that answers it and to the test or run that covers it. You find the findings themselves, with their failing cases in full, in the plan's design review under the headings R1 to R19. The second review's cases are numbered S1 to S3 here. Rows C1 and on come from the review of the abtrack_hd central cells, which tried the project as a new user would and mutated its own checks in a scratch copy. Rows D1 to D5 come from the review of characterisation, benches, resize and the retargeter's first half, which did the same on commit 17b5854. Rows T1 to T8 follow the plan's probe of the target template and its review of the tap policy and the compactor.

A row whose test belongs to a later step of the plan names that step, and signoff/pending holds a row for it. The column "covered by" names only what ``make check`` runs today.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A tap cell with the ports VGND, VNB, VPB and VPWR, two pairs of them shorted, ends Magic's ``extresist all`` in a segmentation fault.
     - high
     - abtrack_hd__tap_1 has the ports VGND and VPWR only, and ties the nwell and substrate inside. A crash of Magic stays a failure of the extraction audit.
     - The lvs check of ``signoff run signoff/hd.toml`` matches the two ports of abtrack_hd__tap_1. The audit that would catch a crash is step 7 (pending row abtrack:study:extraction_audit).
   * - R2
     - A routed block with no filler step leaves gaps of one to three sites that break the nwell and thick-oxide spacing rules.
     - high
     - The block flow places fill_1 and fill_2 in every gap and checks the placement before routing.
     - block/flow.tcl fills every gap of the abtrack_hd block, with the kit's fill_1 and fill_2 until the library's own exist, and runs check_placement before routing. The routed check of ``signoff run signoff/hd.toml`` passes Magic's and KLayout's DRC on the block. The library's own fill cells are step 11 (pending rows abtrack:cell:abtrack_hd__fill_1 and abtrack:block:kit_fill_hd), and the abtrack_hv block is step 6 (pending row abtrack:study:routed_block_hv).
   * - R3
     - Magic grows hvntm and the implants around each device, so abutted target cells leave gaps under the spacing rules.
     - high
     - The target template draws its bands across the full cell width. The source cells already do the same for nsdm, psdm, hvtp and npc, with Magic's MASKHINTS properties, because Magic otherwise grows each band around the cell's own devices and leaves slivers against a kit neighbour.
     - For abtrack_hd, the abutment check of ``signoff run signoff/hd.toml``, which places every cell beside itself, the other cells and three kit cells in every flip. For abtrack_hv, the abutment check of ``signoff run signoff/hv.toml`` on the four central cells that the retargeter writes, whose bands the template draws across the full width.
   * - R4
     - Magic writes the time of the run into a saved .mag and xschem starts a netlist with an absolute path, so a committed view never equals one rebuilt in CI.
     - high
     - The LEF and CDL writers give identical bytes for the same source, and signoff/hd.toml holds every committed LEF, CDL, Liberty and Verilog view to the rebuilt one. The Liberty and Verilog writers put no time or path in their files. The .mag files carry a fixed timestamp, and cells/draw/draw.tcl saves each scripted cell twice so that Magic keeps that stamp.
     - tests/views.test builds the LEF and CDL of abtrack_hd__inv_1 twice, in two folders a second apart, and compares the bytes. The rebuilt check of ``signoff run signoff/hd.toml``, which compares the Liberty and Verilog that ``make check`` characterises afresh, and the layouts of dcvs_xor2_1 and dcvs_ao21_1 that ``make check`` draws afresh from cells/draw/. tests/layout.test writes abtrack_hv__inv_1 twice a second apart and finds the same bytes (layout-2.1), tests/retarget.test retargets dcvs_xor2_1 twice and finds the same layout and report (retarget-4.1), and the rebuilt check of ``signoff run signoff/hv.toml`` holds the committed target layouts and LEF to fresh ones.
   * - R5
     - A resolve bench that prints only a 0 or 1 count gives the same value in all 30 samples, which signoff refuses, and passes a cell that fails 2% of the time in 55% of runs.
     - high
     - The resolve bench prints the settling time beside the count, and the locked settle rows bind it at the mean plus three sigma.
     - benches/resolve.sp prints CELL_correct and CELL_settle_ns for dcvs_xor2_1 and dcvs_ao21_1, and the spec check of ``signoff run signoff/hd.toml`` binds both over 30 mismatch samples at tt. tests/bench.test holds the slowest settling of dcvs_ao21_1 to a second simulation of that change alone, read from its waveform. The rows of the cells not drawn yet stay pending (hd:spec:resolve_* and hd:spec:settle_*).
   * - R6
     - The mismatch study read a report that ``signoff sim`` does not write, and its goal of 300 out of 300 bounds the failure rate only at 1%.
     - medium
     - ``make mc`` reads spec/values.csv from its own folder and judges the settling time at the mean plus 4.3 sigma.
     - Step 8 (pending row abtrack:study:make_mc).
   * - R7
     - Per-arc decks and per-cell benches come to about 120 minutes of ngspice on two cores.
     - high
     - One deck per cell and corner, one flip and one resolve deck per library, and a ``taskset -c 0,1`` timing by every issue that adds a stage.
     - char/characterise.tcl writes one deck for each cell and corner, which runs every transient and grid point with alterparam and reset, and runs the decks with one ngspice thread each in as many workers as there are cores. The README gives the wall time of the characterisation and of ``make check`` on 8 cores and under ``taskset -c 0,1``. The benches are step 8.
   * - R8
     - Magic's ``tech drc`` queries return 0 or the wrong rule for several contact pairs, and hvi is no Magic layer.
     - high
     - The compactor measures each rule it needs by stepping the gap in a scratch cell until Magic's DRC count is zero, and caches the table.
     - tests/rules.test measures met1.2, li.3, licon.11, licon.14, poly.8, poly.7, li.5, met1.4 and met1.5 to the kit's values (rules-1.1 to rules-1.10), and finds a DRC error one step inside a rule and none at it (rules-2.1, rules-2.2). The layout writer builds its construction grid from the table. The compactor that uses the table is the next part of step 5 (pending row abtrack:retargeter:compactor).
   * - R9
     - The 0.84 um series nfets of a tree do not fit the 2.72 um row's nfet band, so the source draws them as two fingers, and a one-to-one match with the schematic fails.
     - medium
     - abtrack/reader.tcl merges parallel fingers of the same type, L, gate, bulk and terminal nets before the match. The source cells draw every 1.30 um tree nfet as two fingers of 0.65 um and every keeper as two fingers, so the reader has real folded devices to merge.
     - tests/reader.test reads both DCVS cells in Magic: reader-1.1 merges the 24 fingers of dcvs_xor2_1 into 14 devices, and reader-1.2 reads dcvs_ao21_1 as 12 devices that match its schematic netlist, with MT3 merged from two fingers of 0.65 um. reader-3.1 merges two fingers drawn in opposite directions. The retarget report of dcvs_ao21_1 gives its 12 devices merged from 20 fingers. The lvs check of ``signoff run signoff/hd.toml`` matches the same folded devices.
   * - R10
     - Mirror folding of a strip whose devices have unequal finger counts puts B1 of dcvs_ao21_1 in twice.
     - high
     - Each device has its own finger count, which abtrack/mapper.tcl gives, and the placer lays out all fingers of a strip as one Euler path.
     - tests/mapper.test maps the true tree of dcvs_ao21_1 at the sizes of this case, and A1 and A2 take two fingers in the target band where B1 takes one (mapper-3.7). The retarget report gives each strip's Euler order and each device's finger count. tests/placer.test lays the R10 strip out as one path with no break, each finger once (placer-1.2), and the placed Euler order of both rows of every cell is in its retarget report.
   * - R11
     - Both libraries' dcvs_xor2_1 share one audit folder, and the drain-area fault's command rewrites the netlist before it is parsed.
     - medium
     - Full cell names and build/rcx/LIB/CELL/ folders, and a parse-only audit target.
     - Step 7 (pending rows abtrack:study:extraction_audit and abtrack:fault:rcx_drain_area_zeroed).
   * - R12
     - Inside Magic, ``version`` is empty and ``package present Tclmagic`` gives 8.3, so a version check cannot decide.
     - low
     - abtrack/abtrack.tcl reads the revision that ``magic --version`` prints through ``info nameofexecutable`` and compares it with ``package vcompare``. Inside headless Magic that name is the magicdnull program, which the check runs with ``--version``.
     - tests/version.test: 8.3.460 stops with the message, 8.3.461 and later pass, garbled strings stop, a stand-in program that prints 8.3.460 stops the check, and a headless run of the installed Magic 8.3.629 sources the file and passes.
   * - S1
     - Resolve applies each legal vector once, in counting order. In dcvs_ao21_1 the vector 110, the only one where the A1-A2 stack alone pulls nx low, follows 101, where X is already 1, so the stack never has to overturn the keeper and a sample in which it cannot still passes.
     - high
     - The resolve bench applies every ordered pair of different legal vectors (56 for three input pairs) and takes both the correct flag and the slowest settling over all of them.
     - benches/resolve.sp, written by benches/write_benches.tcl, drives each cell along one walk through every ordered pair of different legal vectors (12 for dcvs_xor2_1, 56 for dcvs_ao21_1). tests/bench.test checks that the walk takes each ordered pair once.
   * - S2
     - The flip rows cover the supply and temperature extremes at sf and fs without mismatch, while resolve and ``make mc`` sample mismatch only at nominal supply and 25 C. A tree that beats the keeper by a few percent at one extreme passes every row and still sticks in a share of cells.
     - high
     - ``make mc`` also samples sf and fs at the four supply and temperature extremes of the flip rows and fails on any unresolved sample. The margin rows bind the keeper margin at 1.5 or more over the same conditions.
     - The margin rows margin_dcvs_xor2_1 and margin_dcvs_ao21_1 of ``signoff run signoff/hd.toml`` pass, at 2 for both cells in the worst condition, fs at 1.6 V. The mismatch study is step 8 (pending row abtrack:study:make_mc).
   * - S3
     - A DCVS cell raises one output before it drops the other, so both rails of its output pair are high for a while and the next cell's trees both conduct against its keepers. Input pairs that cross ideally at half the supply leave this crowbar energy out of Liberty and of the comparison with sky130_fd_sc_hd.
     - medium
     - Internal energy and the compare bench drive each input pair from an extracted DCVS cell of the same library and subtract the driver's own supply energy.
     - benches/compare.tcl prints each DCVS cell's energy with its input pairs driven by extracted copies of the cell, less the drivers' own supply energy, in the stretch rows compare_driven_energy_dcvs_xor2_1 and compare_driven_energy_dcvs_ao21_1 of ``signoff run signoff/hd.toml``, and tests/compare.test holds it to a run of the driven cell's own supply. The characterisation report that prints it beside the Liberty figure is not written (pending row abtrack:study:crowbar_energy).
   * - R13
     - Most ordered changes of a DCVS cell leave its outputs where they were, so a swing taken as the output's own movement reads 0% on a good cell, and a plain rail separation reads about 100% on a stuck one.
     - high
     - The flip bench prints the separation of the output pair signed against the expected pair, 100 (V(expected high) - V(expected low)) / vdd at the end of each step, and the row takes the least over all changes.
     - benches/flip.sp prints CELL_swing_pct so, and the flip rows of ``signoff run signoff/hd.toml`` bind it at sf and fs over 1.6 to 1.95 V and -40 to 125 C. tests/bench.test runs the measurement on behavioural cells: one that settles reads 100, a stuck one -100.
   * - R14
     - A sample that never settles leaves its measure empty, signoff voids the run, and ``make mc`` loses the very failure it looks for. One ``signoff sim`` call with several conditions gives the wrong set, and two calls into one folder delete each other's values.
     - high
     - Every bench prints finite figures in every run, ``make mc`` makes one call per condition into its own folder, and it counts a void run as an unresolved sample with its seed.
     - benches/flip.sp, benches/resolve.sp and benches/margin.tcl print every figure from vector arithmetic on the linearised transient, with no measure that can fail, and a change that does not settle counts its whole step with a correct flag of 0 (tests/bench.test, bench-2.3). ``make mc`` is step 8 (pending row abtrack:study:make_mc).
   * - R15
     - The settling time is skewed toward the flip limit, so its mean plus 4.3 sigma overstates the margin.
     - high
     - ``make mc`` samples with the kit's mismatch_factor at 1.5, requires every sample to resolve and settle within the limit, and prints the normal extrapolation only beside that result.
     - Not built yet. The study is step 8 (pending row abtrack:study:make_mc).
   * - R16
     - The budget of ``make mc`` left about 3 s of transient per run, while a 56-change deck took 14 s on average, and it left out the margin bench.
     - medium
     - ``make mc`` is budgeted at about 80 minutes per library on 8 cores, the margin bench runs its six keeper copies in one ngspice process, and the benches' CPU time is measured when they land.
     - benches/margin.tcl runs its six keeper copies in one ngspice process for each condition. The README gives the wall time that the flip, resolve and margin benches add to ``make check`` on 8 cores and under ``taskset -c 0,1``. ``make mc`` is step 8 (pending row abtrack:study:make_mc).
   * - R17
     - Speed targets held only by stretch rows fail nothing, so a redrawn cell that misses its target, or an edit back to the slow sizing, passes CI.
     - high
     - The delay targets are binding project rows at tt, and the kit figures and energies stay stretch rows.
     - The rows compare_delay_dcvs_xor2_1 (at most 320 ps) and compare_delay_dcvs_ao21_1 (at most 340 ps) of signoff/hd.toml bind at tt. The cells as first drawn failed them at 438 and 459 ps. The redrawn cells pass them in ``make check``, at the figures that the README's comparison table gives.
   * - R18
     - A worst pick that takes the least arc, or a driver energy added instead of subtracted, passes a cross-check of one arc against Liberty.
     - high
     - Tests of the worst pick in both orders, the kit delays against the kit's Liberty, a rail capacitance and the ideal-rail energy against the project's Liberty, the driven energy against a run of the driven cell's own supply, and a garbled result file.
     - tests/compare.test: the worst pick in both orders, the kit delays against the kit's tt Liberty, one arc, every rail's capacitance and the ideal-input energy against the project's Liberty, the driven energy against tests/cases/compare/driven.sp, and missing, cut and garbled results. Taking the least arc, flipping the energy's sign, accepting a missing file and adding the driver's energy each failed a test in a scratch copy.
   * - R19
     - A standard-threshold keeper gains margin in abtrack_hd that the retargeted cell loses, because every pfet of abtrack_hv has the one threshold of pfet_g5v0d10v5.
     - high
     - Before the sizes are frozen, each candidate is mapped to g5v0d10v5 with the plan's drive ratios and its keeper margin is measured at fs and sf, 3.0 V, -40 and 125 C.
     - studies/sizing.tcl (``make sizing``) maps each candidate to g5v0d10v5 and runs the margin bench at sf and fs, 3.0 V, -40 and 125 C. Its candidate ``drawn`` measures the redrawn cells, whose target margin is 3 or more at every condition against a source margin of 2. tests/sizing.test holds the mapping of a 0.42 um nfet and pfet, the snapping, the device roles and the candidates' sizes. The study is not part of ``make check``, and the README names the run of its figures.
   * - C1
     - A test file that raises an error while tests/all.tcl sources it, for example when the originality tests' variant script crashes, drops out of the counts. The summary reads ``tests: 49 passed, 0 failed`` and ``.ci/run`` exits 0.
     - high
     - tests/all.tcl sources each test file itself, counts each file that does not load as one failure, names it on a line before the summary, and exits 1.
     - tests/runner.test runs a copy of the runner on the cases in tests/cases/runner/. A file that raises on load gives ``tests: 2 passed, 1 failed, 0 skipped``, a line naming the file and exit status 1.
   * - D1
     - The schematic check read the cell's CDL while the schematic writer read its .sch, and nothing held the two equal. With a tree nfet widened, or a device deleted, in the .sch alone, ``make retarget`` exited 0 and wrote a wrong target schematic.
     - high
     - scripts/retarget_cell.sh netlists the .sch that the schematic writer reads, in the run, and the layout is checked against that netlist.
     - tests/retarget.test runs the retargeter on tests/cases/retarget/wide_mt2 and no_mc2: retarget-2.3 stops naming MT2 and its two widths, retarget-2.4 stops naming the layout device left with no partner, and neither writes a file.
   * - D2
     - The CDL reader skipped a device line that is no subcircuit call, such as a plain M line, and accepted a subcircuit with no device, so the error blamed a layout device.
     - high
     - abtrack/reader.tcl stops on any device line that is not an X line, naming its line, and on a subcircuit with no device unless the cell is drawn with none. A schematic device with no partner names any unlabelled node of its layout candidates.
     - tests/reader.test: reader-5.3 (an M line), reader-5.4 and reader-5.5 (an empty subcircuit, and tap_1's), reader-6.7 and reader-6.8 (an unlabelled node, in a made-up case and in dcvs_xor2_1 without its t1 label). Each of these four checks, removed in a scratch copy, failed its test.
   * - D3
     - A retarget run that failed after writing its target schematic left that schematic behind without its report.
     - high
     - abtrack/retarget.tcl writes every output in its work folder, makes every destination folder, and only then moves the outputs in place.
     - tests/retarget.test retarget-2.5 makes the report folder a file and finds no new file. With the folder check removed in a scratch copy, the test failed.
   * - D4
     - Mutations of the characteriser, the benches, the reader, the mapper, the pin check and the resize study survived a seeded draw.
     - high
     - A test for each surviving mutation, and code that fails where a case showed it did not.
     - tests/char.test, tests/bench.test, tests/benches.test, tests/margin.test, tests/compare.test, tests/reader.test (reader-6.1 to reader-6.6), tests/mapper.test (mapper-3.8, mapper-3.9), tests/pins.test (pins-3.5 to pins-3.8) and tests/sizing.test (sizing-6.5 to sizing-8.8). Each named mutation failed a test in a scratch copy.
   * - D5
     - ``make install`` copied the CDL and LEF views that the characteriser and the retargeter read, so every ``make`` characterised again.
     - high
     - Every step reads the views in build/, and the install rules copy them to lib/ and benches/ as file targets that nothing reads.
     - .ci/run runs ``make all`` after ``make check`` and fails unless ``make -q all`` then exits 0.
   * - T1
     - A tap held inside the 0.15 um diffusion margin of one site is 0.18 by 0.33 um, under psd.10b, nsd.10b and licon.7, and the implants grown round two such taps leave 0.05 um against nsdm.1 and psdm.1.
     - high
     - templates/hv.tcl runs both taps across the tap cell's full width, with no inset.
     - tests/hvtemplate.test holds the tap keys to the rules (hvtemplate-3.9) and fails the 0.15 um inset on all four (hvtemplate-3.10). The drc and abutment checks of ``signoff run signoff/hv.toml`` pass on abtrack_hv__tap_1 as the retargeter writes it.
   * - T2
     - A full-width n+ tap with the 0.18 um nwell overhang breaks diff/tap.19 at the tap cells at both ends of the abutment array.
     - high
     - The tap cell has a nwell overhang of its own, 0.33 um, in templates/hv.tcl.
     - hvtemplate-3.12 fails an overhang 5 nm short. tests/layout.test layout-2.3 finds the tap cell's nwell 0.33 um past both sides. The drc and abutment checks of ``signoff run signoff/hv.toml`` pass on abtrack_hv__tap_1.
   * - T3
     - An hvi band that stops at -0.345 um leaves a 0.005 um notch under hvi.2a where one row ends beside a mirrored row that carries on.
     - low
     - The hvi band's bottom is -0.35 um.
     - hvtemplate-3.13 fails the band at -0.345 um. signoff's abutment array, whose rows are of equal length, does not build this case, and no run here does.
   * - T8
     - The nwell overhangs each cell's sides, but Magic grows HVI over an nwell only where it holds thick-oxide diffusion, so a fill cell at a row end leaves slivers under nwell.9.
     - high
     - The hvi band covers the nwell's whole x extent, overhang included, in every cell.
     - tests/layout.test layout-2.2 and layout-2.3 find the HVI mask hint of inv_1 and tap_1 from the nwell's left edge to its right. The fill cells are not built yet (pending rows abtrack:cell:abtrack_hv__fill_1 and abtrack:cell:abtrack_hv__fill_2).
   * - T4
     - A compactor that holds every shape's width cannot shrink a cell, because the rails and li1 rails run the whole width and a met1 wire ties its two ends.
     - high
     - Only contacts with their landings and gates with their poly contacts and pads are rigid. Diffusion pieces and met1 wires stretch between two nodes, and the bands, rails, wells and taps stay out of the graph and are drawn at the final width.
     - tests/compactor.test runs the graph on cases in tests/cases/compactor/. The retarget reports give each cell's width on the construction grid and after compaction, and the drawn checks of ``signoff run signoff/hv.toml`` pass on the compacted cells.
   * - T5
     - A compactor that pushes the tap cell's full-width taps back inside the diffusion margin grows it to two sites and leaves gaps under nsdm.1 and psdm.1.
     - high
     - The margin applies to device diffusion only, the taps are the template's, and the tap cell is not compacted.
     - The retarget report of abtrack_hv__tap_1 gives one site in all three widths, and tests/layout.test layout-2.3 finds its taps across the full width. The compactor refuses an object that is neither rigid nor stretching (tests/compactor.test).
   * - T6
     - A pin held where the construction placed it holds the cell's width, and a longest path cannot say "on some 0.48 um track".
     - high
     - After each solve the leftmost pin not yet held moves right to the next track and the graph is solved again with it held there.
     - tests/compactor.test moves a pin pushed off its track to the next one, with and without growing the cell. The DCVS cells take 3 and 5 sites over their least width for their pins, which signoff/pending lists.
   * - T7
     - A least width counted from the widest row alone is low, because every gate contact sits on the centre track and a gate of one row still takes a column in the other.
     - medium
     - The report's least width is the graph solved with the pins released, and a cross-check counts the gate columns of both rows, the diffusions between them and the breaks.
     - tests/widths.test counts the least width of abtrack_hv__inv_1 and abtrack_hv__dcvs_xor2_1 from the kit's rules and compares it with the span in their reports.
   * - I26
     - Transistors took 153% of STA's greatest delay and 74% of its least with lagging complement rails.
     - high
     - Arcs from both rails, one side state per arc, inv_1's edge as input, 0.80 um output pfets.
     - sta_late and sta_early rows.
   * - I30
     - With complements from inv_1, transistors took 110.8% of STA's greatest delay at slow slews and 93.6% of its least at 10 ps.
     - medium
     - None. Wider trees, one keeper finger and low-threshold trees failed.
     - Slew run rows, pending.
