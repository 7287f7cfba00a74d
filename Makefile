PYTHON ?= python3
CONFIG := signoff/kolstep.toml
REPORTS := build/reports

.PHONY: all tables rtl cases test write signoff clean

all: tables rtl

tables: build/tables/.done

build/tables/.done: scripts/gmid_tables.py scripts/kit.py
	$(PYTHON) scripts/gmid_tables.py --out build/tables
	touch $@

rtl: build/rtl/kolstep_trim_sar.vvp

build/rtl/kolstep_trim_sar.vvp: rtl/kolstep_trim_sar.sv rtl/kolstep_trim_sar_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s kolstep_trim_sar_cosim -o $@ $^

cases:
	$(PYTHON) tests/cases/make_cases.py

test:
	$(PYTHON) -m pytest -q tests

write: rtl
	signoff sim $(CONFIG) write --corner tt

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build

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
	signoff sim $(CONFIG) array_dc --corner ss_cold > $(REPORTS)/cascode_op.log || true
	grep -oE '(ir_v|vcas_v|op_v_min|op_v_max|om_v_min|om_v_max|sat_margin_min_mv)=[-0-9.e]+' $(REPORTS)/cascode_op.log | tr '=' ' ' > $(REPORTS)/cascode_op.txt
	test "$$(wc -l < $(REPORTS)/cascode_op.txt)" -eq 7

comparator-op:
	mkdir -p $(REPORTS)
	signoff sim $(CONFIG) comparator --corner ss_cold --samples 0
	grep -E '^tail_' build/signoff/kolstep.sim.comparator/spec/comparator/ss_cold/run.log > $(REPORTS)/comparator_op.txt
	test -s $(REPORTS)/comparator_op.txt
