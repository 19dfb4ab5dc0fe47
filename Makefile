# pilot-skew flow

PYTHON_BASE ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
KITS := sky130hd sg13g2
CELLS := inv_1 buf_1 nand3_1 nor2_1 a21oi_1 mux2_1 xor2_1
BUILD := build
KIT_FLAGS := $(foreach kit,$(KITS),--kit $(kit))

.PHONY: all ci test venv kit nominal liberty paths rebuild samples signoff report clean

all: paths

# CI profile: the same cells as the main job until Monte Carlo lands
ci: paths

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

# map the 4-bit adder with each written library and time it
paths: liberty
	$(PYTHON) -m pilot_skew.cli paths $(KIT_FLAGS) --build $(BUILD)

# rerun only the cells in REBUILD and keep the others of the last build
rebuild: venv
	$(PYTHON) -m pilot_skew.cli nominal $(KIT_FLAGS) --cells $(REBUILD) --merge --build $(BUILD)
	$(PYTHON) -m pilot_skew.cli liberty $(KIT_FLAGS) --build $(BUILD)

# copy the built libraries over the committed samples
samples: liberty
	cp $(BUILD)/liberty/sky130hd_tt.lib $(BUILD)/liberty/sg13g2_tt.lib liberty/

test: venv
	$(PYTHON) -m pytest -q

signoff:
	signoff run signoff/sky130hd.toml
	signoff run signoff/sg13g2.toml

report: venv
	$(PYTHON) -m pilot_skew.report $(BUILD)
	$(PYTHON) -m pilot_skew.audit $(BUILD)

clean:
	rm -rf $(BUILD)
