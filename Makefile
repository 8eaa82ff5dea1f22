# lomnas: the package, the gm/ID tables, the sized LNA and its views, the tests and sign-off
SHELL := /bin/bash
export PDK := ihp-sg13g2
PYTHON ?= python3
KIT = $(PDK_ROOT)/ihp-sg13g2
BUILD = build/lna
MAGIC = magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all install tables plots size check rebuilt views netlist layout test pytest signoff clean kit \
	startup-ramps bench-size mc300 crossings

SPEC = specs/lna.toml

all: tables size views

install:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check --no-deps -e .

# gm/ID tables of every corner, and the charts of doc/ drawn from them
tables: install | kit
	$(PYTHON) -m lomnas tables

plots: install
	$(PYTHON) -m lomnas plots

# The sizer and the check run the package from this folder, with no install, so that a copy of
# the project (signoff's fault runs) uses its own code.
# REFERENCE names one kind of bias reference to size alone; all sizes each kind and picks one
REFERENCE ?= all
size: | kit
	$(PYTHON) -m lomnas size $(SPEC) --reference $(REFERENCE)

check: | kit
	$(PYTHON) -m lomnas check design/lna

# The sizer's speed on one core: the model on a fixed sample of choices, then one kind's search
# from one seed (a benchmark, not a test; it needs the tables)
BENCH_CORE ?= 0
bench-size: | kit
	OMP_NUM_THREADS=1 taskset -c $(BENCH_CORE) $(PYTHON) -m lomnas.benchmark --reference threshold

# the sizer's views written afresh beside the committed ones, for signoff's rebuilt check
rebuilt: | kit
	rm -rf build/rebuilt
	$(PYTHON) -m lomnas size $(SPEC) --root build/rebuilt

views: netlist layout

kit:
	@test -n "$(PDK_ROOT)" -a -d "$(KIT)" || { echo "PDK_ROOT does not hold ihp-sg13g2"; exit 1; }

# LVS reference, netlisted by xschem
netlist: $(BUILD)/lna.spice
$(BUILD)/lna.spice: design/lna/lna.sch design/lna/lna.sym | kit
	mkdir -p $(BUILD)
	xschem -n -s -q -x -r --rcfile $(KIT)/libs.tech/xschem/xschemrc \
	    --tcl 'set top_is_subckt 1' -o $(BUILD) design/lna/lna.sch </dev/null
	@! grep -nE '\bnet[0-9]+\b' $@ || { echo "unconnected pin in $@"; rm -f $@; exit 1; }

# layout, drawn whole by the Magic script
layout: $(BUILD)/lna.gds
$(BUILD)/lna.gds: layout/lna.tcl layout/lna_lib.tcl layout/lna_params.tcl layout/add_extblock.py | kit
	mkdir -p $(BUILD)
	$(MAGIC) layout/lna.tcl </dev/null > $(BUILD)/magic.log 2>&1 || { tail -20 $(BUILD)/magic.log; exit 1; }
	@tail -3 $(BUILD)/magic.log
	$${PYTHON_EXE:-python3} layout/add_extblock.py $@ $@ lna || { rm -f $@; exit 1; }

test: kit
	rm -rf $(BUILD) build/tables build/rebuilt build/check
	$(MAKE) tables rebuilt views
	$(PYTHON) -m pytest -q -rx tests
	@echo "signoff/pending:" && cat signoff/pending
	signoff run signoff/lna.toml

pytest:
	$(PYTHON) -m pytest -q -rx tests

# The start-up bench outside CI, on the block extracted by the last whole signoff run: supply
# ramps of 10 ns and 100 us at ss_cold and ff_hot. The bench's own 1 us ramp at the crossings runs
# in make crossings.
EXTRACTED = build/signoff/lna/netlists/lna.spice
startup-ramps:
	@test -f $(EXTRACTED) || { echo "$(EXTRACTED) does not exist: run signoff run signoff/lna.toml first"; exit 1; }
	$(PYTHON) benches/startup_ramps.py $(EXTRACTED) ss_cold_10ns,ss,0,wcs,wcs,1.2,1e-8 \
	    ff_hot_10ns,ff,70,bcs,bcs,1.2,1e-8
	$(PYTHON) benches/startup_ramps.py --stop 150e-6 $(EXTRACTED) \
	    ss_cold_100us,ss,0,wcs,wcs,1.2,1e-4 ff_hot_100us,ff,70,bcs,bcs,1.2,1e-4

# The noise figure under mismatch outside CI: 300 fixed-seed samples at tt on the extracted
# layout. signoff sim exits 1 while a binding row misses (noise_figure does), so only its other
# codes stop here; benches/mc300.py then fails on any sample that gave no figure.
CORES ?= 3
mc300: views
	signoff sim signoff/lna.toml noise --corner tt --samples 300 --out build/mc300 -j $(CORES) || [ $$? -eq 1 ]
	$(PYTHON) benches/mc300.py build/mc300 --samples 300

# The crossings study outside CI: signoff extracts the block and runs every bench at ss_cold and
# ff_hot, then the study runs each bench once on that netlist at each crossing of the
# specification's range and at the kit's extreme temperatures, and holds its own runs at the two
# corners to signoff's (doc/crossings.rst). signoff sim exits 1 while a row misses.
CROSSINGS_SIGNOFF = build/crossings_signoff
crossings: views
	signoff sim signoff/lna.toml dc ac noise iip3 nc startup --corner ss_cold,ff_hot --samples 0 \
	    --out $(CROSSINGS_SIGNOFF) -j $(CORES) || [ $$? -eq 1 ]
	$(PYTHON) benches/crossings.py $(CROSSINGS_SIGNOFF)/netlists/lna.spice \
	    --signoff-values $(CROSSINGS_SIGNOFF)/spec/values.csv -j $(CORES)

signoff: views
	signoff run signoff/lna.toml

clean:
	rm -rf build
