quanta-sentry adc_dc: 16 dc inputs across +-0.9 V and two beyond range, one per sample period
* calibration codes: until the real-number model exists, zero codes and all done flags are
* loaded through the load port at the first sampling edge, so no calibration cycle runs

.include $ROOT/spice/sar_adc.spice
.include $ROOT/benches/converter.spice
.param period={1/fsample}
.param load_code_late=0 load_switch=1
.param cal_on=1 load_code=0 load_done=7 tm_on=0 tm_sel_value=3 tm_inj_value=0

* sample clock, reset, start and load
vclk clk 0 pulse(0 {vdd} 100n 60p 60p {period/2} {period})
vreset reset 0 pwl(0 0 5n 0 5.1n {vdd} 40n {vdd} 40.1n 0)
vstart start 0 {vdd}
vload cal_load 0 pwl(0 {vdd} {100n+period/4} {vdd} {100.1n+period/4} 0)

* differential input: one level per conversion, changed 5 ns after each sampling edge
vin_p source_p 0 pwl(
+ 0 0.450000 {105n+0*period} 0.450000 {106n+0*period} 0.025000 {105n+1*period} 0.025000
+ {106n+1*period} 0.081667 {105n+2*period} 0.081667 {106n+2*period} 0.138333 {105n+3*period} 0.138333
+ {106n+3*period} 0.195000 {105n+4*period} 0.195000 {106n+4*period} 0.251667 {105n+5*period} 0.251667
+ {106n+5*period} 0.308333 {105n+6*period} 0.308333 {106n+6*period} 0.365000 {105n+7*period} 0.365000
+ {106n+7*period} 0.421667 {105n+8*period} 0.421667 {106n+8*period} 0.478333 {105n+9*period} 0.478333
+ {106n+9*period} 0.535000 {105n+10*period} 0.535000 {106n+10*period} 0.591667 {105n+11*period} 0.591667
+ {106n+11*period} 0.648333 {105n+12*period} 0.648333 {106n+12*period} 0.705000 {105n+13*period} 0.705000
+ {106n+13*period} 0.761667 {105n+14*period} 0.761667 {106n+14*period} 0.818333 {105n+15*period} 0.818333
+ {106n+15*period} 0.875000 {105n+16*period} 0.875000 {106n+16*period} 0.915000 {105n+17*period} 0.915000
+ {106n+17*period} -0.015000)
vin_n source_n 0 pwl(
+ 0 0.450000 {105n+0*period} 0.450000 {106n+0*period} 0.875000 {105n+1*period} 0.875000
+ {106n+1*period} 0.818333 {105n+2*period} 0.818333 {106n+2*period} 0.761667 {105n+3*period} 0.761667
+ {106n+3*period} 0.705000 {105n+4*period} 0.705000 {106n+4*period} 0.648333 {105n+5*period} 0.648333
+ {106n+5*period} 0.591667 {105n+6*period} 0.591667 {106n+6*period} 0.535000 {105n+7*period} 0.535000
+ {106n+7*period} 0.478333 {105n+8*period} 0.478333 {106n+8*period} 0.421667 {105n+9*period} 0.421667
+ {106n+9*period} 0.365000 {105n+10*period} 0.365000 {106n+10*period} 0.308333 {105n+11*period} 0.308333
+ {106n+11*period} 0.251667 {105n+12*period} 0.251667 {106n+12*period} 0.195000 {105n+13*period} 0.195000
+ {106n+13*period} 0.138333 {105n+14*period} 0.138333 {106n+14*period} 0.081667 {105n+15*period} 0.081667
+ {106n+15*period} 0.025000 {105n+16*period} 0.025000 {106n+16*period} -0.015000 {105n+17*period} -0.015000
+ {106n+17*period} 0.915000)
rsource_p source_p vinp 200
rsource_n source_n vinn 200

.save v(clk) v(eoc) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2)
+ v(code1) v(code0) v(source_p) v(source_n)
* start from zero charge: the floating top plates and middle nodes defeat the operating point
.tran 0.1n {100n+19*period} uic

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata adc_dc.dat clk eoc code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 source_p source_n
.endc
.end
