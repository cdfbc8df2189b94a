PYTHON ?= python3
FUSREF = $(PYTHON) -m fusref
DESIGN = designs/sar10.toml
SIZING = build/sizing/refbuf.json

NETLISTS = build/cells/refbuf.spice build/cells/cdac10_sw.spice
STIMULUS = build/stimulus/wake.spice build/stimulus/sar.spice build/stimulus/sine.spice
CALIBRATION = build/sizing/calibration.json
JOBS ?= 2
TEMPCO = ss_hot ff_hot ff_cold

.PHONY: all arrays size netlist stimulus calibrate tempco crossings speed views coupling tables test clean

all: arrays size netlist stimulus calibrate

arrays:
	$(FUSREF) array mim_unit
	$(FUSREF) array cdac --bits 8 --name cdac8
	$(FUSREF) array cdac --bits 10 --name cdac10
	$(FUSREF) array decap --capacitance 20p

# sizing of the reference buffer and decoupling from the committed device tables
size: $(SIZING)

$(SIZING): $(DESIGN) signoff/fusref.limits.toml $(wildcard tables/*.csv) $(wildcard fusref/*.py)
	$(FUSREF) size $(DESIGN) --out $(SIZING)

# schematics of the buffer and the switch bank from the sizing result
netlist: $(NETLISTS)

$(NETLISTS): $(SIZING) $(DESIGN) $(wildcard tables/*.csv) $(wildcard fusref/*.py)
	$(FUSREF) netlist $(DESIGN) --sizing $(SIZING) --out-dir build/cells

# G_m, p2 and C_D of the netlisted buffer at every condition, which the model takes in place of the tables' (DR14)
calibrate: $(CALIBRATION)

$(CALIBRATION): $(NETLISTS) cells/decap.spice
	$(FUSREF) calibrate $(DESIGN) --sizing $(SIZING) --netlist build/cells/refbuf.spice --out $(CALIBRATION) --jobs $(JOBS)

# own runs of wake and loop with every res_xhigh_po scaled by the kit's temperature factor, which ngspice drops (DR13)
tempco: netlist stimulus
	status=0; \
	for condition in $(TEMPCO); do \
	  $(FUSREF) netlist $(DESIGN) --resistors-at $$condition --out-dir build/tempco/$$condition || exit 1; \
	  signoff sim signoff/fusref.toml wake loop --corner $$condition --samples 0 -j $(JOBS) \
	    -D refbuf_schematic=build/tempco/$$condition/refbuf.spice --out build/tempco/$$condition/sim \
	    > build/tempco/$$condition/figures.txt || status=1; \
	  cat build/tempco/$$condition/figures.txt; \
	done; \
	exit $$status

# the benches at every condition of the design, as ngspice runs them and with the kit's temperature factor of
# res_xhigh_po (DR13), then one table of their figures against the limits, run outside CI only
crossings: calibrate stimulus
	conditions=$$($(FUSREF) crossings --list) || exit 1; \
	rm -rf build/crossings; mkdir -p build/crossings; \
	signoff sim signoff/crossings.toml sar sine wake loop --corner $$(echo $$conditions | tr ' ' ',') --samples 0 \
	  -j $(JOBS) --out build/crossings/ngspice > build/crossings/ngspice.txt; \
	for condition in $$conditions; do \
	  $(FUSREF) netlist $(DESIGN) --resistors-at $$condition --out-dir build/crossings/kit/$$condition || exit 1; \
	  signoff sim signoff/crossings.toml wake sar --corner $$condition --samples 0 -j $(JOBS) \
	    -D refbuf_schematic=build/crossings/kit/$$condition/refbuf.spice --out build/crossings/kit/$$condition/sim \
	    > build/crossings/kit/$$condition/sim.txt; \
	done; \
	worst=$$($(FUSREF) crossings --worst enable_time) || exit 1; \
	signoff sim signoff/crossings.toml wake --corner $$worst --samples 40 -j $(JOBS) --out build/crossings/mismatch \
	  > build/crossings/mismatch.txt; \
	echo "40 mismatch samples of wake at $$worst, where enable_time is worst: build/crossings/mismatch.txt"; \
	$(FUSREF) crossings

# the model's time against ngspice's on the sar bench's conversions at tt, on a full ramp, and the sizing's time
speed: all
	$(PYTHON) benches/speed.py

# switch controls of the converting benches, from the codes that the model uses
stimulus: $(STIMULUS)

build/stimulus/wake.spice build/stimulus/sine.spice: build/stimulus/%.spice: $(DESIGN) signoff/fusref.limits.toml \
    $(wildcard fusref/*.py)
	$(FUSREF) stimulus $(DESIGN) --bench $* --out-dir build/stimulus

# the sar bench's worst conversions are those that the sized loop's model ranks worst
build/stimulus/sar.spice: $(SIZING) $(DESIGN) signoff/fusref.limits.toml $(wildcard tables/*.csv) $(wildcard fusref/*.py)
	$(FUSREF) stimulus $(DESIGN) --bench sar --sizing $(SIZING) --out-dir build/stimulus

# copy the fresh SPICE and LEF views over the committed ones, after a change to the compiler
views: arrays netlist stimulus
	cp build/cells/*.spice cells/
	cp build/lef/*.lef lef/
	cp build/stimulus/* benches/stimulus/

# weights of the extracted DACs and the DNL and INL that their coupling to the top plate gives
coupling: arrays
	signoff extract signoff/fusref.toml cdac8 cdac10
	$(FUSREF) weights build/extracted/cdac8.spice --bits 8
	$(FUSREF) weights build/extracted/cdac10.spice --bits 10

# device tables at the design's conditions, committed; run after a change of conditions or kit
tables:
	$(FUSREF) tables $(DESIGN) --jobs 8

test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/fusref.toml

clean:
	rm -rf build
