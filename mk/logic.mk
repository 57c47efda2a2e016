# Trim logic build and tests

IVERILOG ?= iverilog
VVP ?= vvp
VERILATOR ?= verilator
NGSPICE ?= ngspice
YOSYS ?= yosys

LOGIC_BUILD := build/logic
LOGIC_RTL := logic/trim_sar.sv
LOGIC_COSIM_SOURCES := logic/trim_sar_cosim.sv $(LOGIC_RTL)
LOGIC_COSIM_LIB := $(LOGIC_BUILD)/trim_sar_cosim.so
LOGIC_SMOKE_DECK := tests/cases/cosim_smoke.sp

.PHONY: logic logic-test logic-test-verilator logic-lint logic-synth logic-smoke logic-bench

logic: $(LOGIC_COSIM_LIB)

# Build the d_cosim library with vlnggen in a fresh folder. vlnggen names
# its output after the first argument that ends in .v, so with .sv sources
# it writes a bare ".so", which is renamed here. It also exits 0 when
# Verilator fails, so the file is tested before it is moved.
$(LOGIC_COSIM_LIB): $(LOGIC_COSIM_SOURCES) mk/logic.mk
	rm -rf $(LOGIC_BUILD)/vlnggen $@
	mkdir -p $(LOGIC_BUILD)/vlnggen
	cd $(LOGIC_BUILD)/vlnggen && $(NGSPICE) vlnggen -- --top-module trim_sar_cosim \
		$(abspath $(LOGIC_COSIM_SOURCES)) > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	@test -f $(LOGIC_BUILD)/vlnggen/.so \
		|| { cat $(LOGIC_BUILD)/vlnggen/vlnggen.log; echo "vlnggen made no library"; exit 1; }
	mv $(LOGIC_BUILD)/vlnggen/.so $@
	@echo "built $@"

$(LOGIC_BUILD)/tb_trim_sar.vvp: logic/tb_trim_sar.sv $(LOGIC_RTL)
	@mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -o $@ $^

$(LOGIC_BUILD)/tb_reset.vvp: logic/tb_reset.sv $(LOGIC_RTL)
	@mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -o $@ $^

logic-test: $(LOGIC_BUILD)/tb_trim_sar.vvp $(LOGIC_BUILD)/tb_reset.vvp
	$(VVP) -n $(LOGIC_BUILD)/tb_trim_sar.vvp
	$(VVP) -n $(LOGIC_BUILD)/tb_reset.vvp

# The configuration's logic bench: the trim logic around the real-number model
# (failures) and the reset test (unknowns), built afresh in LOGIC_WORK and
# printing their counts as figures
LOGIC_WORK ?= $(LOGIC_BUILD)/bench
MODEL_SOURCES := $(filter-out model/tb_%.sv,$(wildcard model/*.sv))

logic-bench:
	rm -rf $(LOGIC_WORK)/receiver.vvp $(LOGIC_WORK)/reset.vvp
	mkdir -p $(LOGIC_WORK)
	$(IVERILOG) -g2012 -o $(LOGIC_WORK)/receiver.vvp logic/tb_receiver.sv $(MODEL_SOURCES) $(LOGIC_RTL)
	$(IVERILOG) -g2012 -o $(LOGIC_WORK)/reset.vvp logic/tb_reset.sv $(LOGIC_RTL)
	$(VVP) -n $(LOGIC_WORK)/receiver.vvp +count_only
	$(VVP) -n $(LOGIC_WORK)/reset.vvp +count_only

$(LOGIC_BUILD)/verilator/Vtb_trim_sar: logic/tb_trim_sar.sv $(LOGIC_RTL)
	rm -rf $(LOGIC_BUILD)/verilator
	$(VERILATOR) --binary --timing -Wall -Wno-DECLFILENAME --top-module tb_trim_sar \
		--Mdir $(LOGIC_BUILD)/verilator $^ > $(LOGIC_BUILD)/verilator.log 2>&1 \
		|| { cat $(LOGIC_BUILD)/verilator.log; exit 1; }

logic-test-verilator: $(LOGIC_BUILD)/verilator/Vtb_trim_sar
	$<

logic-lint:
	$(VERILATOR) --lint-only -Wall --top-module trim_sar_cosim $(LOGIC_COSIM_SOURCES)

logic-synth:
	@mkdir -p $(LOGIC_BUILD)
	$(YOSYS) -q -l $(LOGIC_BUILD)/synth.log -p "read_slang $(LOGIC_RTL); synth -top trim_sar; stat"
	@if grep -E '[$$]_?(DLATCH|dlatch)' $(LOGIC_BUILD)/synth.log; then echo "latch inferred"; exit 1; fi
	@grep -E '^ +[0-9]+ +cells$$' $(LOGIC_BUILD)/synth.log | tail -1

# Run the smoke deck from its own folder, with $ROOT written in as signoff does
logic-smoke: $(LOGIC_COSIM_LIB) $(LOGIC_SMOKE_DECK)
	rm -rf $(LOGIC_BUILD)/smoke
	mkdir -p $(LOGIC_BUILD)/smoke
	sed -e 's|$$ROOT|$(CURDIR)|g' $(LOGIC_SMOKE_DECK) > $(LOGIC_BUILD)/smoke/cosim_smoke.sp
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(LOGIC_BUILD)/smoke/
	cd $(LOGIC_BUILD)/smoke && PDK=ihp-sg13g2 $(NGSPICE) -b cosim_smoke.sp > run.log 2>&1 \
		|| { cat run.log; exit 1; }
	@cat $(LOGIC_BUILD)/smoke/run.log
