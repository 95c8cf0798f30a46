quanta-sentry adc_power: one piece of the power run, four conversions after a dropped first one
* tools/adc_power.py runs two pieces of this deck in parallel and puts the models, the cells,
* the controller's delays and the piece's differential inputs level1 to level4 after this title.
* nothing is loaded, so c64 is being calibrated. the inputs put conversions on the c64 patterns,
* so flips with their twelfth decision are part of the average

.include $ROOT/spice/sar_adc.spice
.include $ROOT/benches/converter.spice
.param period={1/fsample}
.param cal_on=1 load_code=0 load_code_late=0 load_switch=1 load_done=0
.param tm_on=0 tm_sel_value=3 tm_inj_value=0

* sample clock, reset, start
vclk clk 0 pulse(0 {vdd} 100n 60p 60p {period/2} {period})
vreset reset 0 pwl(0 0 5n 0 5.1n {vdd} 40n {vdd} 40.1n 0)
vstart start 0 {vdd}
vload cal_load 0 0

* differential input: zero for the dropped conversion, then one level per conversion, changed
* 5 ns after each sampling edge
vin_p source_p 0 pwl(0 0.45 {105n} 0.45
+ {106n} {0.45+level1/2} {105n+period} {0.45+level1/2}
+ {106n+period} {0.45+level2/2} {105n+2*period} {0.45+level2/2}
+ {106n+2*period} {0.45+level3/2} {105n+3*period} {0.45+level3/2}
+ {106n+3*period} {0.45+level4/2})
vin_n source_n 0 pwl(0 0.45 {105n} 0.45
+ {106n} {0.45-level1/2} {105n+period} {0.45-level1/2}
+ {106n+period} {0.45-level2/2} {105n+2*period} {0.45-level2/2}
+ {106n+2*period} {0.45-level3/2} {105n+3*period} {0.45-level3/2}
+ {106n+3*period} {0.45-level4/2})
rsource_p source_p vinp 200
rsource_n source_n vinn 200

.save v(clk) v(cal_cycle) i(vsupply) i(vreference)
* start from zero charge: the floating top plates and middle nodes defeat the operating point
.tran 0.1n {100.5n+5*period} uic

.control
set num_threads=1
run
let supply_current = i(vsupply)
let reference_current = i(vreference)
set wr_singlescale
set wr_vecnames
wrdata adc_power.dat clk cal_cycle supply_current reference_current
.endc
.end
