# ------------------------------------------------------------------------------
# Makefile   lunagap bandgap reference flows
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/lunagap.toml
TYP     := tc trim noise psrr supply startup loop
TRIM    ?= auto
JOBS    ?= 4
QUIET   := amp ptat output

.PHONY: all tables blocks typ corners contributors rules test unit signoff pending clean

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
# Own measurement of LU.b and the wide-metal spacing on the drawn core
# ------------------------------------------------------------------------------

rules:
	$(PYTHON) -m lunagap.rules build/layout/lunagap_core.gds --cell lunagap_core

# ------------------------------------------------------------------------------
# Mismatch records, outside CI
# ------------------------------------------------------------------------------

corners:
	$(PYTHON) -m lunagap.corners --trim $(TRIM) --jobs $(JOBS) --record tables/corners.txt

contributors:
	@for block in $(QUIET); do \
	  $(PYTHON) -m lunagap.corners --corners tt --quiet $$block --no-steps --jobs $(JOBS) \
	    --out build/contributors/$$block --record tables/contributors_$$block.txt || exit 1; \
	done

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: unit pending signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
