comparator offset at the first and last decisions' common modes, decision time and energy

* One mismatch sample sees two differential ramps from -25 mV to +25 mV, each over 100 clock
* cycles of 5 ns (0.5 mV a cycle): first at the first decision's common mode, then at the last.
* The offset is the plate voltage where the decisions change sides, found by counting the cycles
* that end with outp high and low. Two cycles between the ramps let the plates move to the new
* common mode. A cycle within 1 LSB of the threshold may stay undecided for the whole 3 ns
* evaluation, so such cycles count for neither side and are left out of the decision time.

.param vcm_first=0.48 vcm=0.06 span=25m tstart=5n period=5n cycles=100
.param tfirst_end={tstart+cycles*period-1n}
.param tlast_start={tstart+(cycles+2)*period-1n}
.param tstop={tstart+(2*cycles+2)*period}
.csparam supply={vdd}
.csparam ramp_cycles={cycles}

vsup vdd 0 {vdd}
vdut vddc 0 {vdd}

* inputs through 200 ohm onto top-plate stand-ins
* each ramp runs on past its last cycle to keep its corners off the clock edges
vp sp 0 pwl(0 {vcm_first-span/2} {tstart} {vcm_first-span/2}
+ {tfirst_end} {vcm_first-span/2+span*(tfirst_end-tstart)/(cycles*period)}
+ {tfirst_end+0.5n} {vcm-span/2} {tlast_start} {vcm-span/2}
+ {tstop} {vcm-span/2+span*(tstop-tlast_start)/(cycles*period)})
vn sn 0 pwl(0 {vcm_first+span/2} {tstart} {vcm_first+span/2}
+ {tfirst_end} {vcm_first+span/2-span*(tfirst_end-tstart)/(cycles*period)}
+ {tfirst_end+0.5n} {vcm+span/2} {tlast_start} {vcm+span/2}
+ {tstop} {vcm+span/2-span*(tstop-tlast_start)/(cycles*period)})
rsp sp inp 200
rsn sn inn 200
xcp inp 0 cap_cmim w=39u l=39u m=1
xcn inn 0 cap_cmim w=39u l=39u m=1

* clock from a standard cell, 3 ns evaluation and 2 ns reset
vck ck 0 pulse(0 {vdd} {tstart} 50p 50p 2.95n {period})
xdrv clk ck vdd 0 sg13g2_buf_4

xdut inp inn clk outp outn valid vddc 0 comparator

* controller and bit-clock inputs
xloadp op outp vdd 0 sg13g2_inv_1
xloadn on outn vdd 0 sg13g2_inv_1
xload1 v1 valid vdd 0 sg13g2_inv_1
xload2 v2 valid vdd 0 sg13g2_inv_1

.save v(clk) v(valid) v(outp) v(inp) v(inn) i(vdut)

.control
set num_threads=1
let half = 0.5*supply
tran 20p 1015n

let cycles = ramp_cycles
let lsb = 0.9/512
let plate = v(inp) - v(inn)
let failed = 0
let offsets = vector(2)
let worst = vector(2)
let level = vector(cycles)
let delay = vector(cycles)
let decision = vector(cycles)

* first ramp from clock 1, last ramp from clock cycles+3
let ramp = 0
repeat 2
  let first = 1 + ramp*(cycles + 2)
  let low = 0
  let high = 0
  let k = 0
  repeat $&cycles
    let edge = first + k
    let tclk = -1
    let tvalid = -1
    let out = 1e3
    let vplate = 1e3
    meas tran tclk when v(clk)=half rise=$&edge
    let tread = edge*5n + 2.9n
    meas tran out find v(outp) at=$&tread
    let tedge = edge*5n
    meas tran vplate find plate at=$&tedge
    if tclk gt 0
      meas tran tvalid when v(valid)=half rise=1 td=$&tclk
    end
    let level[k] = vplate
    let delay[k] = tvalid - tclk
    let decision[k] = -1
    if tclk lt 0 or out gt 100 or vplate gt 100
      let failed = failed + 1
    else
      if tvalid gt tclk and tvalid lt tclk + 3n
        if out gt half
          let decision[k] = 1
          let high = high + 1
        else
          let decision[k] = 0
          let low = low + 1
        end
      end
    end
    let k = k + 1
  end

  * threshold between the last low and the first high cycle
  let offset = 0
  if low ge 1 and high ge 1
    let offset = 0.5*(level[low - 1] + level[cycles - high])
  else
    echo "ramp $&ramp: offset outside the ramp"
    let failed = failed + 1
  end

  * decision time away from the threshold, and no undecided cycle there
  let tworst = 0
  let k = 0
  repeat $&cycles
    if abs(level[k] - offset) ge lsb
      if decision[k] lt 0
        echo "ramp $&ramp: cycle $&k undecided at $&level[k] V"
        let failed = failed + 1
      else
        if delay[k] gt tworst
          let tworst = delay[k]
        end
      end
    end
    let k = k + 1
  end
  let offsets[ramp] = offset*1e3
  let worst[ramp] = tworst*1e9
  let ramp = ramp + 1
end

meas tran charge integ i(vdut) from=5n to=1015n
let energy_fj = -charge*supply/(2*cycles + 2)*1e15
let offset_mv = offsets[1]
let offset_first_mv = offsets[0]
let offset_shift_mv = offset_first_mv - offset_mv
let tdec_ns = worst[1]
let tdec_first_ns = worst[0]

if failed gt 0
  echo "comparator_offset: $&failed measurements failed"
  quit 1
end
print offset_mv
print offset_first_mv
print offset_shift_mv
print tdec_ns
print tdec_first_ns
print energy_fj
.endc
.end
