Study of etl_hold_1
===================

etl_hold_1 is drawn for the figure by which OpenROAD's hold repair ranks its candidate buffers: the lesser
of the rise and fall delay into the cell's own input capacitance, divided by its area. The plan asks for at
least 1.5 times the figure of sg13g2_dlygate4sd3_1 at tt and at ss. The sizing sweep below chose the
channel length of the two delay inverters, and a flow run of the test block then showed which cell hold
repair inserts when etl_hold_1 is offered beside the kit's delay gates.

.. include:: study_hold_sizing.rst

Hold-fix trial
==============

``make trial-hold`` takes the test block (block/) through OpenROAD-flow-scripts into build/trial_hold/ with
the committed LEF, Liberty and built GDS, as ``make block`` does, with two changes made by
block/trial_hold.mk. The cell under trial (TRIAL_CELL, etl_hold_1 by default) is taken off
DONT_USE_CELLS, while every other Etlay cell stays dont-use, and HOLD_SLACK_MARGIN is 0.5 ns. The block's
register-to-register paths into the accumulator and the etl_dly2_1 lane have about 0.34 ns of hold slack
before repair, so the margin leaves hold violations for repair to fix. A hook (block/trial_hold.tcl) prints
``report_buffers`` and the worst hold slack just before and after each ``repair_timing`` of the flow, and
etlay/holdtrial.py reads the logs and the final netlist. It fails when a log, the buffer report or the
repair lines are missing or cannot be read, when no hold buffer was inserted, or when the cell under trial
is not among the hold candidates.

Every figure below is from one run: ``make trial-hold`` at commit ebe6543. The run took 1 minute 55
seconds on 2 cores, beside the sizing study on the same machine.

.. list-table:: Hold repair after clock tree synthesis, typical corner
   :header-rows: 1

   * - figure
     - value
   * - hold candidates (footprint DLY1, DLY2 or DLY4, not dont-use)
     - sg13g2_dlygate4sd1_1, sg13g2_dlygate4sd2_1, sg13g2_dlygate4sd3_1, etl_hold_1 (DLY4)
   * - buffer chosen for hold fixing
     - etl_hold_1
   * - endpoints under the 0.5 ns margin
     - 16
   * - hold buffers inserted
     - 29, every one etl_hold_1 in the final netlist
   * - worst hold slack before and after repair
     - 0.343 ns and 0.512 ns
   * - worst hold slack at global routing, where repair found no violation
     - 0.559 ns

OpenROAD's log names the candidates and the chosen buffer, but not their scores. Read from the Liberty at
the tables' smallest input slew with the load of each cell's own pin A, the figure is 36.9 ps/um² for
etl_hold_1 and 21.2 ps/um² for sg13g2_dlygate4sd3_1 at tt (the ``hold`` bench in the fresh-clone CI run of
commit 92961ea). Read the same way from the kit's Liberty, sg13g2_dlygate4sd1_1 has 8.0 and
sg13g2_dlygate4sd2_1 11.6 ps/um², so etl_hold_1 ranks first at that entry. OpenROAD takes the delay
at an input slew of its own and the least over the corners it times, and its choice agrees with the
ranking at that entry. With etl_dly2_1 offered in its place
(``make trial-hold TRIAL_CELL=etl_dly2_1`` at the same commit, 1 minute 44 seconds), hold repair chose
sg13g2_dlygate4sd3_1 and inserted 29 of it, leaving a worst hold slack of 0.510 ns, because etl_dly2_1's
figure is 13.1 ps/um².

The same 29 buffers were inserted in both runs, so in this block, whose violations each need less than one
buffer, the inserted area is the same for etl_hold_1 and sg13g2_dlygate4sd3_1 (both 16.33 um²). The gain
shows where a path needs more than one buffer, because etl_hold_1 adds 1.74 times the delay of
sg13g2_dlygate4sd3_1 at tt for the same area. The comparison of inserted area, count and wire length
between a kit-only run and one with Etlay's cells is the hold-fix study, which is not written yet.

Note that the trial lifts dont-use on the cell under trial for the whole flow, not only for hold repair,
and that it does not run the block's instance check or timing checks.
