SHELL      := /bin/bash
PYTHON     ?= python3
IIN        ?= 2u
BENCH      ?= inl
CORNER     ?= tt
TOPCELL    ?= ifc_core
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VVP        := build/rtl/goolic_counter.vvp build/rtl/startup_enable.vvp
GDS        := build/gds/ifc_core.gds
KLAYOUT    := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
# The convert bench's short window, as its deck sets it.
BENCH_WINDOW := $(shell sed -n 's/^\.param window=\([0-9][0-9]*\)$$/\1/p' benches/convert.sp)

.PHONY: all rtl layout layout-png test check convert sim rules crossings clean

all: rtl

rtl: $(VVP)

layout: $(GDS)

layout-png: doc/ifc_core_layout.png

# The counter at the product's window (the convert bench compiles its own, with a short
# window, into its run folder), and the startup bench's EN sequence.
build/rtl/goolic_counter.vvp: rtl/goolic_counter.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

build/rtl/startup_enable.vvp: benches/startup_enable.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# The core from the kit's KLayout PCells; a stale GDS goes first, so a failed script leaves none.
$(GDS): layout/ifc_core.py
	@mkdir -p $(dir $@)
	rm -f $@
	$(KLAYOUT) -r $< -rd gds=$@

doc/ifc_core_layout.png: layout/ifc_core_png.py $(GDS)
	$(KLAYOUT) -r $< -rd gds=$(GDS) -rd png=$@

build/rtl/goolic_counter_smoke.vvp: rtl/goolic_counter.sv tb/goolic_counter_smoke_tb.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

build/rtl/goolic_counter_smoke_bench.vvp: rtl/goolic_counter.sv tb/goolic_counter_smoke_tb.sv benches/convert.sp
	@mkdir -p $(dir $@)
	@[ -n "$(BENCH_WINDOW)" ] || { echo "no '.param window=N' line in benches/convert.sp" >&2; exit 1; }
	iverilog -g2012 -Pgoolic_counter_smoke_tb.W=$(BENCH_WINDOW) -o $@ rtl/goolic_counter.sv tb/goolic_counter_smoke_tb.sv

test: build/rtl/goolic_counter_smoke.vvp build/rtl/goolic_counter_smoke_bench.vvp
	$(PYTHON) -m pytest -q tests
	vvp -n build/rtl/goolic_counter_smoke.vvp
	vvp -n build/rtl/goolic_counter_smoke_bench.vvp

# Every configuration at once, each with its own log; each log is printed as its run
# ends, with its wall time, and the target fails if any run fails. The own tests and rule
# checks run beside them. The converter's configuration holds the long benches, so the
# others run at the lowest priority and take the cores that it leaves idle.
MAIN_CONFIG := signoff/goolic.toml

check: rtl layout
	@[ -n "$(CONFIGS)" ] || { echo "no configuration in signoff/" >&2; exit 1; }
	@mkdir -p build/check; declare -A logs; \
	for config in $(CONFIGS); do \
	  log=build/check/$$(basename $$config .toml).log; \
	  if [ "$$config" = "$(MAIN_CONFIG)" ]; then niceness=0; else niceness=19; fi; \
	  ( start=$$(date +%s); nice -n $$niceness signoff run $$config > $$log 2>&1; status=$$?; \
	    echo "wall time of $$config: $$(( $$(date +%s) - start )) s, exit $$status" >> $$log; \
	    exit $$status ) & \
	  logs[$$!]=$$log; \
	done; \
	status=0; \
	$(MAKE) --no-print-directory test rules PYTHON=$(PYTHON) || status=1; \
	while [ $${#logs[@]} -gt 0 ]; do \
	  wait -n -p done $${!logs[@]} || status=1; \
	  echo "== $${logs[$$done]}"; cat $${logs[$$done]}; unset "logs[$$done]"; \
	done; exit $$status

convert: rtl
	@$(PYTHON) benches/convert_at.py "$(IIN)"

sim: rtl
	signoff sim signoff/goolic.toml $(BENCH) --corner $(CORNER)

# The counter's bench around the model and its reset test, as signoff runs them.
.PHONY: counter-bench counter-reset

counter-bench:
	tclsh benches/counter_bench.tcl

counter-reset:
	tclsh benches/counter_reset.tcl

# The counter through the stock flow into build/flow, timed at the slow and fast corners.
# The target shares its name with the folder flow/, so it must stay phony.
.PHONY: flow

flow:
	tclsh flow/counter_flow.tcl

# The model's mismatch terms from the slow corner's 40 transistor samples, and the model's
# INL and gain spread over 200 draws of them at tt (its defaults) and at slow (refitted).
.PHONY: mismatch-sigma model-mismatch

mismatch-sigma: layout
	signoff sim signoff/goolic.toml mismatch --corner slow -j 3 --out build/mismatch
	python3 model/mismatch_sigma.py build/mismatch

model-mismatch: layout
	tclsh model/model_mismatch.tcl "" build/model/tt
	signoff sim signoff/goolic.toml model --corner slow --out build/model/sim_slow
	tclsh model/model_mismatch.tcl build/model/sim_slow/spec/model/slow/command.log build/model/slow

# The crossings of the specification's ranges, outside CI; doc/crossings.rst keeps the result.
crossings: rtl layout
	signoff run signoff/crossings/goolic_crossings.toml

# Datasheet measurements outside CI, two runs at a time; the notes in doc/notes/ keep
# the figures (gain_drift.md, offset_zero_input.md).
.PHONY: drift offset plots

drift: layout
	signoff sim signoff/goolic.toml drift --corner tt,slow,fast --at temp=0,70 -j 2 --out build/drift

offset: layout
	signoff sim signoff/goolic.toml offset --corner tt --at vdd=1.08,1.2,1.32 -j 2 --out build/offset/tt
	signoff sim signoff/goolic.toml offset --corner slow,fast -j 2 --out build/offset/corners

# The datasheet's plots. PLOT_RUN is a whole signoff run's folder, for the inl bench's
# runs at the three corners; the start-up waveform has a run of its own.
PLOT_RUN    ?= build/signoff/goolic
PLOT_PYTHON := build/venv/bin/python
WAVE_RUN    := build/plots/startup_wave
WAVE_DATA   := $(WAVE_RUN)/spec/startup_wave/tt/startup_wave.dat

$(PLOT_PYTHON):
	python3 -m venv build/venv
	build/venv/bin/python -m pip install -q --disable-pip-version-check matplotlib==3.11.2

# The run's commit is noted before it starts, for the plot's footnote, because the
# checkout can move on before the plot is drawn.
$(WAVE_DATA): benches/startup_wave.sp $(GDS) $(wildcard spice/*.spice)
	commit="$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with uncommitted changes')"; \
	signoff sim signoff/goolic.toml startup_wave --corner tt --out $(WAVE_RUN) && \
	echo "$$commit" > $(WAVE_RUN)/commit
	@[ -f $@ ] || { echo "startup_wave left no $@" >&2; exit 1; }

plots: $(PLOT_PYTHON) $(WAVE_DATA)
	$(PLOT_PYTHON) doc/plots/frequency.py $(PLOT_RUN) doc/frequency.png
	$(PLOT_PYTHON) doc/plots/inl.py $(PLOT_RUN) doc/inl.png
	$(PLOT_PYTHON) doc/plots/startup.py $(WAVE_RUN) doc/startup.png

rules:
	$(PYTHON) layout/own_rules.py $(GDS) $(TOPCELL)

clean:
	rm -rf build
