quanta-sentry switch_distortion: held plate values of the sampling switch pair at the near-Nyquist test tone

* tools/model_parameters.py places plate_cu (the sampling capacitance per side, in Cu, from the
* extracted array's weights) after this title. Each plate is a single mim of that many unit areas.
* The tone is coherent with 15 cycles in 32 samples, so the held values cover the sine evenly.

.param points=32 cycles=15 start=100n
.param period={1/fsample} track={0.4/fsample} tone={fsample*cycles/points} amplitude=0.425
.param plate_side={1.62u*sqrt(plate_cu)}
.csparam sample_count={points}
.csparam first_edge={start+track}
.csparam sample_period={1/fsample}
.csparam supply={vdd}

vsupply vdd 0 {vdd}

* -0.5 dBFS differential tone from 200 ohm sources
vsource_p source_p 0 sin(0.45 {amplitude} {tone} 0 0 30)
vsource_n source_n 0 sin(0.45 {-amplitude} {tone} 0 0 30)
rsource_p source_p in_p 200
rsource_n source_n in_n 200

* controller's sample output: hold until the boost capacitors have charged, then track 40 %
* of each period, as at the end of a conversion
vpattern pattern 0 pulse(0 {vdd} {start} 60p 60p {track} {period})
xdriver sample pattern vdd 0 sg13g2_buf_2

* switch pair with the sampling banks and the tie-switch gates as loads
xswitch_p in_p in_n top_p sample boot_p vdd 0 bootstrap_switch
xswitch_n in_n in_p top_n sample boot_n vdd 0 bootstrap_switch
xplate_p top_p 0 cap_cmim w={plate_side} l={plate_side} m=1
xplate_n top_n 0 cap_cmim w={plate_side} l={plate_side} m=1
xties_p boot_p 0 cap_cmim w=5.1u l=5.1u m=1
xties_n boot_n 0 cap_cmim w=5.1u l=5.1u m=1
xwire_p top_p 0 cparasitic c=20f
xwire_n top_n 0 cparasitic c=20f

* one unit capacitor on a 1 V ramp over 100 ns gives the unit's capacitance from its current
vunit unit_ramp 0 pwl(0 0 100n 1)
xunit unit_ramp 0 cap_cmim w=1.62u l=1.62u m=1

.control
save v(sample) v(top_p) v(top_n) v(source_p) v(source_n) i(vunit)
* start from zero charge: the boost capacitors float, and charge in the first hold
* a 1 ns step limit keeps 400 points on each period of the tone, and the edges set their own steps
let tstop = first_edge + (sample_count + 0.5)*sample_period
tran 1n $&tstop uic

let half = supply / 2
let missing = 0

meas tran unit_current avg i(vunit) from=20n to=80n
let unit_ff = -unit_current*100n*1e15

* source at the sampling edge, plate 10 ns after it
let k = 0
while k < sample_count
  let t_nominal = first_edge + k*sample_period - 20n
  let t_edge = -1
  meas tran t_edge when v(sample)=$&half fall=1 td=$&t_nominal
  if t_edge < 0
    echo "sampling edge $&k not found"
    let missing = missing + 1
  else
    let t_held = t_edge + 10n
    let vin_p = 1e3
    let vin_n = 1e3
    let held_p = 1e3
    let held_n = 1e3
    meas tran vin_p find v(source_p) at=$&t_edge
    meas tran vin_n find v(source_n) at=$&t_edge
    meas tran held_p find v(top_p) at=$&t_held
    meas tran held_n find v(top_n) at=$&t_held
    if vin_p > 100 or vin_n > 100 or held_p > 100 or held_n > 100
      let missing = missing + 1
    else
      echo "held $&k $&vin_p $&held_p $&vin_n $&held_n"
    end
  end
  let k = k + 1
end

if missing = 0
  print unit_ff
else
  echo "switch_distortion: $&missing measurements failed"
end
.endc
.end
