# Logic build and self-test, included by the top Makefile and run from the project root

RTL_IVERILOG ?= iverilog
RTL_VVP      ?= vvp
RTL_BUILD    := build/rtl
RTL_SOURCES  := rtl/oshen_tick_regs.sv rtl/oshen_tick_track.sv rtl/oshen_tick_seq.sv rtl/oshen_tick_count.sv \
                rtl/oshen_tick_logic.sv
RTL_COSIM    := $(RTL_BUILD)/oshen_tick_cosim.vvp
RTL_TB       := tests/cases/logic/oshen_tick_logic_tb.sv
RTL_TB_VVP   := $(RTL_BUILD)/oshen_tick_logic_tb.vvp
RTL_CHECK_LOG := $(RTL_BUILD)/rtl-check.log

.PHONY: logic-lib rtl-check

# d_cosim image for ivlng
logic-lib: $(RTL_COSIM)

$(RTL_COSIM): $(RTL_SOURCES) rtl/oshen_tick_cosim.sv
	mkdir -p $(RTL_BUILD)
	$(RTL_IVERILOG) -g2012 -Wall -s oshen_tick_cosim -o $@ $^

# Icarus self-test
# vvp's status and the closing line are both checked, so a run that stops
# early without printing its count fails too.
rtl-check: $(RTL_TB_VVP)
	$(RTL_VVP) -N $(RTL_TB_VVP) > $(RTL_CHECK_LOG); status=$$?; \
	cat $(RTL_CHECK_LOG); \
	test $$status -eq 0 && grep -Eq '^[1-9][0-9]* passed, 0 failed$$' $(RTL_CHECK_LOG)

$(RTL_TB_VVP): $(RTL_SOURCES) $(RTL_TB)
	mkdir -p $(RTL_BUILD)
	$(RTL_IVERILOG) -g2012 -Wall -s oshen_tick_logic_tb -o $@ $^
