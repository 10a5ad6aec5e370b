# Etlay build and test

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds the ihp-sg13g2 kit)
endif

KIT := $(PDK_ROOT)/ihp-sg13g2
CELLS := etl_dly2_1 etl_hold_1 etl_pdly2_1 etl_dlyt2_1
# kit cells characterised by make kit-figures: the reference gates and those that the documents compare,
# with the mux of the composite that does a programmable cell's job
KIT_CELLS := sg13g2_buf_1 sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd3_1 sg13g2_mux4_1
# kit cells that only the toggle bench simulates: its driver, its load and the other delay gate
BENCH_KIT_CELLS := sg13g2_buf_4 sg13g2_inv_1 sg13g2_dlygate4sd2_1
CORNERS := tt ss
CONFIG := signoff/etlay.toml
LIMITS := signoff/etlay.limits.toml
TYPICAL := etlay_typ_1p20V_25C
SLOW := etlay_slow_1p08V_125C

KLAYOUT_PYTHON := $(shell klayout -zz -r klayout/python.py)
VENV := build/venv
PYTHON := $(VENV)/bin/python
SITE_PACKAGES = $(shell $(PYTHON) -c 'import sysconfig; print(sysconfig.get_paths()["purelib"])')

export KLAYOUT_PATH := $(KIT)/libs.tech/klayout
export KLAYOUT_PYTHONPATH = $(CURDIR):$(SITE_PACKAGES)
export PDK := ihp-sg13g2

SOURCES := etlay/rules.py etlay/template.py etlay/primitives.py etlay/matrix.py etlay/pcells.py $(wildcard etlay/cells/*.py) klayout/build_cells.py
CHARACTERIZER := $(filter-out etlay/characterize/library.py etlay/characterize/budget.py etlay/characterize/kitfigures.py etlay/characterize/drift.py,$(wildcard etlay/characterize/*.py)) \
  etlay/lef.py etlay/access.py etlay/liberty.py etlay/netlist.py etlay/rules.py etlay/template.py etlay/primitives.py etlay/matrix.py $(wildcard etlay/cells/*.py)
KIT_MODELS := $(KIT)/libs.tech/ngspice/models/cornerMOSlv.lib $(KIT)/libs.tech/ngspice/.spiceinit \
  $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib

GDS := $(CELLS:%=build/gds/%.gds)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LEF := $(CELLS:%=build/lef/%.lef)
VERILOG := $(CELLS:%=build/verilog/%.v)
KIT_EXTRACTED := $(KIT_CELLS:%=build/extracted/%.spice) $(BENCH_KIT_CELLS:%=build/extracted/%.spice)
RESULTS := $(foreach corner,$(CORNERS),$(CELLS:%=build/char/$(corner)/%/result.json))
LIBERTY := build/lib/$(TYPICAL).lib build/lib/$(SLOW).lib
# the kit cells' committed figures, which make kit-figures writes outside CI
KIT_FIGURES := lib/kit
KIT_LIBERTY := $(KIT_FIGURES)/kit_typ_1p20V_25C.lib $(KIT_FIGURES)/kit_slow_1p08V_125C.lib

.PHONY: all venv gds extract characterize lib lef verilog views test unit reference signoff clean study-dly2 study-hold-sizing study-testmode docs docs-check block trial-hold check-timed kit-figures
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: gds extract characterize lib lef verilog

venv: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	@echo "make: venv from $(KLAYOUT_PYTHON)"
	$(KLAYOUT_PYTHON) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

gds: $(GDS)

build/gds/%.gds: $(SOURCES) $(VENV)/.done
	@mkdir -p build/gds
	klayout -zz -r klayout/build_cells.py -rd names=$* -rd out=build/gds

extract: $(EXTRACTED) $(KIT_EXTRACTED)

$(EXTRACTED): build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.cdl $(CONFIG)
	signoff extract $(CONFIG) $*

$(KIT_EXTRACTED): build/extracted/%.spice: $(CONFIG)
	signoff extract $(CONFIG) $*

# one result a cell and corner, so that an edit recharacterises only its cell
characterize: $(RESULTS)

define corner_rules
$(CELLS:%=build/char/$(1)/%/result.json): build/char/$(1)/%/result.json: build/extracted/%.spice build/gds/%.gds $(CHARACTERIZER) $(KIT_MODELS) $(LIMITS) $(VENV)/.done
	$(PYTHON) -m etlay.characterize $$* --corner $(1)

$(KIT_CELLS:%=build/char/$(1)/%/result.json): build/char/$(1)/%/result.json: build/extracted/%.spice $(CHARACTERIZER) $(KIT_MODELS) $(LIMITS) $(VENV)/.done
	$(PYTHON) -m etlay.characterize $$* --corner $(1)
endef
$(foreach corner,$(CORNERS),$(eval $(call corner_rules,$(corner))))

lib: $(LIBERTY)

build/lib/$(TYPICAL).lib: $(CELLS:%=build/char/tt/%/result.json) etlay/characterize/library.py
	$(PYTHON) -m etlay.characterize.library --corner tt -o $@ $(CELLS)

build/lib/$(SLOW).lib: $(CELLS:%=build/char/ss/%/result.json) etlay/characterize/library.py
	$(PYTHON) -m etlay.characterize.library --corner ss -o $@ $(CELLS)

# the kit cells as characterised here, which the documents set beside Etlay's, and the kit gates' toggle
# rates, all committed under lib/kit (about 2 minutes and 430 core-seconds on 8 cores at commit d1d966b), outside CI
kit-figures: $(VENV)/.done $(KIT_EXTRACTED) $(KIT_LIBERTY)
	$(PYTHON) -m etlay.benches.kit_toggle -o $(KIT_FIGURES)/kit_toggle.csv

$(KIT_FIGURES)/kit_typ_1p20V_25C.lib: $(KIT_CELLS:%=build/char/tt/%/result.json) etlay/characterize/library.py
	$(PYTHON) -m etlay.characterize.library --corner tt --name kit --made-by "make kit-figures" -o $@ $(KIT_CELLS)

$(KIT_FIGURES)/kit_slow_1p08V_125C.lib: $(KIT_CELLS:%=build/char/ss/%/result.json) etlay/characterize/library.py
	$(PYTHON) -m etlay.characterize.library --corner ss --name kit --made-by "make kit-figures" -o $@ $(KIT_CELLS)

lef: $(LEF)

build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.cdl etlay/lef.py etlay/access.py etlay/netlist.py etlay/primitives.py etlay/template.py $(VENV)/.done
	$(PYTHON) -m etlay.lef $< cells/$*/$*.cdl -o $@

verilog: $(VERILOG)

build/verilog/%.v: cells/$$*/$$*.cdl build/lib/$(TYPICAL).lib build/char/tt/%/result.json etlay/verilog.py etlay/netlist.py etlay/liberty.py $(VENV)/.done
	$(PYTHON) -m etlay.verilog $< -o $@ --liberty build/lib/$(TYPICAL).lib --pulses build/char/tt/$*/result.json

# copy the built views over the committed ones
views: lef verilog lib
	for cell in $(CELLS); do \
	  cp build/lef/$$cell.lef cells/$$cell/$$cell.lef; \
	  cp build/verilog/$$cell.v cells/$$cell/$$cell.v; \
	done
	mkdir -p lib
	cp $(LIBERTY) lib/

unit: $(VENV)/.done
	$(PYTHON) -m pytest -q tests --ignore=tests/built

# checks of the characterised results against the kit's own Liberty
reference: $(VENV)/.done
	$(PYTHON) -m pytest -q tests/built

signoff: all
	signoff run $(CONFIG)

# the committed Verilog model of etl_pdly2_1 against its extracted netlist at each select code
# The model and the Liberty are never prerequisites here, so that a layout fault shows against the committed model.
check-timed: $(VENV)/.done build/extracted/etl_pdly2_1.spice
	$(PYTHON) -m etlay.timed etl_pdly2_1 --netlist build/extracted/etl_pdly2_1.spice --verilog cells/etl_pdly2_1/etl_pdly2_1.v

# the sizing study of etl_dly2_1 (24 minutes on 8 cores at commit 3f52770), outside CI
study-dly2: extract $(VENV)/.done
	@test -n "$(RUN)" || { echo "make study-dly2: give RUN=\"make study-dly2 at commit ...\""; exit 1; }
	$(PYTHON) -m etlay.studies.dly2 -o build/study/dly2
	$(PYTHON) -m etlay.studies.report build/study/dly2/results.csv --run "$(RUN)" -o doc/study_dly2

# the sizing study of etl_hold_1 (8 minutes with 6 ngspice runs at a time at commit 4aca483), outside CI
study-hold-sizing: extract $(VENV)/.done
	@test -n "$(RUN)" || { echo "make study-hold-sizing: give RUN=\"make study-hold-sizing at commit ...\""; exit 1; }
	$(PYTHON) -m etlay.studies.hold -o build/study/hold
	$(PYTHON) -m etlay.studies.report --study hold build/study/hold/results.csv --run "$(RUN)" -o doc/study_hold_sizing

# the test nMOS width study of etl_dlyt2_1 on its extracted netlist, outside CI
study-testmode: extract $(VENV)/.done
	@test -n "$(RUN)" || { echo "make study-testmode: give RUN=\"make study-testmode at commit ...\""; exit 1; }
	$(PYTHON) -m etlay.studies.testmode --out build/study/testmode --run "$(RUN)" -o doc/study_testmode

# the comparison table, the datasheets and the fault report from the last signoff run; RUN names that run
docs: $(VENV)/.done
	@test -n "$(RUN)" || { echo "make docs: give RUN=\"signoff run of commit ...\""; exit 1; }
	$(PYTHON) -m etlay.datasheet comparison $(CELLS) --kit-dir $(KIT_FIGURES) --run "$(RUN)" -o doc/comparison.rst
	for cell in $(CELLS); do $(PYTHON) -m etlay.datasheet sheet $$cell --kit-dir $(KIT_FIGURES) --run "$(RUN)" -o doc/cells/$$cell.rst || exit 1; done
	$(PYTHON) -m etlay.faults.report etl_dlyt2_1 --run "$(RUN)" -o doc/faults_dlyt2.rst

# the committed documents against the last signoff run: words equal, numbers within 1%
docs-check: $(VENV)/.done
	$(PYTHON) -m etlay.datasheet comparison $(CELLS) --kit-dir $(KIT_FIGURES) --check -o doc/comparison.rst
	for cell in $(CELLS); do $(PYTHON) -m etlay.datasheet sheet $$cell --kit-dir $(KIT_FIGURES) --check -o doc/cells/$$cell.rst || exit 1; done
	$(PYTHON) -m etlay.faults.report etl_dlyt2_1 --check -o doc/faults_dlyt2.rst

# the test block, from its Verilog to build/block/6_final.gds through OpenROAD-flow-scripts, with the
# committed LEF and Liberty and the built GDS of every drawn cell, then the count of its Etlay instances and
# the checks of its timing, routing and density
BLOCK := build/block
BLOCK_DIRS := WORK_HOME=$(CURDIR)/$(BLOCK) RESULTS_DIR=$(CURDIR)/$(BLOCK) LOG_DIR=$(CURDIR)/$(BLOCK)/logs \
  REPORTS_DIR=$(CURDIR)/$(BLOCK)/reports OBJECTS_DIR=$(CURDIR)/$(BLOCK)/objects
BLOCK_VIEWS := ADDITIONAL_LEFS="$(foreach cell,$(CELLS),$(CURDIR)/cells/$(cell)/$(cell).lef)" \
  ADDITIONAL_TYP_LIBS=$(CURDIR)/lib/$(TYPICAL).lib ADDITIONAL_SLOW_LIBS=$(CURDIR)/lib/$(SLOW).lib \
  ADDITIONAL_GDS="$(GDS:%=$(CURDIR)/%)"
BLOCK_TOP := etlay_block
# the platform's fill rules, from which etlay.fill writes the block's into its work folder
PLATFORM_FILL = $(FLOW_HOME)/platforms/ihp-sg13g2/fill.json
BLOCK_DENSITY := $(BLOCK)/density
BLOCK_UNMET := block/density_unmet.txt
DENSITY_DECKS := $(KIT)/libs.tech/klayout/tech/drc/rule_decks
# The density deck's switches carry the rule files that the kit's run_drc.py passes to every deck. Its paths
# are absolute because KLayout reads a relative report path from the layout's folder. Where it cannot write
# the report, KLayout still exits with 0, and etlay.closure fails on the missing report database.
DENSITY_SWITCHES := -rd input=$(CURDIR)/$(BLOCK)/6_final.gds -rd topcell=$(BLOCK_TOP) \
  -rd report=$(CURDIR)/$(BLOCK_DENSITY)/density.lyrdb -rd log=$(CURDIR)/$(BLOCK_DENSITY)/density.log \
  -rd threads=$(or $(BLOCK_CORES),2) -rd run_mode=deep -rd precheck_drc=false -rd density_sanity=false \
  -rd drc_json_default=$(DENSITY_DECKS)/sg13g2_tech_default.json \
  -rd drc_json=$(KIT)/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json

# Run the flow from build/block because its extraction writes a scratch file into the working folder.
# HOME and the project's KLayout paths are unset for the flow and the density deck, so that no tool reads a
# user's settings and KLayout runs without the kit's macros. TMPDIR is /tmp because Yosys's abc hangs on a
# long TMPDIR where TERM is unset or dumb. Every run starts afresh, so that it reads the views as committed.
block: $(GDS) $(VENV)/.done
	@test -n "$(FLOW_HOME)" || { echo "make block: FLOW_HOME must name the flow folder of OpenROAD-flow-scripts"; exit 1; }
	rm -rf $(BLOCK)
	mkdir -p $(BLOCK)
	$(PYTHON) -m etlay.fill $(PLATFORM_FILL) -o $(BLOCK)/fill.json
	cd $(BLOCK) && env -u HOME -u KLAYOUT_PATH -u KLAYOUT_PYTHONPATH TMPDIR=/tmp \
	  $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk $(BLOCK_DIRS) $(BLOCK_VIEWS) \
	  $(if $(BLOCK_CORES),NUM_CORES=$(BLOCK_CORES))
	ETLAY_ODB=$(BLOCK)/6_final.odb ETLAY_SUPPLIES=$(BLOCK)/supplies.txt openroad -no_init -exit etlay/block_supplies.tcl
	$(PYTHON) -m etlay.block block/etlay_block.v $(BLOCK)/6_final.v $(BLOCK)/supplies.txt --cells "$(CELLS)"
	mkdir -p $(BLOCK_DENSITY)
	env -u HOME -u KLAYOUT_PATH -u KLAYOUT_PYTHONPATH klayout -b -r $(DENSITY_DECKS)/density.drc $(DENSITY_SWITCHES) \
	  > $(BLOCK_DENSITY)/klayout.txt
	$(PYTHON) -m etlay.closure $(BLOCK) --density $(BLOCK_DENSITY) --unmet $(BLOCK_UNMET)

test:
	@bash tests/stages.sh "$(MAKE)"

clean:
	rm -rf build/gds build/extracted build/char build/lib build/lef build/verilog build/signoff build/block build/trial_hold build/study

# the hold-fix trial: the test block with TRIAL_CELL allowed for hold repair, into build/trial_hold/, outside CI
TRIAL := build/trial_hold
TRIAL_CELL := etl_hold_1
TRIAL_CORES := 2
# The block's short register-to-register paths (into the accumulator and the etl_dly2_1 lane's registers)
# have about 0.3 ns of hold slack before repair, so a 0.5 ns margin leaves hold violations for repair to fix.
TRIAL_HOLD_MARGIN := 0.5
TRIAL_DIRS := WORK_HOME=$(CURDIR)/$(TRIAL) RESULTS_DIR=$(CURDIR)/$(TRIAL) LOG_DIR=$(CURDIR)/$(TRIAL)/logs \
  REPORTS_DIR=$(CURDIR)/$(TRIAL)/reports OBJECTS_DIR=$(CURDIR)/$(TRIAL)/objects

trial-hold: $(GDS) $(VENV)/.done
	@test -n "$(FLOW_HOME)" || { echo "make trial-hold: FLOW_HOME must name the flow folder of OpenROAD-flow-scripts"; exit 1; }
	@test -n "$(filter $(TRIAL_CELL),$(CELLS))" || { echo "make trial-hold: $(TRIAL_CELL) is not a drawn cell (CELLS is $(CELLS)); give TRIAL_CELL=..."; exit 1; }
	rm -rf $(TRIAL)
	mkdir -p $(TRIAL)
	$(PYTHON) -m etlay.fill $(PLATFORM_FILL) -o $(TRIAL)/fill.json
	cd $(TRIAL) && env -u HOME -u KLAYOUT_PATH -u KLAYOUT_PYTHONPATH TMPDIR=/tmp \
	  $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/trial_hold.mk $(TRIAL_DIRS) $(BLOCK_VIEWS) \
	  TRIAL_CELL=$(TRIAL_CELL) HOLD_SLACK_MARGIN=$(TRIAL_HOLD_MARGIN) NUM_CORES=$(TRIAL_CORES)
	$(PYTHON) -m etlay.holdtrial $(TRIAL) --cell $(TRIAL_CELL)
