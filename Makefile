# cotmatchgen flow. `make` installs the Python packages pinned in pyproject.toml where they are
# missing, builds every GDS, schematic netlist, LEF and generated bench deck into build/ and
# renews the committed views and decks; `make test` runs pytest, the PCell comparison, the ring
# check and the cut-size check beside signoff on what was just built, then prints the open items.
PYTHON ?= python3
CONFIG := signoff/cotmatch.toml
DEPS := build/.deps-stamp

.PHONY: all build layout views test checks pytest pcells rings cuts signoff pending clean pictures charge-pictures deps floorplan verilog datasheet

all: views

# The pinned packages (scripts/deps.py reads them from pyproject.toml and installs only those
# missing or of another version); the stamp is renewed when pyproject.toml changes.
$(DEPS): pyproject.toml scripts/deps.py
	$(PYTHON) scripts/deps.py
	@mkdir -p build && touch $@

deps: $(DEPS)

# The detector's netlist for its benches: Magic's resistance extraction (signoff extract), with
# the supplies made one node each, the couplings under 0.3 fF between signal nets grounded and
# the capacitors between the same two nodes merged (cotmatchgen/benches/reduce.py;
# docs/cotmatch8.md, Section 10). signoff checks that it matches
# the schematic and holds Magic's capacitance (the cell's `extracted` key).
EXTRACTED := build/extracted/cotmatch8.reduced.spice

build: layout
	rm -f $(EXTRACTED)
	signoff extract -D extracted8= $(CONFIG) cotmatch8
	$(PYTHON) -m cotmatchgen.benches.reduce build/extracted/cotmatch8.spice $(EXTRACTED)

# The GDS, netlists, LEF and decks alone (the faults whose layout does not match its schematic
# or that only drc or an own check judges build this: gf_short, cap_spacing, ring_deleted; an
# extraction would stop at the mismatch).
layout: $(DEPS)
	$(PYTHON) -m cotmatchgen build build

views: build
	rm -f views/spice/*.spice views/lef/*.lef
	cp build/spice/*.spice views/spice/
	cp build/lef/*.lef views/lef/
	cp build/benches/search.sp benches/search.sp
	cp build/benches/cnci_trip.sp benches/cnci_trip.sp
	cp build/benches/sense.sp benches/sense.sp
	mkdir -p views/symbol && rm -f views/symbol/*.spice && cp build/symbol/*.spice views/symbol/

pytest: $(DEPS)
	$(PYTHON) -m pytest -q

# The drawn devices against the kit's SG13_dev PCells (klayout -zz -r, KLAYOUT_PATH at the kit).
pcells: $(DEPS)
	$(PYTHON) -m cotmatchgen check pcells

signoff: build
	signoff run $(CONFIG)

pending:
	@echo "== open items (signoff/pending) =="
	@grep -v '^#' signoff/pending

rings: build
	$(PYTHON) -m cotmatchgen check rings

# The floorplan's tables and its two GDS under build/floorplan (cotmatchgen/views/floorplan.py,
# docs/floorplan.md), then the ring check on the stack's GDS: the floorplan module runs no check.
floorplan: layout
	$(PYTHON) -m cotmatchgen.views.floorplan build
	$(PYTHON) -m cotmatchgen check rings build/floorplan/floorplan_stack.gds

# Every contact 0.16 x 0.16 um or a contact bar, every Vmim 0.42 x 0.42 um (stands in for the
# cut-size rules that the kit's DRC deck does not apply).
cuts: build
	$(PYTHON) -m cotmatchgen check cuts

# pytest, the PCell comparison and the own GDS checks run beside signoff (make -j: they need no
# extraction, and signoff's serial tail, the fault copies, leaves cores free), each job's output
# printed whole when it ends; the open items are printed whether or not a check failed.
CHECKS := pytest pcells rings cuts signoff

checks: $(CHECKS)

test:
	@status=0; $(MAKE) -j 4 --output-sync=target checks || status=$$?; \
	  $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build

# Layout pictures for the design notes (generated; committed with this generator).
PICTURES := docs/img/cnci.png docs/img/xorsw_n0p5x0p6_p0p5x0p5.png docs/img/cotmatch8.png
pictures: build
	mkdir -p docs/img
	for p in $(PICTURES); do c=$$(basename $$p .png); \
	  klayout -zz -rd gds=build/gds/$$c.gds -rd png=$$p -r cotmatchgen/views/picture.py || exit 1; done
	klayout -zz -rd gds=build/gds/outstage.gds -rd png=docs/img/outstage.png -rd size=1800x400 \
	  -r cotmatchgen/views/picture.py
	klayout -zz -rd gds=build/gds/mirrorp_w1_l1_r10_rows2_rst_rppd_w0p5_l6p75_b29_ring.gds \
	  -rd png=docs/img/mirror_folded.png -r cotmatchgen/views/picture.py
	klayout -zz -r cotmatchgen/views/floorplan.py -rd png=docs/img/floorplan_cotmatch8.png
	$(PYTHON) -m cotmatchgen check rings build/floorplan/floorplan_stack.gds
	klayout -zz -rd gds=build/gds/cotmatch8.gds -rd png=docs/img/cotmatch8_wiring.png -rd size=900x1150 \
	  -rd layers=Metal2,Metal3,Metal4,Via2,Via3,TopMetal1 -r cotmatchgen/views/picture.py

# The charge bench's pictures, from the tt run of the last `signoff run` (generated; committed
# with this generator).
# The Verilog model (views/verilog/) and the datasheet (docs/datasheet.md, docs/img/ds_*.png)
# from a named signoff run's folder: RUN, the folder `signoff run` leaves (or a copy of it);
# NAME, the run's name that the files carry. Not part of `make test`: they need a whole run.
RUN ?= build/signoff/cotmatch
verilog:
	@test -n "$(NAME)" || { echo "make verilog: give NAME=, the run's name" >&2; exit 2; }
	$(PYTHON) -m cotmatchgen.views.verilog $(RUN) --name "$(NAME)"

datasheet: verilog
	$(PYTHON) -m cotmatchgen.views.datasheet $(RUN) --name "$(NAME)"

charge-pictures:
	$(PYTHON) -m cotmatchgen.views.charge_plot build/signoff/cotmatch/spec/charge/tt --out docs/img \
	  --title "cotmatch8 extracted, tt, 27 C, 3.3 V"
