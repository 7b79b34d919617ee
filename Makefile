#---------------------------------------------------------------------
# Makefile    Jonvel LNA: coils, layout, benches, records
#---------------------------------------------------------------------
#   make tt        the amplifier's benches at typical: S21, NF, S11, S22, K,
#                  power, the tone's gain; writes doc/s21_nf_tt.png
#   make check     the tests of the measurement, coil and search code
#   make coils     step one of the sizing: the coil front, and ip/coils.sp
#   make layout    the core's layout, build/layout/jonvel_core.gds, and its wiring, ip/straps.sp
#   make signoff   signoff run, whole, on each configuration in signoff/
#   make plots     the datasheet's curves at the locked corners, extracted core
#   make deliverables  build/deliverables: the IP's netlists and Touchstone files
#
# Longer runs, outside CI, each recorded in runs/:
#   make search          step two: the many-objective search at typical
#   make front-corners   the chosen point at the corners of the plan
#   make mismatch300     300 mismatch samples of the idle current and S21
#   make mismatch-states 300 mismatch samples of the bare IP in both gain states and of the padded view
#   make crossings       each block's shortest bench at the crossings of the ranges
#   make band            S21's peak and slope at the locked corners, extracted core, both gain states
#   make k-margin        K at the locked corners, as built and with 1 fF base-collector
#   make ground-sweep    largest ground inductance with K above 1, each locked corner
#   make overdrive       largest 28 GHz input level with Q2 within vce_max
#   make supply-ramp     fastest supply ramp with Q2 within vbe_max and ikf
#   make input-ratings   largest input at 28 and 5 GHz, on and with pd high, and the
#                        blocker recovery; SCHEMATIC=1 runs the schematic core into build/
#                        PAD=1: the padded view at 28 GHz, with its ESD diodes' currents
#   make iref-pin        the iref pin's voltage at 1 mA, each locked corner
#   make ip3-sweep       two-tone IIP3 and P1dB at the locked corners, beside the model;
#                        LG=1 runs the low-gain state into runs/ip3_sweep_lg.txt
#   make em              DC current density of the drawn core's wiring, each locked corner, pd and lg low and high
#   make pad-sweep       largest shunt capacitance at rfin and rfout, each locked corner;
#                        LG=1 runs the low-gain state into runs/pad_sweep_lg.txt
#   make iref-source     iref from a PMOS mirror against the ideal source, each locked corner
#   make wiring          the drawn wiring's resistance at typical and high-end values, each locked corner
# The records run the IP with the core extracted: build/extracted/jonvel_core.spice,
# rebuilt when stale, or for mismatch300 signoff's own extraction of the layout.

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK ?= ihp-sg13g2
export OPENBLAS_NUM_THREADS := 1

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all tt check coils search front-corners mismatch300 mismatch-states crossings band k-margin ground-sweep overdrive supply-ramp input-ratings signoff clean

all: coils

$(VENV)/.ok: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# The drawn core, extracted: the view the records below run on.
EXTRACTED := build/extracted/jonvel_core.spice
LAYOUT_GDS := build/layout/jonvel_core.gds
BLOCKS := $(addprefix ip/,lna_stage1.sp lna_stage2.sp lna_bias.sp lna_outmatch.sp lna_decap.sp lna_gainstep.sp jonvel_core.sp)
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
# The kit's PCell library writes its preprocessed modules to one fixed
# temporary file and deletes it, so two drawings at once break each other
# (two faults rebuilt side by side did): one at a time, machine-wide.
DRAW := mkdir -p build/layout && KLAYOUT_PATH=$(KLAYOUT_PATH) flock /tmp/jonvel-pcells.lock klayout -zz -r layout/jonvel_core.py

$(LAYOUT_GDS): layout/jonvel_core.py $(BLOCKS)
	$(DRAW)

$(EXTRACTED): $(LAYOUT_GDS) signoff/jonvel_core.toml $(BLOCKS) | $(VENV)/.ok
	signoff extract signoff/jonvel_core.toml jonvel_core
	test -s $@

# Step one: the coil front, then the coils chosen from it.
coils: runs/coil_front.csv ip/coils.sp

runs/coil_front.csv: jonvel/spiral.py | $(VENV)/.ok
	$(PY) -m jonvel.spiral front $@

ip/coils.sp: ip/coil_choice.txt runs/coil_front.csv jonvel/coils.py | $(VENV)/.ok
	$(PY) -m jonvel.coils ip/coil_choice.txt $@

# Step two: the search (48 x 30 takes a few minutes on 4 workers).
SEED ?= 2
POPULATION ?= 48
GENERATIONS ?= 30
WORKERS ?= 4
search: runs/coil_front.csv $(EXTRACTED) | $(VENV)/.ok
	$(PY) -m jonvel.search --seed $(SEED) --population $(POPULATION) \
	    --generations $(GENERATIONS) --workers $(WORKERS) --wiring $(EXTRACTED) --out runs/search_front.csv

tt: coils layout | $(VENV)/.ok
	signoff sim signoff/jonvel.toml sp --corner tt
	signoff sim signoff/jonvel.toml noise --corner tt
	signoff sim signoff/jonvel.toml tran --corner tt
	$(PY) -m jonvel.plots tt

check: coils | $(VENV)/.ok
	$(PY) -m pytest -q tests

# The IP as built at the plan's twelve corners; `jonvel.corners front`
# runs the search front's feasible rows there instead.
front-corners: coils $(EXTRACTED) | $(VENV)/.ok
	$(PY) -m jonvel.corners plan --workers $(WORKERS) --extracted $(EXTRACTED) > runs/front_corners.txt 2>&1; status=$$?; cat runs/front_corners.txt; exit $$status

# signoff extracts the core from the layout itself; JOBS caps its cores.
JOBS ?=
mismatch300: coils $(LAYOUT_GDS) | $(VENV)/.ok
	( echo "# generated by make mismatch300: signoff sim signoff/jonvel.toml, 300 mismatch samples at tt, the core extracted from $(LAYOUT_GDS)"; \
	  signoff sim signoff/jonvel.toml tran --corner tt --samples 300 $(if $(JOBS),-j $(JOBS)) --out build/mismatch300; s=$$?; \
	  signoff sim signoff/jonvel.toml sp --corner tt --samples 300 $(if $(JOBS),-j $(JOBS)) --out build/mismatch300 || s=1; exit $$s ) > runs/mismatch300.txt 2>&1; \
	status=$$?; cat runs/mismatch300.txt; exit $$status

# The same 300 samples (signoff's fixed seed) in both gain states: the step
# bench (S21 in both states and the step), and the bare IP beside the padded
# view (S21, S11, S22 and both stages' currents; NF).
mismatch-states: coils $(LAYOUT_GDS) | $(VENV)/.ok
	( echo "# generated by make mismatch-states: signoff sim signoff/jonvel.toml, 300 mismatch samples at tt, the core extracted from $(LAYOUT_GDS); lg low and high"; \
	  signoff sim signoff/jonvel.toml step --corner tt --samples 300 $(if $(JOBS),-j $(JOBS)) --out build/mismatch_states; s=$$?; \
	  for lg in 0 1; do signoff sim signoff/jonvel.toml pad_sp pad_noise --corner tt --samples 300 --at lg=$$lg $(if $(JOBS),-j $(JOBS)) --out build/mismatch_states_lg$$lg || s=1; done; \
	  $(PY) -m jonvel.mismatch build/mismatch_states build/mismatch_states_lg0 build/mismatch_states_lg1 || s=1; exit $$s ) > runs/mismatch_states.txt 2>&1; \
	status=$$?; cat runs/mismatch_states.txt; exit $$status

crossings: coils $(EXTRACTED) | $(VENV)/.ok
	$(PY) -m jonvel.corners crossings --workers $(WORKERS) --extracted $(EXTRACTED) > runs/crossings.txt 2>&1; status=$$?; cat runs/crossings.txt; exit $$status

# Schematic core first (the review's case), then the extracted one.
band: coils layout | $(VENV)/.ok
	{ echo "# generated by make band: signoff sim signoff/jonvel.toml sp at the locked corners, extracted core, no mismatch samples; lg low (high gain), then the step bench (both states)"; \
	  signoff sim signoff/jonvel.toml sp --corner tt,ss_hot,ss_cold,ff_cold --samples 0 --out build/band; s1=$$?; \
	  signoff sim signoff/jonvel.toml step --corner tt,ss_hot,ss_cold,ff_cold --samples 0 --out build/band_step; s2=$$?; \
	  $(PY) -m jonvel.plots step build/band_step; s3=$$?; \
	  echo "# exit status: sp $$s1, step $$s2 (1: a row missed or a run failed, as printed), plot $$s3"; \
	  exit $$((s1 | s2 | s3)); } > runs/band.txt 2>&1; \
	status=$$?; cat runs/band.txt; exit $$status

k-margin: coils $(EXTRACTED) | $(VENV)/.ok
	( $(PY) -m jonvel.stability k-margin --workers $(WORKERS); s=$$?; \
	  $(PY) -m jonvel.stability k-margin --workers $(WORKERS) --extracted $(EXTRACTED) || s=1; exit $$s ) \
	  > runs/k_margin.txt 2>&1; status=$$?; cat runs/k_margin.txt; exit $$status

ground-sweep: coils $(EXTRACTED) | $(VENV)/.ok
	$(PY) -m jonvel.stability ground-sweep --workers $(WORKERS) --extracted $(EXTRACTED) \
	  > runs/ground_sweep.txt 2>&1; status=$$?; cat runs/ground_sweep.txt; exit $$status

# Ratings for the datasheet, two runs at once.
RATING_WORKERS ?= 2
overdrive: coils $(EXTRACTED) | $(VENV)/.ok
	$(PY) -m jonvel.ratings overdrive --workers $(RATING_WORKERS) --extracted $(EXTRACTED) > runs/overdrive.txt 2>&1; status=$$?; cat runs/overdrive.txt; exit $$status

supply-ramp: coils $(EXTRACTED) | $(VENV)/.ok
	$(PY) -m jonvel.ratings supply-ramp --workers $(RATING_WORKERS) --extracted $(EXTRACTED) > runs/supply_ramp.txt 2>&1; status=$$?; cat runs/supply_ramp.txt; exit $$status

# The schematic core's record stays in build/: runs/ holds the extracted one.
# PAD=1 rates the padded view (runs/input_ratings_pad.txt) at the worst
# corners of the bare record, runs/input_ratings.txt.
INPUT_NAME := input_ratings$(if $(PAD),_pad)
INPUT_RECORD := $(if $(SCHEMATIC),build/$(INPUT_NAME)_schematic.txt,runs/$(INPUT_NAME).txt)
INPUT_CORE := $(if $(SCHEMATIC),--schematic,--extracted $(EXTRACTED))$(if $(PAD), --pad)
input-ratings: coils $(if $(SCHEMATIC),,$(EXTRACTED)) | $(VENV)/.ok
	@mkdir -p $(dir $(INPUT_RECORD))
	$(PY) -m jonvel.ratings input-ratings --workers $(RATING_WORKERS) $(INPUT_CORE) > $(INPUT_RECORD) 2>&1; status=$$?; cat $(INPUT_RECORD); exit $$status

# The datasheet's curves, its iref record and the deliverables, each
# from its own signoff sim or op runs at the locked corners.
.PHONY: plots iref-pin deliverables
plots: coils $(LAYOUT_GDS) | $(VENV)/.ok
	$(PY) -m jonvel.plots corners
	$(PY) -m jonvel.plots budget

iref-pin: coils $(EXTRACTED) | $(VENV)/.ok
	$(PY) -m jonvel.pins iref --workers 3 --extracted $(EXTRACTED) > runs/iref_pin.txt 2>&1; status=$$?; cat runs/iref_pin.txt; exit $$status

deliverables: coils $(EXTRACTED) | $(VENV)/.ok
	$(PY) -m jonvel.deliver

# Two-tone IIP3 and P1dB of the whole IP at the locked corners, beside the
# model, in the gain state LG drives (0: lg low, high gain).
.PHONY: ip3-sweep
IP3_WORKERS ?= 3
LG ?= 0
IP3_RECORD := runs/ip3_sweep$(if $(filter 1,$(LG)),_lg).txt
ip3-sweep: coils $(EXTRACTED) | $(VENV)/.ok
	$(PY) -m jonvel.ip3sweep --workers $(IP3_WORKERS) --extracted $(EXTRACTED) --lg $(LG) > $(IP3_RECORD) 2>&1; status=$$?; cat $(IP3_RECORD); exit $$status

# Every bus and via cluster of the drawn core against the kit's average
# current density, and the series resistance of each array's paths.
.PHONY: em
em: coils $(LAYOUT_GDS) $(EXTRACTED) | $(VENV)/.ok
	$(PY) -m jonvel.em --workers 2 --gds $(LAYOUT_GDS) --extracted $(EXTRACTED) > runs/em.txt 2>&1; status=$$?; cat runs/em.txt; exit $$status

# The bare IP against a pad's shunt capacitance at rfin and at rfout.
.PHONY: pad-sweep
PAD_WORKERS ?= 2
PAD_RECORD := runs/pad_sweep$(if $(filter 1,$(LG)),_lg).txt
pad-sweep: coils $(EXTRACTED) | $(VENV)/.ok
	$(PY) -m jonvel.padsweep --workers $(PAD_WORKERS) --extracted $(EXTRACTED) --lg $(LG) > $(PAD_RECORD) 2>&1; status=$$?; cat $(PAD_RECORD); exit $$status

# iref from a kit PMOS mirror on the supply, beside the ideal 1 mA.
.PHONY: iref-source
IREF_WORKERS ?= 2
iref-source: coils $(EXTRACTED) | $(VENV)/.ok
	$(PY) -m jonvel.irefsource --workers $(IREF_WORKERS) --extracted $(EXTRACTED) > runs/iref_source.txt 2>&1; status=$$?; cat runs/iref_source.txt; exit $$status

# The drawn paths' resistance (ip/straps.sp) at the kit's typical and high-end values.
.PHONY: wiring
WIRING_WORKERS ?= 2
wiring: coils $(EXTRACTED) | $(VENV)/.ok
	$(PY) -m jonvel.wiring --workers $(WIRING_WORKERS) --extracted $(EXTRACTED) > runs/wiring.txt 2>&1; status=$$?; cat runs/wiring.txt; exit $$status

# The core's layout from the block files, with the wiring it draws.
.PHONY: layout layout-png
layout:
	$(DRAW)

layout-png: layout
	klayout -zz -rd gds=build/layout/jonvel_core.gds -rd png=doc/layout_core.png -r layout/plot.py

signoff: coils layout | $(VENV)/.ok
	status=0; for c in $(CONFIGS); do signoff run $$c || status=1; done; exit $$status

clean:
	rm -rf build spec
