# Trim logic through the stock OpenROAD flow

FLOW_WORK ?= build/flow
FLOW_CORES ?= 2

.PHONY: flow

# Run the stock flow from an empty folder, then check the final design. The
# flow's abc hangs under a long TMPDIR, so it gets /tmp.
flow:
	@test -f "$(FLOW_HOME)/Makefile" || { echo "flow: FLOW_HOME holds no stock flow" >&2; exit 1; }
	rm -rf $(FLOW_WORK)
	mkdir -p $(FLOW_WORK)
	@echo "flow: synthesis to GDS in $(FLOW_WORK), log orfs.log" >&2
	cd $(FLOW_WORK) && MAKEFLAGS= TMPDIR=/tmp $(MAKE) -f $(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=$(CURDIR)/flow/config.mk NUM_CORES=$(FLOW_CORES) > orfs.log 2>&1 \
		|| { tail -30 orfs.log >&2; echo "flow: the stock flow failed" >&2; exit 1; }
	tclsh flow/check.tcl $(FLOW_WORK)
