# ------------------------------------------------------------------------------
# Makefile   lunagap bandgap reference flows
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/lunagap.toml
CORE    := signoff/lunagap_core.toml
TYP     := tc trim noise psrr supply startup loop

.PHONY: all tables blocks typ layout layout-png test unit signoff pending clean

all: typ

# ------------------------------------------------------------------------------
# Device tables and R3 sizing
# ------------------------------------------------------------------------------

tables:
	$(PYTHON) -m lunagap.tables
	$(PYTHON) -m lunagap.r3_sizing

# ------------------------------------------------------------------------------
# Generated netlists
# ------------------------------------------------------------------------------

blocks:
	$(PYTHON) -m lunagap.gen_blocks
	$(PYTHON) -m lunagap.gen_trim

# ------------------------------------------------------------------------------
# Whole reference at typical
# ------------------------------------------------------------------------------

typ:
	@for bench in $(TYP); do \
	  signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; \
	done
	$(PYTHON) -m lunagap.typ

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------

KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON_EXE   ?= python3

layout:
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/lunagap_core.py

layout-png: layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/picture.py

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: unit pending signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: layout
	signoff run $(CONFIG)
	signoff run $(CORE)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
