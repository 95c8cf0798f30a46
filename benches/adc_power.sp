quanta-sentry adc_power: analog supply and reference power with calibration running
* nothing is loaded, so c64 is being calibrated. the inputs put the conversions on the
* c64 patterns, so flips with their twelfth decision are part of the average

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

* differential input per conversion: 0, +0.2, -0.25, +0.65, -0.67, +0.1, -0.1, +0.4, -0.4 V
vin_p source_p 0 pwl(0 0.45
+ {105n} 0.45 {106n} 0.55 {105n+period} 0.55 {106n+period} 0.325
+ {105n+2*period} 0.325 {106n+2*period} 0.775 {105n+3*period} 0.775 {106n+3*period} 0.115
+ {105n+4*period} 0.115 {106n+4*period} 0.50 {105n+5*period} 0.50 {106n+5*period} 0.40
+ {105n+6*period} 0.40 {106n+6*period} 0.65 {105n+7*period} 0.65 {106n+7*period} 0.25)
vin_n source_n 0 pwl(0 0.45
+ {105n} 0.45 {106n} 0.35 {105n+period} 0.35 {106n+period} 0.575
+ {105n+2*period} 0.575 {106n+2*period} 0.125 {105n+3*period} 0.125 {106n+3*period} 0.785
+ {105n+4*period} 0.785 {106n+4*period} 0.40 {105n+5*period} 0.40 {106n+5*period} 0.50
+ {105n+6*period} 0.50 {106n+6*period} 0.25 {105n+7*period} 0.25 {106n+7*period} 0.65)
rsource_p source_p vinp 200
rsource_n source_n vinn 200

.save v(clk) v(cal_cycle) i(vsupply) i(vreference)
* start from zero charge: the floating top plates and middle nodes defeat the operating point
.tran 0.1n {100.5n+9*period} uic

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
