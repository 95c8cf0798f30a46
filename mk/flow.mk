# listed here because mk/rtl.mk is read after this file
ACTIVITY_SOURCES := rtl/sar_cal.sv rtl/sar_ctrl.sv model/sar_adc_model.sv model/sar_adc_activity.sv
ACTIVITY ?= build/activity/sar_adc_activity.vcd
ACTIVITY_SCOPE ?= sar_adc_activity/adc/controller

.PHONY: flow activity

# the logic_flow bench reads this activity
all: activity

# the controller through the stock OpenROAD flow, with its figures
flow: $(ACTIVITY)
	python3 tools/logic_flow.py --activity $(ACTIVITY) --scope $(ACTIVITY_SCOPE)

# the model converting a sine with calibration running
activity: $(ACTIVITY)

build/activity/sar_adc_activity: $(ACTIVITY_SOURCES)
	mkdir -p build/activity
	verilator --binary --timing --trace -j 2 --timescale 1ns/1ps -Wno-ZERODLY \
	  --top-module sar_adc_activity --Mdir build/activity/obj -o ../sar_adc_activity \
	  $(ACTIVITY_SOURCES)

$(ACTIVITY): build/activity/sar_adc_activity model/activity.params
	build/activity/sar_adc_activity +model_parameters=model/activity.params +vcd=$@.tmp \
	  | tee build/activity/sar_adc_activity.log
	grep -q '^activity window' build/activity/sar_adc_activity.log
	mv $@.tmp $@
