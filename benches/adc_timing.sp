quanta-sentry adc_timing: one piece of the decision margin run, with the c256 calibration flip
* tools/adc_timing.py runs two pieces of this deck in parallel and puts the models, the cells,
* the controller's delays and load_code after this title. c64 and c128 are loaded done so that
* c256 is calibrated, with its code loaded 3 LSB too large (+6) in one piece and 3 LSB too small
* (-6) in the other. inputs of +-0.7 mV give the c256 patterns 100000 and 011111, so conversions
* 1 and 2 flip

.include $ROOT/spice/sar_adc.spice
.include $ROOT/benches/converter.spice
.param period={1/fsample}
.param cal_on=1 load_done=3 tm_on=0 tm_sel_value=3 tm_inj_value=0
.param load_code_late=0 load_switch=1

* load at the first sampling edge
vload cal_load 0 pwl(0 {vdd} {100n+period/4} {vdd} {100.1n+period/4} 0)

* sample clock, reset and start
vclk clk 0 pulse(0 {vdd} 100n 60p 60p {period/2} {period})
vreset reset 0 pwl(0 0 5n 0 5.1n {vdd} 40n {vdd} 40.1n 0)
vstart start 0 {vdd}

* differential input per conversion: 0, +0.7, -0.7 mV
vin_p source_p 0 pwl(0 0.45
+ {105n} 0.45 {106n} 0.45035 {105n+period} 0.45035 {106n+period} 0.44965)
vin_n source_n 0 pwl(0 0.45
+ {105n} 0.45 {106n} 0.44965 {105n+period} 0.44965 {106n+period} 0.45035)
rsource_p source_p vinp 200
rsource_n source_n vinn 200

.save v(clk) v(valid) v(comp) v(cal_cycle) v(xadc.top_p) v(xadc.top_n) v(source_p) v(source_n)
* start from zero charge: the floating top plates and middle nodes defeat the operating point
.tran 0.1n {100.5n+3*period} uic

.control
set num_threads=1
run
let top_p = v(xadc.top_p)
let top_n = v(xadc.top_n)
set wr_singlescale
set wr_vecnames
wrdata adc_timing.dat clk valid comp cal_cycle top_p top_n source_p source_n
.endc
.end
