# ------------------------------------------------------------------------------
# Makefile   lunagap bandgap reference flows
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/lunagap.toml
CORE    := signoff/lunagap_core.toml
TYP     := tc trim noise psrr supply startup loop
TRIM    ?= auto
JOBS    ?= $(shell nproc)
RECORD  ?= tables/corners.txt
QUIET   := amp ptat output
CROSS   := ss_cold_3v6,ss_hot,ff_cold,ff_hot_3v0,ff_passive_wcs,ss_passive_bcs,tt_res_bcs_cap_wcs
SHORTEST := startup loop psrr tc trim noise

.PHONY: all tables blocks blocks-bench typ layout layout-png rules corners contributors crossings model startup-codes \
        two-point-setting two-point-samples \
        test unit signoff pending clean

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
# Block benches at tt, slow_cold and fast_hot
# ------------------------------------------------------------------------------

BLOCK_BENCHES ?= r3sel trim

blocks-bench:
	$(PYTHON) -m lunagap.block_bench $(BLOCK_BENCHES) --jobs $(JOBS)

# ------------------------------------------------------------------------------
# Whole reference at typical
# ------------------------------------------------------------------------------

typ: layout
	@for bench in $(TYP); do \
	  signoff sim $(CONFIG) $$bench --corner tt --samples 0 -j $(JOBS) || exit 1; \
	done
	$(PYTHON) -m lunagap.typ

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------

KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON_EXE   ?= python3

# The kit's PCell library writes and deletes a fixed file in the temporary
# folder while it loads, so each copy of the project gets its own folder to
# keep two layout builds of the planted faults apart.
LAYOUT_TMP   := $(CURDIR)/build/tmp
KLAYOUT_ENV  := TMPDIR=$(LAYOUT_TMP) KLAYOUT_PATH=$(KLAYOUT_PATH)

layout:
	@mkdir -p $(LAYOUT_TMP)
	$(KLAYOUT_ENV) $(PYTHON_EXE) layout/lunagap_core.py

layout-png: layout
	$(KLAYOUT_ENV) $(PYTHON_EXE) layout/picture.py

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
	   echo "# rows named at tt alone (tc_typical, tc_stretch, tc_bow, noise_integrated, noise_integrated_stretch, noise_integrated_r3max, supply_current) print as missed at these corners by design"; \
	   signoff sim bench/crossings.toml $(SHORTEST) --corner $(CROSS) --samples 0 -j $(JOBS) --out build/crossings; \
	 } > tables/crossings.txt; status=$$?; cat tables/crossings.txt; exit $$status

# ------------------------------------------------------------------------------
# Model records, outside CI
# ------------------------------------------------------------------------------

MODEL_RUN ?= build/model
SAMPLES   ?= 1000
MODEL_CORNERS := tt,slow_cold,fast_hot

model: layout
	@mkdir -p $(MODEL_RUN)
	@{ echo "# written by make model, $$(date -u +%F): signoff sim $(CONFIG) model --corner $(MODEL_CORNERS) (extracted core, other blocks schematic)"; \
	   signoff sim $(CONFIG) model --corner $(MODEL_CORNERS) -j 3 --out $(MODEL_RUN)/extracted; \
	 } > tables/model_tc.txt; status=$$?; cat tables/model_tc.txt; exit $$status
	signoff sim $(CONFIG) model --corner tt --schematic --out $(MODEL_RUN)/schematic
	signoff sim bench/corners.toml offset --corner tt --schematic --samples 300 -j 3 \
	  --out $(MODEL_RUN)/offset
	$(PYTHON) -m lunagap.model_yield $(MODEL_RUN)/extracted --samples $(SAMPLES) \
	  --compare $(MODEL_RUN)/schematic --corners-record tables/corners.txt \
	  --offset-run $(MODEL_RUN)/offset --command "make model"
	$(PYTHON) -m lunagap.model_yield $(MODEL_RUN)/extracted --samples $(SAMPLES) --two-point \
	  --command "make model"
	signoff sim bench/model.toml model_noise --corner $(MODEL_CORNERS) -j 3 --out $(MODEL_RUN)/noise
	$(PYTHON) -m lunagap.noise_model record $(MODEL_RUN)/noise --out tables/model_noise.txt

# The test program's T2 and offset of the two-point trim, chosen by the model
# from its terms at the three corners (extracted core).
TWO_POINT_RUN := $(MODEL_RUN)/two_point/spec/two_point

two-point-setting: layout
	signoff sim $(CONFIG) two_point --corner $(MODEL_CORNERS) --samples 0 -j 3 \
	  --out $(MODEL_RUN)/two_point
	$(PYTHON) -m lunagap.two_point setting $(TWO_POINT_RUN)/tt/two_point/terms.json \
	  $(TWO_POINT_RUN)/slow_cold/two_point/terms.json $(TWO_POINT_RUN)/fast_hot/two_point/terms.json \
	  --record tables/two_point_setting.txt

# The record of the two-point trim's ten mismatch samples at tt, the row
# tc_two_point_mismatch of the sign-off run (extracted core).
two-point-samples: layout
	@mkdir -p build
	@{ echo "# written by make two-point-samples, $$(date -u +%F): signoff sim $(CONFIG) two_point --corner tt --samples 10 (extracted core, other blocks schematic)"; \
	   signoff sim $(CONFIG) two_point --corner tt --samples 10 -j $(JOBS) --out build/two_point_samples; \
	 } > tables/two_point_samples.txt; status=$$?; cat tables/two_point_samples.txt; exit $$status

# Start-up and VCE of Q3 at every mode of the r3code pins: -40 C and the
# 10 us ramp, which gave the largest VCE at r3 codes 0, 5, 11 and 31 at every
# corner, at both supply ends (extracted core). Only the default code prints
# final_error_pct, so startup_final prints as not measured at the other codes.
R3_CODES := $(shell seq -s, 0 31)
startup-codes: layout
	@mkdir -p build
	@{ echo "# written by make startup-codes, $$(date -u +%F): signoff sim $(CONFIG) startup --corner tt,slow_cold,fast_hot --samples 0 --at r3_code=0..31 --at temp=-40 --at tramp=10u --at vdd=3.0,3.6 (extracted core, other blocks schematic)"; \
	   echo "# startup_final prints as not measured at the codes other than 5 by design: its row stands at the default code only"; \
	   signoff sim $(CONFIG) startup --corner tt,slow_cold,fast_hot --samples 0 --at r3_code=$(R3_CODES) \
	     --at temp=-40 --at tramp=10u --at vdd=3.0,3.6 -j $(JOBS) --out build/startup_codes; \
	 } > tables/startup_codes.txt; status=$$?; cat tables/startup_codes.txt; exit $$status

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: unit pending rules blocks-bench signoff datasheet-check

unit:
	$(PYTHON) -m pytest -q tests

signoff: layout
	signoff run $(CONFIG) -j $(JOBS)
	signoff run $(CORE) -j $(JOBS)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------
# RUN=DIR takes an existing signoff run folder of lunagap in place of a fresh
# run, as CI does with its own build/signoff/lunagap.

RUN              ?=
DATASHEET_RUN    := $(if $(RUN),$(RUN),build/datasheet/run)
DATASHEET_TABLES ?= tables
DATASHEET_DOC    ?= doc

.PHONY: datasheet datasheet-check

datasheet: $(if $(RUN),,layout)
	$(if $(RUN),,signoff run $(CONFIG) -j $(JOBS) --out $(DATASHEET_RUN))
	signoff sim bench/corners.toml leakage --corner tt,slow_cold,fast_hot -j $(JOBS) --out build/datasheet/leakage
	$(PYTHON) -m lunagap.datasheet --run $(DATASHEET_RUN) --leakage build/datasheet/leakage \
	  --tables $(DATASHEET_TABLES) --out $(DATASHEET_DOC)

# The datasheet made again from the sign-off run of make test, into build/
datasheet-check:
	$(MAKE) datasheet RUN=build/signoff/lunagap DATASHEET_DOC=build/datasheet/doc
