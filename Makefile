# ------------------------------------------------------------------------------
# Makefile   build, test and sign-off of the arclad cells
# ------------------------------------------------------------------------------

export PDK := ihp-sg13g2

PYTHON ?= python3
CELL   ?= lpf5
JOBS   ?= 2
ARCLAD := $(PYTHON) -m arclad prim
CHECK  := $(PYTHON) -m arclad check layout
HV     := --dev sg13_hv_pmos
NMOS   := --dev sg13_hv_nmos

# ------------------------------------------------------------------------------
# Signed-off primitive cells
# ------------------------------------------------------------------------------

ARGS_mos                 := mos  $(HV) --w 12u    --l 0.5u   --nf 4
ARGS_mos_least           := mos  $(HV) --w 0.3u   --l 0.4u   --nf 1
ARGS_mos_odd             := mos  $(HV) --w 0.9u   --l 0.405u --nf 3
ARGS_mos_widest          := mos  $(HV) --w 19.56u --l 2u     --nf 1
ARGS_nmos                := mos  $(NMOS) --w 4u   --l 10u    --nf 2
ARGS_nmos_long           := mos  $(NMOS) --w 2u   --l 20u    --nf 1
ARGS_pair_ccent          := pair $(HV) --w 6u     --l 1u     --nf 4 --style ccent    --dummies 1
ARGS_pair_ccent_split    := pair $(HV) --w 6u     --l 1u     --nf 4 --style ccent    --dummies 1 --wells split
ARGS_pair_interdig       := pair $(HV) --w 6u     --l 1u     --nf 4 --style interdig --dummies 1
ARGS_pair_interdig_split := pair $(HV) --w 8u     --l 0.4u   --nf 4 --style interdig --dummies 2 --wells split
ARGS_pair_nmos           := pair $(NMOS) --w 4u   --l 10u    --nf 4 --style ccent    --dummies 1
ARGS_quad                := quad $(HV) --w 8u     --l 0.5u   --nf 8 --dummies 1
ARGS_quad_odd            := quad $(HV) --w 24u    --l 0.4u   --nf 6 --dummies 1
ARGS_ring_sub            := ring --around build/pair_ccent.gds --kind sub
ARGS_ring_nwell          := ring --around build/pair_ccent.gds --kind nwell
ARGS_caparray            := caparray --unit cap_cmim --cells 8 --diff
ARGS_caparray_single     := caparray --unit cap_cmim --cells 4
ARGS_res                 := res --w 0.5u --l 20u --bars 4
ARGS_res_one             := res --w 1u   --l 5u  --bars 1
ARGS_header              := header --w 40u --l 0.5u

# The layout check reads PMOS fingers alone, so the NMOS pair is held by its own tests.
CELLS   := $(patsubst ARGS_%,%,$(filter ARGS_%,$(.VARIABLES)))
PAIRS   := $(filter-out pair_nmos,$(filter pair_%,$(CELLS)))
SOURCES := pyproject.toml $(wildcard arclad/*.py arclad/*/*.py arclad/templates/*)

.PHONY: all install test pytest signoff clean tables size study-q study-alpha study-sense study-extract study-overdrive \
        check-layout check-wiring wiring corners xcheck-f3db xcheck-iip3

# Every target that runs the package waits for this stamp, so that make test
# works on a machine where make install was never run.
INSTALLED := build/.installed

all: $(CELLS:%=build/%.gds) build/lpf5.json build/fdai.gds build/lpf5.gds build/lpf5.spice

build/%.gds: $(SOURCES) | $(INSTALLED)
	$(ARCLAD) $(ARGS_$*) --out build/$*

build/ring_sub.gds build/ring_nwell.gds: build/pair_ccent.gds

# ------------------------------------------------------------------------------
# Device tables and sizing
# ------------------------------------------------------------------------------

# The tables are committed, so make tables runs only when asked.
tables: | $(INSTALLED)
	$(PYTHON) -m arclad.size.tables --out data --work build/tables

size: build/lpf5.json

# The sizing takes the wiring and wells of the wiring file off the five arrays,
# and SCALE puts the extract's f-3dB with the wells at 19.9 MHz at typical
# (design review, DR18 and DR23). The scale was found by extract-and-simulate
# rounds, which the filter layout's datasheet, Section 12, lists.
WIRING := data/lpf5_wiring.toml
SCALE  := 1.046

build/lpf5.json: $(SOURCES) $(wildcard data/*.csv) $(WIRING) | $(INSTALLED)
	$(PYTHON) -m arclad size fdai --fc 20e6 --order 5 --proto butterworth \
	    --wiring $(WIRING) --scale $(SCALE) --out $@

# ------------------------------------------------------------------------------
# Filter schematic, FDAI and its study
# ------------------------------------------------------------------------------

build/lpf5.gds build/lpf5.spice &: build/lpf5.json $(SOURCES) | $(INSTALLED)
	$(PYTHON) -m arclad build lpf5 --sizing build/lpf5.json --out build/lpf5

build/fdai.gds build/fdai.spice &: build/lpf5.json $(SOURCES) | $(INSTALLED)
	$(PYTHON) -m arclad build fdai --sizing build/lpf5.json --index 1 --out build/fdai

study-q: build/lpf5.json benches/fdai_q.sp | $(INSTALLED)
	$(PYTHON) -m arclad.study.fdai_q --sizing build/lpf5.json --out build/study/q_w1.csv --work build/study/q

# The fixed and the re-sized run of alpha, JOBS ngspice runs at once.
study-alpha: build/lpf5.json benches/ac.sp benches/noise.sp benches/iip3.sp | $(INSTALLED)
	$(PYTHON) -m arclad.study.alpha --sizing build/lpf5.json --out build/study/alpha.csv \
	    --work build/study/alpha --freedoms build/study/freedoms.csv --jobs $(JOBS)

# The input common mode swept with and without the sense, its path gains and
# its error budget, JOBS ngspice runs at once.
study-sense: build/lpf5.spice benches/sense.sp benches/noise.sp signoff/lpf5.toml | $(INSTALLED)
	$(PYTHON) -m arclad.study.sense --netlist build/lpf5.spice --out build/study/sense \
	    --work build/study/sense_runs --jobs $(JOBS)

# Recovery from large inputs at every corner and crossing, JOBS ngspice runs
# at once. Run once outside make test.
study-overdrive: build/lpf5.spice benches/overdrive.sp benches/corners.toml signoff/lpf5.toml | $(INSTALLED)
	$(PYTHON) -m arclad.study.overdrive --netlist build/lpf5.spice --out build/study/overdrive \
	    --work build/study/overdrive_runs --jobs $(JOBS)

# ------------------------------------------------------------------------------
# Filter benches at the IBIAS corners and crossings
# ------------------------------------------------------------------------------

CORNERS := tt ss ff vlow vhigh cold hot \
           $(foreach ibias,18u 22u,$(foreach corner,tt ss ff vlow vhigh cold hot,$(corner)_$(ibias))) \
           ss_cold_low ff_cold_high_22u cm_up cm_down ff_hot_low ff_hot_high ff_cold_bcs ss_hot_wcs \
           ss_hot_18u ss_hot_low_18u \
           hot_18u_cm_up hot_18u_cm_down ff_cold_high_22u_cm_up ff_cold_high_22u_cm_down ss_cold_low_22u_cm_up

# Each run prints its figures and the rows it meets into build/corners/BENCH_CORNER.txt.
# Every corner is run before the verdict, which fails where any row is missed.
corners: build/lpf5.spice benches/corners.toml | $(INSTALLED)
	mkdir -p build/corners
	status=0; \
	for corner in $(CORNERS); do for bench in ac noise wake iip3; do \
	    signoff sim benches/corners.toml $$bench --schematic --corner $$corner --samples 0 \
	        --out build/signoff/corners > build/corners/$${bench}_$$corner.txt || status=1; \
	done; done; \
	exit $$status

# ------------------------------------------------------------------------------
# Transient check of f-3dB and power-sweep check of IIP3, on the schematic at typical
# ------------------------------------------------------------------------------

xcheck-f3db: build/lpf5.spice benches/ac.sp benches/tone.sp | $(INSTALLED)
	$(PYTHON) -m arclad.bench.tone --netlist build/lpf5.spice --work build/xcheck/f3db

xcheck-iip3: build/lpf5.spice benches/iip3.sp | $(INSTALLED)
	$(PYTHON) -m arclad.bench.sweep --netlist build/lpf5.spice --work build/xcheck/iip3

# ------------------------------------------------------------------------------
# Layout check of the filter block, the FDAI and the pair cells
# ------------------------------------------------------------------------------

# Every layout is checked before the verdict, so that one report names all failures.
check-layout: build/lpf5.gds build/fdai.gds $(PAIRS:%=build/%.gds) build/quad.gds build/quad_odd.gds \
              build/ring_sub.gds build/ring_nwell.gds | $(INSTALLED)
	status=0; \
	$(CHECK) build/lpf5.gds || status=1; \
	$(CHECK) build/fdai.gds --cell fdai || status=1; \
	for cell in $(PAIRS); do $(CHECK) build/$$cell.gds || status=1; done; \
	for cell in quad quad_odd; do $(CHECK) build/$$cell.gds --point-symmetric || status=1; done; \
	for kind in sub nwell; do $(CHECK) build/ring_$$kind.gds --ring $$kind || status=1; done; \
	exit $$status

# ------------------------------------------------------------------------------
# Extracted filter, the netlist that sign-off simulates
# ------------------------------------------------------------------------------

# The tests of the extracted operating point, supply drops and wiring read it.
build/extracted/lpf5.spice: build/lpf5.gds build/lpf5.spice | $(INSTALLED)
	signoff extract signoff/lpf5.toml lpf5

# ------------------------------------------------------------------------------
# Wiring file and the extract's own runs
# ------------------------------------------------------------------------------

# The wiring file is committed, so make wiring runs only when asked. It reads
# the extract of the block that the committed file sized, so each run is one
# round of the fold-back.
wiring: build/extracted/lpf5.spice build/lpf5.spice build/lpf5.gds build/lpf5.json benches/ac.sp benches/levels.sp | $(INSTALLED)
	$(PYTHON) -m arclad.bench.foldback --out $(WIRING) --work build/wiring/made --jobs $(JOBS)

# A fresh wiring file of the built block, against the committed one.
check-wiring: build/extracted/lpf5.spice build/lpf5.spice build/lpf5.gds build/lpf5.json benches/ac.sp benches/levels.sp | $(INSTALLED)
	$(PYTHON) -m arclad.bench.foldback --check $(WIRING) --out build/wiring/fresh.toml \
	    --work build/wiring/fresh --jobs $(JOBS)

# The extract with a kit junction for each drawn well, and with its wiring
# resistance scaled, JOBS ngspice runs at once. Run once outside make test.
study-extract: build/extracted/lpf5.spice build/lpf5.gds benches/ac.sp benches/noise.sp benches/wake.sp | $(INSTALLED)
	$(PYTHON) -m arclad.study.extract --extracted build/extracted/lpf5.spice --gds build/lpf5.gds \
	    --out build/study/extract --work build/study/extract_runs --jobs $(JOBS)

# ------------------------------------------------------------------------------
# Set-up, tests and sign-off
# ------------------------------------------------------------------------------

install:
	$(PYTHON) -m pip install --no-cache-dir --quiet --editable ".[test]"
	mkdir -p build && touch $(INSTALLED)

$(INSTALLED): pyproject.toml
	$(MAKE) install

pytest: build/lpf5.json build/extracted/lpf5.spice | $(INSTALLED)
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/$(CELL).toml

# Print the pending list whatever the verdict, then return the verdict.
test: all study-q study-alpha study-sense check-layout check-wiring xcheck-f3db xcheck-iip3 pytest
	status=0; signoff run signoff/$(CELL).toml || status=$$?; \
	echo; echo "signoff/pending (unmet rows):"; cat signoff/pending; exit $$status

clean:
	rm -rf build
