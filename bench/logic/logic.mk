LOGIC_RTL := $(sort $(wildcard rtl/*.sv))
LOGIC_SOURCES := $(sort $(wildcard bench/logic/*.cpp))
LOGIC_HEADERS := $(wildcard bench/logic/*.hpp) model/link.hpp
LOGIC_MODEL ?= build/lib/libgalena-model.a
LOGIC_TARGETS := build/bin/galena-logic build/logic/reset_tb.vvp build/logic/fifo_reset_tb.vvp

LOGIC_VERILATOR_FLAGS := --cc --exe --build -j 2 -O3 --no-timing --top-module galena_logic \
	-Wall -Wno-fatal -Wno-DECLFILENAME -Wno-PINCONNECTEMPTY -Wno-UNUSEDSIGNAL -Wno-SYNCASYNCNET

build/bin/galena-logic: $(LOGIC_RTL) $(LOGIC_SOURCES) $(LOGIC_HEADERS) $(LOGIC_MODEL)
	@mkdir -p build/logic/verilated build/bin
	@# verilator's own make does not see the model library, so its old link would be kept
	rm -f build/logic/verilated/galena-logic
	verilator $(LOGIC_VERILATOR_FLAGS) --Mdir build/logic/verilated -o galena-logic \
		-CFLAGS "-O2 -std=c++17 -I$(CURDIR)/model -I$(CURDIR)/bench/logic" \
		-LDFLAGS "$(abspath $(LOGIC_MODEL))" \
		-MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O1" \
		$(LOGIC_RTL) $(abspath $(LOGIC_SOURCES)) > build/logic/verilator.log 2>&1 \
		|| { tail -40 build/logic/verilator.log; exit 1; }
	cp build/logic/verilated/galena-logic $@

build/logic/reset_tb.vvp: $(LOGIC_RTL) bench/logic/reset_tb.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s reset_tb $(LOGIC_RTL) bench/logic/reset_tb.sv > build/logic/iverilog.log 2>&1 \
		|| { grep -v 'constant selects' build/logic/iverilog.log; exit 1; }

build/logic/fifo_reset_tb.vvp: rtl/rd_fifo.sv bench/logic/fifo_reset_tb.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s fifo_reset_tb rtl/rd_fifo.sv bench/logic/fifo_reset_tb.sv > build/logic/iverilog_fifo.log 2>&1 \
		|| { grep -v 'constant selects' build/logic/iverilog_fifo.log; exit 1; }
