# Etlay

Etlay is a library of delay, hold-fix and programmable delay cells for the IHP SG13G2 process. The cells
abut and route with the kit's sg13g2_stdcell on its CoreSite rows (3.78 um high, 0.48 um sites), and every
cell carries its own substrate and well taps. Each cell is generated from source by a KLayout PCell that
wraps gdstk builders, and ships a CDL schematic, LEF, a Verilog model with specify paths, and Liberty from
the project's own ngspice runs at tt and ss, and a one-page datasheet (doc/cells/CELL.rst).

## Cells

| cell | pins | state |
|---|---|---|
| etl_dly2_1 | A X VDD VSS | drawn, DRC and LVS clean in the kit's decks, LEF, Liberty at tt and ss, Verilog model with specify paths, toggle rate, datasheet doc/cells/etl_dly2_1.rst, placed and routed in the test block |
| etl_hold_1 | A X VDD VSS | drawn, DRC and LVS clean in the kit's decks, LEF, Liberty at tt and ss, Verilog model with specify paths, toggle rate, hold delay per area against sg13g2_dlygate4sd3_1, datasheet doc/cells/etl_hold_1.rst, placed and routed in the test block |
| etl_dlyt2_1 | A T D X VDD VSS | drawn, DRC and LVS clean in the kit's decks, LEF, Liberty at tt and ss with a normal-mode and a test-mode arc, Verilog model with conditional specify paths, toggle rate, test-mode levels and detection time, delay and area penalty of the test path, stuck-open and stuck-on fault injection with the fault report doc/faults_dlyt2.rst, datasheet doc/cells/etl_dlyt2_1.rst, placed and routed in the test block |
| etl_pdly2_1 | A S0 S1 X VDD VSS | drawn, DRC and LVS clean in the kit's decks, LEF (with Metal2 obstructions), Liberty at tt and ss with one arc for each select code, Verilog model with conditional specify paths, checked against ngspice at each code by `make check-timed`, datasheet doc/cells/etl_pdly2_1.rst, placed and routed in the test block with its selects from a register |
| etl_dly2_2, etl_dly4_1, etl_dly4_2, etl_hold_2, etl_pdly3_1, etl_dlyt4_1 | see doc/user_guide.rst | planned, listed in signoff/pending |

X follows A in every cell. The user guide (doc/user_guide.rst) describes etl_dly2_1, etl_hold_1,
etl_pdly2_1 and etl_dlyt2_1, the layout rules that every cell keeps, the characterisation and the benches. doc/comparison.rst
sets each cell beside its nearest kit gate, both characterised by the same ngspice runs, with the kit Liberty's figures beside them, doc/study_dly2.rst and doc/study_hold.rst are the sizing studies
of etl_dly2_1 and etl_hold_1, doc/study_testmode.rst is the test nMOS width study of etl_dlyt2_1, and doc/faults_dlyt2.rst lists every
injected fault of etl_dlyt2_1 with its best vector and verdict.

## Build and test

You need the tools of an IHP SG13G2 design machine on PATH: KLayout 0.30 (whose embedded Python is used for
the PCells), Magic, Netgen, ngspice with the kit's OSDI models, Icarus Verilog, OpenROAD and Yosys, and
`signoff`, the project's sign-off command. PDK_ROOT must name the folder that holds ihp-sg13g2, and
FLOW_HOME the flow folder of OpenROAD-flow-scripts. The Makefile makes a venv from KLayout's own Python,
with gdstk, python-sat and pytest from PyPI.

| command | what it does |
|---|---|
| `make` | sets up the venv where it is missing, and builds every view from source: build/gds/CELL.gds (klayout -zz), build/extracted/CELL.spice (`signoff extract`, also for the kit cells that are compared), build/char/CORNER/CELL/result.json (ngspice), build/lib/etlay_*.lib, build/lef/CELL.lef and build/verilog/CELL.v |
| `make test` | runs the unit tests (pytest), the build with `make block` beside it, the kit reference and toggle tests (tests/built), `signoff run signoff/etlay.toml` (with the toggle, test-mode and fault benches, the planted faults and the routed check of the block), the faults that no single vector detects and `make docs-check`, and prints the wall time, cores and core-seconds of each stage beside the plan's budget (which gates nothing), the characterisation core-seconds of each cell and corner, each bench's own core-seconds and the pending list |
| `make block` | takes the test block (block/, a register pipeline padded with Etlay cells) through OpenROAD-flow-scripts on the ihp-sg13g2 platform into build/block/, with the committed LEF and Liberty and the built GDS, then checks (etlay/block.py) that the final netlist holds every Etlay instance of the block's Verilog as the same cell and no other, with the same ports, each port connected onward and VDD and VSS on the supply nets, that the database holds the same instances, and that every drawn cell is used. Then etlay/closure.py fails on a negative worst setup or hold slack read at full precision from the finish-stage metrics, on any detailed-route or antenna violation of the route stage, and on any failing rule of the kit's density deck on build/block/6_final.gds that block/density_unmet.txt does not list, on a listed rule that passes and on a listed rule whose density moved by more than one point. FLOW_HOME must name the flow folder |

`make kit-figures` characterises the kit cells that the documents compare (sg13g2_buf_1,
sg13g2_dlygate4sd1_1, sg13g2_dlygate4sd3_1 and the composite's sg13g2_mux4_1) by Etlay's own code and
searches the toggle rates of the kit delay gates and sg13g2_buf_1, alone and in a chain of eight. It
writes lib/kit/kit_*.lib and lib/kit/kit_toggle.csv, which are committed, and takes about 2 minutes on 8
cores. CI does not run it: `make reference` simulates one table entry of each kit cell again, and the
toggle bench one toggle point of each kit gate, and each fails when it differs from the committed figure
by more than 1%. Run it again whenever the characteriser or the toggle bench changes.

`make check-timed` runs the Verilog model of etl_pdly2_1 in Icarus Verilog with `-gspecify` at every select
code and fails, printing "etl_pdly2_1 timed check failed", where a delay is more than half a delay element
off ngspice on the extracted netlist. It never rebuilds the model, and `make test` runs it.

To place the cells in the KLayout GUI, start KLayout from the project root after `make` with
`KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout:$PWD/klayout klayout -e`. The macro in
klayout/pymacros registers the library Etlay, which the library browser then lists under the technology
sg13g2 (doc/user_guide.rst, Generating cells).

`make views` copies the built LEF and Verilog over the committed ones in cells/CELL/, and the built Liberty
into lib/, where signoff's rebuilt check compares them with each fresh build. After a `signoff run`,
`make docs RUN="..."` writes doc/comparison.rst and doc/cells/CELL.rst (with a delay plot) from the Liberty
files and the run's spec/values.csv, and doc/faults_dlyt2.rst from the fault bench's results, naming the run
as RUN says; `make docs-check` compares the committed
ones with the last run, words equal and numbers within 1%. `make study-dly2 RUN="..."` reruns the sizing
study of etl_dly2_1 (about 25 minutes on 8 cores, outside CI) and writes its plots and table under doc/.
`make study-hold-sizing RUN="..."` does the same for etl_hold_1 (about 8 minutes), `make study-testmode
RUN="..."` runs the width study of etl_dlyt2_1 (about 4 minutes), and `make trial-hold`
runs the test block with etl_hold_1 offered to hold repair and reports which cell it inserted (about 2
to 4 minutes on 2 cores, outside CI). While you work on one cell, `signoff run
signoff/etlay.toml --only drawn,models` is the quicker loop.

CI (`.ci/run`, which installs what is missing and calls `make test`) must end within an hour on two
cores as well as on eight. A fresh clone of commit 7b3bc39 with an empty HOME passed
`taskset -c 0,1 bash .ci/run` in 33 minutes, and `bash .ci/run` on 8 cores in 18 minutes. `make test`
prints each stage's wall time, cores and core-seconds beside the plan's budget for the stage, and gates
nothing on them, because times on these machines move from run to run.

## Sign-off

Only a run of `signoff run signoff/etlay.toml` whose last line is SIGNOFF PASS is signed off. A last line of
SIGNOFF OPEN means that every failing item stands on the pending list (signoff/pending) with its reason, and
`make test` prints that list. signoff/etlay.limits.toml is the specification's locked part and must stay
equal to the locked copy, which `signoff run` compares.

## Packages

Every package that the specification names is served here. gdstk, python-sat and pytest come from PyPI into
the venv, and python3-venv, make and iverilog come from Debian, which .ci/run installs where they are missing. The
unit tests run the Verilog models in whichever Icarus Verilog comes first on PATH. The characteriser needs
ngspice on PATH and the kit's models and .spiceinit under PDK_ROOT.

python-sat (MIT licence) gives the router of etlay/matrix.py a SAT solver (CaDiCaL), with which it
settles the last crowded spots of a cell's routing exactly. It is pinned at 1.9.dev24, because every
release of it on PyPI is a development release.

The Liberty files are read by the project's own reader (etlay/liberty.py), and no Liberty package is
installed. liberty-parser 0.0.29 from PyPI, the reader of the librecell project, was tried on the kit's
sg13g2_stdcell files at 1.20 V, 1.08 V and 1.32 V and on both Etlay files of commit 64be839, in a venv of its
own outside the project, and read all five correctly: every cell group, every `when` string and every 7 by 7
table came out equal to the text. It is not used because its licence, GPL-3.0-or-later, does not fit Etlay's
Apache-2.0 (see Licence). The characteriser, the benches and the datasheet writer would import it, so whoever
passes them on together with it would have to do so under the GPL, which a team that runs Etlay inside its own
sign-off scripts cannot always accept.

## Licence

Etlay is licensed under the Apache License 2.0 (LICENSE), the licence of the IHP SG13G2 kit whose cells
Etlay abuts. Your blocks place Etlay's layouts, LEF, Liberty and Verilog models beside the kit's, so a
block that holds both is shared on the same terms as the kit's own cells.
