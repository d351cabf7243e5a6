SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/dorsap.toml
CORNERS := tt ss_cold ss_hot ff_cold
BLOCK_BENCHES := ota_gain ota_loop settling comp_offset startup switches noise
RUN_DIR = build/signoff/dorsap.sim.$(1)/spec/$(1)/$(2)

.PHONY: all typical corners mismatch test pytest model core datasheet clean

all: logic

include mk/logic.mk

# signoff sim exits non-zero while the model's row has no figure; the codes come
# from dorsap.post, which fails on a missing or garbled record.
typical: logic
	-$(SIGNOFF) sim $(CONFIG) converter --corner tt
	SIGNOFF_DIR=$(call RUN_DIR,converter,tt) $(PYTHON) -m dorsap.post benches/converter.sp

corners: logic
	for corner in $(CORNERS); do \
	  for bench in converter $(BLOCK_BENCHES); do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner || exit 1; \
	  done; \
	done

mismatch: logic
	$(SIGNOFF) sim $(CONFIG) comp_offset --corner tt --samples 50
	-$(SIGNOFF) sim $(CONFIG) converter --corner tt --samples 5

pytest:
	$(PYTHON) -m pytest -q tests

test: pytest logic
	$(MAKE) logic-check
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config || exit 1; \
	done
	@echo "signoff/pending:"
	@cat signoff/pending

model core datasheet:
	@echo "make $@: not built yet, listed in signoff/pending"
	@exit 1

clean: logic-clean
	rm -rf build/signoff
