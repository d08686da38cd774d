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

.PHONY: all venv build compare test signoff sizing mc clean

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

clean:
	rm -rf $(BUILD)
