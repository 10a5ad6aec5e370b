Test nMOS width of etl_dlyt2_1
==============================

etl_dlyt2_1 is etl_dly2_1 with the test path of Osman and Elmasry ("Highly Testable Design of BiCMOS
Logic Circuits", Section II.A): one nMOS from each stage output to D, its gate on T. In test mode a good
stage still drives its node and fights the test nMOS, while a stuck-open transistor leaves its node to the
test nMOS, which pulls it to D. The width of the test nMOS is chosen by the paper's two conditions.

1. Its on-resistance is well above that of the stage it fights, so that a good cell keeps X within 10% of
   a rail in test mode at ss.
2. Its on-resistance is well below that of a stuck-open path (10 Mohm, the fault model's least value), so
   that a faulty node reaches the wrong level within the test period of 100 ns.

The sweep runs the test-mode bench (etlay/benches/testmode.py) on the extracted netlist of the drawn cell,
with both test nMOS set to each width at the drawn channel length of 0.5 um. Their drain and source areas
scale with the width and their perimeters change by twice the width's change, while the rest of the
extraction stays that of the drawn cell. At each width and corner the bench opens each of the six
delay-path transistors by 10 Mohm in series with its drain, runs every vector (A and D, T high) after a
test period in normal mode with A at the vector's level, and reads the capture stage, a kit sg13g2_inv_1
driven by X. Six cells share D through one kit sg13g2_buf_4, as the user guide allows.

Levels at the capture stage are counted from the rail that a fault pulls them to, so a good level must lie
above 70% of VDD and a faulty one below 30% at every width. The detection time runs from T rising until
the faulty capture output last enters its faulty band, and it must lie within half the test period (50 ns),
so that the capture can be strobed before the period ends. A width is taken only where both conditions hold
at tt and at ss, the least fighting current of a test nMOS is at least 1 uA (the bench's row dlyt2_fight),
and D keeps within 10% of its rail. For each such width the room left under each condition
is taken as a share of its bound (10% of VDD for X, 50 ns for detection), and the rule takes the width
whose least share over both conditions and both corners is greatest. The study fails when that width is
not the drawn one.

Result
------

The rule chose 0.15 um, the least width of the kit's sg13_lv_nmos and the drawn one. At ss a good X keeps
3.94% of VDD from its rail, a margin of 6.06 points under the first condition's 10% (4.85% and 5.15 points
at tt). The slowest open is detected 1.475 ns after T rises at ss, a margin of 48.5 ns under 50 ns, and
0.725 ns at tt. The first condition binds the choice, because its room shrinks with the width while the
second condition's grows.

The first condition holds up to 0.25 um at tt and up to 0.30 um at ss. Beyond that a good X sits 18% to
40% of VDD off its rail, because the stacked first stage can no longer hold n1 against its test nMOS.
Wider devices detect sooner, but every width detects within 2 ns, so the second condition never binds. D's
offset binds first, at 0.25 um and tt, where D lies 11.9% off its rail with six cells on one
sg13g2_buf_4.

.. image:: study_testmode_tt.svg

.. image:: study_testmode_ss.svg

Each point is one width, the widest on the left. The capture stage restores every level, so the good and
faulty curves stay near the rails while the good X (dashed) leaves its rail as the width grows.

.. include:: study_testmode_results.rst

Run ``make study-testmode RUN="make study-testmode at commit ..."`` to repeat the study. It runs 504
transients and writes doc/study_testmode_results.rst and both plots.

Normal-mode cost
----------------

With T low the test nMOS are off, but their drains and the route to MT_n1 still load n1 and X. The penalty
bench (etlay/benches/penalty.py) compares the extracted etl_dlyt2_1 with the extracted etl_dly2_1 at every
input slew and load of the Liberty tables, on both edges of X. In the fresh-clone CI run of commit 6aac6b5
the greatest penalty lies on the falling edge at an input slew of 0.0186 ns and a load of 0.001 pF.

.. list-table:: Normal-mode penalty of the test path at the drawn width
   :header-rows: 1

   * - figure
     - tt
     - ss
   * - greatest delay penalty, falling edge (%)
     - 13.55
     - 14.28
   * - greatest delay penalty, rising edge (%)
     - 12.46
     - 13.45
   * - delay penalty at 0.3 pF, rising and falling edge (%)
     - 1.5 to 4.2 and 2.4 to 5.3
     - 1.6 to 3.7 and 2.3 to 4.6
   * - area penalty (%)
     - 100
     - 100

The added capacitance lies on n1 and X, so it weighs most with a fast input and a light load, where the cell's
own nodes set most of the delay. The paper's figures, under 3% in delay and under 15% in area, come from
another process and larger BiCMOS gates, and are given for comparison only.
