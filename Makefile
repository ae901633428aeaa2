PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build

LEAVES := eurvane_startup eurvane_ptat eurvane_ptat_amp eurvane_trim eurvane_ctat eurvane_nl eurvane_res eurvane_mirror eurvane_sum
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)

.PHONY: all build netlists schematics layout layout_plots flow_plot weights sensitivity crossings hot_end plots cosim model reset_test calbench test pytest signoff clean

all: build
	signoff sim signoff/eurvane.toml powerup --corner tt

build: netlists layout cosim model reset_test

# SCHEMATICS
# The leaf sheets are the source. Only the two arrays are typed out by scripts,
# each its sheet and its layout's placement, the resistors in units as the weight
# fit chose them.
RES_UNITS := 10 65 109 61 # R1 R2 R3 R4
RES_UNIT := --width 1 --length 20
RES_ROWS := 5

# Weight mirror units as LEAF.DEVICE:GATE:DRAIN:UNITS, with an optional :WIDTH that
# draws one device at its own width and :STACK that makes each unit that many of
# them in series. Odd units take the middle places in this order, so each weight's
# reference comes just before its copy.
MIRROR_UNIT := --width 8 --length 20
MIRROR_ROWS := 2
MIRROR_RING := 1
MIRROR_DEVICES := ptat.MPB:pg_ptat:db:1 sum.M3:pg_ptat:sumtop:1 \
  ctat.M18:pg_ctat:drives:1 sum.M1:pg_ctat:sumtop:1 sum.M7:pg_ctat:reptop:1 ctat.M22:pg_ctat:drives:1 \
  nl.M10:pg_nl:nls:1 sum.M2:pg_nl:sumnl:1 \
  ptat.MPA:pg_ptat:da:1 sum.M9:pg_ptat:reptop:1 sum.M8:pg_nl:repnl:1 trim.MPR:pg_ptat:rs:1 \
  ctat.M1:pg_ptat:q1s:1 nl.M1:pg_ptat:m8s:1

schematics:
	$(PYTHON) xschem/gen_res.py $(RES_UNIT) --rows $(RES_ROWS) --units $(RES_UNITS) \
	  xschem/eurvane_res.sch layout/eurvane_res_plan.tcl
	$(PYTHON) xschem/gen_mirror.py $(MIRROR_UNIT) --rows $(MIRROR_ROWS) --ring $(MIRROR_RING) \
	  xschem/eurvane_mirror.sch layout/eurvane_mirror_plan.tcl benches/mirror_units.inc --devices $(MIRROR_DEVICES)

netlists: $(NETLISTS)

# xschem needs a writable home of its own, and several at once fail without an in-memory undo.
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/xschem $(BUILD)/home/.xschem
	HOME=$(abspath $(BUILD)/home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_subckt 1; set undo_type memory' -o $(abspath $(BUILD)/xschem) $(abspath $<)
	@test -s $@

# LAYOUT
# Each drawn leaf is a Magic script that writes build/layout/CELL.gds, with the
# common shapes in layout/draw.tcl. Magic exits 0
# on a script error, so the GDS is checked instead.
DRAWN := eurvane_res eurvane_mirror eurvane_nl eurvane_ptat eurvane_ptat_amp
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(DRAWN:%=$(BUILD)/layout/%.gds)

layout: $(LAYOUTS)

$(BUILD)/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(BUILD)/layout
	rm -f $@
	PDK_ROOT=$(PDK_ROOT) magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(BUILD)/layout/$*.log 2>&1 < /dev/null
	@test -s $@ || { cat $(BUILD)/layout/$*.log; exit 1; }

$(BUILD)/layout/eurvane_res.gds: layout/eurvane_res_plan.tcl
$(BUILD)/layout/eurvane_mirror.gds: layout/eurvane_mirror_plan.tcl

# Pictures of the drawn leaves for doc/
layout_plots: layout
	for cell in $(DRAWN); do \
	  PDK_ROOT=$(PDK_ROOT) klayout -zz -rd gds=$(BUILD)/layout/$$cell.gds -rd png=doc/$${cell}_layout.png \
	    -r scripts/layout_png.py || exit 1; \
	done

# Picture of the routed controller for doc/, at a width that keeps the file small
FLOW_GDS := $(BUILD)/flow/results/sky130hd/eurvane_cal/base/6_final.gds

flow_plot:
	bash flow/run_flow.sh
	PDK_ROOT=$(PDK_ROOT) klayout -zz -rd gds=$(FLOW_GDS) -rd png=doc/eurvane_cal_layout.png -rd width=700 \
	  -r scripts/layout_png.py

# COSIMULATION (begin)
COSIM_SOURCES := rtl/eurvane_cal_cosim.sv rtl/eurvane_cal.sv
COSIM_LIBRARY := $(BUILD)/cosim/eurvane_cal.so
COSIM_WORK := $(BUILD)/cosim/work

cosim: $(COSIM_LIBRARY)

# vlnggen names its library after the first .v argument, so with .sv sources it
# writes a bare .so in its own folder, which is renamed here. It exits 0 on a
# failed build, so the result is checked instead.
$(COSIM_LIBRARY): $(COSIM_SOURCES)
	rm -rf $(COSIM_WORK)
	@mkdir -p $(COSIM_WORK)
	cd $(COSIM_WORK) && ngspice vlnggen -- --top-module eurvane_cal_cosim \
	  $(abspath $(COSIM_SOURCES)) > vlnggen.log 2>&1
	@test -s $(COSIM_WORK)/.so || { cat $(COSIM_WORK)/vlnggen.log; exit 1; }
	mv $(COSIM_WORK)/.so $@
# COSIMULATION (end)

# RESET TEST
# Icarus build of the controller's reset test, run by the reset bench with vvp.
RESET_TEST := $(BUILD)/reset/eurvane_cal_reset.vvp

reset_test: $(RESET_TEST)

$(RESET_TEST): benches/eurvane_cal_reset.sv rtl/eurvane_cal.sv
	@mkdir -p $(BUILD)/reset
	iverilog -g2012 -Wall -Wno-timescale -o $@ $^

# CALIBRATION BENCH
# The controller around the model, outside signoff, with its runs in build/calbench.
calbench: cosim model
	$(PYTHON) scripts/calbench.py --out $(BUILD)/calbench

# MODEL
# OpenVAF exits 0 on some failed builds, so the library is checked instead.
MODEL_LIBRARY := $(BUILD)/model/eurvane.osdi

model: $(MODEL_LIBRARY)

$(MODEL_LIBRARY): model/eurvane.va
	@mkdir -p $(BUILD)/model
	rm -f $@
	openvaf $< -o $@
	@test -s $@

# WEIGHT FIT AND CROSSINGS
# Outside CI: the weight terms at tt and the fit, and the corner crossings of
# process against passives and supply.
weights: build
	signoff sim signoff/eurvane.toml weights --corner tt --samples 0
	$(PYTHON) scripts/fit_weights.py build/signoff/eurvane.sim.weights/spec/weights/tt/weights.txt --r3-units 109

# SENSITIVITY
# Outside CI: the slope of VREF(T) against each mismatch contributor at tt, from whole-circuit
# runs on the schematics, set against the 30 mismatch samples of the dc testbench (about
# 40 minutes on two cores). SENSITIVITY_SAMPLES may name the sample folders of an earlier run.
# A contributor's run is kept when its deck and cells have not changed since it last ran.
SENSITIVITY := $(BUILD)/sensitivity
SENSITIVITY_SAMPLES ?=

sensitivity: build
	signoff sim signoff/eurvane.toml dc --corner tt --samples 0 --schematic -j 2 --out $(SENSITIVITY)/nominal
	samples="$(SENSITIVITY_SAMPLES)"; \
	if [ -z "$$samples" ]; then \
	  signoff sim signoff/eurvane.toml dc --corner tt --samples 30 --schematic -j 2 --out $(SENSITIVITY)/samples || exit 1; \
	  samples=$$(ls -d $(SENSITIVITY)/samples/spec/dc/tt_sample_*); \
	fi; \
	$(PYTHON) scripts/sensitivity.py --run $(SENSITIVITY)/nominal/spec/dc/tt -j 2 --out $(SENSITIVITY)/runs --reuse \
	  --samples $$samples > $(SENSITIVITY)/table.md || exit 1; \
	cat $(SENSITIVITY)/table.md

CROSSINGS := sf_res_low sf_res_high fs_res_low fs_res_high ss_cold_res_low ff_hot_low_supply

# Three crossings run at a time, one ngspice thread each; xargs fails if any run does.
crossings: build
	printf '%s\n' $(CROSSINGS) | xargs -P 3 -I{} \
	  signoff sim crossings/eurvane_crossings.toml dc --corner {} --samples 0 --out build/crossings/{}

# HOT-END CONTRIBUTIONS
# Outside CI: the dc testbench at tt on the extracted core and on the schematics, then each
# leaf's junctions set to zero in turn with the searched code held.
hot_end: build
	signoff sim signoff/eurvane.toml dc --corner tt --samples 0 --out $(BUILD)/signoff/hot_end_extracted
	signoff sim signoff/eurvane.toml dc --corner tt --samples 0 --schematic --out $(BUILD)/signoff/hot_end_schematic
	$(PYTHON) scripts/hot_end.py $(BUILD)/signoff/hot_end_extracted/spec/dc/tt --work $(BUILD)/hot_end/extracted
	$(PYTHON) scripts/hot_end.py $(BUILD)/signoff/hot_end_schematic/spec/dc/tt --work $(BUILD)/hot_end/schematic

# DATASHEET PLOTS
# From single-corner runs of the dc, model and powerup testbenches and from the mismatch
# samples of the last whole run (make signoff); needs matplotlib.
PLOT_CORNERS := tt ss_cold ss_hot ff_hot fs_hot
SAMPLE_RUNS ?= $(wildcard $(BUILD)/signoff/eurvane/spec/dc/tt_sample_*)

plots:
	for corner in $(PLOT_CORNERS); do \
	  signoff sim signoff/eurvane.toml dc --corner $$corner --samples 0 --out build/signoff/dc_$$corner || exit 1; \
	  signoff sim signoff/eurvane.toml model --corner $$corner --out build/signoff/model_$$corner || exit 1; \
	done
	signoff sim signoff/eurvane.toml powerup --corner tt --at tramp=10u --out build/signoff/pu_tt
	$(PYTHON) scripts/plot_datasheet.py $(foreach corner,$(PLOT_CORNERS),--dc $(corner) build/signoff/dc_$(corner)/spec/dc/$(corner)) \
	  $(foreach corner,$(PLOT_CORNERS),--model $(corner) build/signoff/model_$(corner)/spec/model/$(corner)) \
	  --powerup build/signoff/pu_tt/spec/powerup/tt_tramp_10u --samples $(SAMPLE_RUNS) --out doc

# TESTS
test: build pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The drawn leaves are judged on their own configurations first, since their faults
# and LVS gate what the extracted core's rows rest on.
signoff:
	@echo "Pending items (signoff/pending):"; cat signoff/pending
	for leaf in $(DRAWN); do signoff run signoff/$$leaf.toml || exit 1; done
	signoff run signoff/eurvane.toml

clean:
	rm -rf $(BUILD) spec
