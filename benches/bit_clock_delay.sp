quanta-sentry bit_clock_delay: the bit clock's three passes in one bit cycle, drawn cell alone

vsupply vdd 0 {vdd}
vclock vdd_clock 0 {vdd}

* drivers as in the converter: valid from the comparator's and2, busy from a buffer, dly_out
* from the delay cell's or2
vvalid valid_source 0 pwl(0 0 6n 0 6.1n {vdd} 10n {vdd} 10.1n 0)
xvalid valid valid_source vdd vdd 0 sg13g2_and2_1
vbusy busy_source 0 pwl(0 0 2n 0 2.1n {vdd})
xbusy busy busy_source vdd 0 sg13g2_buf_2
vdelay delay_source 0 pwl(0 0 7n 0 7.1n {vdd} 14n {vdd} 14.1n 0)
xdelay dly_out delay_source 0 vdd 0 sg13g2_or2_1

xclock valid busy dly_out dly_in clkc vdd_clock 0 bit_clock

* loads: the comparator's clock input, and the gates that the delay cell's input drives
xclock_load clkc 0 cap_cmim w=4.3u l=4.3u m=1
xfeed_load vdd dly_in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xclear_load 0 dly_in 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xreset_load 0 dly_in 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xfast_load fast_out dly_in 0 vdd 0 sg13g2_or2_1

.control
save v(vdd_clock) v(valid) v(busy) v(dly_out) v(dly_in) v(clkc)
tran 5p 20n 0 20p

let half = v(vdd_clock)[0] / 2
let missing = 0

* valid rises: the comparator is reset
let t_valid_rise = -1
let t_reset = -1
meas tran t_valid_rise when v(valid)=$&half rise=1
if t_valid_rise > 0
  meas tran t_reset when v(clkc)=$&half fall=1 td=$&t_valid_rise
end
if t_valid_rise < 0 or t_reset < 0
  echo "reset edge not found"
  let missing = missing + 1
end

* valid falls: the delay cell starts
let t_valid_fall = -1
let t_start = -1
meas tran t_valid_fall when v(valid)=$&half fall=1
if t_valid_fall > 0
  meas tran t_start when v(dly_in)=$&half fall=1 td=$&t_valid_fall
end
if t_valid_fall < 0 or t_start < 0
  echo "delay start not found"
  let missing = missing + 1
end

* the delay ends: the next clock
let t_delay_fall = -1
let t_clock = -1
meas tran t_delay_fall when v(dly_out)=$&half fall=1
if t_delay_fall > 0
  meas tran t_clock when v(clkc)=$&half rise=1 td=$&t_delay_fall
end
if t_delay_fall < 0 or t_clock < 0
  echo "next clock not found"
  let missing = missing + 1
end

let reset_ns = (t_reset - t_valid_rise) * 1e9
let start_ns = (t_start - t_valid_fall) * 1e9
let clock_ns = (t_clock - t_delay_fall) * 1e9
let share_ns = reset_ns + start_ns + clock_ns
if missing = 0
  print reset_ns start_ns clock_ns share_ns
else
  echo "bit_clock_delay: measurement failed"
end
.endc

.end
