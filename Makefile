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
