Sizing study of etl_dly2_1
==========================

The question
------------

The toggle bench, run on the build of commit 85416e7, found the first drawn etl_dly2_1 (delay nMOS
0.30 um, pMOS 0.50 um, stacks of two, all 0.13 um long) toggling at 0.83 times the rate of
sg13g2_dlygate4sd1_1 at tt (3621.7 against 4363.5 MHz) and 0.76 times at ss (2127.4 against 2789 MHz),
while its delay was 9% lower and its area half. The plan asks of etl_dly2_1 a toggle rate at least that of
the nearest kit gate at tt and ss, an area at most its own, and an input capacitance at most 1.5 times its
own. This study sweeps the sizing of the two stages, sets delay against toggle rate, area and input
capacitance at both corners, and chooses the drawn design. The cell stays two stages, because its name
gives the stage count.

Method
------

``make study-dly2`` runs etlay/studies/dly2.py and then etlay/studies/report.py, which writes the plots
and the table below. Each sizing is a schematic netlist of the two stages: the delay inverter as a stack
of series devices on each side, sharing gate columns and so one channel length, and the output inverter
kept at drive 1 (0.74 um nMOS, 1.12 um pMOS, as sg13g2_inv_1). The devices carry drain and source areas
like those of the drawn cell (0.34 um of contacted diffusion, 0.09 um between stacked gates) and
``pre_layout=0``, as extracted devices do, and each net carries the wiring capacitance of the extracted
etl_dly2_1 (0.65 fF on A, 0.80 fF on n1, 0.42 fF on X). The area of a sizing is that of the layout
the PCell would draw for it (etlay/cells/dly.py); no layout but the chosen one was drawn or extracted.

For each sizing at tt and at ss:

* the delay is the characteriser's table run at the entry that the Verilog model uses (input slew
  0.0966 ns, load 0.0234 pF), the mean of the rising and falling delay, with three settling windows;
* the input capacitance is taken as the characteriser takes it, charge over swing on A, mean of both
  edges, in the same run;
* the toggle rate is the toggle bench's search (etlay/benches/toggle.py) with its driver, load and
  criterion, started from a bracket of four times either way about 1 / (2 delay).

The kit's sg13g2_dlygate4sd1_1 and sg13g2_buf_1 and the drawn etl_dly2_1, all three extracted, are
measured in the same run. The grid holds 190 sizings: a coarse one (stacks of 1 to 4; lengths 0.13,
0.18 and 0.25 um; nMOS 0.15, 0.3, 0.5 and 0.74 um; pMOS 1, 1.6 and 2.4 times the nMOS, at most 1.12 um),
a finer one about its best (stacks of 2 and 3; 0.13 and 0.15 um; nMOS 0.4 to 0.74 um; pMOS 0.8 to
1.12 um), and narrow stacks of two (nMOS 0.2 to 0.35 um, pMOS 0.4 to 0.7 um).

What was not swept: multi-finger devices, which the PCell does not draw, and the output stage, which
sets the drive. The study measures each sizing alone; the toggle bench measures the chosen cell and the
kit gates also at the end of a chain of eight (doc/comparison.rst).

Results
-------

.. image:: study_dly2_tt.svg

.. image:: study_dly2_ss.svg

.. image:: study_dly2_area.svg

.. include:: study_dly2_results.rst

What the sweep shows
--------------------

The toggle rate falls as the delay rises, and at each delay it spreads widely with the sizing (the
plots). One run of the toggle deck on the extracted chosen cell at tt, on the build of commit 3f52770,
shows what fails first: at 3693.5 MHz, the highest rate that passes, n1 still swings from -0.14 to
1.22 V in the judged periods, and X falls to 0.115 V, just under 10% of VDD; at 3750 MHz X stops at
0.136 V. The limit is thus X's falling
swing, not n1's, and the cell's rate comes out near 1 / (2 delay) with its slower Liberty delay at the
bench's load, a rule of thumb that the bench's second-simulation test uses as its hand estimate. The
kit's gate, by its extracted netlist, is three inverters of minimum length (0.42 um nMOS; 0.42 and 1.0 um
pMOS) before an output inverter like etl_dly2_1's, so its delay is spread over four stages, and it
toggles faster for its delay.

Three regions follow from the study's run. The kit gates' mean delays at tt in that run are 0.139 ns
(sg13g2_buf_1) and 0.217 ns (sg13g2_dlygate4sd1_1), so a sizing keeps sg13g2_dlygate4sd1_1 as its
nearest kit gate when its mean delay is above their midpoint, 0.178 ns.

* Every sizing that reaches the kit gate's rate at both corners has a mean delay of 0.168 ns or less,
  nearer to that of sg13g2_buf_1, whose area etl_dly2_1 already has. Such a cell is a buffer rather than
  a delay cell, and its nearest kit gate is sg13g2_buf_1.
* Above 0.178 ns, the best rates at the worse corner are 0.93 times the kit gate's (a stack of three,
  0.74 um nMOS and 1.12 um pMOS: 6.9 fF on A, 9.07 um²) and 0.92 times (a stack of two, 0.15 um long,
  0.5 and 0.8 um: 4.2 fF, with a mean delay of 0.182 ns, at the edge of the range).
* Above 0.178 ns and with an input capacitance within 1.5 times the kit gate's by the same method
  (3.27 fF), the best rate at the worse corner is 0.85 times the kit gate's, and the next best 0.77.

The choice
----------

The drawn sizing is the one with the best rate at the worse corner among those that keep
sg13g2_dlygate4sd1_1 as the nearest kit gate, fit in its area, and keep the input capacitance within
1.5 times its own by the same method: a stack of two with 0.35 um nMOS and 0.50 um pMOS, all 0.13 um
long, 4 sites wide, which is the first drawn cell with the delay nMOS 0.05 um wider. In the study it
toggles at 0.85 times the kit gate's rate at both corners, against 0.81 and 0.75 for the first drawn
sizing, and its input capacitance rises from 2.56 to 2.71 fF. Rate was not bought with more input
capacitance than that, because the input-capacitance target is already unmet and the next higher rates
need 4.2 and 6.9 fF.

The chosen cell was re-drawn, re-extracted, re-characterised and signed off. In the fresh-clone CI run of
commit 3f52770, signoff's toggle bench gives it 3693.5 MHz at tt and 2447 MHz at ss, against 4363.5 and
2789 MHz for sg13g2_dlygate4sd1_1 in the same run: 0.846 and 0.877 times, up from 0.83 and 0.76. Its
delay is 0.198 ns at tt (0.89 times the kit gate's), its area 7.2576 um² (0.50 times), and its input
capacitance 2.90 fF (1.95 times the kit Liberty's 1.49 fF, 1.33 times the kit gate's 2.18 fF by the same
method). doc/comparison.rst gives both corners.

The study's cells had 0.21 um pins. The A and X pin bars that every cell now carries (described in the Etlay
user guide) were drawn after it, and in the fresh-clone CI run of commit f7a7e9e they give the chosen
cell 3606.8 MHz at tt and 2438.6 MHz at ss (0.827 and 0.874 times the kit gate's) and 3.06 fF on A
(1.40 times the kit gate's 2.18 fF by the same method). The study was not run again with the pin bars.

The toggle-rate target stays unmet and on the pending list (etlay:goals:dly2_toggle_vs_kit_tt and _ss),
with this study as its reason: no two-stage sizing that keeps the kit gate nearest in delay reaches its
rate at both corners, and those that come closest need three times its input capacitance. The area
target is met and is the goal etl_dly2_1.area_um2. The input-capacitance target stays pending
(plan:target:input_capacitance).

The schematic estimate of the chosen sizing and the extracted cell are both in the study's run (the
table above). The estimate is 2% fast in delay (0.188 and 0.201 ns at tt against 0.191 and 0.205 ns) and
7% low in input capacitance (2.71 against 2.90 fF), and its toggle rate lies within 0.3% of the extracted
cell's at tt and 3% at ss (3717 and 2369 MHz against 3707 and 2439 MHz). The study starts its searches
from another bracket than the bench does, so its rates of the kit gates lie within the search's last step
(0.5%) of the bench's: 4380 and 2799 MHz for sg13g2_dlygate4sd1_1 against 4363.5 and 2789 MHz.
