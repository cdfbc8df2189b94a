PYTHON ?= python3
FUSREF = $(PYTHON) -m fusref

.PHONY: all arrays views test clean

all: arrays

arrays:
	$(FUSREF) array mim_unit
	$(FUSREF) array cdac --bits 8 --name cdac8
	$(FUSREF) array cdac --bits 10 --name cdac10
	$(FUSREF) array decap --capacitance 20p

# copy the fresh SPICE and LEF views over the committed ones, after a change to the compiler
views: arrays
	cp build/cells/*.spice cells/
	cp build/lef/*.lef lef/

test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/fusref.toml

clean:
	rm -rf build
