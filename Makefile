# khogro flow

SIGNOFF ?= signoff
CONFIG := signoff/khogro.toml
BUILD := build
COSIM := $(BUILD)/cosim/khogro_cosim.so
RTL := rtl/khogro_reading.sv rtl/khogro_logic.sv rtl/khogro_cosim.sv

.PHONY: all cosim logic convert test signoff clean

all: cosim

# Build the cosimulation library with Verilator
cosim: $(COSIM)

$(COSIM): $(RTL)
	@echo "building $@"
	rm -rf $(BUILD)/cosim
	mkdir -p $(BUILD)/cosim
	cp rtl/khogro_reading.sv rtl/khogro_logic.sv $(BUILD)/cosim/
	# Name the wrapper .v, because vlnggen takes the library name from the first .v file
	cp rtl/khogro_cosim.sv $(BUILD)/cosim/khogro_cosim.v
	cd $(BUILD)/cosim && ngspice vlnggen -- --top-module khogro_cosim khogro_cosim.v khogro_logic.sv khogro_reading.sv > vlnggen.log 2>&1
	test -f $@

# Run the behavioural logic testbench in Icarus
logic:
	mkdir -p $(BUILD)/logic
	iverilog -g2012 -o $(BUILD)/logic/logic_tb rtl/khogro_reading.sv rtl/khogro_logic.sv tests/logic_tb.sv
	vvp -n $(BUILD)/logic/logic_tb +lag_offset=5 | tee $(BUILD)/logic/logic_tb_late.log
	grep -q "^0 failures" $(BUILD)/logic/logic_tb_late.log
	vvp -n $(BUILD)/logic/logic_tb +lag_offset=-5 | tee $(BUILD)/logic/logic_tb_early.log
	grep -q "^0 failures" $(BUILD)/logic/logic_tb_early.log

# Convert 2.000 ns intervals at the typical corner
convert: cosim layout
	$(SIGNOFF) sim $(CONFIG) convert --corner tt

# Run every test and the whole sign-off
test: cosim layout
	tclsh tests/run.tcl

signoff: cosim layout
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf $(BUILD)

# Draw the osc core in Magic from the kit's device generators
.PHONY: layout

layout:
	mkdir -p $(BUILD)/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/osc.tcl < /dev/null
	test -f $(BUILD)/layout/osc.gds
