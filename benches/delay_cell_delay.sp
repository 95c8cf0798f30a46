quanta-sentry delay_cell_delay: short and long delay of the drawn delay cell alone

vsupply vdd 0 {vdd}
vdelay vdd_delay 0 {vdd}

* drivers as in the converter: the bit clock's nand2b into in, a controller buffer into long
vstart start_source 0 pwl(0 0 5n 0 5.1n {vdd} 25n {vdd} 25.1n 0 35n 0 35.1n {vdd} 55n {vdd} 55.1n 0)
xstart in 0 start_source vdd 0 sg13g2_nand2b_1
vlong long_source 0 pwl(0 0 30n 0 30.1n {vdd})
xlong long long_source vdd 0 sg13g2_buf_1

xdelay in long out vdd_delay 0 delay_cell

* load: the bit clock's nor2 input
xnext next 0 out vdd 0 sg13g2_nor2_1

.control
save v(vdd_delay) v(in) v(out)
tran 10p 60n 0 50p

let half = v(vdd_delay)[0] / 2
let missing = 0

* short cycle, then long
let t_in1 = -1
let t_out1 = -1
let t_in2 = -1
let t_out2 = -1
meas tran t_in1 when v(in)=$&half fall=1
meas tran t_in2 when v(in)=$&half fall=2
if t_in1 > 0
  meas tran t_out1 when v(out)=$&half fall=1 td=$&t_in1
end
if t_in2 > 0
  meas tran t_out2 when v(out)=$&half fall=1 td=$&t_in2
end
if t_in1 < 0 or t_out1 < 0 or t_out1 > t_in2
  echo "short delay not found"
  let missing = missing + 1
end
if t_in2 < 0 or t_out2 < 0
  echo "long delay not found"
  let missing = missing + 1
end

let short_ns = (t_out1 - t_in1) * 1e9
let long_ns = (t_out2 - t_in2) * 1e9
if missing = 0
  print short_ns long_ns
else
  echo "delay_cell_delay: measurement failed"
end
.endc

.end
