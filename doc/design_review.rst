Design review
=============

This table follows each finding of "Design review of the Etlay plan" to the part of Etlay that carries its
fix, and to the test or run that shows the fix. A finding stays open until its part is built and that test
or run passes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 24 30 10

   * - finding
     - failing case
     - part that carries the fix
     - test or run that shows it
     - state
   * - L1
     - A stuck-open output nMOS of etl_dlyt2_1 is counted a miss at ss, because the test nMOS passes only
       about 0.74 V to X.
     - testmode and faults benches, judged at a kit sg13g2_inv_1 capture stage
     - the testmode bench at ss prints X at 0.732 V and the capture stage at 0.002 V with the output nMOS
       open (fresh-clone CI run of commit a7aabfb), and tests/built/test_testmode.py finds the same X
       within 1 mV from the test nMOS alone as a source follower; the faults bench detects the output
       nMOS stuck open at ss by logic at the same capture stage (0.002 V at 10 Mohm, fresh-clone CI run of commit 0334684)
     - closed
   * - L2
     - Leaving out the test nMOS drain contact in the layout alone breaks LVS or extraction.
     - tests/faults/dlyt2_test_drain_contact.patch, which edits the generator and the CDL
     - signoff's faults check: on the patched copy the row dlyt2_stuck_open_delay_path fails at 33.3% at
       tt and ss, and passes at 100% on the clean cell (fresh-clone CI run of commit 0334684); a local signoff run of drc, lvs and pex on
       a clone of commit 0c1564a with the patch applied passed all three for every drawn cell
     - closed
   * - L3
     - One unconditional arc on etl_dlyt2_1 is timed at T=1 and fails arcs.
     - Liberty arcs ``when "!T"`` and ``when "T"`` with sdf_cond, and matching specify paths
     - signoff's arcs check passes both arcs of etl_dlyt2_1 at tt and ss (fresh-clone CI run of commit
       a7aabfb), and tests/built/test_views.py runs the Verilog model with T low and high and finds each
       path's delay
     - closed
   * - L4
     - A delay-path-only stuck-open figure hides the test nMOS opens.
     - spec rows dlyt2_stuck_open and dlyt4_stuck_open over every transistor, and the delay-path rows
       beside them (declared in signoff/etlay.toml)
     - the faults bench counts every transistor in stuck_open_pct (75% at tt and ss, signoff run of commit
       97a8f03); the two test nMOS opens are missed, printed with the misses and kept in signoff/pending;
       tests/test_faults.py (test_shares_leave_the_test_nmos_out_of_the_delay_path)
     - closed
   * - L5
     - An S0 and S1 swap changes no logic value, and Icarus without ``-gspecify`` passes it.
     - timed check (make check-timed) with ``-gspecify`` at each select code
     - pdly2_select_swap_verilog failing on the patched copy and passing on the clean one
     - open
   * - O1
     - Hold repair never picks an Etlay cell.
     - cell_footprint containing DLY, the study's stated HOLD_SLACK_MARGIN and report_buffers
     - the hold-fix study's report
     - open
   * - O2
     - A bench that connects by position drives the kit cell's output (X A VDD VSS against A X VDD VSS).
     - etlay/netlist.py reads the ports from the .subckt line by name, and the characteriser connects the
       device by those names
     - tests/test_netlist.py and tests/test_characterize.py (test_device_is_connected_by_port_name) on both
       port orders, and tests/built/test_reference.py, which finds sg13g2_buf_1 (ports X A VDD VSS) within
       5% of the kit's typical Liberty on both edges
     - closed
   * - O3
     - S0 to S2, T and D have no arc, so their energy is missing.
     - pin-level internal power with ``when "A"`` and ``when "!A"``
     - arcs passing on etl_dlyt2_1 (energy of T and D at tt and ss, fresh-clone CI run of commit a7aabfb)
       and on etl_pdly2_1, which is not drawn yet
     - closed for etl_dlyt2_1, open for etl_pdly2_1
   * - O4
     - The Verilog model's delays go unchecked in an untimed simulation.
     - as L5
     - as L5
     - open
   * - O5
     - etl_pdly2_1 cannot meet the area of a single kit gate.
     - comparison with sg13g2_mux4_1 and three sg13g2_dlygate4sd1_1 (81.65 um²), targets at tt and ss
     - the comparison table
     - open
   * - B1
     - Characterisation at a fixed 5 ps step costs about 7,300 core-seconds.
     - one transient a grid point for both edges; the step set by ngspice's error control under a 50 ps
       largest step with tight tolerances; the seven loads of a slew in one ngspice process; the fastest
       entry of every arc again at a 1 ps step; pulse limits bisected (etlay/characterize)
     - the four drawn cells took 402 core-seconds at tt and ss in make views at commit d1d966b on 8 cores
       (1,580 in the CI ledger of commit 7adbf66), the step check of every arc passed within 1% or 1 ps,
       and every delay and slew of both Liberty files lies within 1% or 1 ps of commit 7adbf66 (etlay.characterize.drift,
       worst 0.72 of the bound). The ten-cell projection does not close (finding F3), so
       plan:budget:characterisation stays in signoff/pending.
     - closed for the four cells, open for ten
   * - B2
     - One run for each vector and prior state makes 3,072 fault runs.
     - one transient a fault and resistance through the characteriser's pool
     - the faults bench prints faults_runs = 33 and faults_core_seconds at each corner: 36.8 at tt and
       36.5 at ss in the signoff run of commit d1d966b on 8 cores, where every bench and the fault study
       took 421 core-seconds against the plan's 700
     - closed
   * - B3
     - Two cores need about 105 minutes.
     - block routed beside characterisation from the committed LEF and Liberty, study-hold outside CI,
       the kit cells' figures made outside CI by make kit-figures
     - ``taskset -c 0,1 bash .ci/run`` on a fresh clone of commit df5b050 with an empty HOME passed in 16.1
       minutes (see "Characterisation and bench budget" below), against 44.6 minutes at commit 7adbf66
     - closed for the four central cells
   * - B4
     - Serial toggle searches take 4 to 9 minutes that more cores do not shorten.
     - four frequencies a round from the bracket that delay and slew give
     - the toggle bench's run count: ``toggle_runs = 90`` at each corner (18 runs a cell for etl_dly2_1
       and four kit gates) in build/signoff/etlay/spec/toggle/CORNER/command.log, and a spec check of
       42 s in the fresh-clone CI run of commit 815396d on 8 cores
     - closed
   * - B5
     - One cell edit recharacterises the library.
     - per-cell results under build/char/CORNER/CELL; per-cell extraction, LEF and Verilog targets in the
       Makefile (each GDS still depends on every generator source)
     - ``touch cells/etl_dly2_1/etl_dly2_1.cdl; make -n`` lists the extraction, characterisation, Liberty
       and views of etl_dly2_1 alone, and no kit reference cell. An edit to any generator or characteriser
       source still remakes every cell, which is the intended dependency.
     - closed
   * - T1
     - The kit's density deck fails the routed block on AFil.g and GFil.g whatever the flow does, and a
       setup or hold slack of -0.004 ns reads -0.00 in the two-decimal finish report and passes.
     - etlay/closure.py, run by make block: slack from the finish-stage metrics at the flow's full
       precision, route and antenna counts, the density deck's log and report against
       block/density_unmet.txt, whose rows signoff/pending mirrors
     - tests/test_closure.py on committed cases cut from the block's run: test_negative_slack_printed_as_zero_fails,
       test_slack_just_below_zero_fails (-0.001 ns), test_zero_slack_passes, test_one_antenna_violation_fails,
       test_listed_rule_that_passes_fails, test_move_of_one_point, test_missing_chip_area_line_fails and
       test_every_table_row_has_a_pending_row; make block at commit 3afe75f passed with 1.55586 ns setup
       and 0.31687 ns hold slack, no route or antenna violation, Metal1 to Metal5 at 39.97 to 51.21% of
       the chip area over a fill of the whole die, and AFil.g and GFil.g listed
     - closed, with AFil.g and GFil.g open in signoff/pending
   * - T4
     - make test exports KLAYOUT_PYTHONPATH, so a test of the user guide's klayout command finds etlay
       whatever the guide says, and build_cells.py registers the library itself, so the GUI macro is never
       exercised.
     - klayout/build_cells.py and the autorun macro klayout/pymacros/etlay.lym set up KLayout's Python path
       from the repository; the guide prints the GUI's KLAYOUT_PATH
     - tests/built/test_klayout.py runs every klayout command of the guide under env -i with PATH, a fresh
       HOME and PDK_ROOT alone, and a script that neither imports etlay nor calls register() finds library
       Etlay by the guide's KLAYOUT_PATH and places each drawn cell with the shapes of build/gds; the
       test failed on the build_cells.py of commit 50b5d0b (No module named 'etlay'), on a guide
       without klayout/ in KLAYOUT_PATH and without the macro, each tried on a copy of the tree. The GUI
       command is run with -zz and a script, because this machine has no display, so the library browser
       of a KLayout window was not opened
     - closed
   * - F3
     - The ten-cell column does not close with etl_pdly3_1, and the select bench has no row.
     - the characteriser and benches at a third of their cost (see B1, B2 and "Characterisation and bench
       budget" below); the select bench is not built yet (plan:case:select_change)
     - the four drawn cells at 402 core-seconds; etl_pdly3_1 projected from etl_pdly2_1's 1.5
       core-milliseconds a device and simulated nanosecond at tt and 1.2 at ss to about 2,900 at three
       corners, more than the 1,300 that the other nine cells leave of the column's 2,000
     - open (plan:budget:characterisation)
   * - T5
     - The four T=1 states of etl_dlyt2_1, in which a good cell fights its test nMOS, would lift its mean
       leakage about 600 times over the kit gate's.
     - cell_leakage_power and the compared leakage are the mean over the states of normal operation
       (etlay/characterize/library.py); the test-mode supply current is a row of the datasheet's
       test-mode table
     - tests/test_characterize.py::test_stand_in_test_mode_netlist_keeps_t_high_out_of_the_mean
       characterises a stand-in netlist whose T=1 states draw 12 uW through ngspice and finds the
       normal-mode mean at 1440 pW (1.2 V across 1 Gohm, by hand) against 6.0 uW over every state
     - closed

Review of the first build
-------------------------

The generator stack and etl_dly2_1 were read once more against the plan, with these findings.

.. list-table::
   :header-rows: 1
   :widths: 28 32 30 10

   * - failing case
     - fix
     - test or run that shows it
     - state
   * - A GDS whose Metal1 pin shapes (pin purpose) were all removed still gave a complete LEF, because
       etlay/lef.py found pins from labels on drawn Metal1 alone.
     - Every port must have a pin-purpose shape on its labelled Metal1, and every pin shape must lie on drawn
       Metal1 and carry a label.
     - tests/test_lef.py (test_port_without_pin_shape_fails, test_pin_shape_off_drawn_metal_fails,
       test_pin_shape_without_label_fails)
     - closed
   * - The Verilog tests need Icarus Verilog, which .ci/run neither installed nor checked.
     - .ci/run installs iverilog from Debian where it is missing and fails when no iverilog is on PATH.
       The README names it.
     - .ci/run on a fresh clone
     - closed
   * - A signal port with no direction on its PININFO line, or a garbled one (X:0), became INOUT in the LEF
       and the Verilog model.
     - etlay/netlist.py fails on a signal port without a direction and on any letter but I, O or B. Only VDD
       and VSS default to B, and an extracted netlist is read without directions.
     - tests/test_netlist.py (test_signal_port_without_pininfo_fails, test_garbled_direction_fails)
     - closed
   * - An edit to etlay/netlist.py left build/verilog/CELL.v up to date, so a stale committed view could
       pass the rebuilt check.
     - The LEF and Verilog rules depend on every module that they import.
     - ``make -n -W etlay/netlist.py build/verilog/etl_dly2_1.v`` prints the rebuild
     - closed

Review of the characteriser
---------------------------

The characteriser, the Liberty and Verilog writers and the build were read once more against the plan by
one reviewer, with these findings.

.. list-table::
   :header-rows: 1
   :widths: 28 32 30 10

   * - failing case
     - fix
     - test or run that shows it
     - state
   * - The expected failure that lists the Icarus miss passed when it could not run (no result file, no
       iverilog), because a strict xfail accepts any exception.
     - The width is checked in an ordinary test, and the expected failure accepts only an assertion on the
       simulated edges.
     - With build/char/tt/etl_dly2_1/result.json moved away, ``pytest tests/built`` fails
       (test_pulse_the_cell_passes_reaches_x among them).
     - closed
   * - The kit reference sampled only entries that agree within 2%, while at the entry of the Verilog
       delays sg13g2_buf_1 comes out 5% below the kit.
     - Every entry of the four tables is held to a band of 10%, and the bias at fast slews is stated.
     - tests/built/test_reference.py (test_whole_table_within_band), which prints the least and greatest
       ratio of each table
     - closed, cause of the bias open
   * - The Verilog model held six-digit ngspice figures but is compared exactly, so a late digit moved on
       another host fails the rebuilt check.
     - Specify delays and pulse limits are rounded to the 1 ps timescale precision.
     - tests/test_verilog.py (test_late_digit_leaves_the_model_unchanged) and tests/built/test_views.py
       (test_specify_is_the_typical_entry_to_the_picosecond)
     - closed
   * - An edit to a view writer recharacterised every cell, and a kit model update left the results stale.
     - The GDS depends on the generator modules alone, Liberty assembly and the budget print are not
       characteriser prerequisites, and the results depend on the kit's models, .spiceinit and Liberty.
     - ``make -n -W etlay/verilog.py all`` lists the Verilog rule alone, and ``make -n -W
       etlay/characterize/library.py all`` the Liberty and Verilog rules
     - closed
   * - The budget print summed every result on disk, so a second ``make test`` printed core-seconds that
       no run had spent.
     - Each characterisation appends to build/char/ledger.tsv, which the test stages empty before the build.
     - tests/test_characterize.py (the three budget tests), and the stage print of ``make test``
     - closed

Review of the toggle bench and the documents
--------------------------------------------

The toggle bench, its tests, the study scripts and the generator of the comparison table and datasheets
were read by one reviewer for about ten minutes, with these findings. The reviewer reproduced the first
two; the rest were found by reading.

.. list-table::
   :header-rows: 1
   :widths: 28 32 30 10

   * - failing case
     - fix
     - test or run that shows it
     - state
   * - The typical delay of every kit gate was read at table position [1][1], but the kit's sg13g2_buf_2
       to sg13g2_buf_16 index their loads by drive, so sg13g2_buf_4 was read at 0.0936 pF (0.177 ns)
       (both from the kit's typical Liberty) and became the nearest gate of etl_dly2_1; the comparison then failed for want of its toggle rate.
     - Each table is read at 0.0966 ns and 0.0234 pF by its own indices, linear in load, and a table
       without that slew or load fails.
     - tests/test_datasheet.py (test_typical_delay_read_by_each_table_s_own_loads and its two failing
       cases); ``python -m etlay.datasheet comparison etl_dly2_1`` names sg13g2_dlygate4sd1_1 (0.223 ns at
       tt in the kit's typical Liberty, against 0.123 ns for sg13g2_buf_4)
     - closed
   * - A cell with a select or test input (etl_pdly2_1, etl_dlyt2_1) would have that input left floating
       by the toggle bench: a copy of etl_dly2_1 with an input S pulling X down passed at 1000 MHz.
     - The bench fails on any port besides the input, the output and the supplies.
     - tests/test_toggle.py (test_netlist_with_an_input_the_bench_does_not_drive_fails)
     - closed
   * - A leakage state or load index that differs between the corners, or a toggle row given twice in the
       run's values, gave a traceback or took the last value without a word; ``make docs`` on a checkout
       without doc/cells/ failed.
     - Each fails with a message; the datasheet's folder is made.
     - tests/test_datasheet.py (test_run_figures_with_a_row_twice_fail)
     - closed
   * - The sizing study did not check that a delay run's output had settled, as the characteriser does.
     - A run that has not settled fails the study.
     - read in etlay/studies/dly2.py; no sizing of the study's run failed it
     - closed

Review of the test block and the pin rule
-----------------------------------------

The test block, its instance check, the pin access rule and the stage script were read by one reviewer
for about ten minutes against the plan and the block's requirements, with these six findings. The
reviewer ran the first, the fourth and the fifth on commit f7a7e9e; the rest were found by reading.

.. list-table::
   :header-rows: 1
   :widths: 28 32 30 10

   * - failing case
     - fix
     - test or run that shows it
     - state
   * - The instance check passed with a pad's port list emptied, garbled or bypassed (a flop's D moved
       from the pad's X to its A), with two statements run together, with a garbled declaration and with
       a netlist cut short, because it compared only instance names and cells.
     - Port lists and declarations are parsed strictly. Each pad must bind the ports of its instance in the
       block's Verilog, each pin must have a net with another connection in the netlist and in the
       database, and the other instances of the database and the netlist must be the same.
     - tests/test_block.py (test_disconnected_or_garbled_pad_fails, test_truncated_netlist_fails,
       test_other_instances_differ, test_unconnected_pin_in_database_fails); a copy of the real
       6_final.v with a flop's D moved off a pad fails. Two pads with their nets swapped still pass,
       because that needs an equivalence check.
     - closed
   * - On 2 cores the stage script left the characterisation one worker for the whole build, because it
       took the block's two cores from it for the flow's minute or so.
     - The build keeps every core, and the block runs on 2 cores where more than 4 are present, else on 1
       (make block BLOCK_CORES=1).
     - the stage table of ``make test``; not timed on a 2-core machine
     - closed
   * - Nothing made the block use every drawn cell: a cell added to the build with no lane in the block
       passed.
     - make block passes the drawn cells (--cells), and a cell with no instance in the block's Verilog,
       or none with VDD and VSS, fails.
     - tests/test_block.py (test_drawn_cell_missing_from_verilog_fails,
       test_drawn_cell_without_supplies_fails)
     - closed
   * - The pin rule tried seven site offsets, so it held only for rows on the 0.06 um grid that sites and
       tracks share, while the template claimed access at any offset: a 0.700 um bar was accepted.
     - The rule tries every 5 nm offset of the Metal2 tracks, both ways (168 placements), which a bar of
       0.705 um meets.
     - tests/test_access.py (test_bar_one_grid_step_too_narrow_on_the_left_is_missed and
       _on_the_right_is_missed); ``python -m etlay.access`` passes the committed LEF
     - closed
   * - A pad whose instance name holds brackets was reported missing, because the database escapes the
       brackets and the Verilog does not; a lane written in a generate loop was read under the wrong name.
     - Both sides are unescaped to one form, and a generate block in the block's Verilog fails.
     - tests/test_block.py (test_bracketed_pad_name_passes, test_unreadable_verilog_instance_fails)
     - closed
   * - block/config.mk said that DONT_USE_CELLS kept the block to the instances of its Verilog, but timing
       repair after global route may still resize a pad into a kit buffer on a path that fails setup.
     - The comment and the user guide say that the pads rely on the block's setup slack (3.44 ns at tt in
       the fresh-clone CI run of commit f7a7e9e), and the instance check fails on a resized pad.
     - tests/test_block.py (test_swapped_instance_fails)
     - closed

Review of etl_hold_1
--------------------

etl_hold_1, its hold figure bench, its sizing study and the hold-fix trial were read by one reviewer for
about ten minutes against the plan and the cell's requirements, at commit 92961ea. The reviewer ran the
first and the third on copies of the trial's and the study's inputs and checked the hold figure by hand
from both Liberty files; the rest were found by reading.

.. list-table::
   :header-rows: 1
   :widths: 28 32 30 10

   * - failing case
     - fix
     - test or run that shows it
     - state
   * - The trial reader reported CHOSEN when the final netlist held none of the chosen cell, for example
       after a later resize had swapped it for sg13g2_dlygate4sd3_1, which shares its DLY4 footprint.
     - The verdict is taken from the final netlist: hold buffers of another master than the one repair
       chose, or another count than repair inserted, fail the trial.
     - tests/test_holdtrial.py (test_chosen_cell_swapped_in_the_final_netlist_fails,
       test_every_chosen_cell_swapped_fails)
     - closed
   * - Documents and pending rows named their figures' run as the working tree before commit, which no
       one can find again, and the comparison table lost the name of the run it had.
     - The documents and rows name the fresh-clone CI run of the landing commit, and the study and the
       trial were run again at a commit.
     - the "Figures of" lines of doc/comparison.rst and doc/cells/, doc/study_hold.rst and
       doc/study_hold_sizing.rst, signoff/pending
     - closed
   * - The sizing study's rule ignored the area target and chose the drawn 9-site sizing only because it
       lay 0.98% under the best ratio, inside a 1% allowance: a 0.3% move of one delay made it choose a
       10-site sizing that fails the area goal.
     - A sizing is eligible only within the kit gate's area as well as within twice its delay, and the
       allowance is gone, so the rule picks the best ratio within the area target.
     - tests/test_study_hold.py (test_a_sizing_one_site_larger_than_the_kit_gate_is_not_eligible,
       test_a_sizing_of_the_kit_gate_area_is_eligible, test_no_sizing_within_the_area_fails)
     - closed
   * - The bench and the documents said that OpenROAD ranks buffers by the bench's figure, while the tool
       takes its own input slew and the least over the corners it times.
     - The bench, the comparison table and the user guide call the figure the one at the stated entry, and
       the user guide limits the claim of a ranking to what the trial showed.
     - doc/user_guide.rst, doc/comparison.rst, etlay/benches/hold.py (reading)
     - closed
   * - The hold cell's input capacitance was set against the kit Liberty's figure alone, which was taken
       another way.
     - The pending row gives the ratio to sg13g2_dlygate4sd3_1 by the same charge over swing on its
       extracted netlist (0.78) beside the Liberty ratio.
     - signoff/pending (plan:target:input_capacitance)
     - closed
   * - The hold PCell's parameter errors were not tried through KLayout.
     - The build script is run with a garbled drive and a drive not yet drawn.
     - tests/test_build_cells.py (test_bad_parameter_fails, hold_drive and hold_not_drawn)
     - closed

Characterisation budget
-----------------------

The figures below come from the build stage of ``bash .ci/run`` on a fresh clone of commit 04eb69f, with an
empty HOME on an 8-core machine (``make test`` prints them as the characterisation core-seconds). They move
by about a fifth from run to run, because they are wall times. A core-second is the wall time of one
one-thread ngspice run, summed over the runs.

.. list-table::
   :header-rows: 1

   * - cell
     - corners
     - runs
     - core-seconds
   * - etl_dly2_1
     - tt (with 44 pulse runs) and ss
     - 148
     - 35.3
   * - sg13g2_buf_1 and sg13g2_dlygate4sd1_1 (kit reference)
     - tt and ss
     - 208
     - 54.9

The ten cells of the plan are projected from these by their arcs (one each, two for etl_dlyt2_1 and
etl_dlyt4_1, four for etl_pdly2_1 and eight for etl_pdly3_1) and a run cost that grows with the device
count (0.3 s for the small cells, about 1 s for etl_pdly2_1 and 2 s for etl_pdly3_1, after the plan's
timing of a 48-device chain). That gives about 210 core-seconds for the six small cells, 180 for the two
test-mode cells, 600 for etl_pdly2_1 and 2,300 for etl_pdly3_1, about 3,300 in all against the plan's
2,600. The pulse runs of the Verilog limits are a third of it. The projection is not a measurement, and
the figure is measured when etl_pdly2_1 is drawn.

Toggle bench budget
-------------------

In the fresh-clone CI run of commit d7ed743 on 8 cores, signoff's spec check, which runs the toggle bench
at tt and ss (180 transients a corner: five cells alone and in chains of eight, 18 runs each), took
176 s of wall time, and the reference stage with the bench's second simulation (tests/built) took 81 s,
against 42 s and 20 s before the chains were added (commit 815396d). The whole run took about 5.3
minutes. On 2 cores these stages take about four times as long, still well inside the hour that CI
allows; they were not timed on 2 cores.

Block budget
------------

In the fresh-clone CI run of commit 8d15def on 8 cores, ``make block`` took 85 s on 2 cores beside the
build stage (24 s on 8 cores), 170 core-seconds against the plan's 600 for one flow run, and the whole
run took 5.6 minutes. In a fresh-clone CI run of the same commit held to two cores (``taskset -c 0,1``),
the flow took 124 s on 1 core beside a build of 62 s on 2 cores, signoff 573 s, and the whole run 13.8
minutes. The block outlasts the present build on either machine, which will change as the other cells
add their characterisation.

Cases from the second review of the plan
----------------------------------------

A second reading of the plan raised five cases. Each was checked by reading, and the third also by
simulation of etl_dly2_1. For the parts not built yet, the rule that answers the case stands in a
``plan:case`` row of signoff/pending until its part is built.

.. list-table::
   :header-rows: 1
   :widths: 28 32 30 10

   * - failing case
     - fix
     - test or run that shows it
     - state
   * - Cells sharing pin D in test mode pull it off its level, because every good cell sinks DC current
       through its test nMOS, and a stuck-open fault is then missed.
     - State D's DC current and the most cells on one named kit driver, and run the testmode and faults
       benches through that driver with that many good cells on D.
     - for etl_dlyt2_1 the Liberty comment on pin D and the user guide give at most six cells on one
       sg13g2_buf_4, the testmode bench runs that load and its row dlyt2_d_offset holds D within 10% (7.51%
       at tt), make block fails more cells or another driver (tests/test_block.py); the faults bench drives
       D the same way (tests/test_faults.py, test_deck_strobes_every_vector_period_before_its_end);
       etl_dlyt4_1 is not built yet (plan:case:dlyt_d_load)
     - closed for etl_dlyt2_1
   * - An open test nMOS is never caught by a rise in supply current, so stuck_open_pct cannot reach 90%
       and no release can be cut.
     - A fall counts for nothing. Three circuit attempts failed, so 75% is pending.
     - tests/test_faults.py (test_fall_just_past_the_ratio_detects_nothing_and_a_rise_does)
     - open
   * - The Verilog model rejects every pulse shorter than its path delay, while etl_dly2_1 passes a pulse
       of 0.133 ns past 50% and one of 0.204 ns whole (typical corner, 0.0186 ns slew, 0.0234 pF).
     - The characteriser measures both pulse limits, and the model carries them as ``PATHPULSE$``.
       Icarus Verilog 13 ignores them, which is a listed miss.
     - tests/built/test_views.py (the expected failure test_pulse_the_cell_passes_reaches_x), and the
       pulse limits in build/char/tt/etl_dly2_1/result.json
     - fixed in the model, open in Icarus (plan:miss:icarus_pathpulse)
   * - The PATHPULSE$ pair held for one pulse polarity, and a cell's error limit was the least over its
       arcs.
     - Reject limit from either polarity, error from both, each from rest; least reject, greatest error
       over arcs.
     - tests/built/test_pathpulse.py
     - closed
   * - A toggle rate measured on one cell hides the pulse shrinking along a chain of cells with unequal
       rise and fall delays.
     - Measure toggle_mhz at the end of a chain of eight identical cells, for Etlay and kit cells alike.
     - the toggle bench prints chain8_toggle_mhz beside toggle_mhz for every cell (per-corner stretch rows
       and goals in signoff/etlay.toml); tests/built/test_toggle.py checks it against a long fixed-step run
     - closed
   * - Changing the select code of a programmable cell while an edge is in its chain gives X an extra
       pulse that no view shows.
     - Let the selects change only after A has been stable for the longest tap delay and settle before A's
       next edge, with Verilog timing checks and Liberty non-sequential setup and hold.
     - arcs and the timed check on etl_pdly2_1 (plan:case:select_change)
     - open

Review of etl_dlyt2_1
---------------------

etl_dlyt2_1, its test-mode and penalty benches, the characteriser's handling of free side inputs and of
inputs with no arc, the width study and the block's rule on pin D were read by one reviewer for about ten
minutes against the plan and the cell's requirements, at commit 3951616. The reviewer read the Liberty
tables against the characteriser's run logs under build/char and ran the unit tests of both benches; the
rest were found by reading.

.. list-table::
   :header-rows: 1
   :widths: 28 32 30 10

   * - failing case
     - fix
     - test or run that shows it
     - state
   * - Under ``when "T"`` the output slew came from the level of D with the slower delay, so at 15 of 98
       entries at ss (23 at tt) the Liberty's slew was up to 52% below that of the other level (ss, slew
       0.3294 ns, load 0.001 pF: 0.0640 against 0.0971 ns).
     - Each table (delay, slew, energy) takes its own greatest value over the levels of D at every entry
       and edge.
     - tests/test_characterize.py (test_each_table_takes_its_worst_side_state_in_either_order, where the
       slower delay and the slower slew come from different levels), and signoff's arcs check passing on
       both arcs (fresh-clone CI run of commit a7aabfb)
     - closed
   * - The penalty bench compared the larger of the rise and fall penalties with the larger one from the
       Liberty, so swapped edges (bench rise 10.6%, fall 3.0%, tables the reverse) passed.
     - The bench compares each edge with the same edge of the tables and fails when either lies more than
       one point away.
     - tests/test_penalty.py (test_swapped_edges_disagree, test_disagreement_just_past_one_point)
     - closed
   * - The penalty bench had no tests of its own runs, so a missing or unparsed delay could go unseen.
     - Tests run the bench with a fake ngspice.
     - tests/test_penalty.py: a missing and an unparsed result, an output that never settles, a Liberty
       that disagrees and a missing Liberty each fail
     - closed
   * - The test-mode rows could never fail, because the bench stopped on a good level between 30% and 70%
       or a missed open before printing, and the detection time could not pass 100 ns.
     - The bench prints its figures whatever they are, with the good level taken over every vector and
       oriented by the logic value (X follows A), a missed open's faulty level as measured and its
       detection time as the whole test period, and the row dlyt2_detect bounds detection at half the
       period (50 ns).
     - tests/test_testmode.py (test_missed_open_shows_in_the_figures,
       test_good_level_just_inside_the_band_shows_in_the_figures)
     - closed
   * - The width study always chose the narrowest passing width from the first condition alone, and
       nothing compared its choice with the drawn width.
     - The rule takes the width with the greatest least margin over both conditions and both corners, and
       the study fails when its choice is not the drawn width.
     - tests/test_study_testmode.py (test_choice_weighs_the_second_condition_too), and
       ``make study-testmode`` at commit 228b0d2 choosing 0.15 um, the drawn width
     - closed

Review of the fault bench
-------------------------

The fault bench, its report, the hand-written deck and the planted drain-contact fault were read by one
reviewer for about ten minutes at commit 0c1564a, against the plan's fault injection and the bench's
requirements. The reviewer ran the unit tests, re-judged the runs of a signoff faults check from their
ngspice logs, ran the hand deck at tt and timed one fault deck at two steps. The rest was found by reading.

.. list-table::
   :header-rows: 1
   :widths: 28 32 30 10

   * - failing case
     - fix
     - test or run that shows it
     - state
   * - The current rule counts a fall, so both test nMOS opens count as detected (stuck_open_pct 100%
       instead of 75% by a rise alone), although every cell of a block fights its test nMOS at once and
       a chip's supply current would hide the fall of one cell.
     - A fall now counts for nothing, as the second review's case on the open test nMOS states.
     - tests/test_faults.py (test_application_names_each_way_it_shows_and_a_fall_is_none)
     - closed
   * - The fault report was not committed, so docs-check would fail, and the misses were printed only
       when every stage before had passed.
     - The report is generated from the signoff run and committed, and CI prints the misses whenever
       signoff has written fault results.
     - the fresh-clone CI run of commit 0334684 prints the misses after signoff and passes docs-check
     - closed
   * - The campaign's cost was not compared with the plan, and at a 1 ns step the fault bench's runs took
       about 160 s a corner in sum under signoff's load, with the planted copy repeating them.
     - The step is a twentieth of the period (5 ns). Runs at 0.25, 1 and 5 ns gave the same verdicts and
       best vectors. The benches' core-seconds are set against the plan's 900 on the pending list.
     - the user guide's fault bench section (step comparison), faults_run_s in the signoff log, and
       plan:budget:benches
     - closed for the fault campaign, open for the benches
   * - The thresholds were inclusive, where a level must lie above 70% or below 30% of VDD and a
       current over 100 times the other.
     - The comparisons are strict, and at least 1 uA stays inclusive.
     - tests/test_faults.py (test_level_on_a_threshold_is_not_past_it,
       test_current_exactly_100_times_the_other_is_not_over_it)
     - closed
   * - At 1 Gohm a floating node keeps its charge through a 100 ns prior state, so the prior state does
       not set it.
     - Left as it is, because the 10 Mohm end, where the prior states do set the node, must detect the
       fault too. The user guide says so.
     - found by reading, and not tested
     - noted


Repairs after a run on a fresh clone of commit 64be839
------------------------------------------------------

A run of ``.ci/run`` on a fresh clone of commit 64be839 with an empty HOME passed, and three things were
found wrong or unfinished. The fixes were then read by one reviewer for about ten minutes at commit 6aac6b5,
against the plan and the three findings. The reviewer ran the unit tests of the changed files, a stand-in
ngspice that only sleeps, and the Liberty files through liberty-parser in a scratch venv. The rest was found
by reading. Rows 1 to 3 are the findings on the fresh clone and rows 4 to 7 the reviewer's.

.. list-table::
   :header-rows: 1
   :widths: 28 32 30 10

   * - failing case
     - fix
     - test or run that shows it
     - state
   * - The penalty bench ran one input slew (0.0966 ns) and called its worst the worst, 10.6% at tt and
       12.3% at ss, while the Liberty tables of both cells give 13.6% and 14.3% on the falling edge at
       0.0186 ns and 0.001 pF.
     - The bench runs every input slew and load of the tables on both edges and prints the worst with its
       edge, input slew and load, and each edge's own worst. The Liberty tables are read at those entries.
     - tests/test_penalty.py (test_worst_is_found_at_its_entry_and_edge,
       test_bench_finds_the_worst_wherever_it_is and test_liberty_whose_worst_sits_elsewhere_fails, each
       in both orders), and the fresh-clone CI run of commit 6aac6b5: 13.55% at tt and 14.28% at ss,
       falling edge, 0.0186 ns, 0.001 pF
     - closed
   * - The test of the T and D antenna areas was parametrized over every cell and skipped the two without
       test pins, so every unit run reported two skips.
     - It runs over the cells of the test-mode family only, fails when such a cell lacks its T or D pin,
       and a test fails when the family has no cell.
     - tests/test_lef.py (test_test_mode_cell_without_its_test_pin_fails, test_library_holds_test_mode_cells);
       the unit stage of the fresh-clone CI run of commit 6aac6b5 reports 633 passed and no skip
     - closed
   * - The project declared no licence, kept its own Liberty parser without trying the one the registry
       serves, and the fault report read the CDL device table through the datasheet.
     - Apache-2.0, the kit's licence, in LICENSE and pyproject.toml. liberty-parser 0.0.29 read all five
       files correctly but is GPL-3.0-or-later, so the own reader stays, and the README says why. The
       device table is in etlay/netlist.py and the document check in etlay/documents.py.
     - tests/test_liberty.py (test_reads_the_committed_typical_file, test_reads_the_kit_typical_file,
       test_unclosed_group_in_a_file_names_the_file), tests/test_netlist.py
       (test_fault_report_does_not_import_the_datasheet)
     - closed
   * - The bench's core-seconds were the runs' wall times added up. A run of the bench at commit 5de8d82 on
       the build of commit 64be839, beside a CI run, printed 51.8 s at tt while the whole process used
       about 31 s of CPU time, and the reviewer's stand-in ngspice that only sleeps gave 30.2 core-seconds
       at commit 6aac6b5.
     - The bench takes the user and system time of its ended ngspice processes, and prints the added wall
       time beside it.
     - tests/test_penalty.py (test_core_seconds_leave_out_waiting)
     - closed
   * - The Liberty tables were compared at the worst entry alone, so the other edge's worst, which is
       printed and bound by a row, was never checked.
     - The tables are also read at each edge's own worst entry.
     - tests/test_penalty.py (test_liberty_that_disagrees_at_the_other_edge_s_worst_fails)
     - closed
   * - The four new rows of the worst entry named no corners, so they would bind the bench at a third
       corner.
     - They carry corners = ["tt", "ss"] with their reason.
     - signoff validate signoff/etlay.toml
     - closed
   * - The README said that Apache-2.0 code importing a GPL library is distributed under the GPL as a
       whole, which overstates the GPL's reach.
     - It now says that whoever passes the importing code on with the library must do so under the GPL.
     - read again
     - closed

Review of etl_pdly2_1 and its layout router
-------------------------------------------

etl_pdly2_1 brought a change to the architecture: a gate-matrix layer (etlay/matrix.py) that places the
cell's diffusion strips and routes them by negotiated congestion on Metal1, poly and Metal2, with a
windowed SAT repair (python-sat), Metal2 inside a cell, a second S0 inverter, a MOS-capacitor load on t3
and a settle hint for the characteriser. One reviewer read it for about ten minutes at commit 5ccd053
against the plan and the cell's requirements, ran the unit tests of the router and the timed check, ran
the timed check on a copy of the extracted netlist with S0 and S1 exchanged (it failed, one delay element
off at codes 1 and 2) and measured the row without bridges. The rest was found by reading.

.. list-table::
   :header-rows: 1
   :widths: 28 32 30 10

   * - failing case
     - fix
     - test or run that shows it
     - state
   * - The cell is 64 sites, 116.12 um², against 81.648 um² for sg13g2_mux4_1 with three
       sg13g2_dlygate4sd1_1, so its area goal fails. The 16 bridges cost about 14 sites, and many strips
       start with a supply column of their own.
     - Place a bridge only where the router needs one, and mirror neighbouring strips so that they share
       a supply column. Keep the goal at 81.648.
     - the goal etl_pdly2_1.area_um2 in signoff/etlay.toml and its row in signoff/pending; a first try
       at dropping the bridges that the routing leaves unused did not route
     - open
   * - The datasheet and the comparison row were missing, and ``make docs`` stopped on the cell's four
       arcs, because the documents assumed one arc or an arc when "!T".
     - etlay/datasheet.py reads a programmable cell's arcs by select code and sets the cell beside the
       kit composite (the mux and k delay gates for code k, into the typical load).
     - doc/cells/etl_pdly2_1.rst and the composite table of doc/comparison.rst, checked by
       ``make docs-check``
     - fixed
   * - The cell's horizontal Metal2 blocks the platform's vertical Metal2 over most of its width, so a
       column of these cells walls Metal2 off, and nothing checks that a pin's via can leave the cell.
     - Metal2 is kept clear over every pin bar, and etlay/lef.py refuses Metal2 near a pin bar. The
       cell is to be redrawn on Metal1 and poly alone with a denser placement.
     - tests/test_lef.py (test_metal2_over_a_pin_bar_fails, test_metal2_just_clear_of_a_pin_bar_passes),
       the routed check of the test block; the redrawing is the row plan:pdly:metal2 of signoff/pending
     - open
   * - The committed pending list still excused every check of etl_pdly2_1 and both planted faults as
       "not drawn yet".
     - The rows are removed and the plan rows brought up to date in the same commit as the documents.
     - signoff run of commit 5ccd053: every drawn, models and routed item of etl_pdly2_1 passes at tt
       and ss, and both planted faults are caught
     - fixed
   * - Characterisation took 1,562 core-seconds at both corners for this one cell, and the flat 3.0 ns
       settle hint lengthens every light-load window while code 3 at ss still needed second tries.
     - Record the figure against the plan's budget; scale the first window by the arc's measured delay
       when the budget is taken up.
     - the characteriser's printed runs and core-seconds, and the row plan:budget:characterisation
     - open


Review of the like-for-like comparison, the KLayout package and the block's own checks
--------------------------------------------------------------------------------------

One fresh reviewer read the change of commits e149950 to 853fc65 against the plan and the third review
for about ten minutes, ran the closure check on the block and the new unit and built tests, and stopped at
five findings. None blocked the change. Each is listed with its failing case, its fix and the test or run
that shows the fix.

.. list-table::
   :header-rows: 1
   :widths: 24 30 30 16

   * - failing case
     - fix
     - test or run that shows it
     - state
   * - make block passed while M1.j to M5.j failed (Metal2 at 7.67% against 35%), because the platform
       fills the core alone, 48% of the die, which is a choice of the block and not of the process.
     - block/fill_die.tcl replaces the core fill with a fill of the whole die from the block's rules,
       which etlay/fill.py writes from the platform's with 5 um tiles first and 0.6 um between tiles on
       Metal1 to Metal3; block/density_unmet.txt and signoff/pending keep AFil.g and GFil.g alone
     - make block at commit 3afe75f: Metal1 to Metal5 at 48.33, 39.97, 48.29, 45.17 and 51.21%, the
       closure check passed; the kit's full DRC (run_drc.py, default deck) on the GDS of a trial run with
       the same tiles found AFil.g and GFil.g alone; tests/test_fill.py
     - closed
   * - The composite's switching energy counted the mux from the chosen data pin alone, while all four
       data pins switch at every code, as etl_pdly2_1's own figure counts every tap.
     - the characteriser walks each unselected data pin of sg13g2_mux4_1 at every code with X held, and
       the composite adds those energies; the kit Liberty's figure in parentheses leaves them out, which
       the table says
     - tests/test_datasheet.py::test_composite_energy_by_hand on a hand-summed case, and
       tests/built/test_energy.py::test_composite_energy_matches_a_second_simulation, which runs the four
       kit cells in one deck: 131.14 against 131.11 fJ summed at code 0 and 132.37 against 131.07 fJ at
       code 3 (make all at commit 1106606)
     - closed
   * - The energy test compared the second simulation with result.json only, so a fault in the Liberty
       writer or in the figure that the documents read would pass.
     - the test also reads the energy that the documents print from build/lib, by the documents' own
       reader
     - tests/built/test_energy.py: etl_dly2_1 prints 10.92 fJ against 10.95 fJ, sg13g2_dlygate4sd1_1
       25.48 fJ against 25.47 fJ
     - closed
   * - The datasheets named lib/etlay_*.lib as their source while their kit figures came from
       build/lib/kit_*.lib and the kit's Liberty.
     - the datasheets' generated-file lines name both
     - make docs-check of the fresh-clone CI run
     - closed
   * - The user guide's table of the test block still gave the figures of commit 92961ea, before the
       etl_dlyt2_1 and etl_pdly2_1 lanes.
     - the table gives the block of commit 3afe75f with every drawn cell, the closure check's slack,
       route and antenna counts and density
     - the closure lines of make block in the fresh-clone CI run
     - closed


Characterisation and bench budget
---------------------------------

The characteriser, the benches and the kit cells' comparison figures were brought to about a third of
their cost before the fast corner. Core-seconds are the user and system time of the ended ngspice
processes (make test prints them), taken from make views at commit d1d966b on 8 cores for the cells and
from the signoff run of that commit for the benches. The figures of commit 7adbf66 are those of its CI
ledger, which summed the runs' wall times, and of signoff/pending. In the fresh-clone CI run of commit
8daccd9 on 8 cores, the ledger gave 392 core-seconds for the four cells and the benches printed 420.

.. list-table::
   :header-rows: 1

   * - part
     - commit 7adbf66
     - commit d1d966b
   * - etl_pdly2_1 at tt and ss
     - 1,289
     - 331 (205 at tt, of which the pulse limits 68, and 126 at ss)
   * - etl_dly2_1, etl_hold_1 and etl_dlyt2_1 at tt and ss
     - 291
     - 70
   * - kit cells of the documents
     - 537, in CI
     - 144, outside CI (make kit-figures at commit d1d966b, with 283 more for the kit gates' toggle searches)
   * - toggle benches at tt and ss
     - 1,745
     - 221, of which the eight kit check points of each corner are part
   * - testmode, faults, penalty and hold benches at tt and ss
     - 274
     - 200

Four changes carry the characterisation. ngspice's error control sets the step of every table, pin and
pulse run under a 50 ps largest step, with reltol 1e-4, trtol 1 and chgtol 1e-16 C, so the step is fine
across every edge and coarse between them. At the default chgtol of 1e-14 C a lightly loaded output's edge
was stepped over (a 20 ps largest step gave a 32.3 ps slew where a 1 ps step gives 27.9 ps, in single
runs of etl_pdly2_1's code-11 entry at input slew 0.0186 ns into 0.001 pF on the extracted netlist of
commit 7adbf66). The seven
loads of one slew run in one ngspice process, each with its own window, which saves reading the models six
times a row. The pulse limits are bisected for every side state side by side, one run serving both limits
while their brackets are equal, to the same 512th of the span as the three rounds of seven widths before.
The fastest entry of every arc runs again at a 1 ps largest step at ngspice's default tolerances, and must
agree within 1% or 1 ps.

Two candidates of the plan were measured and not taken. A settle window from the arc's own delay saves
nothing under error control: halving the idle window of a code-00 run of etl_pdly2_1 changed its time by
1% (single runs at input slew 0.0186 ns into 0.001 pF on the extracted netlist of commit 7adbf66). The middle codes of etl_pdly2_1 cannot be taken from the offset between codes, because in its tables
of commit 7adbf66 that offset moves over the table by 10.7 ps for cell_fall at code 11 (1% is 8.2 ps) and
by 9.9 ps at code 01 (1% is 2.7 ps), and in those of commit d1d966b by 8.6 ps and 9.2 ps at tt, so the
scheme would fall back to full tables. At code 01 the offset is least at the slowest input slew and
greatest at the fastest, so it depends on the input ramp and cannot be taken as a constant.

Every delay, slew, capacitance and leakage of both Liberty files lies within 1% or 1 ps of commit 7adbf66
(``python -m etlay.characterize.drift``, worst 0.72 of the bound, the rise slew of etl_dlyt2_1's ``!T``
arc at input slew 2.5074 ns into 0.0234 pF at tt). Of the 1,792 energy entries, 42 at tt and 31 at ss
moved by more than 1%, and ``--explain`` ran each again at a 1 ps step. For the 55 of them above 1 fJ, the
new figure lies within 2.7% (tt) and 3.3% (ss) of the 1 ps run, where the figures of commit 7adbf66 lay up
to 9.3% and 6.2% off it (the worst, etl_dlyt2_1's ``!T`` rise energy at 0.3294 ns into 0.3 pF at tt, is
3.50 fJ against 3.19 fJ before and 3.51 fJ at 1 ps). The internal energy at a heavy load is the small
difference of the supply charge and the load's CV², which the old step of up to 32 ps resolved poorly. The
other 18 lie below 1 fJ (test-mode rise energies and pin energies near zero), where the new figures are
within 0.05 fJ of the 1 ps run. In 44 of the 73 cases the old figure lies closer to the 1 ps run, each by
less than these bounds.

A fresh clone of commit df5b050, under /work beside a copy of shared/, run with an empty HOME as
``taskset -c 0,1 bash .ci/run``, passed in 16 minutes 5 seconds, with signoff's lock check passing. Its
stages, on two cores (the block on one, beside the build):

.. list-table::
   :header-rows: 1

   * - stage
     - wall time on 2 cores
     - commit 7adbf66, 2 cores
     - core-seconds
     - plan's budget
   * - unit
     - 107 s
     - 125 s
     - 116
     -
   * - build (GDS, extraction, characterisation)
     - 19 s and 304 s
     - 994 s
     - 37 without the characterisation, 380 in it
     - 150 and 600
   * - block, beside the build
     - 291 s on one core
     - 400 s
     - 206
     - 450
   * - reference and timed check
     - 148 s
     - 219 s
     - 176
     - 450
   * - signoff
     - 366 s
     - 1,292 s
     - 290 for its own checks and planted faults, 404 for the benches
     - 850 and 700

The toggle search starts from a bracket of 1.35 to 1.8 times the rate that the Liberty delay and slew give
(0.6 to 0.95 for a chain of eight), widens it by its own span up to three times where the rate lies
outside, and bisects it six times at 100 steps a period. Its rates moved by at most 0.35% against the
committed ones. The kit gates' rates are committed in lib/kit/kit_toggle.csv, and each signoff run
simulates their check points again.

Review of the characterisation and bench budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

One fresh reviewer read the change of commit d1d966b against the plan and the budget finding F3 for about
ten minutes, ran the drift comparison and a few of its fine-step runs, and stopped at four findings.

.. list-table::
   :header-rows: 1
   :widths: 24 30 30 16

   * - failing case
     - fix
     - test or run that shows it
     - state
   * - Energy entries moved by more than 1%, up to 15% on test-mode rise energies near zero at ss, and
       for some of them the figure of commit 7adbf66 lies closer to a 1 ps run; the step check judges
       delays and slews alone.
     - every energy entry that moved past 1% was run again at a 1 ps step (``python -m
       etlay.characterize.drift --explain``); the step check now records the rise and fall energy of both
       runs in result.json and prints them, unjudged, because the plan bounds delays and slews there and
       a light-load energy is a small difference of the supply charge and the leakage over its window
     - the 73 runs of --explain at commit d1d966b (see "Characterisation and bench budget" above): above
       1 fJ the new figures lie within 3.3% of the 1 ps run against up to 9.3% for the old ones, and
       below 1 fJ within 0.05 fJ; the printed energies of the step check in the build log
     - recorded, not judged
   * - etl_pdly3_1 does not fit the ten-cell column, and the change did not say so.
     - the projection from etl_pdly2_1's measured cost per device and simulated nanosecond, and the
       measured offsets between codes that rule out the middle codes from an offset, in
       plan:budget:characterisation
     - signoff/pending and finding F3 above
     - open
   * - The CI check of the committed kit figures compared delays and slews only, so a characteriser
       fault in capacitance or energy would pass against a stale lib/kit, and the file's generated-file
       line was not checked.
     - etlay/characterize/kitfigures.py also compares the rise and fall energy of the entry within 1%,
       and the entry's input capacitance against the committed capacitance range widened by 1%, and
       reads only a file that begins with the make kit-figures line
     - tests/test_kitfigures.py, and tests/built/test_kit_figures.py in make reference
     - closed
   * - The printed budget merges signoff's own checks and the planted faults into one row against 850
       core-seconds.
     - the planted faults' check is printed on a line of its own with its wall time from signoff's
       report.json; its core time cannot be told apart, because only the signoff stage as a whole is
       timed by core
     - tests/test_characterize.py::test_budget_sets_each_stage_beside_its_budget and
       test_budget_without_the_faults_time_fails
     - open for the core time of the planted faults
