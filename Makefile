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

.PHONY: all schematics netlists layouts extract characterise views access demo block hd pathdeck path picture testbench case compare test unit mutants signoff agreement pending clean FORCE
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

# A block placed and routed, then streamed to GDS, from a structural netlist
# and every drawn cell, in a folder of its own. The defaults, the
# demonstration block among them, come from block/config.tcl.
BLOCK_DEFAULTS := $(shell tclsh $(ROOT)/block/config.tcl design netlist constraints utilisation aspect)
DESIGN ?= $(word 1,$(BLOCK_DEFAULTS))
NETLIST ?= $(word 2,$(BLOCK_DEFAULTS))
SDC ?= $(word 3,$(BLOCK_DEFAULTS))
UTILISATION ?= $(word 4,$(BLOCK_DEFAULTS))
ASPECT ?= $(word 5,$(BLOCK_DEFAULTS))
BLOCK := $(BUILD)/block/$(DESIGN)
BLOCK_SETTINGS := $(NETLIST) $(SDC) $(UTILISATION) $(ASPECT)
BLOCK_FLOW := $(addprefix block/,flow.tcl config.tcl step.tcl connected.tcl gds.tcl extraction.tcl floorplan.tcl \
	power.tcl place.tcl route.tcl finish.tcl figures.tcl reports.tcl stream.tcl)
block: $(BLOCK)/$(DESIGN).gds

$(BLOCK)/$(DESIGN).odb $(BLOCK)/$(DESIGN).def $(BLOCK)/$(DESIGN).gds &: \
	    $(wildcard $(NETLIST) $(SDC)) $(BUILD)/block/$(DESIGN).settings $(BLOCK_FLOW) \
	    cells/snarl.tcl $(GDS) $(LEFS) $(LIBS)
	tclsh block/flow.tcl --design '$(DESIGN)' --netlist '$(NETLIST)' --sdc '$(SDC)' \
	    --utilisation '$(UTILISATION)' --aspect '$(ASPECT)'

# Rebuild a block whose netlist, constraints or figures were given anew,
# because a file named anew may be older than the last block
$(BUILD)/block/$(DESIGN).settings: FORCE
	@mkdir -p $(@D)
	@echo '$(BLOCK_SETTINGS)' | cmp -s - $@ || echo '$(BLOCK_SETTINGS)' > $@

FORCE:

# The behavioural model of the demonstration block routed on the kit's hd
# library with OpenROAD-flow-scripts, at the block's utilisation, and its figures
hd: $(BUILD)/hd/figures.log

$(BUILD)/hd/figures.log: block/snarl_demo_ref.v block/generic.sdc $(wildcard block/hd/*) \
	    block/figures.tcl block/reports.tcl block/config.tcl block/connected.tcl
	tclsh block/hd/run.tcl

# Deck of the demonstration block's critical path, from its last routed
# block and figures log
DEMO_BLOCK := $(BUILD)/block/snarl_demo
pathdeck:
	tclsh block/pathdeck.tcl $(DEMO_BLOCK)/figures.log $(DEMO_BLOCK)/snarl_demo_routed.v \
	    $(DEMO_BLOCK)/snarl_demo.spef tests/cases/snarl_demo_path.spice

# The committed critical path deck in ngspice, against OpenSTA's arrival in
# the figures log
path: extract $(DEMO_BLOCK)/snarl_demo.gds
	tclsh benches/path.tcl

# Picture of the routed demonstration block for the block guide
PYTHON_EXE ?= python3
picture: $(BUILD)/block/snarl_demo/snarl_demo.gds block/picture.py
	$(PYTHON_EXE) block/picture.py $< doc/block.png

# Exhaustive testbench of the committed netlist with the committed models
testbench:
	tclsh block/testbench.tcl

# Four-bit adder of tests/cases routed by the flow, and its routed netlist
# run through its own exhaustive testbench
case:
	$(MAKE) --no-print-directory block DESIGN=adder4 NETLIST=tests/cases/adder4.v
	tclsh block/testbench.tcl --netlist $(BUILD)/block/adder4/adder4_routed.v --top adder4 \
	    --bench tests/cases/adder4_tb.v --model tests/cases/adder4_ref.v --count 512

# snarl_demo against the same functions on hd, from the two figures logs
compare:
	tclsh block/compare.tcl --hd $(BUILD)/hd/figures.log --snarl $(BUILD)/block/snarl_demo/figures.log

# Pin access of every row cell in each row orientation, one openroad run a
# cell and orientation under build/access
access: $(LEFS) lef/snarl_site.lef
	tclsh access/run.tcl --jobs 2

# Unit tests, the planted mutants, pin access, the block's testbench, the
# routed adder case, the critical path in ngspice, the comparison with hd,
# the filler's bench with its wells tied, sign-off and the tables against
# sign-off's ngspice, each run whatever the others give
test: netlists layouts characterise demo block
	@status=0; \
	tclsh tests/all.tcl || status=1; \
	tclsh tests/mutants.tcl || status=1; \
	$(MAKE) --no-print-directory access || status=1; \
	tclsh block/testbench.tcl || status=1; \
	$(MAKE) --no-print-directory case || status=1; \
	$(MAKE) --no-print-directory path || status=1; \
	{ $(MAKE) --no-print-directory hd && $(MAKE) --no-print-directory compare; } || status=1; \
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
