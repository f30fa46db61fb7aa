# cotmatchgen flow. `make` builds every GDS, schematic netlist, LEF and generated bench deck
# into build/ and renews the committed views and decks; `make test` runs pytest, the PCell comparison and the ring check, then signoff on
# what was just built, then prints the open items.
PYTHON ?= python3
CONFIG := signoff/cotmatch.toml

.PHONY: all build views test pytest pcells rings signoff pending clean pictures

all: views

build:
	$(PYTHON) -m cotmatchgen build build

views: build
	rm -f views/spice/*.spice views/lef/*.lef
	cp build/spice/*.spice views/spice/
	cp build/lef/*.lef views/lef/
	cp build/benches/search.sp benches/search.sp

pytest:
	$(PYTHON) -m pytest -q

# The drawn devices against the kit's SG13_dev PCells (klayout -zz -r, KLAYOUT_PATH at the kit).
pcells:
	$(PYTHON) -m cotmatchgen check pcells

signoff: build
	signoff run $(CONFIG)

pending:
	@echo "== open items (signoff/pending) =="
	@grep -v '^#' signoff/pending

rings: build
	$(PYTHON) -m cotmatchgen check rings

test: pytest pcells rings signoff pending

clean:
	rm -rf build

# Layout pictures for the design notes (generated; committed with this generator).
PICTURES := docs/img/cnci.png docs/img/xorsw_n0p5x0p6_p0p5x0p5.png
pictures: build
	mkdir -p docs/img
	for p in $(PICTURES); do c=$$(basename $$p .png); \
	  klayout -zz -rd gds=build/gds/$$c.gds -rd png=$$p -r cotmatchgen/views/picture.py || exit 1; done
