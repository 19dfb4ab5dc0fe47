# pilot-skew flow

PYTHON_BASE ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
KITS := sky130hd sg13g2
CELLS := inv_1 buf_1 nand3_1 nor2_1 a21oi_1 mux2_1 xor2_1
BUILD := build
KIT_FLAGS := $(foreach kit,$(KITS),--kit $(kit))

# Monte Carlo counts a run seed. The CI profile samples a fixed set of cells
# at counts that fit a two-core machine (see the README); the release
# profile samples every cell.
PROFILE ?= release
CI_MC_CELLS := nand3_1 xor2_1
CI_MISMATCH_COUNT := 50
CI_BOTH_COUNT := 200
ifeq ($(PROFILE),ci)
MC_CELLS := $(CI_MC_CELLS)
RSM_CELLS := nand3_1
MISMATCH_COUNT := $(CI_MISMATCH_COUNT)
BOTH_COUNT := $(CI_BOTH_COUNT)
MODES := mismatch both
else
MC_CELLS := $(CELLS)
RSM_CELLS := $(CELLS)
MISMATCH_COUNT := 500
BOTH_COUNT := 1000
MODES := mismatch both process
endif
# One BLAS thread a process, because idle threads spin on the fits' small matrices
OMP_NUM_THREADS ?= 1
OMP_WAIT_POLICY ?= passive
export OMP_NUM_THREADS OMP_WAIT_POLICY

# samples a cell in each kit's release LVF run, sized so that the 14 cells
# take about eight core-hours (see the README's LVF section)
LVF_COUNT_sky130hd := 120
LVF_COUNT_sg13g2 := 250

FIT_RUN := 1
HELDOUT_RUN := 2
MC := $(PYTHON) -m pilot_skew.cli mc $(KIT_FLAGS) --cells $(MC_CELLS) --build $(BUILD)
FIT := $(PYTHON) -m pilot_skew.cli fit $(KIT_FLAGS) --cells $(MC_CELLS) --build $(BUILD)
RSM := $(PYTHON) -m pilot_skew.cli rsm $(KIT_FLAGS) --cells $(RSM_CELLS) --build $(BUILD)
HELDOUT := $(PYTHON) -m pilot_skew.cli heldout $(KIT_FLAGS) --cells $(CI_MC_CELLS) --build $(BUILD)

# the bounds of the held-out gates, derived at the CI counts, and the cell of
# each kit whose bootstrap confirms them
BOUNDS := doc/bounds.json
BOOTSTRAP_CELL := nand3_1
BOOTSTRAP_REPLICATES := 1000

.PHONY: all ci test venv kit nominal liberty libraries paths mc fit rsm lvf lvf-release lvf-check \
	heldout heldout-gate sweep lvf-fits yield-fits heldout-record bounds bootstrap sentinel-power rebuild samples signoff report clean \
	yield-release yield-check yield-bounds yield-gate yield-record yield-bootstrap

# lvf comes ahead of paths, so that liberty writes the sample library too
all: lvf paths fit rsm sweep

ci:
	$(MAKE) PROFILE=ci lvf paths fit rsm heldout sweep

$(VENV)/.installed: requirements.txt pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	$(PYTHON) -m pip install --quiet --no-deps -e .
	touch $@

venv: $(VENV)/.installed

kit: venv
	$(PYTHON) -m pilot_skew.cli kit $(KIT_FLAGS) --cells $(CELLS) --build $(BUILD)

nominal: kit
	$(PYTHON) -m pilot_skew.cli nominal $(KIT_FLAGS) --cells $(CELLS) --build $(BUILD)

liberty: nominal
	$(PYTHON) -m pilot_skew.cli liberty $(KIT_FLAGS) --build $(BUILD)

# write the libraries again from what is built, for a fault's build
libraries: venv
	$(PYTHON) -m pilot_skew.cli liberty $(KIT_FLAGS) --build $(BUILD)

# judge each written library's NLDM tables at the middle of every index interval
# against direct ngspice runs
sweep: liberty
	$(PYTHON) -m pilot_skew.sweep $(KIT_FLAGS) --cells $(CELLS) --build $(BUILD)

# map the 4-bit adder with each written library and time it
paths: liberty
	$(PYTHON) -m pilot_skew.cli paths $(KIT_FLAGS) --build $(BUILD)

# the fit and held-out runs of each mode; only the held-out mismatch run
# measures the points between the LVF grid points
mc: kit
	$(MC) --mode mismatch --run-seed $(FIT_RUN) --count $(MISMATCH_COUNT)
	$(MC) --mode mismatch --run-seed $(HELDOUT_RUN) --count $(MISMATCH_COUNT) --between
	$(MC) --mode both --run-seed $(FIT_RUN) --count $(BOTH_COUNT)
	$(MC) --mode both --run-seed $(HELDOUT_RUN) --count $(BOTH_COUNT)
ifneq ($(filter process,$(MODES)),)
	$(MC) --mode process --run-seed $(FIT_RUN) --count $(BOTH_COUNT)
endif

# fit the fit run of every mode; no fit reads a held-out sample
fit: mc
	$(foreach mode,$(MODES),$(FIT) --mode $(mode) --run-seed $(FIT_RUN) &&) true

# the response surface of the mismatch mode, compared with its fit run
rsm: mc
	$(RSM) --mode mismatch

# LVF of the sampled cells from their own mismatch fit run, for the sample library
lvf: mc nominal
	$(PYTHON) -m pilot_skew.cli lvf $(KIT_FLAGS) --cells $(MC_CELLS) --build $(BUILD)

# judge both libraries' LVF and the split normal's Y against the held-out runs
heldout: lvf fit liberty
	$(HELDOUT)

# the same gates on what is built, for a fault's build
heldout-gate: venv
	$(HELDOUT)

# fit the sampled cells' LVF, or the project's joint model of the both run that the
# linear-leakage sentinel reads, again from the samples already built, for a
# fault's build; no Monte Carlo runs
lvf-fits: venv
	$(PYTHON) -m pilot_skew.cli lvf $(KIT_FLAGS) --cells $(CI_MC_CELLS) --build $(BUILD)
	$(PYTHON) -m pilot_skew.cli liberty $(KIT_FLAGS) --build $(BUILD)

yield-fits: venv
	$(PYTHON) -m pilot_skew.cli fit $(KIT_FLAGS) --cells $(CI_MC_CELLS) --build $(BUILD) --mode both \
	  --run-seed $(FIT_RUN) --model "split normal" --no-plots

# record every LVF arc that misses the gates, so that the libraries leave it out;
# write the libraries again afterwards (make libraries), then make samples
heldout-record: venv
	$(HELDOUT) --record

# derive the gates' bounds from the CI fit runs; run it after make ci, never in CI
bounds: venv
	$(PYTHON) -m pilot_skew.bounds $(KIT_FLAGS) --cells $(CI_MC_CELLS) --build $(BUILD) \
	  --mismatch-heldout $(CI_MISMATCH_COUNT) --both-heldout $(CI_BOTH_COUNT) --output $(BOUNDS)

# confirm the bounds by a parametric bootstrap of the whole gate statistic on
# one cell of each kit; it resumes where it stopped, and never runs in CI
bootstrap: venv
	$(PYTHON) -m pilot_skew.bootstrap $(KIT_FLAGS) --cell $(BOOTSTRAP_CELL) --replicates $(BOOTSTRAP_REPLICATES) \
	  --build $(BUILD) --bounds $(BOUNDS) --output doc/bootstrap.json

# measure the sentinels' false alarm and power by simulation from the fitted models;
# it resumes where it stopped, and never runs in CI
SENTINEL_REPLICATES := 1000
sentinel-power: venv
	$(PYTHON) -m pilot_skew.sentinel_power $(KIT_FLAGS) --cells $(CI_MC_CELLS) --replicates $(SENTINEL_REPLICATES) \
	  --build $(BUILD) --bounds $(BOUNDS) --output doc/sentinels.json

# compare each kit's ss and ff corners with its process Monte Carlo into
# corners/KIT_tt.json, whatever the profile. It builds in a folder of its own,
# because the kit stage rewrites the model copies of the build it is given
# while other runs' decks read them.
CORNERS_COUNT := 200
CORNERS_BUILD := build/corners
.PHONY: corners
corners: venv
	$(PYTHON) -m pilot_skew.corners $(KIT_FLAGS) --cells $(CELLS) --count $(CORNERS_COUNT) --build $(CORNERS_BUILD)

# the LVF template study: the mismatch fit run of each study cell at every NLDM
# point, one slew row at a time so that a stop resumes at its row; then the
# template choice into doc/lvf_template.json and doc/lvf_template.rst. Never in CI.
STUDY_BUILD := build/study
.PHONY: lvf-study lvf-template
lvf-study: venv
	$(foreach kit,$(KITS),$(PYTHON) -m pilot_skew.template_study run --kit $(kit) --build $(STUDY_BUILD) &&) true

lvf-template: venv
	$(PYTHON) -m pilot_skew.template_study choose $(KIT_FLAGS) --build $(STUDY_BUILD)

# fail on a committed LVF entry that this build's nominal stage or files make stale
lvf-check: venv
	$(PYTHON) -m pilot_skew.cli lvf-check $(KIT_FLAGS) --build $(BUILD)

# the mismatch fit run of each cell in LVF_CELLS at the release count, fitted
# and merged into liberty/lvf/KIT_tt.json cell by cell; cells already current
# are skipped. The nominal stage runs every cell, so LVF_CELLS may be a few.
LVF_CELLS ?= $(CELLS)
lvf-release: nominal
	$(foreach kit,$(KITS),$(PYTHON) -m pilot_skew.cli lvf-release --kit $(kit) --cells $(LVF_CELLS) \
	  --count $(LVF_COUNT_$(kit)) --build $(BUILD) &&) true

# the both fit and held-out runs of each cell in YIELD_CELLS at the release count,
# fitted with the four joint models and merged into yield/KIT_tt.json cell by
# cell; cells already current are skipped, and a changed tracked file stops it
YIELD_COUNT := 1000
YIELD_CELLS ?= $(CELLS)
yield-release: nominal
	$(foreach kit,$(KITS),$(PYTHON) -m pilot_skew.yields release --kit $(kit) --cells $(YIELD_CELLS) \
	  --count $(YIELD_COUNT) --build $(BUILD) &&) true

# fail on a committed yield entry that this build's nominal stage or files make stale
yield-check: venv
	$(PYTHON) -m pilot_skew.yields check $(KIT_FLAGS) --build $(BUILD)

# derive the release Y gate's bound from the committed models and counts alone;
# never in CI
yield-bounds: venv
	$(PYTHON) -m pilot_skew.yield_gate bounds $(KIT_FLAGS) --build $(BUILD)

# judge every committed model's Y, recomputed by this code, against the committed
# held-out Y; yield-record lists each pair model that misses instead of failing
yield-gate: venv
	$(PYTHON) -m pilot_skew.yield_gate gate $(KIT_FLAGS) --build $(BUILD)

yield-record: venv
	$(PYTHON) -m pilot_skew.yield_gate record $(KIT_FLAGS) --build $(BUILD)

# write reports/KIT_tt_release.md of each kit from the committed yield file,
# bound and misses alone; no simulation runs
.PHONY: release-report
release-report: venv
	$(PYTHON) -m pilot_skew.release_report $(KIT_FLAGS)

# confirm the release Y bound by a parametric bootstrap of the two closed-form
# models on one cell a kit; never in CI
YIELD_BOOTSTRAP_REPLICATES := 200
yield-bootstrap: venv
	$(PYTHON) -m pilot_skew.yield_bootstrap $(KIT_FLAGS) --cell $(BOOTSTRAP_CELL) \
	  --replicates $(YIELD_BOOTSTRAP_REPLICATES)

# rerun only the cells in REBUILD and keep the others of the last build
rebuild: venv
	$(PYTHON) -m pilot_skew.cli nominal $(KIT_FLAGS) --cells $(REBUILD) --merge --build $(BUILD)
	$(PYTHON) -m pilot_skew.cli liberty $(KIT_FLAGS) --build $(BUILD)

# copy the built libraries over the committed samples; run it after make ci,
# because the committed sample libraries are the CI profile's
samples:
	cp $(foreach kit,$(KITS),$(BUILD)/liberty/$(kit)_tt.lib $(BUILD)/liberty/$(kit)_tt_sample.lib) liberty/

test: venv
	$(PYTHON) -m pytest -q

signoff:
	$(foreach kit,$(KITS),signoff run signoff/$(kit).toml && \
	  signoff run signoff/$(kit).toml -D variant=_sample &&) true

report: venv
	$(PYTHON) -m pilot_skew.report $(BUILD)
	$(PYTHON) -m pilot_skew.audit $(BUILD)
	$(PYTHON) -m pilot_skew.report $(BUILD) --statistics

clean:
	rm -rf $(BUILD)
