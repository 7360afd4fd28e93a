SHELL := bash
PYTHON ?= python3
CELLS := ectel_buf_1 ectel_and2_1 ectel_xor2_1 ectel_tapiso_1
FRAME := layout/frame.py layout/devices.py layout/schematic.py rules/table.py rules/sg13g2.toml
NETLISTS := $(CELLS:%=build/extracted/%.spice)
KIT := sg13g2_buf_1 sg13g2_and2_1 sg13g2_xor2_1 sg13g2_dfrbp_1
KIT_NETLISTS := $(KIT:%=build/extracted/%.spice)
LIBS := build/lib/ectel_typ_1p20V_25C.lib build/lib/ectel_slow_1p08V_125C.lib
CHAR := char/characterise.py char/tel.py char/measure.py char/spice.py char/liberty.py char/specify.py char/cells.toml
BLOCK := build/block/results/ihp-sg13g2/ectel_core/base

.PHONY: all gds lef lib views extract block abut tapcap quiet firstwave fight cone signoff pytest test clean

all: gds lef

gds: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py cells/%.cdl $(FRAME)
	$(PYTHON) layout/$*.py $@

lef: build/lef/ectel_site.lef $(CELLS:%=build/lef/%.lef)

build/lef/ectel_site.lef: layout/lef.py
	$(PYTHON) layout/lef.py --site-lef -o $@

build/lef/%.lef: build/gds/%.gds verilog/%.v layout/lef.py
	$(PYTHON) layout/lef.py --gds $< --verilog verilog/$*.v -o $@

# committed views follow the generated ones
views: lef lib
	cp build/lef/*.lef lef/
	cp $(LIBS) lib/
	cp build/verilog/*.v verilog/

extract: $(NETLISTS)

$(NETLISTS) &: $(CELLS:%=build/gds/%.gds) $(CELLS:%=cells/%.cdl)
	signoff extract signoff/ectel.toml

lib: $(LIBS) $(CELLS:%=build/verilog/%.v)

build/lib/ectel_typ_1p20V_25C.lib: $(NETLISTS) $(CHAR) $(CELLS:%=lef/%.lef)
	$(PYTHON) char/characterise.py --corner tt -o $@

build/lib/ectel_slow_1p08V_125C.lib: $(NETLISTS) $(CHAR) $(CELLS:%=lef/%.lef)
	$(PYTHON) char/characterise.py --corner ss -o $@

build/verilog/%.v: verilog/%.v $(LIBS) char/specify.py char/liberty.py
	$(PYTHON) char/specify.py $< --lib build/lib/ectel_typ_1p20V_25C.lib --slow build/lib/ectel_slow_1p08V_125C.lib -o $@

block: $(BLOCK)/6_final.gds

# the whole flow runs again on any change, because it takes under two minutes
$(BLOCK)/6_final.gds: block/checks.tcl $(wildcard block/core/*) $(CELLS:%=build/gds/%.gds) build/lef/ectel_site.lef $(CELLS:%=build/lef/%.lef) $(LIBS)
	rm -rf build/block
	mkdir -p build/block
	$(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/core/config.mk WORK_HOME=$(CURDIR)/build/block > build/block/flow.txt 2>&1 || { tail -n 40 build/block/flow.txt; exit 1; }
	grep -E '^ectel|^Design area' build/block/flow.txt

# ngspice reads the kit's models through the .spiceinit beside the deck
tapcap: extract
	mkdir -p build/tapcap
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/tapcap/
	cd build/tapcap && PDK=ihp-sg13g2 ngspice -b ../../benches/tap_cap.sp | tee tap_cap.txt | grep tap_cap_ff

# the kit cells beside which the quiet-neighbour report sets the TEL cells
$(KIT_NETLISTS) &:
	signoff extract signoff/ectel.toml $(KIT)

quiet: $(NETLISTS) $(KIT_NETLISTS)
	$(PYTHON) reports/quiet.py

# every value of the two-input cells in both orders of arrival
firstwave: $(NETLISTS)
	$(PYTHON) reports/first_wave.py

# every output low with CK low and every data rail high, at tt, ss and fs
fight: $(NETLISTS)
	$(PYTHON) reports/fight.py

# chains of each logic cell twelve deep at tt, ss and fs, which must level off
cone: $(NETLISTS)
	$(PYTHON) reports/cone.py

# the characteriser's transient at the grid's geometric midpoints, with and without the added slews
LOGIC := ectel_buf_1 ectel_and2_1 ectel_xor2_1
.PHONY: interpolation equivalence
interpolation: extract
	for cell in $(LOGIC); do $(PYTHON) char/interpolation.py --corner tt --cell $$cell || exit 1; done

# the built Liberty of ectel_and2_1 against every cycle at the gaps and step of the first schedule
equivalence: lib
	for corner in tt ss; do $(PYTHON) char/equivalence.py --corner $$corner --cell ectel_and2_1 || exit 1; done

abut: gds
	$(PYTHON) layout/abut.py $(CELLS:%=build/gds/%.gds) --out build/abut

# only PASS and OPEN (every failure pending) let the build go on
signoff: all
	set -o pipefail; signoff run signoff/ectel.toml | tee build/signoff.txt
	@tail -n 1 build/signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)'

# tests/test_tap.py reads the capacitance that tapcap writes; one worker a core
pytest: tapcap
	$(PYTHON) -m pytest -q -n $$(nproc) tests

test:
	@bash tests/stages.sh

clean:
	rm -rf build
