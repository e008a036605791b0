CELLS := track_hold vtc dfe_delay phase_detector deserializer strobe_receiver deskew_delay phase_divider
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
CORNER ?= tt

.PHONY: all netlists lane lane18 logic flow layout-picture test check plots clean wire-loads

all: netlists

# python packages, one pinned list for make and CI
build/packages.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

netlists: $(CELLS:%=build/netlists/%.spice)

build/netlists/%.spice: cells/%.sch cells/nmos_lvt.sym cells/pmos_lvt.sym cells/xschemrc scripts/netlist.py
	@mkdir -p $(HOME)/.xschem
	$(PYTHON) scripts/netlist.py $*

lane/channel.spice: scripts/channel.py
	$(PYTHON) scripts/channel.py

lane: build/packages.stamp netlists lane/channel.spice
	$(PYTHON) bench/run.py lane --corner $(CORNER)

# the lane at 18 Gb/s, held at the typical corner only
lane18: build/packages.stamp netlists lane/channel.spice
	$(PYTHON) bench/run.py lane --rate 18 --corner tt

# logic bench: the RTL's training around the model of tb/blocks_tt.json, and the reset test
logic: build/packages.stamp
	$(PYTHON) tb/logic_bench.py

# stock OpenROAD flow of the logic on asap7, into build/flow
flow:
	$(PYTHON) flow/run.py

# picture of the routed logic, from make flow unless GDS names another run's
GDS ?= build/flow/results/asap7/maywake_logic/base/6_final.gds
layout-picture:
	$(or $(PYTHON_EXE),$(PYTHON)) flow/layout_png.py $(GDS) doc/layout.png

# datasheet plots from one lane run (RUN=build/lane/tt by default)
RUN ?= build/lane/$(CORNER)
plots: build/packages.stamp
	$(PYTHON) scripts/plots.py $(RUN)/blocks.json "$(CORNER)"
	$(PYTHON) scripts/eye_plot.py $(RUN)/blocks.json $(RUN)/codes.json doc/eye_$(CORNER).png
	$(PYTHON) tb/trace_plot.py $(RUN)/training/trace.csv doc/training_trace.png

# doubled wire loads against the nominal, outside CI; NOMINAL may name the report.json of a
# signoff run that holds these corners, and the table fails while any figure is missing
WIRE_CORNERS := tt,ss_hot,ss_cold
WIRE_BENCHES := blocks lane track_hold cursor
WIRE_CORES ?= $(shell nproc)
NOMINAL ?=
wire-loads: build/packages.stamp netlists lane/channel.spice
	signoff sim signoff/maywake.toml $(WIRE_BENCHES) --corner $(WIRE_CORNERS) --at cwire=0.3e-15 \
	  -j $(WIRE_CORES) --out build/signoff/wire || true
	[ -n "$(NOMINAL)" ] || signoff sim signoff/maywake.toml $(WIRE_BENCHES) --corner $(WIRE_CORNERS) \
	  -j $(WIRE_CORES) --out build/signoff/nominal || true
	$(PYTHON) scripts/wire_loads.py --corners "$(WIRE_CORNERS)" --doubled build/signoff/wire \
	  --nominal '$(or $(NOMINAL),build/signoff/nominal)' --out doc/wire_loads.rst

test: build/packages.stamp netlists
	$(PYTHON) -m pytest -q tests

check: test
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit $$?; \
	done

clean:
	rm -rf build
