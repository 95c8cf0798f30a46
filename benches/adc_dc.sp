quanta-sentry adc_dc: one piece of the dc run, three dc inputs after a dropped first conversion
* tools/adc_dc.py runs the inputs as parallel pieces of this deck, each with its own reset, and
* puts the models, the cells, the piece's differential inputs level1 to level3, load_code and
* the controller's delays after this title. load_code holds the codes that the real-number model
* learned at the same corner, loaded with all done flags through the load port at the first
* sampling edge, so no calibration cycle runs

.include $ROOT/spice/sar_adc.spice
.include $ROOT/benches/converter.spice
.param period={1/fsample}
.param load_code_late=0 load_switch=1
.param cal_on=1 load_done=7 tm_on=0 tm_sel_value=3 tm_inj_value=0

* sample clock, reset, start and load
vclk clk 0 pulse(0 {vdd} 100n 60p 60p {period/2} {period})
vreset reset 0 pwl(0 0 5n 0 5.1n {vdd} 40n {vdd} 40.1n 0)
vstart start 0 {vdd}
vload cal_load 0 pwl(0 {vdd} {100n+period/4} {vdd} {100.1n+period/4} 0)

* differential input about 0.45 V: zero for the dropped conversion, then one level per
* conversion, changed 5 ns after each sampling edge
vin_p source_p 0 pwl(0 0.45 {105n} 0.45
+ {106n} {0.45+level1/2} {105n+period} {0.45+level1/2}
+ {106n+period} {0.45+level2/2} {105n+2*period} {0.45+level2/2}
+ {106n+2*period} {0.45+level3/2})
vin_n source_n 0 pwl(0 0.45 {105n} 0.45
+ {106n} {0.45-level1/2} {105n+period} {0.45-level1/2}
+ {106n+period} {0.45-level2/2} {105n+2*period} {0.45-level2/2}
+ {106n+2*period} {0.45-level3/2})
rsource_p source_p vinp 200
rsource_n source_n vinn 200

.save v(clk) v(eoc) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2)
+ v(code1) v(code0) v(source_p) v(source_n)
* start from zero charge: the floating top plates and middle nodes defeat the operating point
.tran 0.1n {100n+4*period} uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata adc_dc.dat clk eoc code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 source_p source_n
.endc
.end
