quanta-sentry hold_gain: held top-plate difference of the converter against its dc input

* The converter tracks three differential inputs (-0.85, 0 and +0.85 V) from 200 ohm sources, one
* a period, and holds each with every bottom plate on vref and no conversion. The held difference
* over the input difference is the sampling capacitance over the whole top-plate capacitance, with
* everything that the sampling edge does to the plates: the charge of the sampling and tie
* switches, the comparator's input and the array's parasitic.

.include $ROOT/spice/sar_adc.spice

.param period={1/fsample} track={period/2} start=100n swing=0.85
.csparam first_edge={start+track}
.csparam sample_period={1/fsample}
.csparam supply={vdd}

vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
lreference vref_source vref_mid 1n
rreference vref_mid vref 5

* one level a period, changed 5 ns after each sampling edge
vin_p source_p 0 pwl(0 {0.45-swing/2} {start+track+5n} {0.45-swing/2} {start+track+5.1n} 0.45
+ {start+track+period+5n} 0.45 {start+track+period+5.1n} {0.45+swing/2})
vin_n source_n 0 pwl(0 {0.45+swing/2} {start+track+5n} {0.45+swing/2} {start+track+5.1n} 0.45
+ {start+track+period+5n} 0.45 {start+track+period+5.1n} {0.45-swing/2})
rsource_p source_p vinp 200
rsource_n source_n vinn 200

* controller outputs: track for half of each period after the boost capacitors have charged,
* then hold with every bottom plate on vref and the bit clock stopped
vsample sample 0 pulse(0 {vdd} {start} 60p 60p {track} {period})
vbusy busy 0 0
vcal_cycle cal_cycle 0 0
vdp9 dp9 0 0
vdp8 dp8 0 0
vdp7 dp7 0 0
vdp6 dp6 0 0
vdp5 dp5 0 0
vdp4 dp4 0 0
vdp3 dp3 0 0
vdp2 dp2 0 0
vdp1 dp1 0 0
vdp0 dp0 0 0
vsp11 sp11 0 0
vsp10 sp10 0 0
vsp9 sp9 0 0
vsp8 sp8 0 0
vsp7 sp7 0 0
vsp6 sp6 0 0
vsp5 sp5 0 0
vsp4 sp4 0 0
vsp3 sp3 0 0
vsp2 sp2 0 0
vsp1 sp1 0 0
vsp0 sp0 0 0
vdn9 dn9 0 0
vdn8 dn8 0 0
vdn7 dn7 0 0
vdn6 dn6 0 0
vdn5 dn5 0 0
vdn4 dn4 0 0
vdn3 dn3 0 0
vdn2 dn2 0 0
vdn1 dn1 0 0
vdn0 dn0 0 0
vsn11 sn11 0 0
vsn10 sn10 0 0
vsn9 sn9 0 0
vsn8 sn8 0 0
vsn7 sn7 0 0
vsn6 sn6 0 0
vsn5 sn5 0 0
vsn4 sn4 0 0
vsn3 sn3 0 0
vsn2 sn2 0 0
vsn1 sn1 0 0
vsn0 sn0 0 0

vequalize equalize 0 0
xadc vinp vinn vref vdd 0 sample busy cal_cycle equalize
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ sp11 sp10 sp9 sp8 sp7 sp6 sp5 sp4 sp3 sp2 sp1 sp0
+ sn11 sn10 sn9 sn8 sn7 sn6 sn5 sn4 sn3 sn2 sn1 sn0
+ comp valid sar_adc

.control
set num_threads=1
save v(sample) v(source_p) v(source_n) v(xadc.top_p) v(xadc.top_n)
* start from zero charge: the floating top plates and middle nodes defeat the operating point
let tstop = first_edge + 2*sample_period + 60n
tran 1n $&tstop uic

let half = supply / 2
let missing = 0
let source = v(source_p) - v(source_n)
let plates = v(xadc.top_p) - v(xadc.top_n)
let held = vector(3)
let input = vector(3)
let k = 0
while k < 3
  let t_nominal = first_edge + k*sample_period - 20n
  let t_edge = -1
  meas tran t_edge when v(sample)=$&half fall=1 td=$&t_nominal
  if t_edge < 0
    let missing = missing + 1
  else
    let t_held = t_edge + 50n
    let vin = 1e3
    let vheld = 1e3
    meas tran vin find source at=$&t_edge
    meas tran vheld find plates at=$&t_held
    let input[k] = vin
    let held[k] = vheld
    if vin > 100 or vheld > 100
      let missing = missing + 1
    end
  end
  let k = k + 1
end

let hold_ratio = (held[2] - held[0])/(input[2] - input[0])
let hold_offset_mv = held[1]*1e3
if missing = 0
  print hold_ratio hold_offset_mv
else
  echo "hold_gain: $&missing measurements failed"
end
.endc
.end
