TRACE_TOP := tb/sar_ctrl_trace.sv
ACTIVITY ?= build/trace/sar_ctrl.vcd
ACTIVITY_SCOPE ?= sar_ctrl_trace/tb/dut

.PHONY: flow activity

# the logic_flow bench reads this activity
all: activity

# the controller through the stock OpenROAD flow, with its figures
flow: $(ACTIVITY)
	python3 tools/logic_flow.py --activity $(ACTIVITY) --scope $(ACTIVITY_SCOPE)

# first cut of the activity: the controller testbench with calibration running
activity: build/trace/sar_ctrl.vcd

build/trace/sar_ctrl_trace: $(RTL_SOURCES) $(CONTROLLER_TB) $(TRACE_TOP)
	mkdir -p build/trace
	verilator --binary --timing --trace -j 2 --timescale 1ns/1ps -Wno-ZERODLY \
	  --top-module sar_ctrl_trace --Mdir build/trace/obj -o ../sar_ctrl_trace \
	  $(RTL_SOURCES) $(CONTROLLER_TB) $(TRACE_TOP)

build/trace/sar_ctrl.vcd: build/trace/sar_ctrl_trace
	build/trace/sar_ctrl_trace +vcd=$@.tmp | tee build/trace/sar_ctrl_trace.log
	grep -q '^activity window' build/trace/sar_ctrl_trace.log
	mv $@.tmp $@
