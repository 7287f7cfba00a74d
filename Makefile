CONFIG := signoff/kolstep.toml
REPORTS := build/reports

# Every target runs the virtual environment's python3, and so do the posts and commands that
# signoff starts, because the first python3 on PATH may be a system one that pip refuses.
VENV := build/venv
PYTHON := $(VENV)/bin/python3
PACKAGES := numpy pytest gdstk matplotlib
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all venv tables rtl va cases test write signoff clean loop-netlists

all: venv tables rtl va layout loop-netlists

venv: $(VENV)/.done

$(VENV)/.done:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir $(PACKAGES)
	touch $@

tables: build/tables/.done

build/tables/.done: scripts/gmid_tables.py scripts/kit.py | $(VENV)/.done
	$(PYTHON) scripts/gmid_tables.py --out build/tables
	touch $@

rtl: build/rtl/kolstep_trim_sar.vvp

build/rtl/kolstep_trim_sar.vvp: rtl/kolstep_trim_sar.sv rtl/kolstep_trim_sar_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s kolstep_trim_sar_cosim -o $@ $^

# the cells opened at their loops' gates, for the mirror_loop bench of signoff and for make loops
LOOP_CELLS := kolstep_bias kolstep_trim kolstep_mirror kolstep_clamp kolstep_comparator

loop-netlists: build/loops/.done

build/loops/.done: scripts/loops.py $(foreach c,$(LOOP_CELLS),spice/$(c).spice) | $(VENV)/.done
	$(PYTHON) scripts/loops.py netlists --out build/loops
	touch $@

# drawn array and output stage; the GDS files stay under build, their PNGs are committed
.PHONY: layout array-png output-png

layout: build/gds/kolstep_array.gds build/gds/kolstep_output.gds

build/gds/kolstep_array.gds: layout/kolstep_array.py layout/common.py layout/devices.tcl spice/kolstep_array.spice spice/kolstep_ladder.spice spice/kolstep_cascode.spice | $(VENV)/.done
	$(PYTHON) layout/kolstep_array.py --out $@

build/gds/kolstep_output.gds: layout/kolstep_output.py layout/common.py layout/devices.tcl spice/kolstep_output.spice spice/kolstep_mirror.spice spice/kolstep_clamp.spice | $(VENV)/.done
	$(PYTHON) layout/kolstep_output.py --out $@

array-png: layout
	$(PYTHON_EXE) layout/array_png.py build/gds/kolstep_array.gds doc/kolstep_array.png

output-png: layout
	$(PYTHON_EXE) layout/array_png.py build/gds/kolstep_output.gds doc/kolstep_output.png --width 640

# drawn cells as drawn, the other blocks from the kit generators' device footprints
.PHONY: area
area: layout
	$(PYTHON) scripts/area.py

va: build/va/kolstep.osdi

build/va/kolstep.osdi: va/kolstep.va
	mkdir -p build/va
	openvaf $< -o $@

cases: venv
	$(PYTHON) tests/cases/make_cases.py

test: venv
	$(PYTHON) -m pytest -q tests

# the pulse plot is drawn even when a row is missed, and the simulation's exit code is kept
write: venv rtl va layout
	signoff sim $(CONFIG) write --corner tt
	rm -rf build/signoff/reset_pulse_tt
	signoff sim $(CONFIG) reset_pulse --corner tt --samples 0 -j 2 --out build/signoff/reset_pulse_tt; status=$$?; \
	$(PYTHON) scripts/plots.py --pulse build/signoff/reset_pulse_tt build/plots/reset_pulse_tt.png && exit $$status

# trim logic: reset test, bench around the model, and the OpenROAD flow under build/flow
.PHONY: trim-reset trim-logic flow flow-png

FLOW_PICTURE := build/flow/reports/sky130hd/kolstep_trim_sar/base/final_all.webp.png

trim-reset:
	signoff sim $(CONFIG) trim_reset --corner tt --samples 0 -j 1 --out build/signoff/trim_reset

trim-logic: venv rtl va
	signoff sim $(CONFIG) trim_logic --corner tt --samples 0 -j 1 --out build/signoff/trim_logic

flow: venv
	$(PYTHON) scripts/trim_flow.py

# the flow leaves its picture only when openroad has its GUI compiled in
flow-png:
	test -f $(FLOW_PICTURE) || $(MAKE) flow
	convert $(FLOW_PICTURE) -resize 640x640 -strip -colors 64 PNG8:doc/kolstep_trim_sar.png

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build

# threshold gradient over the drawn array and mirror input room, outside CI
.PHONY: array-gradient mirror-room

array-gradient: layout
	$(PYTHON) scripts/array_gradient.py --gds build/gds/kolstep_array.gds

mirror-room: venv va layout
	mkdir -p $(REPORTS)
	signoff sim signoff/reports/kolstep_reports.toml core_room --corner ss_cold --schematic --samples 0 -j 1 --out build/signoff/core_room > $(REPORTS)/mirror_room.txt 2>&1
	grep -q 'casp_margin_mv=' $(REPORTS)/mirror_room.txt

# block reports
.PHONY: tables-drivers trim-headroom cascode-op comparator-op

tables-drivers:
	$(PYTHON) scripts/driver_delay.py

trim-headroom:
	mkdir -p $(REPORTS)
	signoff sim $(CONFIG) trim_dac --corner ss_cold --at ref_scale=0.85 -j 1 --out build/signoff/trim_headroom > $(REPORTS)/trim_headroom.txt 2>&1

# a missed row makes signoff sim exit 1, so the report is judged by its line count
cascode-op:
	mkdir -p $(REPORTS)
	signoff sim $(CONFIG) array_margins --corner ss_cold > $(REPORTS)/cascode_op.log || true
	grep -oE '(ir_v|vcas_v|op_v_min|op_v_max|om_v_min|om_v_max|sat_margin_min_mv|leg_margin_min_mv)=[-0-9.e]+' $(REPORTS)/cascode_op.log | tr '=' ' ' > $(REPORTS)/cascode_op.txt
	test "$$(wc -l < $(REPORTS)/cascode_op.txt)" -eq 8

comparator-op:
	mkdir -p $(REPORTS)
	signoff sim $(CONFIG) comparator --corner ss_cold --samples 0
	grep -E '^tail_' build/signoff/kolstep.sim.comparator/spec/comparator/ss_cold/run.log > $(REPORTS)/comparator_op.txt
	test -s $(REPORTS)/comparator_op.txt

# shortest block benches at the crossing corners, outside CI
.PHONY: crossings

CROSSINGS_CONFIG := signoff/crossings/kolstep_crossings.toml
CROSSINGS_OUT := build/signoff/crossings
CROSSINGS_CORNERS := ss_hot ff_cold ff_hot_low ff_passive_high ss_passive_low
CROSSINGS_SPLIT := ss_cold_split ff_hot_split
CROSSINGS_BENCHES := bias_op trim_dac trim_dac_compliance array_dc array_margins unit_pair drivers mirror comparator
CROSSINGS_WRITE_BENCHES := clamp reset_pulse
CROSSINGS_SAMPLED := unit_pair
CROSSINGS_RUNS := $(foreach b,$(CROSSINGS_BENCHES),$(foreach c,$(CROSSINGS_CORNERS),$(b):$(c):$(if $(filter $(b),$(CROSSINGS_SAMPLED)),20,0))) \
	$(foreach b,$(CROSSINGS_WRITE_BENCHES),$(foreach c,$(CROSSINGS_CORNERS) $(CROSSINGS_SPLIT),$(b):$(c):0))

# each run keeps its exit code, since a missed row exits 1 and must not stop the others
crossings: layout
	rm -rf $(CROSSINGS_OUT)
	mkdir -p $(CROSSINGS_OUT) $(REPORTS)
	printf '%s\n' $(CROSSINGS_RUNS) | tr ':' ' ' | xargs -P 2 -L 1 sh -c \
		'signoff sim $(CROSSINGS_CONFIG) $$0 --corner $$1 --samples $$2 -j 1 --out $(CROSSINGS_OUT)/$${0}_$$1 > $(CROSSINGS_OUT)/$${0}_$$1.log 2>&1; echo $$? > $(CROSSINGS_OUT)/$${0}_$$1.rc'
	$(PYTHON) scripts/crossings.py --config $(CROSSINGS_CONFIG) --runs $(CROSSINGS_OUT) --report $(REPORTS)/crossings.md --sampled $(CROSSINGS_SAMPLED) --pairs $(CROSSINGS_RUNS)

# datasheet plots from fresh runs under build/plots, outside CI; needs matplotlib
.PHONY: plots

plots: venv rtl va layout
	$(PYTHON) scripts/plots.py --out build/plots --doc doc

# model linearity over trim codes and corners, and its SET and RESET sequences, outside CI; needs matplotlib
.PHONY: model-plots

MODEL_CORNERS := tt ss_cold ff_hot

model-plots: venv va layout
	mkdir -p $(REPORTS)
	for c in $(MODEL_CORNERS); do \
		signoff sim $(CONFIG) model --corner $$c --samples 0 -j 1 --out build/signoff/model_records_$$c > $(REPORTS)/model_$$c.log 2>&1; \
		grep -q '^fs_error_pct = ' build/signoff/model_records_$$c/spec/model/$$c/command.log || exit 1; \
	done
	$(PYTHON) -m kolstep.model records $(REPORTS)/model_records.md doc/kolstep_model.png $(foreach c,$(MODEL_CORNERS),build/signoff/model_records_$(c)/spec/model/$(c)/kolstep_fit.spice)

# loop gain of the linear loops and the latches' states and edges, outside CI
.PHONY: loops

LOOPS_CONFIG := signoff/reports/loops.toml
LOOPS_BENCHES := loop_gain loop_shifter loop_keeper
LOOPS_CORNERS := tt ss_cold ff_hot
LOOPS_RUNS := $(foreach b,$(LOOPS_BENCHES),$(foreach c,$(LOOPS_CORNERS),$(b):$(c)))

# each run keeps its exit code, and the collector judges them all
loops: venv va layout loop-netlists
	rm -rf $(foreach r,$(LOOPS_RUNS),build/signoff/loops_$(subst :,_,$(r))*)
	mkdir -p build/signoff $(REPORTS)
	printf '%s\n' $(LOOPS_RUNS) | tr ':' ' ' | xargs -P 2 -L 1 sh -c \
		'signoff sim $(LOOPS_CONFIG) $$0 --corner $$1 --samples 0 -j 1 --out build/signoff/loops_$${0}_$$1 > build/signoff/loops_$${0}_$$1.log 2>&1; echo $$? > build/signoff/loops_$${0}_$$1.rc'
	$(PYTHON) scripts/loops.py collect --runs build/signoff --report $(REPORTS)/loops.md
