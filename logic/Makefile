# Avert logic builds

ROOT     := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
LOGIC    := $(ROOT)/logic
BUILD    := $(ROOT)/build/logic
TESTS    := $(ROOT)/tests/logic
PYTHON   ?= python3

STDCELL  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIB_TYP  := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
LIB_SLOW := $(STDCELL)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
LIB_FAST := $(STDCELL)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
CELLS_V  := $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v

MODULES  := registers reset_synchronizer prescaler reference_monitor coarse_tune tdc_decoder weighted_count loop_filter \
            lock_detector gain_calibration bridge_clocks bridge_decimator setpoint_learning fll dco_code sequencer avert_logic
SOURCES  := $(MODULES:%=$(LOGIC)/%.sv)
NETLIST  := $(BUILD)/avert_logic.v

# Power replay: VCDs of the run's ports, the scope that holds them (empty for
# the top level, as eprvcd writes), and how one port bit is named
VCD          ?=
SCOPE        ?= avert_logic
NAMES        ?= {name}[{bit}]
OUTPUT_NAMES ?=

# abc hangs when TMPDIR is a long path.
export TMPDIR := /tmp

.PHONY: all cosim cosim-check lint synth timing power power-check test reset clean

all: lint cosim synth test

# Shared library for d_cosim
cosim: $(BUILD)/avert_cosim.so

# vlnggen names its output after the first .v argument, so the wrapper is
# linked in under that suffix. The register file sees no sclk edge in a run
# and resetb starts low, so --x-initial-edge is needed for its reset to load
# the fields that the wrapper does not preset.
$(BUILD)/avert_cosim.so: $(SOURCES) $(LOGIC)/avert_cosim.sv $(LOGIC)/cosim_ports.txt $(LOGIC)/check_cosim_build.py $(LOGIC)/Makefile
	@echo "building $@"
	@mkdir -p $(BUILD)
	@rm -rf $(BUILD)/avert_cosim_obj_dir $@
	@ln -sf $(LOGIC)/avert_cosim.sv $(BUILD)/avert_cosim.v
	cd $(BUILD) && ngspice vlnggen -- --top-module avert_cosim --x-initial-edge --build-jobs 2 \
		$(SOURCES) avert_cosim.v > cosim_build.log 2>&1
	@test -f $@ || { tail -20 $(BUILD)/cosim_build.log; exit 1; }
	$(PYTHON) $(LOGIC)/check_cosim_build.py $(BUILD)/avert_cosim_obj_dir $(LOGIC)/avert_cosim.sv $(LOGIC)/cosim_ports.txt

cosim-check: cosim
	$(PYTHON) $(TESTS)/cosim_check.py

# Lint the logic alone, then the wrapper. Verilator reads the wrapper's force
# of the register fields as a reset path, which cosim_waivers.vlt allows.
lint:
	verilator --lint-only -Wall --top-module avert_logic $(SOURCES)
	verilator --lint-only -Wall --top-module avert_cosim $(LOGIC)/cosim_waivers.vlt $(SOURCES) $(LOGIC)/avert_cosim.sv
	@echo "lint clean"

# Gate-level netlist on the typical Liberty
synth: $(NETLIST)

$(NETLIST): $(SOURCES) $(LOGIC)/synth.tcl $(LOGIC)/abc_speed.script
	@echo "synthesising avert_logic"
	@mkdir -p $(BUILD)
	cd $(BUILD) && LOGIC=$(LOGIC) LIBERTY=$(LIB_TYP) NETLIST=$@ yosys -q -l synth.log -c $(LOGIC)/synth.tcl
	@awk '/ cells$$/ {print "cells =", $$1} /Chip area for module/ {print "area_um2 =", $$NF}' $(BUILD)/synth_summary.txt

# Pre-layout slack at the slow and fast corners with a 5 % derate
timing: $(NETLIST)
	@CORNER=slow LIBERTY=$(LIB_SLOW) NETLIST=$(NETLIST) sta -no_splash -exit $(LOGIC)/timing.tcl > $(BUILD)/timing_slow.log
	@CORNER=fast LIBERTY=$(LIB_FAST) NETLIST=$(NETLIST) sta -no_splash -exit $(LOGIC)/timing.tcl > $(BUILD)/timing_fast.log
	@grep -h "slack_ns" $(BUILD)/timing_slow.log $(BUILD)/timing_fast.log

# Power from a run's activity, or from a fixed activity without VCD
power: $(NETLIST)
	$(PYTHON) $(LOGIC)/power.py --netlist $(NETLIST) --liberty $(LIB_TYP) --cells $(CELLS_V) \
		--ports $(LOGIC)/cosim_ports.txt --build $(BUILD) \
		$(if $(VCD),--vcd $(VCD) --scope '$(SCOPE)' --names '$(NAMES)' $(if $(OUTPUT_NAMES),--output-names '$(OUTPUT_NAMES)'))

# Replay the smoke bench's closed-loop case through the power flow
power-check: $(NETLIST)
	@mkdir -p $(BUILD)
	iverilog -g2012 -Wall -Wno-timescale -o $(BUILD)/smoke.vvp -s smoke_bench $(SOURCES) $(TESTS)/smoke_bench.sv
	vvp -n $(BUILD)/smoke.vvp +vcd=$(BUILD)/smoke_loop.vcd
	$(PYTHON) $(LOGIC)/power.py --netlist $(NETLIST) --liberty $(LIB_TYP) --cells $(CELLS_V) \
		--ports $(LOGIC)/cosim_ports.txt --build $(BUILD) --vcd $(BUILD)/smoke_loop.vcd --scope dut

# Smoke bench
test:
	@mkdir -p $(BUILD)
	iverilog -g2012 -Wall -Wno-timescale -o $(BUILD)/smoke.vvp -s smoke_bench $(SOURCES) $(TESTS)/smoke_bench.sv
	vvp -n $(BUILD)/smoke.vvp

# Reset test: X or Z outputs after reset
reset:
	@mkdir -p $(BUILD)
	iverilog -g2012 -Wall -Wno-timescale -o $(BUILD)/reset.vvp -s reset_test $(SOURCES) $(TESTS)/reset_test.sv
	vvp -n $(BUILD)/reset.vvp | tee $(BUILD)/reset.log
	@grep -q "^unknown_outputs = [0-9]" $(BUILD)/reset.log || { echo "reset test printed no figure"; exit 1; }

clean:
	rm -rf $(BUILD)
