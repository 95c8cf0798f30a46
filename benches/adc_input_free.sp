quanta-sentry adc_input_free: forced comparisons of the input-free calibration on c256
* start stays low, so the controller calibrates without the input: it holds the top plates,
* equalizes them between conversions and forces the c256 pattern in every conversion. the first
* edge after reset enables calibration, the second opens the switches and the third starts the
* first input-free conversion. c64 and c128 are loaded done; c256's code is loaded 3 LSB too
* large (+6) at the first sampling edge and 3 LSB too small (-6) at the fifth. the input sits
* at +0.3 V differential throughout. tools/adc_input_free.py puts the models, the cells and
* the controller's delays after this title

.include $ROOT/spice/sar_adc.spice
.include $ROOT/benches/converter.spice
.param period={1/fsample}
.param cal_on=1 load_done=3 tm_on=0 tm_sel_value=3 tm_inj_value=0
.param load_code={6*1024} load_code_late={26*1024} load_switch={100n+3.75*period}

* loads at the first and fifth sampling edges
vload cal_load 0 pwl(0 {vdd} {100n+period/4} {vdd} {100.1n+period/4} 0
+ {100n+3.75*period} 0 {100.1n+3.75*period} {vdd} {100n+4.25*period} {vdd} {100.1n+4.25*period} 0)

* sample clock, reset; start held low
vclk clk 0 pulse(0 {vdd} 100n 60p 60p {period/2} {period})
vreset reset 0 pwl(0 0 5n 0 5.1n {vdd} 40n {vdd} 40.1n 0)
vstart start 0 0

vin_p source_p 0 0.6
vin_n source_n 0 0.3
rsource_p source_p vinp 200
rsource_n source_n vinn 200

.save v(clk) v(valid) v(comp) v(dp9) v(sample) v(busy) v(equalize) v(eoc) v(xadc.top_p) v(xadc.top_n)
* start from zero charge: the floating top plates and middle nodes defeat the operating point
.tran 0.1n {100.5n+7*period} uic

.control
set num_threads=1
run
let top_p = v(xadc.top_p)
let top_n = v(xadc.top_n)
set wr_singlescale
set wr_vecnames
wrdata adc_input_free.dat clk valid comp dp9 sample busy equalize eoc top_p top_n
.endc
.end
