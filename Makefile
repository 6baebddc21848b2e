# Hodmix: sizing, simulation and tests

CONFIG := signoff/hodmix.toml
F ?= 2.44e9
CORNER ?= tt
TEMP ?= 27
VDD ?= 1.8

# a process name picks the corners of the locked list that use it
corners = $(if $(filter tt ss ff,$(1)),$(shell sed -n 's/^name = "\($(1)[a-z_]*\)"/\1/p' signoff/hodmix.limits.toml),$(1))

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE := signoff/hodmix_core.toml

.PHONY: size sim iip3 split split-stack stress crossings window test model sweep layout extract wires lvs layout-png \
	curves curve-iip3 curve-gain curve-s11 code-scan record datasheet

size:
	python3 -m hodmix.size --freq $(F) --out build/size

# one point of process, temperature and supply, through the corner of that process
# every bench runs even when one misses a row; the exit status tells
sim: layout
	status=0; for bench in mix iip3 s11; do \
	  signoff sim $(CONFIG) $$bench --corner $(firstword $(call corners,$(CORNER))) \
	    --at temp=$(TEMP) --at vdd=$(VDD) --samples 0 || status=1; \
	done; exit $$status

iip3: layout
	status=0; for corner in $(call corners,$(CORNER)); do \
	  signoff sim $(CONFIG) iip3 --corner $$corner --samples 0 --out build/iip3_$$corner || status=1; \
	done; exit $$status

test: layout model
	python3 -m pytest -q tests
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

# IIP3 split between the MGTR stage and the quad, the RF current share, the
# stage against its drain termination, the switches against frequency, fold
# capacitance and current, and the mgtr runs with ideal bleed sinks, at typical
split:
	for bench in split_gm split_quad split_share split_drain split_switch split_bleed; do \
	  signoff sim $(CONFIG) $$bench --corner tt --out build/$$bench || exit 1; \
	done

# the stack without bleed sinks and fold cascode, at typical: ideal bleed
# sinks, ideal fold currents, then the uncascoded source and ideal fold
# currents with forced bias over the AT bias and the IF common mode
split-stack:
	signoff sim $(CONFIG) split_ideal_bleed split_ideal_fold --corner tt --out build/split_ideal || exit 1
	signoff sim $(CONFIG) split_stack --corner tt --at fva=0,0.55,0.57,0.59,0.61 --out build/split_stack || exit 1
	signoff sim $(CONFIG) split_stack_ideal --corner tt --at ib=0,0.3m,0.6m,0.9m --at fvbl=0.34,0.5 \
	  --at fva=0,0.57,0.59,0.61 --out build/split_stack_ideal

# largest V_GS, V_GD and V_GB of every MOS over the LO start and in steady state
stress:
	signoff sim $(CONFIG) stress --corner $(firstword $(call corners,$(CORNER))) \
	  --at temp=$(TEMP) --at vdd=$(VDD) --samples 0 --out build/stress

# crossings outside CI: block benches at ss 1.62 V -40 C and ff 1.62 V 125 C,
# the whole mixer at process against the opposite passive corner
crossings: layout
	python3 -m hodmix.crossings --jobs 2 --out build/crossings --doc doc/crossings.md

# mix figures in the bench's window against a window after 200 ns, tt and ss_hot
window: layout
	for corner in tt ss_hot; do \
	  signoff sim signoff/crossings/hodmix_crossings.toml mix_window --corner $$corner --samples 0 \
	    --out build/window_$$corner || exit 1; \
	done

# Verilog-A model, compiled from source; its fit is the model bench
model:
	mkdir -p build
	openvaf model/hodmix.va -o build/hodmix.osdi

# model power sweeps at tt and at ss_hot, the corner of lowest IIP3 in the
# recorded signoff run, from a fresh fit at each. Off tt the model bench may
# miss its agreement row, which the specification holds at tt only, so its
# exit status is printed and the sweep needs only the fit's params.json.
SWEEP_CORNERS := tt ss_hot
sweep: layout model
	for corner in $(SWEEP_CORNERS); do \
	  rm -rf build/model_$$corner; \
	  signoff sim $(CONFIG) model --corner $$corner --samples 0 --out build/model_$$corner \
	    || echo "model bench at $$corner: a row missed (exit status above)"; \
	  test -s build/model_$$corner/spec/model/$$corner/params.json || exit 1; \
	  python3 -m hodmix.sweep build/model_$$corner/spec/model/$$corner/params.json --corner $$corner \
	    --out doc/data --work build/sweep || exit 1; \
	done

# drawn core: GDS in build/gds, extraction (capacitance only) in build/extracted
layout:
	mkdir -p build
	rm -f build/gds/hodmix_core.gds
	$(MAGIC) layout/hodmix_core.tcl < /dev/null > build/layout.log 2>&1
	test -s build/gds/hodmix_core.gds || (tail -20 build/layout.log; exit 1)

extract: layout
	signoff extract $(CORE)

# wire and plate capacitance of the extraction, for the benches that run the core's schematic
wires: extract
	python3 -m hodmix.wire_loads build/extracted/hodmix_core.spice --out benches/core_wires.spice

lvs: layout
	signoff run $(CORE) --only lvs

layout-png: layout
	$${PYTHON_EXE:-python3} doc/layout_png.py build/gds/hodmix_core.gds doc/hodmix_core.png

# datasheet curves, outside CI, each into a CSV of doc/data (three runs at a time)
CURVES_OUT ?= build/curves
curves: curve-iip3 curve-gain curve-s11

curve-iip3 curve-gain curve-s11: curve-%: layout
	python3 -m hodmix.curves $* --jobs 3 --out $(CURVES_OUT)

# IIP3 of the whole mixer for shift codes 000 to 111 at each corner of the locked
# list, outside CI (about two CPU hours), into doc/data/code_scan.csv and its
# summary code_scan.md; SCAN_CORNERS=ff_cold runs that corner alone
SCAN_JOBS ?= 2
SCAN_CORNERS ?=
code-scan: layout
	python3 -m hodmix.code_scan run $(addprefix --corner ,$(SCAN_CORNERS)) --jobs $(SCAN_JOBS) --out build/code_scan

# copy of a whole signoff run's table for the datasheet, with its commit, date and command
RUN ?= build/signoff/hodmix
COMMIT ?= $(shell git rev-parse --short HEAD)
record:
	python3 -m hodmix.record --run $(RUN) --commit $(COMMIT) --out doc/data/signoff \
	  $(if $(DATE),--date "$(DATE)") $(if $(COMMAND),--command "$(COMMAND)")

# datasheet from the recorded run, the curves and the model's power sweep; fails if any is missing
datasheet:
	python3 -m hodmix.datasheet --out doc/datasheet.md
