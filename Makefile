# cistern-wake

CORNER ?= typ
CONFIG := signoff/cistern_wake.toml
SIGNOFF := signoff

LAYOUT := build/core/offset_core.gds

.PHONY: all sim test test-tcl signoff clean edge-stress mc crossings crossings-offset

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

# Offset before and after trim over the sign-off mismatch samples (or another draw, MC_SEED), outside CI
SEEDS ?= 20
MC_SEED ?=
MC_JOBS ?=
MC_CORNERS := typ slow_cold fast_hot
mc: all
	rm -rf build/mc
	for corner in $(MC_CORNERS); do \
		$(SIGNOFF) sim $(CONFIG) trim --corner $$corner --samples $(SEEDS) $(if $(MC_SEED),--seed $(MC_SEED)) $(MC_JOBS) --out build/mc/$$corner/trim; \
		$(SIGNOFF) sim $(CONFIG) dac --corner $$corner --samples 0 --out build/mc/$$corner/dac; \
	done
	tclsh scripts/mc.tcl build/mc $(MC_CORNERS) | tee build/mc/mc.txt

# RF and start-up benches at all 81 crossings of process, supply, temperature and passives,
# and trim and receive at the offset path's crossings, outside CI
CROSS_JOBS ?= -j 8
CROSS_CONFIG := build/crossings/crossings.toml
CROSS_OFFSET := x_ss_1p08_85_wcs,x_ff_1p08_85_bcs,x_ff_1p32_m40_typical,x_ss_1p08_m40_bcs,x_ff_1p32_85_wcs,x_ss_1p08_85_bcs,x_ff_1p32_m40_wcs,x_ff_1p32_m40_bcs
$(CROSS_CONFIG): $(CONFIG) scripts/crossings.tcl
	mkdir -p build/crossings
	tclsh scripts/crossings.tcl config $(CONFIG) $@

crossings: all $(CROSS_CONFIG)
	rm -rf build/crossings/rf build/crossings/start
	$(SIGNOFF) sim $(CROSS_CONFIG) rf --corner $$(tclsh scripts/crossings.tcl names) $(CROSS_JOBS) --out build/crossings/rf
	$(SIGNOFF) sim $(CROSS_CONFIG) start --corner $$(tclsh scripts/crossings.tcl names) $(CROSS_JOBS) --out build/crossings/start
	tclsh scripts/crossings.tcl table build/crossings/rf/spec/values.csv build/crossings/start/spec/values.csv | tee build/crossings/table.md

crossings-offset: all $(CROSS_CONFIG)
	rm -rf build/crossings/trim build/crossings/dac build/crossings/rx
	$(SIGNOFF) sim $(CROSS_CONFIG) trim --corner $(CROSS_OFFSET) --samples 0 $(CROSS_JOBS) --out build/crossings/trim
	$(SIGNOFF) sim $(CROSS_CONFIG) dac --corner $(CROSS_OFFSET) --samples 0 $(CROSS_JOBS) --out build/crossings/dac
	$(SIGNOFF) sim $(CROSS_CONFIG) rx --corner $(CROSS_OFFSET) --at pin_dbm=-40 --at step_mv=0 $(CROSS_JOBS) --out build/crossings/rx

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
