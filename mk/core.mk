# Drawn offset core: draw, check through signoff, extract, own rule checks

MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON ?= $(or $(PYTHON_EXE),python3)
CORE_BUILD := build/core
CORE_CONFIG := signoff/offset_core.toml
CORE_NETLIST := $(CORE_BUILD)/offset_core.reduced.spice

.PHONY: core core-layout core-netlist core-png rules

core-layout: $(LAYOUT)
core-netlist: $(CORE_NETLIST)

# Magic reads the script from its command line and stdin is closed, so an error
# in the script ends the run; the GDS is tested because Magic can exit 0 after one.
$(LAYOUT): layout/offset_core.tcl mk/core.mk
	rm -f $@
	mkdir -p $(CORE_BUILD)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/offset_core.tcl < /dev/null > $(CORE_BUILD)/magic.log 2>&1 \
		|| { cat $(CORE_BUILD)/magic.log; exit 1; }
	@grep -q "^offset_core: writing" $(CORE_BUILD)/magic.log && test -s $@ \
		|| { cat $(CORE_BUILD)/magic.log; echo "core: Magic wrote no $@"; exit 1; }
	@tail -1 $(CORE_BUILD)/magic.log

# The netlist that the receiver benches simulate: signoff's extraction, with
# parallel fingers merged into one PSP instance a device and couplings under
# 0.1 fF grounded at both ends (scripts/reduce_extracted.tcl says why)
$(CORE_NETLIST): $(LAYOUT) scripts/reduce_extracted.tcl
	rm -f $@
	$(SIGNOFF) extract $(CORE_CONFIG) offset_core
	tclsh scripts/reduce_extracted.tcl build/extracted/offset_core.spice $@

# DRC, LVS and extraction through signoff, then the rule scripts
core: $(CORE_NETLIST)
	$(SIGNOFF) run $(CORE_CONFIG)
	$(MAKE) rules

# Layout rule checks with own scripts: LU.b and the wide-line spacing; each must count zero
rules: $(LAYOUT)
	@for rule in lub widespace; do \
		tclsh scripts/$$rule.tcl $(LAYOUT) > $(CORE_BUILD)/$$rule.txt 2>&1; status=$$?; \
		cat $(CORE_BUILD)/$$rule.txt; \
		test $$status -eq 0 || { echo "rules: $$rule failed"; exit 1; }; \
		grep -qx "$$rule.violations = 0" $(CORE_BUILD)/$$rule.txt \
			|| { echo "rules: $$rule counts violations"; exit 1; }; \
	done

# Picture of the drawn core for the docs (committed beside this command)
core-png: $(LAYOUT)
	$(PYTHON) layout/plot.py $(LAYOUT) doc/offset_core.png
