PDK_ROOT ?= /opt/pdk
PDK = ihp-sg13g2
export PDK_ROOT PDK

PYTHON ?= python3.11
VENV = .venv
VENV_PYTHON = $(VENV)/bin/python
VENV_STAMP = $(VENV)/.installed

BUILD = build
SOURCES = $(shell find nousel cells -name '*.py' -o -name '*.toml' -o -name '*.j2')
BUILD_STAMP = $(BUILD)/.built

SIGNOFF_CONFIGS = signoff/primitives.toml signoff/sram8t.toml

.PHONY: all venv build compare test signoff sizing mc fault-report fault-draw clean

all: build compare

venv: $(VENV_STAMP)

$(VENV_STAMP): requirements.txt pyproject.toml
	test -x $(VENV_PYTHON) || $(PYTHON) -m venv $(VENV)
	$(VENV_PYTHON) -m pip install -r requirements.txt
	touch $@

build: $(BUILD_STAMP)

$(BUILD_STAMP): $(VENV_STAMP) $(SOURCES)
	$(VENV_PYTHON) -m nousel.build --out $(BUILD)
	touch $@

# a sign-off run that lacks rows fails here, and make goes on so the message is seen
compare: $(VENV_STAMP)
	-$(VENV_PYTHON) -m nousel.compare $(BUILD)/signoff/sram8t

test: $(BUILD_STAMP)
	$(VENV_PYTHON) -m nousel.rules $(BUILD)/gds/*.gds
	$(VENV_PYTHON) -m pytest -q

# run every configuration whole before failing, so each verdict is printed
signoff: $(BUILD_STAMP)
	@status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	exit $$status

# the sizing study of both bitcells, outside CI; it rewrites doc/sizing.rst and doc/sizing/
sizing: $(VENV_STAMP)
	$(VENV_PYTHON) -m nousel.sizing --out $(BUILD)/sizing --doc doc

# the Monte Carlo of both extracted bitcells, outside CI; it rewrites doc/mc.rst and doc/mc/
mc: $(BUILD_STAMP)
	signoff extract signoff/sram8t.toml bitcell8t bitcell6t
	$(VENV_PYTHON) -m nousel.mc --out $(BUILD)/mc --doc doc --samples 500

# the fault report, from the last sign-off run of signoff/sram8t.toml and the draw named by
# DRAW=build/fault-draw/seed-N if given; RUN_NAME names that run where the tree has changed since it;
# it rewrites doc/faults.rst
fault-report: $(VENV_STAMP)
	$(VENV_PYTHON) -m nousel.faults.report --config signoff/sram8t.toml --run $(BUILD)/signoff/sram8t --doc doc/faults.rst \
		$(if $(DRAW),--draw $(DRAW)) $(if $(RUN_NAME),--name "$(RUN_NAME)")

# a seeded random draw of layout faults in bitcell8t and array4x4_8t, outside CI; its table is a score,
# never a gate, and it exits non-zero only when signoff did not judge every fault
ifneq ($(filter fault-draw,$(MAKECMDGOALS)),)
ifeq ($(strip $(SEED)),)
$(error make fault-draw needs SEED=N and COUNT=K, for example make fault-draw SEED=1 COUNT=24)
endif
ifeq ($(strip $(COUNT)),)
$(error make fault-draw needs SEED=N and COUNT=K, for example make fault-draw SEED=1 COUNT=24)
endif
endif

fault-draw: $(BUILD_STAMP)
	$(VENV_PYTHON) -m nousel.faults.draw run --seed $(SEED) --count $(COUNT)

clean:
	rm -rf $(BUILD)
