# SNARL build

ROOT := $(CURDIR)
BUILD := $(ROOT)/build

# Kit under PDK_ROOT, checked when a rule first needs it
KIT = $(if $(wildcard $(PDK_ROOT)/sky130A/libs.tech),$(PDK_ROOT)/sky130A,$(error $(if $(PDK_ROOT),PDK_ROOT is $(PDK_ROOT)$(comma) which holds no sky130A,PDK_ROOT is not set; set it to the folder that holds sky130A)))
MAGICRC = $(KIT)/libs.tech/magic/sky130A.magicrc
comma := ,
SHELL := /bin/bash

# Cells drawn so far, read from the cell description
DRAWN := $(shell tclsh $(ROOT)/cells/snarl.tcl drawn)

SCHEMATICS := $(DRAWN:%=$(BUILD)/schematic/%.spice)
GDS := $(DRAWN:%=$(BUILD)/gds/%.gds)
LEFS := $(DRAWN:%=$(BUILD)/lef/%.lef) $(BUILD)/lef/snarl_site.lef
EXTRACTED := $(DRAWN:%=$(BUILD)/extracted/%.spice)
CORNERS := $(shell sed -n 's/^name = "\(.*\)"/\1/p' $(ROOT)/signoff/snarl.limits.toml)
LIBS := $(CORNERS:%=$(BUILD)/lib/snarl__%.lib)
MODELS := $(DRAWN:%=$(BUILD)/verilog/%.v)

.PHONY: all schematics netlists layouts extract characterise views access demo block picture testbench test unit mutants signoff agreement pending clean
.DELETE_ON_ERROR:

all: netlists layouts characterise

# Schematics from the cell description
schematics:
	tclsh gen/generate.tcl --all --report

# SPICE from the committed schematics
netlists: $(SCHEMATICS)

$(BUILD)/schematic/%.spice: schematics/%.sch cells/snarl.tcl $(wildcard gen/*.tcl) gen/export.sh
	gen/export.sh --out $(@D) $*

# Layouts, each Magic run in a folder of its own
layouts: $(GDS) $(LEFS)

$(BUILD)/gds/%.gds $(BUILD)/lef/%.lef: layout/%.tcl layout/template.tcl
	rm -rf $(BUILD)/run/layout-$* && mkdir -p $(BUILD)/run/layout-$*
	cd $(BUILD)/run/layout-$* && SNARL_BUILD=$(BUILD) magic -dnull -noconsole \
	    -rcfile $(MAGICRC) $(ROOT)/layout/$*.tcl > magic.log 2>&1 \
	    || { tail -n 20 magic.log; exit 1; }
	grep -q "^wrote $*" $(BUILD)/run/layout-$*/magic.log \
	    || { tail -n 20 $(BUILD)/run/layout-$*/magic.log; exit 1; }

$(BUILD)/lef/snarl_site.lef: layout/site.tcl layout/template.tcl
	tclsh layout/site.tcl $@

# Netlists with parasitics, the ones that sign-off simulates
extract: $(EXTRACTED)

$(BUILD)/extracted/%.spice: $(BUILD)/gds/%.gds $(BUILD)/schematic/%.spice signoff/snarl.toml
	signoff extract signoff/snarl.toml $*

# Liberty of every corner and the Verilog models, from one characterisation
characterise: $(LIBS) $(MODELS)

$(LIBS) $(MODELS) &: $(EXTRACTED) $(wildcard char/*.tcl) cells/snarl.tcl \
	    signoff/snarl.limits.toml layout/template.tcl $(DRAWN:%=verilog/logic/%.v)
	tclsh char/characterise.tcl --drawn

# Refresh the committed views from the build
views: layouts characterise demo
	cp $(LEFS) lef/
	mkdir -p lib
	cp $(LIBS) lib/
	cp $(MODELS) verilog/
	cp $(BUILD)/demo/snarl_demo.v block/

# Netlist of the demonstration block, from its generator
demo: $(BUILD)/demo/snarl_demo.v

$(BUILD)/demo/snarl_demo.v: block/demo.tcl cells/snarl.tcl gen/snarlgen.tcl
	tclsh block/demo.tcl $@

# Demonstration block placed and routed, then streamed to GDS, from the
# committed netlist and every drawn cell
BLOCK_FLOW := $(addprefix block/,flow.tcl config.tcl connected.tcl gds.tcl floorplan.tcl \
	power.tcl place.tcl route.tcl finish.tcl stream.tcl snarl_demo.sdc)
block: $(BUILD)/block/snarl_demo.gds

$(BUILD)/block/snarl_demo.odb $(BUILD)/block/snarl_demo.def $(BUILD)/block/snarl_demo.gds &: \
	    block/snarl_demo.v $(BLOCK_FLOW) cells/snarl.tcl $(GDS) $(LEFS) $(LIBS)
	tclsh block/flow.tcl

# Picture of the routed block for the block guide
PYTHON_EXE ?= python3
picture: $(BUILD)/block/snarl_demo.gds block/picture.py
	$(PYTHON_EXE) block/picture.py $< doc/block.png

# Exhaustive testbench of the committed netlist with the committed models
testbench:
	tclsh block/testbench.tcl

# Pin access of every row cell in each row orientation, one openroad run a
# cell and orientation under build/access
access: $(LEFS) lef/snarl_site.lef
	tclsh access/run.tcl --jobs 2

# Unit tests, the planted mutants, pin access, the block's testbench, the
# filler's bench with its wells tied, sign-off and the tables against
# sign-off's ngspice, each run whatever the others give
test: netlists layouts characterise demo block
	@status=0; \
	tclsh tests/all.tcl || status=1; \
	tclsh tests/mutants.tcl || status=1; \
	$(MAKE) --no-print-directory access || status=1; \
	tclsh block/testbench.tcl || status=1; \
	tclsh benches/wells.tcl || status=1; \
	signoff run signoff/snarl.toml || status=1; \
	tclsh char/agreement.tcl build/signoff/snarl/report.json || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

unit: netlists layouts characterise
	tclsh tests/all.tcl

# Every planted mutant of gen/ and char/ on a copy of its own under build/mutants
mutants: netlists layouts characterise
	tclsh tests/mutants.tcl

signoff: netlists layouts characterise demo block
	signoff run signoff/snarl.toml

# Tables against the last sign-off run
agreement:
	tclsh char/agreement.tcl build/signoff/snarl/report.json

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep . || true

clean:
	rm -rf $(BUILD)
