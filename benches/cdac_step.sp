quanta-sentry cdac_step: c64 weight against its calibration code
* each 100 ns cycle tracks a zero differential input, opens the switches at 40 ns and at 50 ns
* switches c64 down on the p side with the sub-dac set for one code (0, 1, 2, 4, 8, 15, -1, -15).
* the step of the top-plate difference, against the step at code 0 (128 LSB), gives the weight

.include $ROOT/spice/sar_adc.spice

vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
lreference vref_source vref_mid 1n
rreference vref_mid vref 5
vin_p source_p 0 0.45
vin_n source_n 0 0.45
rsource_p source_p vinp 200
rsource_n source_n vinn 200

* control pins, driven as the controller's output cells would
vsample sample 0 pulse({vdd} 0 40n 60p 60p 59.9n 100n)
vdp7 dp7 0 pwl(0 0 50n 0 50.06n {vdd} 96n {vdd} 96.06n 0 150n 0 150.06n {vdd} 196n {vdd} 196.06n 0 250n 0 250.06n {vdd} 296n {vdd} 296.06n 0 350n 0 350.06n {vdd} 396n {vdd} 396.06n 0 450n 0 450.06n {vdd} 496n {vdd} 496.06n 0 550n 0 550.06n {vdd} 596n {vdd} 596.06n 0 650n 0 650.06n {vdd} 696n {vdd} 696.06n 0 750n 0 750.06n {vdd} 796n {vdd} 796.06n 0)
vsp0 sp0 0 pwl(0 0 150n 0 150.06n {vdd} 196n {vdd} 196.06n 0 550n 0 550.06n {vdd} 596n {vdd} 596.06n 0)
vsn0 sn0 0 pwl(0 0 650n 0 650.06n {vdd} 696n {vdd} 696.06n 0 750n 0 750.06n {vdd} 796n {vdd} 796.06n 0)
vsp1 sp1 0 pwl(0 0 250n 0 250.06n {vdd} 296n {vdd} 296.06n 0 550n 0 550.06n {vdd} 596n {vdd} 596.06n 0)
vsn1 sn1 0 pwl(0 0 750n 0 750.06n {vdd} 796n {vdd} 796.06n 0)
vsp2 sp2 0 pwl(0 0 350n 0 350.06n {vdd} 396n {vdd} 396.06n 0 550n 0 550.06n {vdd} 596n {vdd} 596.06n 0)
vsn2 sn2 0 pwl(0 0 750n 0 750.06n {vdd} 796n {vdd} 796.06n 0)
vsp3 sp3 0 pwl(0 0 450n 0 450.06n {vdd} 496n {vdd} 496.06n 0 550n 0 550.06n {vdd} 596n {vdd} 596.06n 0)
vsn3 sn3 0 pwl(0 0 750n 0 750.06n {vdd} 796n {vdd} 796.06n 0)
vzero zero 0 0

requalize equalize zero 1
xadc vinp vinn vref vdd 0 sample busy cal_cycle equalize
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ sp11 sp10 sp9 sp8 sp7 sp6 sp5 sp4 sp3 sp2 sp1 sp0
+ sn11 sn10 sn9 sn8 sn7 sn6 sn5 sn4 sn3 sn2 sn1 sn0
+ comp valid sar_adc
rdp9 dp9 zero 1
rdp8 dp8 zero 1
rdp6 dp6 zero 1
rdp5 dp5 zero 1
rdp4 dp4 zero 1
rdp3 dp3 zero 1
rdp2 dp2 zero 1
rdp1 dp1 zero 1
rdp0 dp0 zero 1
rdn0 dn0 zero 1
rdn1 dn1 zero 1
rdn2 dn2 zero 1
rdn3 dn3 zero 1
rdn4 dn4 zero 1
rdn5 dn5 zero 1
rdn6 dn6 zero 1
rdn7 dn7 zero 1
rdn8 dn8 zero 1
rdn9 dn9 zero 1
rsp4 sp4 zero 1
rsp5 sp5 zero 1
rsp6 sp6 zero 1
rsp7 sp7 zero 1
rsp8 sp8 zero 1
rsp9 sp9 zero 1
rsp10 sp10 zero 1
rsp11 sp11 zero 1
rsn4 sn4 zero 1
rsn5 sn5 zero 1
rsn6 sn6 zero 1
rsn7 sn7 zero 1
rsn8 sn8 zero 1
rsn9 sn9 zero 1
rsn10 sn10 zero 1
rsn11 sn11 zero 1
rbusy busy zero 1
rcal_cycle cal_cycle zero 1

.save v(xadc.top_p) v(xadc.top_n)
* start from zero charge: the floating top plates and middle nodes defeat the operating point
.tran 0.1n 800n uic

.control
set num_threads=1
run
let difference = v(xadc.top_p) - v(xadc.top_n)
let codes = vector(8)
let weights = vector(8)
let index = 0
foreach code 0 1 2 4 8 15 -1 -15
  let before_time = 45n + 100n*index
  let after_time = 95n + 100n*index
  meas tran before find difference at=$&before_time
  meas tran after find difference at=$&after_time
  let weights[index] = after - before
  let codes[index] = $code
  let index = index + 1
end
let weights = 128*weights/weights[0]
print codes weights
let mean_code = mean(codes)
let mean_weight = mean(weights)
let step_lsb = mean((codes-mean_code)*(weights-mean_weight))/mean((codes-mean_code)^2)
echo "step_lsb = $&step_lsb"
let quarter_unit_error_pct = 100*abs((weights[1]-weights[6])/2-0.5)/0.5
echo "quarter_unit_error_pct = $&quarter_unit_error_pct"
.endc
.end
