# cistern-wake

CORNER ?= typ
CONFIG := signoff/cistern_wake.toml
SIGNOFF := signoff

LAYOUT := build/core/offset_core.gds

.PHONY: all sim test test-tcl signoff clean edge-stress mc

all: logic core-netlist

include mk/logic.mk
include mk/core.mk
include mk/model.mk
include mk/flow.mk
include mk/records.mk

# Whole-receiver benches at one corner
sim: all
	$(SIGNOFF) sim $(CONFIG) trim --corner $(CORNER) --samples 0
	$(SIGNOFF) sim $(CONFIG) rx --corner $(CORNER) --at pin_dbm=-40 --at step_mv=0

# Offset before and after trim over the sign-off mismatch samples, outside CI
SEEDS ?= 20
MC_JOBS ?=
MC_CORNERS := typ slow_cold fast_hot
mc: all
	rm -rf build/mc
	for corner in $(MC_CORNERS); do \
		$(SIGNOFF) sim $(CONFIG) trim --corner $$corner --samples $(SEEDS) $(MC_JOBS) --out build/mc/$$corner/trim; \
		$(SIGNOFF) sim $(CONFIG) dac --corner $$corner --samples 0 --out build/mc/$$corner/dac; \
	done
	tclsh scripts/mc.tcl build/mc $(MC_CORNERS) | tee build/mc/mc.txt

# Frozen comparator case at 30 temperatures, outside CI
edge-stress:
	PDK=ihp-sg13g2 tclsh scripts/edge_stress.tcl -40 6 134 build/edge_stress

# Measurement script tests
test-tcl:
	@for file in tests/*.test; do tclsh $$file || exit 1; done

# Sign off every configuration
signoff: all
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# Build, test and sign off
test:
	tclsh scripts/check.tcl

clean:
	rm -rf build
