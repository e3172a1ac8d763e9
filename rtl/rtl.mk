# PLL control logic targets

# Keep the includer's default goal, because the first rule below would
# otherwise become the default of the top Makefile.
RTL_SAVED_GOAL := $(.DEFAULT_GOAL)

IVERILOG ?= iverilog
VVP ?= vvp
VERILATOR ?= verilator
YOSYS ?= yosys
NGSPICE ?= ngspice

RTL_BUILD ?= build/rtl
RTL_SOURCES := rtl/pll_ctrl.sv
RTL_COSIM_VVP := $(RTL_BUILD)/pll_ctrl_cosim.vvp
RTL_RESET_VVP := $(RTL_BUILD)/logic_reset_tb.vvp
RTL_IVERILOG_FLAGS := -g2012 -Wall -Wno-timescale

# corner: section, supply, temperature
RTL_CORNER_tt := tt 1.8 27
RTL_CORNER_ss := ss 1.71 125
RTL_CORNER_ff := ff 1.89 -40

.PHONY: rtl-lint rtl-cosim logic-reset cosim-dev cosim-dev-corners

# check that the RTL lints and synthesises
rtl-lint: $(RTL_SOURCES)
	$(VERILATOR) --lint-only -Wall $(RTL_SOURCES)
	$(YOSYS) -q -m slang -p "read_slang $(RTL_SOURCES); synth -top pll_ctrl; check -assert"

# build the d_cosim image
rtl-cosim: $(RTL_COSIM_VVP)

$(RTL_COSIM_VVP): rtl/pll_ctrl_cosim.sv $(RTL_SOURCES)
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) $(RTL_IVERILOG_FLAGS) -s pll_ctrl_cosim -o $@ rtl/pll_ctrl_cosim.sv $(RTL_SOURCES)

# run the reset and datapath testbench
logic-reset: $(RTL_RESET_VVP)
	$(VVP) -n $(RTL_RESET_VVP)

$(RTL_RESET_VVP): benches/logic_reset_tb.sv $(RTL_SOURCES)
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) $(RTL_IVERILOG_FLAGS) -s logic_reset_tb -o $@ benches/logic_reset_tb.sv $(RTL_SOURCES)

# run the co-simulation link bench at one corner
cosim-dev: cosim-dev-tt

cosim-dev-corners: cosim-dev-ss cosim-dev-ff

# The deck finds the image and the register file in its own run folder,
# so each corner gets a folder with a copy of both and its .spiceinit.
cosim-dev-%: $(RTL_COSIM_VVP) benches/cosim_dev.sp benches/cosim_dev.vec
	$(if $(RTL_CORNER_$*),,$(error unknown corner $*))
	rm -rf $(RTL_BUILD)/cosim_$*
	mkdir -p $(RTL_BUILD)/cosim_$*
	printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > $(RTL_BUILD)/cosim_$*/.spiceinit
	cp $(RTL_COSIM_VVP) benches/cosim_dev.vec $(RTL_BUILD)/cosim_$*/
	set -- $(RTL_CORNER_$*); sed -e "s/sky130.lib.spice tt$$/sky130.lib.spice $$1/" \
	    -e "s/^.param vsup=1.8$$/.param vsup=$$2/" -e "s/^.temp 27$$/.temp $$3/" \
	    benches/cosim_dev.sp > $(RTL_BUILD)/cosim_$*/cosim_dev.sp
	cd $(RTL_BUILD)/cosim_$* && { $(NGSPICE) -b cosim_dev.sp > cosim_dev.log 2>&1; \
	    status=$$?; echo "cosim_dev: corner $*"; grep -E '^(cosim_dev|FAIL)' cosim_dev.log; exit $$status; }

.DEFAULT_GOAL := $(RTL_SAVED_GOAL)
