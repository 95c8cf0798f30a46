comparator offset at the first and last decisions' common modes, decision time and energy

* Each mismatch sample is run twice. In each run two differential ramps of 20 clock cycles of
* 5 ns pass the plates, first at the first decision's common mode, then at the last, with two
* cycles between them for the plates to move. The coarse run spans +-25 mV (2.5 mV a cycle) and
* finds each threshold within 1.25 mV. The fine run spans +-5 mV about those points (0.5 mV a
* cycle, the same rate as one ramp of 100 cycles over the whole range), and gives the offset as
* the plate voltage between the last cycle that ends with outp low and the first that ends
* high. A cycle within 1 LSB of the threshold may stay undecided for the whole 3 ns evaluation,
* so such cycles count for neither side and are left out of the decision time. The energy is
* taken over the coarse run, whose inputs spread evenly over the range.

.param vcm_first=0.48 vcm=0.06 tstart=5n period=5n cycles=20
.param coarse_span=50m fine_span=10m
.param tfirst_end={tstart+cycles*period-1n}
.param tlast_start={tstart+(cycles+2)*period-1n}
.param tstop={tstart+(2*cycles+2)*period}
.csparam supply={vdd}
.csparam ramp_cycles={cycles}
.csparam stop_time={tstop}
.csparam fine={fine_span}

vsup vdd 0 {vdd}
vdut vddc 0 {vdd}

* ramp shape from -0.5 to 0.5, and which common mode applies
* each ramp runs on past its last cycle to keep its corners off the clock edges
vramp ramp 0 pwl(0 -0.5 {tstart} -0.5
+ {tfirst_end} {-0.5+(tfirst_end-tstart)/(cycles*period)}
+ {tfirst_end+0.5n} -0.5 {tlast_start} -0.5
+ {tstop} {-0.5+(tstop-tlast_start)/(cycles*period)})
vsel first 0 pwl(0 1 {tfirst_end} 1 {tfirst_end+0.5n} 0)

* span and centres, changed between the runs
vspan span 0 {coarse_span}
vcentre_first centre_first 0 0
vcentre_last centre_last 0 0

* inputs through 200 ohm onto top-plate stand-ins
bp sp 0 v = v(first)*(vcm_first + 0.5*(v(centre_first) + v(span)*v(ramp)))
+ + (1 - v(first))*(vcm + 0.5*(v(centre_last) + v(span)*v(ramp)))
bn sn 0 v = v(first)*(vcm_first - 0.5*(v(centre_first) + v(span)*v(ramp)))
+ + (1 - v(first))*(vcm - 0.5*(v(centre_last) + v(span)*v(ramp)))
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
let cycles = ramp_cycles
let lsb = 0.9/512
let failed = 0
let energy_fj = 0
let thresholds = vector(2)
let offsets = vector(2)
let worst = vector(2)

* cycles of both runs, indexed by (run*2 + ramp)*cycles + k
let level = vector(4*cycles)
let delay = vector(4*cycles)
let decision = vector(4*cycles)

let run = 0
repeat 2
  if run eq 1
    let centre_first = thresholds[0]
    let centre_last = thresholds[1]
    alter vspan dc = $&fine
    alter vcentre_first dc = $&centre_first
    alter vcentre_last dc = $&centre_last
  end
  tran 20p $&stop_time
  let plate = v(inp) - v(inn)

  if run eq 0
    meas tran charge integ i(vdut) from=5n to=$&stop_time
    let energy_fj = -charge*supply/(2*cycles + 2)*1e15
  end

  * first ramp from clock 1, last ramp from clock cycles+3
  let ramp = 0
  repeat 2
    let first = 1 + ramp*(cycles + 2)
    let base = (run*2 + ramp)*cycles
    let low = 0
    let high = 0
    let k = 0
    repeat $&cycles
      let edge = first + k
      let index = base + k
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
      let level[index] = vplate
      let delay[index] = tvalid - tclk
      let decision[index] = -1
      if tclk lt 0 or out gt 100 or vplate gt 100
        let failed = failed + 1
      else
        if tvalid gt tclk and tvalid lt tclk + 3n
          if out gt half
            let decision[index] = 1
            let high = high + 1
          else
            let decision[index] = 0
            let low = low + 1
          end
        end
      end
      let k = k + 1
    end

    * threshold between the last low and the first high cycle
    if low ge 1 and high ge 1
      let thresholds[ramp] = 0.5*(level[base + low - 1] + level[base + cycles - high])
    else
      echo "run $&run ramp $&ramp: offset outside the ramp"
      let failed = failed + 1
    end
    let ramp = ramp + 1
  end
  let run = run + 1
end

* decision time away from the threshold, and no undecided cycle there, over both runs
let ramp = 0
repeat 2
  let tworst = 0
  let run = 0
  repeat 2
    let base = (run*2 + ramp)*cycles
    let k = 0
    repeat $&cycles
      let index = base + k
      if abs(level[index] - thresholds[ramp]) ge lsb
        if decision[index] lt 0
          echo "run $&run ramp $&ramp: cycle $&k undecided at $&level[index] V"
          let failed = failed + 1
        else
          if delay[index] gt tworst
            let tworst = delay[index]
          end
        end
      end
      let k = k + 1
    end
    let run = run + 1
  end
  let offsets[ramp] = thresholds[ramp]*1e3
  let worst[ramp] = tworst*1e9
  let ramp = ramp + 1
end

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
