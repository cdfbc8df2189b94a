PYTHON ?= python3
FUSREF = $(PYTHON) -m fusref
DESIGN = designs/sar10.toml
SIZING = build/sizing/refbuf.json

.PHONY: all arrays size views coupling tables test clean

all: arrays size

arrays:
	$(FUSREF) array mim_unit
	$(FUSREF) array cdac --bits 8 --name cdac8
	$(FUSREF) array cdac --bits 10 --name cdac10
	$(FUSREF) array decap --capacitance 20p

# sizing of the reference buffer and decoupling from the committed device tables
size: $(SIZING)

$(SIZING): $(DESIGN) signoff/fusref.limits.toml $(wildcard tables/*.csv) $(wildcard fusref/*.py)
	$(FUSREF) size $(DESIGN) --out $(SIZING)

# copy the fresh SPICE and LEF views over the committed ones, after a change to the compiler
views: arrays
	cp build/cells/*.spice cells/
	cp build/lef/*.lef lef/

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
