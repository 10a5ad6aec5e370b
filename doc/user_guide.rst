Etlay user guide
================

Etlay cells are placed in the rows of an sg13g2_stdcell block like any kit cell. Every cell is a whole
number of 0.48 um CoreSite sites wide and 3.78 um high, with its VSS and VDD rails on Metal1 along the
bottom and top edges. The substrate tap under VSS and the well tap under VDD run along the full width of
every cell, so a row of Etlay cells needs no tap cell. Signal pins are Metal1 shapes, each of which holds a
bar 0.29 um high and at least 0.705 um wide. A Via1 of either orientation lands on the bar under a vertical
Metal2 track of the ihp-sg13g2 platform (0.42 um pitch) at every placement, flipped or not and wherever
the rows start.

etl_dly2_1
----------

etl_dly2_1 is a two-stage delay cell. X follows A after the delay of a stacked inverter and an output
inverter sized like the sg13g2_inv_1 output stage, so the output slew does not depend on the internal
delay.

.. list-table:: Pins
   :header-rows: 1

   * - pin
     - direction
     - description
   * - A
     - input
     - data in
   * - X
     - output
     - data out, X = A
   * - VDD
     - supply
     - 1.2 V rail
   * - VSS
     - ground
     - 0 V rail

.. list-table:: Devices (cells/etl_dly2_1/etl_dly2_1.cdl)
   :header-rows: 1

   * - device
     - drain, gate, source
     - type
     - W/L (um)
   * - MN1A, MN1B
     - n1, A, ns1 and ns1, A, VSS
     - sg13_lv_nmos
     - 0.35/0.13 each
   * - MP1A, MP1B
     - n1, A, ps1 and ps1, A, VDD
     - sg13_lv_pmos
     - 0.50/0.13 each
   * - MN2
     - X, n1, VSS
     - sg13_lv_nmos
     - 0.74/0.13
   * - MP2
     - X, n1, VDD
     - sg13_lv_pmos
     - 1.12/0.13

The cell is 4 sites wide (1.92 um), 7.2576 um² against 14.5152 um² for sg13g2_dlygate4sd1_1. The area is
the figure etl_dly2_1.area_um2 of ``signoff run signoff/etlay.toml``.

The table below gives the cell beside sg13g2_dlygate4sd1_1, both characterised by ``make characterize``
from their extracted netlists in the same run, at an input slew of 0.0966 ns and a load of 0.0234 pF
(the entry that the Verilog model uses), from the fresh-clone CI run of commit f7a7e9e. The figures of
etl_dly2_1 are those of lib/. Its toggle rate, input capacitance and area beside the kit gate are in
doc/comparison.rst and its datasheet doc/cells/etl_dly2_1.rst.

The delay nMOS are 0.35 um wide since the sizing study (doc/study_dly2.rst), which widened them from
0.30 um to raise the toggle rate; the cell stays below the kit gate's toggle rate at both corners.
The pin bars, drawn after the study, couple A and X to n1 and added 0.16 fF on A at tt (3.06 against
2.90 fF). They cost 2.3% of the toggle rate at tt and 0.3% at ss (3606.8 and 2438.6 MHz against 3693.5
and 2447 MHz), from the fresh-clone CI runs of commits f7a7e9e and 3f52770.

.. list-table:: Typical figures (tt, 1.20 V, 25 °C, and ss, 1.08 V, 125 °C)
   :header-rows: 1

   * - figure
     - etl_dly2_1 tt
     - sg13g2_dlygate4sd1_1 tt
     - etl_dly2_1 ss
     - sg13g2_dlygate4sd1_1 ss
   * - delay, X rise / fall (ns)
     - 0.194 / 0.210
     - 0.211 / 0.223
     - 0.290 / 0.314
     - 0.320 / 0.339
   * - slew, X rise / fall (ns)
     - 0.108 / 0.091
     - 0.104 / 0.079
     - 0.168 / 0.148
     - 0.162 / 0.130
   * - input capacitance of A (fF)
     - 3.06
     - 2.18
     - 2.97
     - 2.12
   * - mean leakage (pW)
     - 78
     - 169
     - 366
     - 903
   * - rise plus fall internal energy (fJ)
     - 10.9
     - 25.5
     - 9.0
     - 20.7

The kit's own Liberty gives sg13g2_dlygate4sd1_1 an input capacitance of 1.49 fF at tt. The difference is
one of method: Etlay's figure is taken from the extracted netlist, whose wiring on A the kit's figure lacks,
and over the whole input edge.

The layout places, from left to right, the n1 contacts, the two stacked gates on A, one supply column
shared by both stages, the output gate on n1 and the X contacts. The input contact sits on a poly bar that
joins the stacked gates. Between the VSS and VDD straps of the supply column, three Metal1 bars cross the
cell one above the other: the A pin bar, the n1 route to the output gate and the X pin bar. The VDD strap
stops above the X bar, so the output pMOS has two source contacts where it would hold three.

etl_hold_1
----------

etl_hold_1 is a four-stage hold-padding cell, drawn for the most delay per area. X follows A through a
minimum input inverter, two delay inverters with 0.72 um channels and an output inverter sized like the
sg13g2_inv_1 output stage. The input inverter keeps the input capacitance near the kit's delay gates, and
the output inverter keeps the output slew independent of the slow inner nodes.

.. list-table:: Pins
   :header-rows: 1

   * - pin
     - direction
     - description
   * - A
     - input
     - data in
   * - X
     - output
     - data out, X = A
   * - VDD
     - supply
     - 1.2 V rail
   * - VSS
     - ground
     - 0 V rail

.. list-table:: Devices (cells/etl_hold_1/etl_hold_1.cdl)
   :header-rows: 1

   * - device
     - drain, gate, source
     - type
     - W/L (um)
   * - MN1, MP1
     - n1, A, VSS and n1, A, VDD
     - sg13_lv_nmos, sg13_lv_pmos
     - 0.30/0.13 each
   * - MN2, MP2
     - n2, n1, VSS and n2, n1, VDD
     - sg13_lv_nmos, sg13_lv_pmos
     - 0.30/0.72 each
   * - MN3, MP3
     - n3, n2, VSS and n3, n2, VDD
     - sg13_lv_nmos, sg13_lv_pmos
     - 0.30/0.72 each
   * - MN4
     - X, n3, VSS
     - sg13_lv_nmos
     - 0.74/0.13
   * - MP4
     - X, n3, VDD
     - sg13_lv_pmos
     - 1.12/0.13

The cell is 9 sites wide (4.32 um), 16.3296 um², the area of sg13g2_dlygate4sd3_1, its nearest kit gate in
delay. A 0.30 um device is the narrowest that holds a contact, so the delay comes from channel length
alone. Each long inverter drives the gate of the next, so its delay grows with the square of the channel
length while the cell grows with its length. The sizing study (doc/study_hold.rst) gives the sweep and the
rule that chose 0.72 um, the longest channel that fits in 9 sites.

OpenROAD's hold repair ranks buffers by the lesser of the rise and fall delay into the cell's own input
capacitance, divided by its area. The bench ``hold`` (etlay/benches/hold.py) reads that figure from the
Liberty of both cells at the tables' smallest input slew (0.0186 ns), with the load set to the pin A
capacitance of the same Liberty, and the goals of signoff/etlay.toml require at least 1.5 times
sg13g2_dlygate4sd3_1's at tt and at ss. OpenROAD takes the delay at an input slew of its own and the least
over the corners it times, so the bench's figure is that of the stated entry. The bench also runs the
extracted cell at the same entry and fails when the Liberty's delay lies more than 5% (or 2 ps) from it.

.. list-table:: Hold figure, bench hold of the fresh-clone CI run of commit 92961ea
   :header-rows: 1

   * - figure
     - etl_hold_1 tt
     - sg13g2_dlygate4sd3_1 tt
     - etl_hold_1 ss
     - sg13g2_dlygate4sd3_1 ss
   * - delay, X rise / fall (ns)
     - 0.652 / 0.602
     - 0.347 / 0.361
     - 1.064 / 1.000
     - 0.541 / 0.572
   * - input capacitance of A (fF)
     - 1.75
     - 1.50
     - 1.71
     - 1.42
   * - delay per area (ps/um²)
     - 36.9
     - 21.2
     - 61.3
     - 33.1
   * - ratio
     - 1.74
     -
     - 1.85
     -

The bench reads sg13g2_dlygate4sd3_1 from the kit's Liberty, because that is the file by which the flow's
hold repair ranks it. Characterised by Etlay's own runs on its extracted netlist, sg13g2_dlygate4sd3_1
gives 21.5 ps/um² at tt and 34.0 ps/um² at ss (2.24 and 2.18 fF on A), so etl_hold_1 keeps 1.72 and 1.80
times its figure by one method (doc/comparison.rst, signoff run signoff/etlay.toml of commit 8153e15).

From lib/, which the fresh-clone CI run of commit 92961ea rebuilt equal, at the entry of the Verilog model
(input slew 0.0966 ns, load 0.0234 pF) the cell rises in 0.773 ns and
falls in 0.752 ns at tt, and 1.249 and 1.209 ns at ss. Its leakage is 345 pW at tt and 1296 pW at ss, the
mean over both states of A. Its footprint is DLY4, so hold repair can take it where DONT_USE_CELLS leaves it
free (``make trial-hold`` below).

The layout holds two diffusion strips. The first places the n1 contacts, the input gate, a supply column,
the first delay gate and the n2 contacts, and the second places the n3 contacts, the second delay gate, a
supply column, the output gate and the X contacts. A Metal1 route at one height crosses each supply column
from the first drain of its strip to a poly contact on the gate beyond (n1 to the first delay gate, n3 to
the output gate). The second delay gate reaches back under the n3 contacts by a poly jog to a contact on a
stub of n2. The A pin bar lies above the n1 route over the input gate, and the X pin bar above the n3 route
over the output gate.

etl_pdly2_1
-----------

etl_pdly2_1 is a programmable delay cell. An input buffer gives tap t0, and three equal delay elements
(a stacked delay inverter and an inverter each) give taps t1 to t3. A transmission-gate mux picks the tap
that the code S1 S0 names, t0 and t1 by S0 onto one node, t2 and t3 by S0 onto another and those by S1,
and an inverter pair sized as sg13g2_inv_1 drives X. Tap t3 is loaded by a copy of the next element's
input gates held at the rails, so that every tap sees the same load. The delay rises with the code.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - A
     - input
     - the signal to delay
   * - S0, S1
     - input
     - the select code, S1 the more significant bit
   * - X
     - output
     - follows A after the selected tap

The cell is 64 sites wide. Its 48 devices stand in 15 diffusion strips in one row, and the router of
etlay/matrix.py joins them on Metal1, poly and Metal2, with a free poly line between every two strips.
The Metal2 is declared as obstruction in the LEF and is kept clear over each pin bar, so that a block's
router can land a Via1 anywhere on it. The LEF gives each pin the gate area that it reaches through
Metal2 and poly as well.

The Liberty holds one A to X arc for each code (when "!S1&!S0" and so on), and S0 and S1 carry
capacitance and internal power but no arc. The Verilog model has a conditional specify path for each
code. Icarus Verilog applies those delays only with ``-gspecify``, and ``make check-timed`` runs the
model that way at every code against ngspice on the extracted cell. Delays at each code, and the cell
beside the kit composite (sg13g2_mux4_1 with three sg13g2_dlygate4sd1_1), are in its datasheet
doc/cells/etl_pdly2_1.rst.

Change S1 and S0 only after A has been stable for the longest tap delay, and let them settle before
the next edge of A. A code changed while an edge is in the chain gives X an extra pulse. The Liberty
and the Verilog model do not yet carry this rule as a constraint, so the designer must keep it. The
test block loads its select register on the falling clock edge for this reason.

etl_dlyt2_1
-----------

etl_dlyt2_1 is etl_dly2_1 with a test path for the single-vector stuck-open test. A stuck-open transistor in
a delay stage leaves a cell that is slow but logically correct, which a stuck-at pattern never sees. Each
stage output (n1 and X) has a test nMOS to D with its gate on T. Hold T low in normal operation, where the
test nMOS are off and D may take any level. In test mode (T high) a good cell still drives every node and
X follows A, while an open transistor leaves its node to the test nMOS, which pulls it to D.

.. list-table:: Pins
   :header-rows: 1

   * - pin
     - direction
     - description
   * - A
     - input
     - data in
   * - T
     - input
     - test mode when high
   * - D
     - input
     - test data, the level that a faulty node is pulled to
   * - X
     - output
     - data out, X = A in both modes
   * - VDD
     - supply
     - 1.2 V rail
   * - VSS
     - ground
     - 0 V rail

The delay path is that of etl_dly2_1, device for device. MT_n1 (drain n1) and MT_X (drain X) are
sg13_lv_nmos of 0.15/0.50 um, both with their gate on T and their source on D. The width is the least of
the kit's device and was chosen by the width study (doc/study_testmode.rst).

To test a cell, hold A and D at one vector, raise T and read X through a capture gate one test period
(100 ns) later. The vector that exposes each open pulls the node against the level that its stage should
drive.

.. list-table:: Vectors (T high)
   :header-rows: 1

   * - A
     - D
     - good X
     - opens that it detects
   * - 0
     - 0
     - 0
     - MP1A, MP1B (n1 pulled low, X goes high)
   * - 1
     - 1
     - 1
     - MN1A, MN1B (n1 pulled up, X goes low)
   * - 0
     - 1
     - 0
     - MN2 (X pulled up)
   * - 1
     - 0
     - 1
     - MP2 (X pulled low)

An nMOS passes a high level only to about VDD less its threshold, so an open MN2 lifts X to about 0.73 V
at ss. Read X through a gate, as the capture stage of the test-mode bench does (a kit sg13g2_inv_1), and
never compare X itself with 70% of VDD.

A good cell draws a DC current from D in test mode, because one of its nodes always fights its test nMOS.
Every cell on a D net adds its current, so give D at most six cells on one kit sg13g2_buf_4, which keeps D
within 10% of its rail. The Liberty states the current on pin D (at most 35.3 uA at tt, 17.7 uA at ss), and
``make block`` fails a block that puts more cells on one D net or drives D from anything else.

.. list-table:: Test mode, fresh-clone CI run of commit a7aabfb
   :header-rows: 1

   * - figure
     - tt
     - ss
   * - least good level at the capture stage, from the rail a fault pulls it to
     - 1.200 V
     - 1.080 V
   * - greatest faulty level at the capture stage, counted the same way
     - 0.001 V
     - 0.002 V
   * - longest detection time after T rises
     - 0.73 ns
     - 1.48 ns
   * - greatest distance of a good X from its rail
     - 4.85%
     - 3.94%
   * - least fighting current of a test nMOS
     - 26.6 uA
     - 13.4 uA
   * - D from its rail, six cells on one sg13g2_buf_4
     - 7.51%
     - 6.09%

The test path costs delay and area in normal operation. The extracted n1 carries 1.50 fF of wiring against
0.91 fF in etl_dly2_1 for its route to MT_n1, and both nodes carry a test nMOS drain. Over every input slew
and load of the tables, the normal-mode delay is up to 13.55% over etl_dly2_1's at tt and 14.28% at ss, on the
falling edge at 0.0186 ns and 0.001 pF, 9.0% at the Verilog entry (0.0966 ns, 0.0234 pF, tt) and 1.5% to 5.3%
at 0.3 pF on either edge at tt (fresh-clone CI run of commit 6aac6b5). The cell is 8 sites wide (3.84 um),
14.5152 um², the area of sg13g2_dlygate4sd1_1 and twice that of etl_dly2_1. The paper's figures (under 3%
delay and under 15% area) come from BiCMOS gates in another process and are given for comparison only, and the
pending list keeps both as unmet goals.

The fault bench (below) detects six of the eight stuck-open transistors (75%) with one vector at tt and ss,
every one in the delay path, and half of the stuck-on ones (signoff run of commit 97a8f03). An open MT_n1
or MT_X changes no capture level and only lowers the cell's own supply current, which an IDDQ test does not
flag, so both are missed and the row dlyt2_stuck_open (at least 90%) stays on the pending list. The fault
report (doc/faults_dlyt2.rst) gives each fault's best vector, capture levels, supply currents and verdict.

In test mode X is slower, because each stage fights its test nMOS on one edge. The Liberty holds two arcs
from A to X, ``when "!T"`` and ``when "T"``, each with its ``sdf_cond``, and the Verilog model has the
matching conditional specify paths. D is free under both arcs, so each table entry and edge holds the
slower of D low and D high. T and D have no arc to X and carry pin-level internal power for A low and A
high. At the Verilog entry the cell rises in 0.208 ns and falls in 0.229 ns at tt in normal mode, and
0.215 and 0.347 ns in test mode. The datasheet (doc/cells/etl_dlyt2_1.rst) gives the rest.

The layout continues etl_dly2_1's nMOS diffusion beyond X into a 0.15 um strip that holds, from left to
right, MT_X's gate, the D contact, MT_n1's gate and an n1 contact. The strip widens only at its contacts.
Both T gates are joined in poly below the strip. The output gate's poly (net n1) runs right under X's
Metal1 column to a poly contact, and Metal1 carries n1 down to the far contact. D's pin bar lies on its
contact below that route and T's pin bar above it.

Generating cells
----------------

The KLayout library Etlay holds one PCell for each family, and every parameter is a string. The library
belongs to the technology sg13g2.

.. list-table:: PCells of library Etlay
   :header-rows: 1

   * - PCell
     - parameters (drawn values)
     - values of the plan not drawn yet
     - cell
   * - dly
     - stages ("2"), drive ("1")
     - stages "4", drive "2"
     - etl_dly2_1
   * - dlyt
     - stages ("2"), drive ("1")
     - stages "4"
     - etl_dlyt2_1
   * - hold
     - drive ("1")
     - drive "2"
     - etl_hold_1
   * - pdly
     - taps ("4"), drive ("1")
     - taps "8"
     - etl_pdly2_1

Any value that is not drawn is refused with an error that names the parameter. To build the GDS of every
cell, run::

    make gds

which runs ``klayout -zz -r klayout/build_cells.py`` with the technology sg13g2 and writes
build/gds/CELL.gds, flat, with every port labelled on Metal1 in the top cell. To try other parameters,
name the family and its parameters, and the folder for the GDS as out::

    klayout -zz -r klayout/build_cells.py -rd names="dly:stages=2,drive=1" -rd out=build/try

The script finds the repository from its own path and gdstk in build/venv, so it needs no variable but
PDK_ROOT, set as for make. Run it from the project root after make has built the venv. A parameter that
is not understood stops the build before anything is written.

To place the cells in the KLayout GUI, set KLAYOUT_PATH to the kit's own folder followed by klayout/ and
start KLayout from the project root::

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout:$PWD/klayout klayout -e

At startup the macro klayout/pymacros/etlay.lym puts the repository and build/venv on KLayout's Python
path and registers the library. Etlay then appears in the library browser and the instance dialog of
every layout whose technology is sg13g2. A refused parameter leaves an empty cell that shows the error
text. Without build/venv the macro registers nothing and prints the missing path and the fix, which is
to run make.

Design rules
------------

Every rule value that the generator uses is kept in etlay/rules.py under the kit deck's own name (Act_a,
Gat_b, Cnt_c and so on), and a unit test reads each of them back from the kit's DRC deck. The row template
(rails, taps, implants and well) is kept in etlay/template.py. Layer numbers are read from the kit's layer
table, sg13g2.lyp, because sg13g2.map lists only the metal layers.

The LEF writer refuses a cell whose signal pin some placement leaves without a Metal2 track on which a
Via1 lands. To check a LEF by hand, run::

    build/venv/bin/python -m etlay.access cells/etl_dly2_1/etl_dly2_1.lef

Timing views
------------

Two Liberty files hold every characterised cell, one for each corner of the specification.

.. list-table::
   :header-rows: 1

   * - file
     - process
     - VDD
     - temperature
   * - lib/etlay_typ_1p20V_25C.lib
     - tt
     - 1.20 V
     - 25 °C
   * - lib/etlay_slow_1p08V_125C.lib
     - ss
     - 1.08 V
     - 125 °C

The files follow the kit's conventions, so that you can read them beside sg13g2_stdcell: units of ns, pF,
pW and uA, delays at 50% and slews from 20% to 80% of VDD, and the kit's 7 by 7 template (input slew
0.0186 to 2.5074 ns, load 0.001 to 0.3 pF). These thresholds and indices are read from the kit's Liberty
of the same corner when the cells are characterised. Each cell carries its area from the layout's
prBoundary, leakage in every input state with their mean, the input capacitance of every input (charge
over swing, with its range over the table) and internal energy for each output edge. The rise energy is
that drawn from the supplies less leakage and the load's CV², and the fall energy is that drawn less
leakage.

A test-mode cell differs in three ways. Its cell_leakage_power is the mean over the states with T low,
because with T high a good cell fights its test nMOS and draws microamperes, which stay in the
``leakage_power`` groups of those states. An input that its arc's ``when`` leaves free (D) is simulated at
both levels, and each table entry and output edge keeps the slower level's delay, slew and energy. An
input with no arc (T and D) gets its capacitance and pin-level internal power from its own runs, one
table over its input slew for A low and one for A high, with the other inputs held in normal operation.
Energies are taken beyond the leakage that VDD alone gives, because in test mode D feeds a fighting node
too and is no supply.

Every delay cell has a ``cell_footprint`` that contains DLY (etl_dly2_1 and etl_dlyt2_1 have "DLY2" and
etl_hold_1 "DLY4"),
because the OpenROAD hold repair only takes buffers whose footprint marks them as delay cells.

The Verilog model in cells/CELL/CELL.v holds a specify path for each arc of the typical Liberty. Each
delay is the table entry at an input slew of 0.0966 ns and a load of 0.0234 pF (index 2 of each axis),
rise first, rounded to the model's timescale precision of 1 ps. A ``PATHPULSE$`` specparam gives a pair
of pulse widths on A for the extracted cell at the typical corner, with a 0.0186 ns input slew into the
same load. They are bisected with a high and a low pulse, each from rest, at every side state of every
arc from A. The first (reject) limit is the widest pulse that took X past 50% of VDD in none of these
runs, and the second (error) limit the narrowest that passed whole in all of them, past 90% and back past
10% of VDD or the other way round. The reject limit is rounded down and the error limit up to 1 ps. A
pulse narrower than the first limit never reaches X, one between the limits gives X an unknown value,
and a wider one passes whole. The model holds one pair for A to X whatever the other inputs are, so the
pair of etl_pdly2_1 spans its four codes and that of etl_dlyt2_1 both modes; etl_dlyt2_1's pair of
0.079 and 0.450 ns comes from test mode with D low (signoff run of commit 4bf41f5).
tests/built/test_pathpulse.py runs each polarity and side state of every cell 2 ps under the reject
limit and 2 ps over the error limit of its committed model. Only pulses from rest are run, so the pair
says nothing of a pulse that follows an earlier edge of A within a few nanoseconds.

Note that Icarus Verilog 13 ignores ``PATHPULSE$`` and rejects every pulse narrower than the path delay,
so in Icarus a pulse of etl_dly2_1 between 0.110 and 0.194 ns (the reject limit and the shorter delay in
the signoff run of commit 4bf41f5) is lost where the limits give X an unknown value or the pulse. Run
Icarus with ``-gspecify``, because without it the specify delays are ignored as well.

Characterisation
----------------

``make characterize`` runs ngspice on build/extracted/CELL.spice, the netlist that ``signoff extract``
writes, with the kit's models at each corner of signoff/etlay.limits.toml. The cell is connected by the
port names of that netlist's ``.subckt`` line. Each run has its own folder under
build/char/CORNER/CELL/runs, with the kit's .spiceinit, one thread and a fixed seed, and the runs go to a
pool of one worker for each usable core (``ETLAY_JOBS`` sets another count).

One transient for each table entry walks the input up and down once with a straight ramp. The step is set
by ngspice's local truncation error, under a largest step of 50 ps, with tolerances tighter than the
default (reltol 1e-4, trtol 1, and chgtol 1e-16 C instead of 1e-14 C). The step is then fine across every
edge inside the cell and at its output and coarse between them, so a long settle window costs little. The
default charge tolerance is larger than the charge on the output of a lightly loaded cell, which is why
it is lowered. The seven loads of one input slew run one after another in one ngspice process, each with
its own window, so that the models are read once a row. An entry whose output has not come within 2% of
the rail before the next edge is run again with twice the window, at most three times, and the run fails
after that. A row that ngspice cannot finish is run again entry by entry.

The fastest entry of every arc and side state (smallest slew and load), where the edges are sharpest, is
run again at a 1 ps largest step with ngspice's default tolerances. The characterisation fails when a
delay or slew of that run differs from the table's by more than 1% and by more than 1 ps. The pulse limits
of the Verilog model are bisected for every side state side by side, in nine rounds from the fastest ramp
to twice the delay, so that each limit is found to a 512th of that span. One run serves both limits while
their brackets are equal.

ngspice was seen to stop with a time step too small exactly at the stop time of some runs. Every
measurement is therefore made in the deck's control block, and such a stop is accepted only after the
last measured window, where it changes no figure.

Results go to build/char/CORNER/CELL/result.json, one for each cell and corner, and ``make lib`` assembles
the corner files from them, so that an edit to one cell recharacterises that cell alone. ``make views``
copies the built Liberty, LEF and Verilog over the committed ones, where signoff's rebuilt check compares
them with each fresh build. ``make test`` prints the runs and core-seconds of the cells characterised in
its build (build/char/ledger.tsv). A core-second here is user and system time of the ended ngspice
processes, so time spent waiting for a core is not counted. Each result also holds the core-seconds of its
stages (leakage, tables, step check, pulses and pins).

To see how far a new characterisation moved the figures, compare the committed Liberty with the one
just built (here at tt, for one cell)::

    build/venv/bin/python -m etlay.characterize.drift lib/etlay_typ_1p20V_25C.lib build/lib/etlay_typ_1p20V_25C.lib etl_dly2_1 --explain 10 --corner tt

It prints, for delays and slews, energies, capacitances and leakage, how many entries moved by more than
1% (and, for delays and slews, by more than 1 ps), and the worst entry with its arc, slew and load. With
``--explain`` it runs the entries that moved furthest once more at a 1 ps largest step and says which of
the two figures lies closer. It exits with 1 when any figure moved past its bound.

The kit's sg13g2_buf_1, sg13g2_dlygate4sd1_1, sg13g2_dlygate4sd3_1 and sg13g2_mux4_1 are characterised by
the same code from their own extracted netlists, outside CI, by ``make kit-figures``. It writes
lib/kit/kit_typ_1p20V_25C.lib and lib/kit/kit_slow_1p08V_125C.lib, with the kit gates' toggle rates in
lib/kit/kit_toggle.csv, and these files are committed. Run it again whenever the characteriser or the
toggle bench changes. The mux is taken from each data pin at the select code that passes it, with the
other data pins low, and its selects get their capacitance and pin power with every data pin low. Each
unselected data pin is also walked at every code with the other data pins low, which gives the composite
the energy of the taps that X does not follow.

In CI, ``make reference`` (tests/built) simulates one table entry (input slew 0.174 ns, load 0.039 pF) of
every kit cell, and of each data arc of the mux, at each corner with the characteriser's own code. It fails
when a delay, slew or energy of that entry differs from the committed Liberty by more than 1%, when the
input's rise or fall capacitance lies more than 1% outside the range that the committed pin gives for the
arc's entries (rise_capacitance_range, fall_capacitance_range), or when a committed file does not begin
with the line that ``make kit-figures`` writes. It also compares one delay entry and one slew entry of each
gate and of each data pin of the mux, rise and fall, with the kit's typical Liberty within 5%, every entry
of the gates' four tables within 10%, and the gates' input capacitance within a factor of 0.8 to 1.6. At
the fastest input slews and light loads the delays come out up to 8% below the kit's. The cause is not
established, because the kit's Liberty does not state its driver waveform, while Etlay drives a straight
ramp as signoff's arcs check does. It also runs etl_dly2_1 and sg13g2_dlygate4sd1_1 once more through both
edges at input slew 0.0966 ns into 0.0234 pF, at a fixed 1 ps step, and requires the characterised rise
and fall energy within 5% of the charge drawn from VDD in that run, and the same of the Liberty's figure
that the documents print. The kit composite is run whole in one deck at codes 0 and 3, and its summed
energy must agree with that run within 10%.

The comparison table (doc/comparison.rst) and the datasheets set every Etlay cell beside the kit gate
as characterised here, so that both sides come from one method, and print the kit Liberty's figure
beside it. The method matters most for input capacitance: charge over swing on the extracted netlist
gives sg13g2_dlygate4sd1_1 2.18 fF at tt where its Liberty gives 1.49 fF. The input-capacitance target,
at most 1.5 times the nearest kit gate, is judged on the characterised pair. Compared leakage is the
cell_leakage_power, the mean over the states of normal operation, and switching energy is the rise plus
fall internal energy of the arc from A at input slew 0.0966 ns and load 0.0234 pF.

Toggle rate
-----------

The toggle bench (etlay/benches/toggle.py) gives the highest input frequency at which a cell's output
still swings past 10% and 90% of VDD. A kit sg13g2_buf_4 drives A from a square wave with 10 ps edges, X
drives four kit sg13g2_inv_1, and a frequency passes when X reaches both levels in each of the last ten of
twenty periods. Every cell is an extracted netlist connected by the port names of its ``.subckt`` line.
The largest time step is a hundredth of the period.

In a chain whose cells rise and fall at unequal speeds a pulse shrinks at every cell, so a chain toggles
more slowly than one of its cells. The bench therefore also measures each cell as a chain of eight alike,
driven by the same sg13g2_buf_4, with the four sg13g2_inv_1 on the last X, which alone is judged, and
prints ``chain8_toggle_mhz``.

The search starts from an estimate, the rate whose half period is the cell's slower Liberty delay plus its
slower output slew, at the fastest input slew and the load of the four inverters. Only the arcs that the
cell's tied inputs allow are taken, so etl_dlyt2_1 with T and D low is estimated from its ``!T`` arc. The
first bracket reaches from 1.35 to 1.8 times the estimate for a cell alone and from 0.6 to 0.95 times it
for the chain. These factors were read off the rates of etl_dly2_1, etl_hold_1 and etl_dlyt2_1 at tt and
ss.

The first round runs both ends of the bracket. Where both ends pass, the next round runs one frequency
above the top by the bracket's own span, and where both fail, one below the bottom, at most three times.
Six more rounds then each run the midpoint, in log, of the highest pass and the lowest failure. A search
therefore takes 8 transients and one more for each widening, and ends with its lowest failure within
0.45% of its highest pass for a cell alone and within 0.72% for the chain. The search fails, rather than
report a rate, when the rate still lies outside the bracket after three widenings, or when a frequency
passes above one that failed. The bench prints the highest frequency that passed.

At tt, runs of the bench of commit d1d966b on etl_dly2_1, etl_hold_1 and etl_dlyt2_1, alone and in the
chain, 1% below and 1% above their rates gave the same verdicts at a hundredth and at a two-hundredth of
the period, with the levels at the passing frequency within 3 mV of each other. A fiftieth of the period moved those levels by up to
20 mV and is not used. On the same netlists, a search of 18 runs to 0.45% at a two-hundredth of the period
gives rates of the three cells within 0.35% of this bench's at tt and ss.

signoff runs the bench at tt and ss as the [[bench]] entries toggle (etl_dly2_1), toggle_hold (etl_hold_1)
and toggle_dlyt2 (etl_dlyt2_1 with T and D low). The kit's sg13g2_dlygate4sd1_1, sg13g2_dlygate4sd2_1,
sg13g2_dlygate4sd3_1 and sg13g2_buf_1 are searched in the same way, alone and in the chain, at every corner
of signoff/etlay.limits.toml by ``make kit-figures`` outside CI, which runs
``build/venv/bin/python -m etlay.benches.kit_toggle -o lib/kit/kit_toggle.csv`` (158 transients and
283 core-seconds at tt and ss in make kit-figures at commit d1d966b). The committed file lib/kit/kit_toggle.csv holds one row for each corner,
gate and chain length.

.. list-table:: Columns of lib/kit/kit_toggle.csv
   :header-rows: 1

   * - column
     - meaning
   * - corner, gate, chain
     - the corner of the limits file, the kit gate, and 1 for the gate alone or 8 for the chain
   * - rate_mhz
     - the toggle rate, the highest frequency that passed
   * - failed_mhz
     - the lowest frequency that failed
   * - high_v, low_v
     - the check point, the least high level and the greatest low level of X over the judged periods,
       simulated at rate_mhz

The toggle bench of etl_dly2_1 does not search the kit gates. At its corner it simulates the check point
of each gate, alone and in the chain, once more, and fails when a level lies more than 1% from the
committed one, or when the file is missing, cannot be read, or lacks a corner, gate or chain length. It
then prints the committed rates under the names that the rows of signoff/etlay.toml read
(``sg13g2_dlygate4sd1_1_toggle_mhz``, ``sg13g2_dlygate4sd1_1_chain8_toggle_mhz`` and so on), and its log
names the file and each confirmed point. The comparison table (doc/comparison.rst), the datasheets and the
goals set both sides from these figures. Run ``make kit-figures`` again after a change to the bench's deck,
the kit netlists or the corners, because the check points then move and the bench fails.

Under signoff the bench takes the corner from SIGNOFF_CORNER, the models from SIGNOFF_HEADER and the
Etlay cell from SIGNOFF_NETLIST, and the kit cells from build/extracted, which ``make extract`` writes.
``build/venv/bin/python -m etlay.benches.toggle etl_dly2_1 --corner tt`` runs it outside signoff, on build/extracted.

Each bench prints its run count and its own core-seconds, the user and system time of its ended ngspice
processes, as a line such as ``toggle: 24 runs, 43.1 core-seconds`` and as the figures ``toggle_runs`` and
``toggle_core_seconds``. In the fresh-clone CI run of commit 8daccd9 on 8 cores the three benches took
222 core-seconds at tt and ss.

.. list-table:: Runs and core-seconds of the toggle benches
   :header-rows: 1

   * - bench
     - runs at each corner
     - core-seconds at tt
     - core-seconds at ss
   * - toggle (etl_dly2_1 and the eight kit check points)
     - 24
     - 43.1
     - 43.4
   * - toggle_hold (etl_hold_1)
     - 16
     - 35.0
     - 35.9
   * - toggle_dlyt2 (etl_dlyt2_1)
     - 16
     - 32.5
     - 32.3

tests/built/test_toggle.py checks the bench's rate for etl_dly2_1 at tt against a second simulation: forty
periods at a fixed 1 ps step pass 2% below the rate and fail 2% above the lowest frequency at which the
bench saw the cell fail, for the cell alone and for the chain. It also checks the rate against a hand
estimate, 1 / (2 delay) with the slower Liberty delay at the bench's load and the fastest input slew, a
rule of thumb read off this cell's runs: the rate must lie within 0.75 to 1.33 times the estimate, which a
doubled or halved rate leaves. An estimate from the output slew alone (a 10% to 90% swing of X in each half
period) came out 1.63 times the bench's rate at commit 3f52770 and is not used.

Test-mode and penalty benches
-----------------------------

The test-mode bench (etlay/benches/testmode.py) runs the extracted etl_dlyt2_1 with X driving a kit
sg13g2_inv_1, the capture stage, and D driven through a kit sg13g2_buf_4 that also drives five more good
cells. Each run starts from the DC state of normal mode with A and D at the vector's levels, raises T
after 1 ns and holds the vector for a test period of 100 ns. A longer normal-mode lead changes no figure,
because the transient starts settled. With the opens on the extracted device's first terminal, the lead
of 1 ns gave the figures of the datasheet of commit 8153e15, which a lead of 100 ns had made, to the
precision printed there (detect_ns 0.725 against 0.72 ns at tt). The bench runs the good cell and each of the six delay-path transistors opened by a 10 Mohm
resistor in series with the terminal that is its schematic device's drain, every vector for each, and takes for each open the vector that
separates the good and faulty capture levels most. An open is detected when the good capture level lies
above 70% of VDD and the faulty one below 30%, or the reverse. Levels are counted from the rail that a
fault pulls the capture output to, which is VSS where A is low, because X follows A and the capture stage
inverts it. A good level short of its band or an open that no vector detects shows in the figures, which
the rows of signoff/etlay.toml judge, while a result that ngspice does not give fails the bench.

.. list-table:: Test-mode bench figures
   :header-rows: 1

   * - figure
     - meaning
     - rows of signoff/etlay.toml
   * - level_good_v
     - least good capture level, counted from the rail that a fault pulls it to
     - at least 70% of VDD (0.84 V at tt, 0.756 V at ss)
   * - level_faulty_v
     - greatest faulty capture level, counted the same way
     - at most 30% of VDD (0.36 V at tt, 0.324 V at ss)
   * - detect_ns
     - longest time from T rising until a faulty capture output last enters its faulty band, the test
       period if it never does
     - at most 50 ns, half the test period, so that the capture can be strobed before the period ends
   * - x_good_pct
     - greatest distance of a good X from its rail with T high, in percent of VDD
     - at most 10
   * - fight_ua
     - least current that a good cell's test nMOS fights with
     - at least 1 uA
   * - d_offset_pct
     - greatest distance of D from its rail, in percent of VDD
     - at most 10

tests/built/test_testmode.py checks the bench at ss against two hand-written decks in tests/cases: the
fighting current with X high against both test nMOS alone at the bench's levels (within 5%), and X with the
output nMOS open against the test nMOS alone as a source follower into 10 Mohm (within 30 mV). The bench
prints its run count and its own core-seconds (``testmode_runs``, ``testmode_core_seconds``), about 40 a
corner in the fresh-clone CI run of commit 8daccd9.

Placing the opens on the schematic drain moved detect_ns at tt from 0.725 ns, with each open on the
extracted device's first terminal, to 0.675 ns (0.68 ns in the datasheet of the signoff run of commit
d1d966b). The other figures kept their values.

The penalty bench (etlay/benches/penalty.py) runs the extracted etl_dlyt2_1 in normal mode at both levels of D
and the extracted etl_dly2_1 at every input slew and load of the table, as the characteriser does. That is 147
transients at each corner, and more where an output has to be run again over a longer window. At each entry it
takes the slower level of D, and it prints the greatest rise or fall penalty over the whole table in percent
(delay_penalty_pct), each edge's own greatest (delay_penalty_rise_pct, delay_penalty_fall_pct), the input slew
and load where the greatest lies (delay_penalty_slew_ns, delay_penalty_load_pf) and the area penalty from both
layouts (area_penalty_pct). As a second simulation it reads both edges' penalties from both cells' tables in
lib/ at that entry and at each edge's own worst entry, and it fails when one lies more than one point from the
bench's, or when the tables hold no such entry. It prints its core-seconds, the user and system time of its
ngspice runs.
signoff runs both benches at tt and ss on the extracted netlist.

Fault bench
-----------

The fault bench (etlay/faults) injects a stuck-open and a stuck-on fault into every transistor of the
extracted cell, one at a time, and looks for one input vector that exposes each. The fault models are those
of "Fault Characterization and Testability Issue of Low Capacitance Full-Swing BiCMOS Logic Circuits"
(Rahman, Faisal and Rashid, Section 2.1). A stuck-open fault is a resistor in series with the transistor's
drain, simulated at 10 Mohm and at 1 Gohm. A stuck-on fault is a resistor across the channel, simulated at
1 ohm and at 10 kohm. The cell sits where the test-mode bench puts it: X drives a kit sg13g2_inv_1 (the
capture stage), and D comes through one kit sg13g2_buf_4 that also drives five more good cells. The cell
under test has a VDD source of its own, whose current is the supply current that the bench monitors.

The extraction may write a transistor's drain and source either way round (in etl_dlyt2_1 it writes the
source first for MN1A, MN1B, MP1A, MP1B and MT_X). The bench therefore matches each extracted transistor to
its device in the cell's schematic (cells/CELL/CELL.cdl, or ``--cdl``) by its gate, its bulk and the pair
of its channel nets in either order, and by model and width where those nets leave more than one device.
The resistor is placed on the terminal that carries the schematic device's drain net. A transistor that
matches no schematic device, or more than one, stops the bench with an error.

A vector is one input state (A, T, D), held for the test period of 100 ns. Each of the eight vectors is
applied twice, once after a normal-mode state with A low and once after one with A high, with D already at
the vector's level, so that a node that an open leaves floating may hold either charge. One transient walks
all 32 periods for the good cell and one for each fault and resistance, so a cell of N transistors takes
4N + 1 transients at each corner on the characteriser's pool of one-thread ngspice workers. The capture
level and the supply current are strobed 1 ns before each period ends.

One application of a vector shows a fault when the good and faulty capture levels lie in opposite bands
(one above 70% of VDD and the other below 30%), or when the faulty supply current is over 100 times the good
one and at least 1 uA above it. Currents are compared by magnitude. A fall of the supply current past the
same bounds shows nothing, because an IDDQ test flags only a raised current, and the paper counts current
monitoring as an increase of I_DDQ. The bench prints such a fall beside the fault, and the report gives it
in its Current column. A fault is detected when one vector shows it in all four of its applications: after
both prior states, at both ends of its resistance range. At 1 Gohm a floating node keeps its charge through
a whole prior state, so the 10 Mohm end is the one where both prior states set it.

Current monitoring reads the supply of one cell, as the paper does for one gate. The stuck-on faults of
MN2, MP2 and MT_X at 10 kohm rest on that current alone, because they move the capture level by at most
2 mV at tt and ss and are shown by a rise of the current to between 73 and 105 uA ("current rise" in the
fault report of the signoff run of commit 97a8f03). In a block every good cell in test mode draws the
current with which it fights its test nMOS, so such a rise is seen only where the supply current of one
cell, or of a few, is measured.

.. list-table:: Fault bench figures
   :header-rows: 1

   * - figure
     - meaning
     - rows of signoff/etlay.toml
   * - stuck_open_pct
     - stuck-open faults detected, every transistor (%)
     - at least 90 (dlyt2_stuck_open, dlyt4_stuck_open)
   * - stuck_open_delay_path_pct
     - stuck-open faults detected, the test nMOS left out (%)
     - at least 90 (dlyt2_stuck_open_delay_path, dlyt4_stuck_open_delay_path)
   * - stuck_on_pct
     - stuck-on faults detected, every transistor (%)
     - none
   * - faults_runs, faults_run_s
     - transients, and the sum of their ngspice wall seconds, which are core-seconds only while each run
       has a core of its own
     - none
   * - faults_core_seconds
     - user and system time of the bench's ended ngspice processes
     - none

The bench prints one line for each fault and writes every judged fault to faults.json in its run folder.
``make docs`` turns the results of both corners of a signoff run into the fault report
(doc/faults_dlyt2.rst), which names each transistor by its schematic device and gives its best vector, both
capture levels, both supply currents and the verdict at each resistance. The CI run prints the missed
faults after signoff. To run the bench alone at one corner::

    build/venv/bin/python -m etlay.faults etl_dlyt2_1 --corner ss

The transient is integrated by Gear's method, because the trapezoidal rule rings in the supply current of
a settled cell (about 1 uA where the cell leaks 0.1 nA). Its largest step is a twentieth of the period
(5 ns), which the breakpoints at the input edges refine. Runs of the bench at commit ab29a5b with
``--step-ns`` 0.25, 1 and 5 at tt and 1 and 5 at ss gave the same verdicts, best vectors and ways of
detection at each corner, with capture levels within 8 uV and supply currents above 0.1 uA within 0.01%.

In the signoff run of commit d1d966b on 8 cores the bench took 36.8 core-seconds at tt and 36.5 at ss for
etl_dlyt2_1. Every bench and the fault study together took 421 core-seconds at tt and ss, within the 700
that the plan gives them.

tests/built/test_faults.py runs the good cell, the output pMOS stuck open at 10 Mohm and the first-stage
nMOS at VSS stuck on at 1 ohm at tt and ss, and compares them at A=1, T=1, D=0 after both prior states
with a hand-written deck in tests/cases (faults_second.sp), the cell written from its schematic and D
held at the bench's level. The capture levels agree within 20 mV and the supply currents within 5%, and
the deck shows the open by logic, with a fall of the supply current that counts for nothing, and leaves the
stuck-on nMOS unseen, as the bench does.

Besides the open test nMOS (see etl_dlyt2_1), the cell misses the stuck-on faults of the four transistors
of its first stage's stacks (MN1A, MN1B, MP1A and MP1B). A shorted transistor in a stack of two leaves its
partner to switch the stage, so the cell keeps its logic and draws no more current and is only faster. No
static vector detects them, and the specification sets no bound on stuck_on_pct, which signoff records as
the stretch row dlyt2_stuck_on.

The planted fault dlyt2_test_drain_contact (tests/faults/dlyt2_test_drain_contact.patch) leaves the drain
contact of MT_n1 out of the generator and gives that drain its own net in the schematic. The copy passes
DRC, LVS and extraction, but n1 loses its test path, and the bench finds only two of the six stuck-open
faults of the delay path (33%), so the row dlyt2_stuck_open_delay_path fails. In the fresh-clone CI run of commit 0334684, signoff's
faults check found that row failing on the patched copy at tt and ss.

Using the cells in OpenROAD-flow-scripts
----------------------------------------

Etlay cells go into an ihp-sg13g2 design of OpenROAD-flow-scripts through the platform's own variables,
as block/config.mk and the ``block`` target of the Makefile show.

.. list-table:: Flow variables
   :header-rows: 1

   * - variable
     - value
   * - ADDITIONAL_LEFS
     - cells/CELL/CELL.lef of each cell
   * - ADDITIONAL_TYP_LIBS
     - lib/etlay_typ_1p20V_25C.lib
   * - ADDITIONAL_SLOW_LIBS
     - lib/etlay_slow_1p08V_125C.lib
   * - ADDITIONAL_GDS
     - build/gds/CELL.gds of each cell
   * - GPL_TIMING_DRIVEN
     - 0
   * - SKIP_BUFFER_REMOVAL
     - 1

The platform ignores ADDITIONAL_LIBS, so synthesis stops on an unknown module if the Liberty is given
there. Etlay has no fast-corner Liberty yet, so a flow run with CORNERS that include fast cannot use it.

The flow treats every Etlay cell as a buffer, because X = A, and its buffer removal deletes it.
Timing-driven global placement removes buffers and the floorplan's timing repair unbuffers, so turn both
off with the last two variables. Do not mark the cells dont_touch to keep them: that leaves their VDD and
VSS unconnected and makes hold repair abort. Hold repair takes any cell whose footprint contains DLY
(etl_dly2_1 has DLY2 and etl_hold_1 DLY4), so list etl_* in DONT_USE_CELLS where you place Etlay cells by
hand and do not want more of them inserted. Timing repair can still resize a pad into a kit buffer of the
same footprint on a path that fails setup.

To let hold repair pad your paths with etl_hold_1, leave etl_hold_1 off DONT_USE_CELLS and keep the other
Etlay cells on it. Hold repair picks one buffer for the whole design, the candidate with the most delay
into its own input capacitance per area, and in the trial on the test block at the typical corner it
chose etl_hold_1 over every kit delay gate.
``make trial-hold`` runs the test block this way with a hold margin of 0.5 ns (HOLD_SLACK_MARGIN) and
reads the choice from the logs (doc/study_hold.rst).

The test block in block/ is a register pipeline on a 5 ns clock: an 8-bit launch register, two etl_dly2_1
in series on every bit, one etl_hold_1, one etl_dlyt2_1 and one etl_pdly2_1 on every bit, each lane into
its own capture register, and an 8-bit accumulator of the lanes. T of every etl_dlyt2_1 comes from the port
test_mode, and D from the port test_data through two sg13g2_buf_4, each driving four cells. The select
code of every etl_pdly2_1 comes from data_in through a register loaded on the falling clock edge.
``make block`` takes the block through the flow into build/block/ and then runs the instance check
(etlay/block.py), which fails unless the final netlist holds every Etlay instance of the block's Verilog as
the same cell, with VDD and VSS on the supply nets, and every D net driven by one sg13g2_buf_4 with at most
six cells on it. signoff's routed check then runs the kit's DRC and LVS on build/block/6_final.gds.

.. list-table:: Test block, make block at commit 3afe75f and the routed check of the signoff run of commit 8153e15
   :header-rows: 1

   * - figure
     - value
   * - cells of the final netlist
     - 241, of which 16 etl_dly2_1, 8 etl_hold_1, 8 etl_dlyt2_1 and 8 etl_pdly2_1
   * - core
     - 100.8 um by 27 rows, 51% used
   * - worst setup and hold slack at tt
     - 1.55586 ns and 0.31687 ns
   * - detailed-route and antenna violations
     - 0 and 0
   * - density of Metal1 to Metal5 over the die
     - 48.33, 39.97, 48.29, 45.17 and 51.21%
   * - kit DRC and LVS (signoff routed)
     - no violation, 3,080 devices match

The worst setup path runs from data_in into the select register of the etl_pdly2_1 lane, which loads on
the falling clock edge and so has half a period.

After the instance check, ``make block`` runs the closure check (etlay/closure.py) on what signoff's
routed check does not judge. The check fails on a negative worst setup or hold slack, which it reads at
full precision from the finish-stage metrics (build/block/logs/6_report.json), because the finish report
prints two decimals and shows a slack of -0.004 ns as -0.00. It fails on any violation left by detailed
routing and on any violation found by the antenna check of the route stage, as counted in
build/block/logs/5_2_route.json and its log. Then the kit's density deck (density.drc) runs with KLayout on
build/block/6_final.gds into build/block/density/, and the check reads the chip area and the density of
every layer from the deck's log. Every rule that fails must have a row in block/density_unmet.txt, with its
density and a reason. The check fails on a failing rule without a row, on a listed rule that passes and on
a listed rule whose density has moved by more than one percentage point. A missing report, figure or line,
or a line that cannot be read, fails the check as well.

The global density rules are chip-level rules, so the test block is filled over its whole die and not
only inside the core, which covers 48% of the die. The hook block/fill_die.tcl removes the platform's core
fill and runs density_fill over the die with the block's own rules, which ``make block`` writes into
build/block/fill.json from the platform's (etlay/fill.py). They keep the platform's 1 um space to other
metal, and put 5 um square tiles first below TopMetal1, with narrower tiles after them and 0.6 um between
tiles on Metal1 to Metal3, where the platform's single 2 um by 5 um tile at 1.2 um cannot reach 35%.
Activ and GatPoly get no fill, so the test block does not meet the rules below.

.. list-table:: Known-unmet density rules of the test block, make block at commit 3afe75f
   :header-rows: 1

   * - rule
     - layer
     - density
     - minimum
   * - AFil.g
     - Activ
     - 13.83%
     - 35%
   * - GFil.g
     - GatPoly
     - 9.46%
     - 15%

The deck's window rules (AFil.g2, AFil.g3, MnFil.h and MnFil.k) use windows of 800 um by 800 um, and the
deck drops every window that is not inside the chip, so they mark nothing on a block this small.
