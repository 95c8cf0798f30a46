RTL_SOURCES := rtl/sar_cal.sv rtl/sar_ctrl.sv
COSIM_WRAPPER := tb/sar_ctrl_cosim.v
CONTROLLER_TB := tb/sar_ctrl_tb.sv
BENCH_STEPS := tb/bench_steps.svh

.PHONY: tb tb-icarus lint cosim

# the whole-converter benches load this library
all: cosim

cosim: build/cosim/sar_ctrl_cosim.so

build/cosim/sar_ctrl_cosim.so: $(RTL_SOURCES) $(COSIM_WRAPPER)
	mkdir -p build/cosim
	cd build/cosim && ngspice -- vlnggen -sv --timescale 1ns/1ps --top-module sar_ctrl_cosim \
	  $(addprefix $(CURDIR)/,$(RTL_SOURCES) $(COSIM_WRAPPER))
	test -f $@

# the RTL carries no timescale of its own
build/tb/sar_ctrl_tb: $(RTL_SOURCES) $(CONTROLLER_TB) $(BENCH_STEPS)
	mkdir -p build/tb
	verilator --binary --timing -j 2 --timescale 1ns/1ps -Wno-ZERODLY -Itb \
	  --top-module sar_ctrl_tb --Mdir build/tb/obj -o ../sar_ctrl_tb \
	  $(RTL_SOURCES) $(CONTROLLER_TB)

tb: build/tb/sar_ctrl_tb
	build/tb/sar_ctrl_tb | tee build/tb/sar_ctrl_tb.log
	grep -q '^[0-9]* passed, 0 failed$$' build/tb/sar_ctrl_tb.log

# same bench in Icarus, about forty times slower
tb-icarus: $(RTL_SOURCES) $(CONTROLLER_TB) $(BENCH_STEPS)
	mkdir -p build/tb
	iverilog -g2012 -Wall -Wno-timescale -I tb -o build/tb/sar_ctrl_tb.vvp -s sar_ctrl_tb \
	  $(RTL_SOURCES) $(CONTROLLER_TB)
	vvp -n build/tb/sar_ctrl_tb.vvp | tee build/tb/sar_ctrl_tb_icarus.log
	grep -q '^[0-9]* passed, 0 failed$$' build/tb/sar_ctrl_tb_icarus.log

lint:
	verilator --lint-only -Wall --top-module sar_ctrl $(RTL_SOURCES)
	yosys -q -p "read_slang $(RTL_SOURCES) --top sar_ctrl; synth -top sar_ctrl; check -assert"
