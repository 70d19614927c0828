# Flaband build and test
PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlists/%.spice)

.PHONY: all netlists rtl test run plots logic-netlist
.DELETE_ON_ERROR:

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/netlists/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile $(XSCHEMRC) -o $(abspath $(@D)) $<
	@test -s $@
	@! grep -H 'IS MISSING' $@

# Icarus build of the control logic for d_cosim
RTL_VVP := build/rtl/flaband_ctrl.vvp

rtl: $(RTL_VVP)

RTL := rtl/flaband_ctrl.sv rtl/flaband_clock_gate.sv

$(RTL_VVP): $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $(RTL) || { rm -f $@; echo "iverilog failed on $(RTL)" >&2; exit 1; }
	@test -s $@

# control logic through the stock flow, typed out over the kit's cells
LOGIC_RESULTS := build/flow/results/ihp-sg13g2/flaband_ctrl/base

logic-netlist:
	python3 flow/run.py build/flow
	python3 flow/to_spice.py $(LOGIC_RESULTS)/6_final.v build/logic/flaband_ctrl_cells.spice \
	  --spef $(LOGIC_RESULTS)/6_final.spef

# unit tests, then every sign-off configuration; the pending list is printed either way
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := tt_27c_3v3

test: netlists rtl gds extracted logic-netlist
	python3 -m pytest -q tests
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	  echo "signoff/pending:"; cat signoff/pending; exit $$status

# the whole IP at typical: VREF, wake-up and supply rejection
run: netlists rtl
	signoff sim signoff/flaband.toml top --corner $(TYPICAL)
	signoff sim signoff/flaband.toml wake --corner $(TYPICAL)
	signoff sim signoff/flaband.toml rejection --corner $(TYPICAL)

# datasheet plots: CC sizing at typical, and the model bench at every corner, which
# leaves the drift sweep, the trim codes at 27 C, both rejection curves and both wake-ups
plots: netlists rtl extracted
	signoff sim signoff/flaband.toml cc_sizing --corner $(TYPICAL) --out build/plots/cc_sizing
	python3 -m flaband.plots rejection build/plots/cc_sizing doc/rejection_cc.png
	signoff sim signoff/flaband.toml model -j 3 --out build/plots/model
	python3 -m flaband.plots temperature build/plots/model doc/vref_temperature.png
	python3 -m flaband.plots corners build/plots/model doc/rejection_corners.png
	python3 -m flaband.plots wake build/plots/model doc/wake.png
	python3 -m flaband.plots trim build/plots/model doc/vref_trim.png

# drawn core: Magic runs the script in a fresh folder, since `load` would pick up any
# stale fb_core.mag there, then the rppd strips get their EXTBlock
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CORE_GDS := build/gds/fb_core.gds
MAGIC_DIR := build/gds/magic

.PHONY: gds layout-png

gds:
	@rm -rf $(MAGIC_DIR) && mkdir -p $(MAGIC_DIR)
	cd $(MAGIC_DIR) && FB_CORE_GDS=fb_core_magic.gds magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(abspath layout/fb_core.tcl) < /dev/null > magic.log 2>&1
	@! grep -H 'Error' $(MAGIC_DIR)/magic.log
	@test -s $(MAGIC_DIR)/fb_core_magic.gds
	$(PYTHON_EXE) layout/add_extblock.py $(MAGIC_DIR)/fb_core_magic.gds $(CORE_GDS)

layout-png: gds
	$(PYTHON_EXE) layout/render_png.py $(CORE_GDS) doc/fb_core_layout.png

# fb_core's extracted netlist with the schematic's HBT settings, which the whole
# IP simulates in place of the schematic
.PHONY: extracted
extracted: gds netlists
	signoff extract signoff/fb_core.toml fb_core
	python3 layout/extracted_model.py build/extracted/fb_core.spice build/extracted_model/fb_core.spice

# short benches at the crossings of the specification's ranges, outside CI
.PHONY: crossings
crossings: netlists rtl extracted
	python3 -m flaband.crossings doc/crossings.rst

# every bench with fb_core's schematic in place of its layout, for the README's
# side-by-side table (outside CI); the table is build/schematic/spec/table.md
.PHONY: schematic-results
schematic-results: netlists rtl
	signoff sim signoff/flaband.toml top ready trim_mc drift trim rejection cout wake ramp_1us ramp_10us \
	  ramp_100us ramp_1ms current loop startup logic_cases cc_sizing fb_ls_tb fb_startup_ramp dok_trip model \
	  --schematic --out build/schematic

# the behavioural model alone at typical: a long supply-ripple record and a wake-up
# every frame, from the parameters the model bench leaves (outside CI)
MODEL_PARAMETERS := build/model/spec/model/$(TYPICAL)/model_parameters.txt

.PHONY: model-records
model-records: netlists rtl extracted
	signoff sim signoff/flaband.toml model --corner $(TYPICAL) --out build/model
	python3 -m flaband.model_records $(MODEL_PARAMETERS) build/model_records doc/model_records.png
