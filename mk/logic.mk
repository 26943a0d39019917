# Logic: lint, synthesis check, Icarus testbenches and the Verilated library for the model
RTL_LOGIC = $(RTL_MODULATOR) rtl/reset_sync.sv rtl/bit_sync.sv rtl/gray_count_sync.sv \
  rtl/divider_domain.sv rtl/pll_registers.sv rtl/lock_detector.sv rtl/sequencer.sv rtl/pll_logic.sv
LOGIC_BUILD = build/logic
LOGIC_VERILATED = $(LOGIC_BUILD)/verilated
VERILATOR_ROOT_DIR := $(shell verilator --getenv VERILATOR_ROOT 2>/dev/null)

# For the model's link line
LOGIC_VERILATED_LIBS = $(LOGIC_VERILATED)/Vpll_logic__ALL.a $(LOGIC_VERILATED)/libverilated.a
LOGIC_VERILATED_INCLUDES = -I$(LOGIC_VERILATED) -I$(VERILATOR_ROOT_DIR)/include \
  -I$(VERILATOR_ROOT_DIR)/include/vltstd

.PHONY: logic-test logic-lint logic-verilated

logic-test: logic-lint $(LOGIC_BUILD)/pll_registers_tb.vvp $(LOGIC_BUILD)/pll_logic_reset_tb.vvp \
  $(LOGIC_BUILD)/pll_sequence_tb.vvp
	vvp -n $(LOGIC_BUILD)/pll_registers_tb.vvp
	vvp -n $(LOGIC_BUILD)/pll_sequence_tb.vvp
	@result=$$(vvp -n $(LOGIC_BUILD)/pll_logic_reset_tb.vvp); status=$$?; echo "$$result"; \
	  [ $$status -eq 0 ] && [ "$$result" = "reset_unknowns = 0" ]

logic-lint: $(RTL_LOGIC)
	verilator --lint-only -Wall --top-module pll_logic $(RTL_LOGIC)
	yosys -q -p 'read_slang $(RTL_LOGIC) --top pll_logic; hierarchy -check -top pll_logic; proc; check -assert'

$(LOGIC_BUILD)/pll_registers_tb.vvp: rtl/modulator_pkg.sv rtl/pll_registers.sv tests/rtl/pll_registers_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

$(LOGIC_BUILD)/pll_logic_reset_tb.vvp: $(RTL_LOGIC) tests/rtl/pll_logic_reset_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

$(LOGIC_BUILD)/pll_sequence_tb.vvp: $(RTL_LOGIC) tests/rtl/pll_sequence_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

# Static library with the class Vpll_logic
logic-verilated: $(LOGIC_VERILATED)/Vpll_logic__ALL.a

$(LOGIC_VERILATED)/Vpll_logic__ALL.a: $(RTL_LOGIC)
	@mkdir -p $(@D)
	verilator --cc --build -j 2 -Wall --top-module pll_logic --prefix Vpll_logic \
	  -Mdir $(LOGIC_VERILATED) -CFLAGS "-O2 -fPIC" $(RTL_LOGIC)
