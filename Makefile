SHELL := /bin/bash
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/dorsap.toml
CORNERS := tt ss_cold ss_hot ff_cold
BLOCK_BENCHES := ota_gain ota_loop settling comp_offset startup switches noise dither
OFFLINE := sweeps/offline.toml
CROSSED_BENCHES := ota_gain ota_loop settling centering comp_offset startup switches
RUN_DIR = build/signoff/dorsap.sim.$(1)/spec/$(1)/$(2)

.PHONY: all typical corners mismatch crossed test pytest model calibration core pictures datasheet clean

all: logic

include mk/logic.mk
include mk/flow.mk

# the mismatch samples of the converter's rows are left to make mismatch
typical: logic model-binary core
	$(SIGNOFF) sim $(CONFIG) converter --corner tt --samples 0
	@SIGNOFF_DIR=$(call RUN_DIR,converter,tt) $(PYTHON) -m dorsap.post --table benches/converter.sp

corners: logic model-binary core
	for corner in $(CORNERS); do \
	  for bench in converter powerup $(BLOCK_BENCHES); do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --samples 0 || exit 1; \
	  done; \
	done

# the converter's status is not used, since its mismatch samples print no
# model figure, so each of its runs is read back and a run without its
# records stops the target
mismatch: logic model-binary core
	mkdir -p build
	set -o pipefail; { for corner in $(CORNERS); do \
	    $(SIGNOFF) sim $(CONFIG) comp_offset --corner $$corner --samples 50 || exit 1; \
	    for bench in $(filter-out comp_offset,$(BLOCK_BENCHES)) centering; do \
	      $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --samples 5 || exit 1; \
	    done; \
	    $(SIGNOFF) sim $(CONFIG) converter --corner $$corner --samples 5; \
	    for run in $(call RUN_DIR,converter,$$corner)*; do \
	      SIGNOFF_DIR=$$run $(PYTHON) -m dorsap.post benches/converter.sp > /dev/null || exit 1; \
	    done; \
	  done; \
	  $(SIGNOFF) sim $(OFFLINE) mim_groups --corner tt --samples 2; \
	} 2>&1 | tee build/mismatch.log

# corners that cross the locked four, each block's shortest bench once
crossed: logic core
	mkdir -p build
	set -o pipefail; { for bench in $(CROSSED_BENCHES); do \
	    $(SIGNOFF) sim $(OFFLINE) $$bench || exit 1; \
	  done; \
	} 2>&1 | tee build/crossed.log

pytest:
	$(PYTHON) -m pytest -q tests

test: pytest logic model-binary core
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config || exit 1; \
	done
	@echo "signoff/pending:"
	@cat signoff/pending

PDK_ROOT ?= /opt/pdk
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := resamp dac1

core: $(LAYOUT_CELLS:%=build/layout/%.gds)

# magic writes into its working folder, so each cell is drawn in build/layout
build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > $*.log 2>&1 < /dev/null || true
	@test -f $@ || { tail -n 20 build/layout/$*.log; echo "magic did not write $@"; exit 1; }

# the committed pictures of the drawn cells
PICTURE_PYTHON ?= $(or $(PYTHON_EXE),python3)

pictures: core
	mkdir -p doc/layout
	for cell in $(LAYOUT_CELLS); do \
	  $(PICTURE_PYTHON) layout/picture.py build/layout/$$cell.gds doc/layout/$$cell.png || exit 1; \
	done

# the model fitted at every corner, its figures beside the deck that gave them
model: logic model-binary core
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) model_sndr --corner $$corner || exit 1; \
	done
	$(PYTHON) -m dorsap.model summary --runs build/signoff/dorsap.sim.model_sndr/spec/model_sndr --corners $(CORNERS)

# the calibration bench's records at the product's step, long enough for
# the loop to settle from reset, in a run folder of their own
calibration: export DORSAP_CALIBRATION_RECORD := full
calibration: logic model-binary core
	$(SIGNOFF) sim $(CONFIG) calibration --corner tt --out build/signoff/calibration

# the datasheet from a whole signoff run of each configuration, by default
# the one that make test leaves
DATASHEET_RUN ?= build/signoff/dorsap
DATASHEET_CORE ?= build/signoff/core
DATASHEET_LABEL ?= the signoff runs in $(DATASHEET_RUN) and $(DATASHEET_CORE)

datasheet:
	$(PYTHON) -m dorsap.datasheet --run $(DATASHEET_RUN) --core $(DATASHEET_CORE) --label "$(DATASHEET_LABEL)"

clean: logic-clean
	rm -rf build/signoff build/layout
