bootstrap switch: start-up from a supply ramp with a full-scale input pair

.param tdelay=100n tramp=2u period=200n track=40n periods=12
.param tsettle={tdelay+tramp}
.param tstop={tsettle+periods*period+50n}
.csparam stop_time={tstop}
.csparam settle_time={tsettle}
.csparam clock_period={period}
.csparam edge_count={periods}

* supply from zero through the board's source impedance
vramp supply_source 0 pwl(0 0 {tdelay} 0 {tsettle} {vdd})
rsupply supply_source supply_mid 5
lsupply supply_mid vdd 1n

* controller: 40 ns of track in each period, as after the longest conversion
* the clock runs before the supply is up, so the driver input starts above its own supply
vpattern pattern 0 pulse(0 {vdd} 0 60p 60p {track} {period})
xdriver sample pattern vdd 0 sg13g2_buf_2

* full-scale pair through 200 ohm, as the converter's two switches see it
vsource_p source_p 0 0.9
rsource_p source_p in_p 200
vsource_n source_n 0 0
rsource_n source_n in_n 200
xswitch_p in_p in_n out_p sample boot_p vdd 0 bootstrap_switch
xswitch_n in_n in_p out_n sample boot_n vdd 0 bootstrap_switch

* array sampling capacitance and tie-switch gates on each side
xplate_p out_p 0 cap_cmim w=39.55u l=39.55u m=1
xplate_n out_n 0 cap_cmim w=39.55u l=39.55u m=1
xties_p boot_p 0 cap_cmim w=5.1u l=5.1u m=1
xties_n boot_n 0 cap_cmim w=5.1u l=5.1u m=1

.control
set num_threads=1
save v(vdd) v(sample) v(in_p) v(out_p) v(in_n) v(out_n) v(boot_p) v(boot_n)
* every node starts at zero, as at power-up
tran 50p $&stop_time uic

let supply = v(vdd)[length(v(vdd)) - 1]
let half = supply/2
* a quarter LSB
let tolerance = 0.25*0.9/512
let failed = 0

* tracking error of both plates at each sampling edge after the supply has settled
* the input node is read 0.3 ns before the 50 % crossing because the falling gate kicks it
let good = vector(edge_count)
let error_mv = vector(edge_count)
let k = 0
repeat $&edge_count
  let t_search = settle_time + k*clock_period
  let t_edge = -1
  meas tran t_edge when v(sample)=$&half fall=1 td=$&t_search
  if t_edge lt 0
    echo "sampling edge $&k not found"
    let failed = failed + 1
  else
    let t_read = t_edge - 0.3n
    let in_p_v = 1e3
    let out_p_v = 1e3
    let in_n_v = 1e3
    let out_n_v = 1e3
    meas tran in_p_v find v(in_p) at=$&t_read
    meas tran out_p_v find v(out_p) at=$&t_read
    meas tran in_n_v find v(in_n) at=$&t_read
    meas tran out_n_v find v(out_n) at=$&t_read
    if in_p_v gt 100 or out_p_v gt 100 or in_n_v gt 100 or out_n_v gt 100
      echo "plates at edge $&k not found"
      let failed = failed + 1
    end
    let worst = abs(out_p_v - in_p_v)
    if abs(out_n_v - in_n_v) gt worst
      let worst = abs(out_n_v - in_n_v)
    end
    let error_mv[k] = worst*1e3
    let edge_error_mv = worst*1e3
    echo "edge $&k: $&edge_error_mv mV"
    if worst le tolerance
      let good[k] = 1
    end
  end
  let k = k + 1
end

* first edge from which every later edge tracks, counted from 1 after the supply settles
let first = edge_count
let k = edge_count - 1
while k ge 0
  if good[k] gt 0.5
    let first = k
  else
    break
  end
  let k = k - 1
end
let startup_periods = first + 1
let final_error_mv = error_mv[edge_count - 1]

* boosted gate against the input late in the last track phase
let t_late = t_edge - 5n
let boot_p_v = 1e3
let boot_n_v = 1e3
meas tran boot_p_v find v(boot_p) at=$&t_late
meas tran boot_n_v find v(boot_n) at=$&t_late
let in_p_v = 1e3
let in_n_v = 1e3
meas tran in_p_v find v(in_p) at=$&t_late
meas tran in_n_v find v(in_n) at=$&t_late
let boost_p_v = boot_p_v - in_p_v
let boost_n_v = boot_n_v - in_n_v

if failed gt 0 or boot_p_v gt 100 or boot_n_v gt 100 or in_p_v gt 100 or in_n_v gt 100
  echo "bootstrap_startup: measurement failed"
  quit 1
end
if first gt edge_count - 4
  echo "bootstrap_startup: the plates do not track within $&edge_count periods"
  quit 1
end
print startup_periods final_error_mv boost_p_v boost_n_v
.endc

.end
