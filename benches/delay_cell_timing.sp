delay cell and bit clock: asynchronous bit-cycle timing with a standard-cell comparator stand-in

vsupply vdd 0 {vdd}
vdelay vdd_delay 0 {vdd}
vclock vdd_clock 0 {vdd}

* controller outputs
vbusy busy_source 0 pulse(0 {vdd} 20n 0.1n 0.1n 170n 400n)
xbusy busy busy_source vdd 0 sg13g2_buf_2
vwindow window 0 pwl(0 0 60n 0 60.1n {vdd} 75n {vdd} 75.1n 0)
xlong_flop long_q long_qn valid window vdd vdd 0 sg13g2_dfrbp_1
xlong long long_q vdd 0 sg13g2_buf_1

* blocks under test, connected as in the converter
xclock valid busy dly_out dly_in clkc vdd_clock 0 bit_clock
xdelay dly_in long dly_out vdd_delay 0 delay_cell

* comparator stand-in: clock input load, then about 1 ns to valid
xclock_load clkc 0 cap_cmim w=4.3u l=4.3u m=1
xdecide1 decide1 clkc vdd 0 sg13g2_dlygate4sd3_1
xdecide2 valid decide1 vdd 0 sg13g2_dlygate4sd1_1

* the flop and the loop need a start point at ss and -40 C
.nodeset v(valid)=0 v(clkc)=0 v(long_q)=0 v(long)=0 v(busy)=0

.control
save v(vdd_delay) v(busy) v(valid) v(clkc) v(long) i(vdelay) i(vclock)
* steps up to 50 ps: a 10 ps ceiling took twice as long and moved no delay by more than 5 ps
tran 10p 200n 0 50p

let supply = v(vdd_delay)[0]
let half = supply / 2
let missing = 0

* first clock after busy
let t_busy = -1
let t_first = -1
meas tran t_busy when v(busy)=$&half rise=1
if t_busy > 0
  meas tran t_first when v(clkc)=$&half rise=1 td=$&t_busy
end
if t_busy < 0 or t_first < 0
  echo "first clock not found"
  let missing = missing + 1
end
let first_ns = (t_first - t_busy) * 1e9

* bit cycle from the first two valid rises
let t_valid1 = -1
let t_valid2 = -1
meas tran t_valid1 when v(valid)=$&half rise=1
meas tran t_valid2 when v(valid)=$&half rise=2
if t_valid1 < 0 or t_valid2 < 0
  echo "valid rises not found"
  let missing = missing + 1
end
let cycle_ns = (t_valid2 - t_valid1) * 1e9

* delay from each valid fall to the next clock, sorted by long
let td_short_ns = 0
let td_long_ns = 0
let td_short_min = 1000
let short_count = 0
let long_count = 0
let cycle = 1
while cycle <= 12
  let t_valid_fall = -1
  let t_clock = -1
  meas tran t_valid_fall when v(valid)=$&half fall=$&cycle
  if t_valid_fall > 0
    meas tran t_clock when v(clkc)=$&half rise=1 td=$&t_valid_fall
  end
  if t_valid_fall < 0 or t_clock < 0
    echo "cycle $&cycle not found"
    let missing = missing + 1
  else
    let t_probe = t_clock - 0.5e-9
    let long_level = -1
    meas tran long_level find v(long) at=$&t_probe
    let td_ns = (t_clock - t_valid_fall) * 1e9
    echo "cycle $&cycle: delay $&td_ns ns, long $&long_level"
    if long_level > half
      let long_count = long_count + 1
      if td_ns > td_long_ns
        let td_long_ns = td_ns
      end
    else
      let short_count = short_count + 1
      if td_ns > td_short_ns
        let td_short_ns = td_ns
      end
      if td_ns < td_short_min
        let td_short_min = td_ns
      end
    end
  end
  let cycle = cycle + 1
end
let short_spread_ps = (td_short_ns - td_short_min) * 1000

* long must follow valid by about 0.5 ns
let t_long = -1
let t_long_valid = -1
meas tran t_long when v(long)=$&half rise=1
if t_long > 0
  let t_search = t_long - 3e-9
  meas tran t_long_valid when v(valid)=$&half rise=1 td=$&t_search
end
let long_lag_ns = (t_long - t_long_valid) * 1e9

* power for 12 cycles in each 200 ns conversion
let t_valid12 = -1
meas tran t_valid12 when v(valid)=$&half rise=12
let energy_delay = 0
let energy_clock = 0
if t_valid12 > 0
  let t_end = t_valid12 + 2e-9
  meas tran charge_delay integ i(vdelay) from=$&t_busy to=$&t_end
  meas tran charge_clock integ i(vclock) from=$&t_busy to=$&t_end
  let power_uw = -charge_delay * supply * 5e6 * 1e6
  let clock_power_uw = -charge_clock * supply * 5e6 * 1e6
else
  let missing = missing + 1
end

if missing = 0 and short_count > 0 and long_count > 0 and t_long_valid > 0
  print td_short_ns td_long_ns cycle_ns first_ns power_uw clock_power_uw short_spread_ps long_lag_ns
else
  echo "delay_cell_timing: measurement failed"
end
.endc

.end
