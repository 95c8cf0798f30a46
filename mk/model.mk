MODEL_SOURCES := rtl/sar_cal.sv rtl/sar_ctrl.sv model/sar_adc_model.sv model/model_bench.sv

.PHONY: model

# the model's command benches run this binary
all: model

model: build/model/model_bench

build/model/model_bench: $(MODEL_SOURCES)
	mkdir -p build/model
	verilator --binary --timing -j 2 --timescale 1ns/1ps -Wno-ZERODLY -Wno-BLKSEQ -Wno-TIMESCALEMOD \
	  --top-module model_bench --Mdir build/model/obj -o ../model_bench $(MODEL_SOURCES)
	test -x $@
