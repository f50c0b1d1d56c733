# GOOLIC: current-to-frequency converter IP on IHP SG13G2.
#
#   make convert IIN=200n   the main job: the whole converter at the typical corner,
#                           one input current, prints frequency and codes
#   make check              own tests, then `signoff run` whole on each configuration
#   make test               own tests only (measurement code, counter smoke test)
#   make sim BENCH=inl CORNER=tt   one bench at one corner, while designing
#
# Needs ngspice, Icarus Verilog, Python 3 with pytest, the kit under $$PDK_ROOT, and
# `signoff` (the project's sign-off; only its last line SIGNOFF PASS is signed off).

SHELL      := /bin/bash
PYTHON     ?= python3
IIN        ?= 2u
BENCH      ?= inl
CORNER     ?= tt
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VVP        := build/rtl/goolic_counter.vvp build/rtl/startup_enable.vvp

.PHONY: all rtl test check convert sim clean

all: rtl

rtl: $(VVP)

# The counter as the whole-circuit benches run it, through ngspice's d_cosim (Icarus),
# and the startup bench's EN sequence.
build/rtl/goolic_counter.vvp: rtl/goolic_counter.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

build/rtl/startup_enable.vvp: benches/startup_enable.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

build/rtl/goolic_counter_smoke.vvp: rtl/goolic_counter.sv tb/goolic_counter_smoke_tb.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

test: build/rtl/goolic_counter_smoke.vvp
	$(PYTHON) -m pytest -q tests
	vvp -n build/rtl/goolic_counter_smoke.vvp

check: rtl test
	@set -o pipefail; status=0; \
	for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $$config || status=1; \
	  echo "wall time of $$config: $$(( $$(date +%s) - start )) s"; \
	done; exit $$status

convert: rtl
	@$(PYTHON) benches/convert_at.py "$(IIN)"

sim: rtl
	signoff sim signoff/goolic.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
