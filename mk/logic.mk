LOGIC_SOURCES := rtl/sar_cal.sv rtl/sar_ctrl.sv model/sar_adc_model.sv

.PHONY: logic logic-bench

# the logic_bench row runs both
all: logic

logic: build/logic/logic_bench build/logic/logic_bench.vvp build/logic/logic_reset.vvp

build/logic/logic_bench: $(LOGIC_SOURCES) tb/logic_bench_tb.sv tb/bench_steps.svh
	mkdir -p build/logic
	verilator --binary --timing -j 2 --timescale 1ns/1ps -Wno-ZERODLY -Itb \
	  --top-module logic_bench_tb --Mdir build/logic/obj -o ../logic_bench $(filter %.sv,$^)

# the pin trials again, where unknown bits can show
build/logic/logic_bench.vvp: $(LOGIC_SOURCES) tb/logic_bench_tb.sv tb/bench_steps.svh
	mkdir -p build/logic
	iverilog -g2012 -Wno-timescale -I tb -o $@ -s logic_bench_tb $(filter %.sv,$^)

build/logic/logic_reset.vvp: $(LOGIC_SOURCES) tb/logic_reset_tb.sv
	mkdir -p build/logic
	iverilog -g2012 -Wno-timescale -o $@ -s logic_reset_tb $^

logic-bench: logic
	signoff sim $(CONFIG) logic_bench --corner tt
