# ------------------------------------------------------------------------------
# Makefile   lunagap bandgap reference flows
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/lunagap.toml
CORE    := signoff/lunagap_core.toml
TYP     := tc trim noise psrr supply startup loop
TRIM    ?= auto
JOBS    ?= 4
RECORD  ?= tables/corners.txt
QUIET   := amp ptat output
CROSS   := ss_cold_3v6,ss_hot,ff_cold,ff_hot_3v0,ff_passive_wcs,ss_passive_bcs,tt_res_bcs_cap_wcs
SHORTEST := startup loop psrr tc trim noise

.PHONY: all tables blocks typ layout layout-png rules corners contributors crossings test unit \
        signoff pending clean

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
# Own measurement of LU.b and the wide-metal spacing on the drawn core
# ------------------------------------------------------------------------------

rules: layout
	$(PYTHON) -m lunagap.rules build/layout/lunagap_core.gds --cell lunagap_core

# ------------------------------------------------------------------------------
# Mismatch records, outside CI
# ------------------------------------------------------------------------------

corners:
	$(PYTHON) -m lunagap.corners --trim $(TRIM) --jobs $(JOBS) --record $(RECORD)

contributors:
	@for block in $(QUIET); do \
	  $(PYTHON) -m lunagap.corners --corners tt --quiet $$block --no-steps --jobs $(JOBS) \
	    --out build/contributors/$$block --record tables/contributors_$$block.txt || exit 1; \
	done

# Rows named at typical alone print as missed at every other corner in signoff
# sim, so the record keeps each figure beside the row that reads it.
crossings:
	@mkdir -p build
	@{ echo "# written by make crossings, $$(date -u +%F): signoff sim bench/crossings.toml $(SHORTEST) --corner $(CROSS) --samples 0 (extracted core, other blocks schematic)"; \
	   echo "# rows named at tt alone (tc_typical, tc_stretch, tc_bow, noise_integrated, supply_current) print as missed at these corners by design"; \
	   signoff sim bench/crossings.toml $(SHORTEST) --corner $(CROSS) --samples 0 -j $(JOBS) --out build/crossings; \
	 } > tables/crossings.txt; status=$$?; cat tables/crossings.txt; exit $$status

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: unit pending rules signoff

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
