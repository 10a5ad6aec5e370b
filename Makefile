# Etlay build and test

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds the ihp-sg13g2 kit)
endif

KIT := $(PDK_ROOT)/ihp-sg13g2
CELLS := etl_dly2_1
CONFIG := signoff/etlay.toml

KLAYOUT_PYTHON := $(shell klayout -zz -r klayout/python.py)
VENV := build/venv
PYTHON := $(VENV)/bin/python
SITE_PACKAGES = $(shell $(PYTHON) -c 'import sysconfig; print(sysconfig.get_paths()["purelib"])')

export KLAYOUT_PATH := $(KIT)/libs.tech/klayout
export KLAYOUT_PYTHONPATH = $(CURDIR):$(SITE_PACKAGES)
export PDK := ihp-sg13g2

SOURCES := $(wildcard etlay/*.py etlay/cells/*.py) klayout/build_cells.py

GDS := $(CELLS:%=build/gds/%.gds)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LEF := $(CELLS:%=build/lef/%.lef)
VERILOG := $(CELLS:%=build/verilog/%.v)

.PHONY: all venv gds extract lef verilog views test unit signoff clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: gds extract lef verilog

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

extract: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.cdl $(CONFIG)
	signoff extract $(CONFIG) $*

lef: $(LEF)

build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.cdl etlay/lef.py etlay/netlist.py etlay/primitives.py etlay/template.py $(VENV)/.done
	$(PYTHON) -m etlay.lef $< cells/$*/$*.cdl -o $@

verilog: $(VERILOG)

build/verilog/%.v: cells/$$*/$$*.cdl etlay/verilog.py etlay/netlist.py $(VENV)/.done
	$(PYTHON) -m etlay.verilog $< -o $@

# copy the built views over the committed ones
views: lef verilog
	for cell in $(CELLS); do \
	  cp build/lef/$$cell.lef cells/$$cell/$$cell.lef; \
	  cp build/verilog/$$cell.v cells/$$cell/$$cell.v; \
	done

unit: $(VENV)/.done
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

test:
	@bash tests/stages.sh "$(MAKE)"

clean:
	rm -rf build/gds build/extracted build/lef build/verilog build/signoff
