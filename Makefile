CELLS := track_hold vtc dfe_delay phase_detector deserializer strobe_receiver deskew_delay phase_divider
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
CORNER ?= tt

.PHONY: all netlists lane logic test check plots clean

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

# logic bench: the RTL's training around the model of tb/blocks_tt.json, and the reset test
logic: build/packages.stamp
	$(PYTHON) tb/logic_bench.py

# datasheet plots from one lane run (RUN=build/lane/tt by default)
RUN ?= build/lane/$(CORNER)
plots: build/packages.stamp
	$(PYTHON) scripts/plots.py $(RUN)/blocks.json "$(CORNER)"
	$(PYTHON) scripts/eye_plot.py $(RUN)/blocks.json $(RUN)/codes.json doc/eye_$(CORNER).png
	$(PYTHON) tb/trace_plot.py $(RUN)/training/trace.csv doc/training_trace.png

test: build/packages.stamp netlists
	$(PYTHON) -m pytest -q tests

check: test
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit $$?; \
	done

clean:
	rm -rf build
