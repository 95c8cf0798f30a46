comparator offset, decision time and energy at the last decision's common mode

* A differential ramp from -15 mV to +15 mV spans 200 clock cycles of 5 ns
* (0.15 mV a cycle). The offset is the plate voltage where the decisions
* change sides, found by counting the cycles that end with outp high, so a
* few toggling cycles near the threshold average out.

.param vcm=0.06 span=15m tstart=5n period=5n cycles=200
.param tstop={tstart+cycles*period}
.csparam supply={vdd}

vsup vdd 0 {vdd}
vdut vddc 0 {vdd}

* inputs through 200 ohm onto top-plate stand-ins
* the ramp runs on past the last cycle to keep its corner off a clock edge
vp sp 0 pwl(0 {vcm-span/2} {tstart} {vcm-span/2} {tstop+period} {vcm+span/2+span/cycles})
vn sn 0 pwl(0 {vcm+span/2} {tstart} {vcm+span/2} {tstop+period} {vcm-span/2-span/cycles})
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
tran 20p 1004n

let cycles = 200
let high = 0
let unresolved = 0
let tworst = 0
let k = 0
repeat 200
  let k = k + 1
  let tclk = -1
  let tvalid = -1
  let decision = -1
  meas tran tclk when v(clk)=half rise=$&k
  meas tran tvalid when v(valid)=half rise=$&k
  let tsample = k*5n + 2.9n
  meas tran decision find v(outp) at=$&tsample
  let delay = tvalid - tclk
  if tclk lt 0 or tvalid lt tclk or delay gt 3n or decision lt 0
    let unresolved = unresolved + 1
  else
    if delay gt tworst
      let tworst = delay
    end
    if decision gt half
      let high = high + 1
    end
  end
end

* plate voltage on both sides of the threshold
let switch = cycles - high
let plate = v(inp) - v(inn)
let plate_below = 0
let plate_above = 0
if switch ge 1 and switch le cycles - 1
  let tbelow = 5n + (switch - 1)*5n
  let tabove = tbelow + 5n
  meas tran plate_below find plate at=$&tbelow
  meas tran plate_above find plate at=$&tabove
end

meas tran charge integ i(vdut) from=5n to=1005n
let energy_fj = -charge*supply/cycles*1e15
let tdec_ns = tworst*1e9
let offset_mv = 0.5*(plate_below + plate_above)*1e3

if unresolved gt 0
  echo "$&unresolved cycles did not resolve"
  quit 1
end
if switch lt 1 or switch gt cycles - 1
  echo "offset outside the ramp"
  quit 1
end
print offset_mv
print tdec_ns
print energy_fj
.endc
.end
