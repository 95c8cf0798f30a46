bootstrap switch: tracking and hold after a long idle refresh, on-resistance, hold leakage and device stress

vsupply vdd 0 {vdd}

* controller: idle refresh for 1 us, then two conversion periods
vpattern pattern 0 pwl(0 0 100n 0 100.1n {vdd} 200n {vdd} 200.1n 0 300n 0 300.1n {vdd}
+ 400n {vdd} 400.1n 0 500n 0 500.1n {vdd} 600n {vdd} 600.1n 0 700n 0 700.1n {vdd}
+ 800n {vdd} 800.1n 0 900n 0 900.1n {vdd} 1000n {vdd} 1000.1n 0
+ 1160n 0 1160.1n {vdd} 1200n {vdd} 1200.1n 0 1360n 0 1360.1n {vdd} 1400n {vdd} 1400.1n 0)

* switches under test at 0.9, 0.45 and 0 V, each with the array and the tie-switch gates
vsource src 0 0.9
rsource src in 200
xdriver sample pattern vdd 0 sg13g2_buf_2
vsource_cross src_cross 0 0
rsource_cross src_cross cross 200
xswitch in cross out sample boot vdd 0 bootstrap_switch
xplate out 0 cap_cmim w=39.55u l=39.55u m=1
xties boot 0 cap_cmim w=5.1u l=5.1u m=1

vsource_mid src_mid 0 0.45
rsource_mid src_mid in_mid 200
xdriver_mid sample_mid pattern vdd 0 sg13g2_buf_2
vsource_cross_mid src_cross_mid 0 0.45
rsource_cross_mid src_cross_mid cross_mid 200
xswitch_mid in_mid cross_mid out_mid sample_mid boot_mid vdd 0 bootstrap_switch
xplate_mid out_mid 0 cap_cmim w=39.55u l=39.55u m=1
xties_mid boot_mid 0 cap_cmim w=5.1u l=5.1u m=1

vsource_zero src_zero 0 0
rsource_zero src_zero in_zero 200
xdriver_zero sample_zero pattern vdd 0 sg13g2_buf_2
vsource_cross_zero src_cross_zero 0 0.9
rsource_cross_zero src_cross_zero cross_zero 200
xswitch_zero in_zero cross_zero out_zero sample_zero boot_zero vdd 0 bootstrap_switch
xplate_zero out_zero 0 cap_cmim w=39.55u l=39.55u m=1
xties_zero boot_zero 0 cap_cmim w=5.1u l=5.1u m=1

* on-resistance: 50 uA drawn from the plate late in the last idle track phase
vsource_ron src_ron 0 0.9
rsource_ron src_ron in_ron 200
xdriver_ron sample_ron pattern vdd 0 sg13g2_buf_2
vsource_cross_ron src_cross_ron 0 0
rsource_cross_ron src_cross_ron cross_ron 200
xswitch_ron in_ron cross_ron out_ron sample_ron boot_ron vdd 0 bootstrap_switch
xplate_ron out_ron 0 cap_cmim w=39.55u l=39.55u m=1
xties_ron boot_ron 0 cap_cmim w=5.1u l=5.1u m=1
iload out_ron 0 pwl(0 0 950n 0 952n 50u 990n 50u 992n 0)

* hold leakage: each plate is preset through a small switch that opens at 20 ns,
* then left with the sampling switch open
vlow low 0 0
vpreset_gate preset_gate 0 pwl(0 1.2 20n 1.2 20.1n -0.3)
vpreset_gate_high preset_gate_high 0 pwl(0 2.2 20n 2.2 20.1n -0.3)

vsource_leak_low src_leak_low 0 0.9
rsource_leak_low src_leak_low in_leak_low 200
xdriver_leak_low sample_leak_low low vdd 0 sg13g2_buf_2
vsource_cross_leak_low src_cross_leak_low 0 0
rsource_cross_leak_low src_cross_leak_low cross_leak_low 200
xswitch_leak_low in_leak_low cross_leak_low out_leak_low sample_leak_low boot_leak_low vdd 0 bootstrap_switch
xplate_leak_low out_leak_low 0 cap_cmim w=39.55u l=39.55u m=1
xties_leak_low boot_leak_low 0 cap_cmim w=5.1u l=5.1u m=1
vpreset_low preset_low 0 0.03
xpreset_low out_leak_low preset_gate preset_low 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

vsource_leak_high src_leak_high 0 0
rsource_leak_high src_leak_high in_leak_high 200
xdriver_leak_high sample_leak_high low vdd 0 sg13g2_buf_2
vsource_cross_leak_high src_cross_leak_high 0 0.9
rsource_cross_leak_high src_cross_leak_high cross_leak_high 200
xswitch_leak_high in_leak_high cross_leak_high out_leak_high sample_leak_high boot_leak_high vdd 0 bootstrap_switch
xplate_leak_high out_leak_high 0 cap_cmim w=39.55u l=39.55u m=1
xties_leak_high boot_leak_high 0 cap_cmim w=5.1u l=5.1u m=1
vpreset_high preset_high 0 0.93
xpreset_high out_leak_high preset_gate_high preset_high 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* the calibration flip takes a plate below ground for a few ns only
vsource_leak_neg src_leak_neg 0 0.9
rsource_leak_neg src_leak_neg in_leak_neg 200
xdriver_leak_neg sample_leak_neg low vdd 0 sg13g2_buf_2
vsource_cross_leak_neg src_cross_leak_neg 0 0
rsource_cross_leak_neg src_cross_leak_neg cross_leak_neg 200
xswitch_leak_neg in_leak_neg cross_leak_neg out_leak_neg sample_leak_neg boot_leak_neg vdd 0 bootstrap_switch
xplate_leak_neg out_leak_neg 0 cap_cmim w=39.55u l=39.55u m=1
xties_leak_neg boot_leak_neg 0 cap_cmim w=5.1u l=5.1u m=1
vpreset_neg preset_neg 0 -0.1
xpreset_neg out_leak_neg preset_gate preset_neg 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1


* differential hold leakage: a p and n pair at full scale, both plates at 0.03 V
vsource_leak_p src_leak_p 0 0.9
rsource_leak_p src_leak_p in_leak_p 200
vsource_leak_n src_leak_n 0 0
rsource_leak_n src_leak_n in_leak_n 200
xdriver_leak_pair sample_leak_pair low vdd 0 sg13g2_buf_2
xswitch_leak_p in_leak_p in_leak_n out_leak_p sample_leak_pair boot_leak_p vdd 0 bootstrap_switch
xswitch_leak_n in_leak_n in_leak_p out_leak_n sample_leak_pair boot_leak_n vdd 0 bootstrap_switch
xplate_leak_p out_leak_p 0 cap_cmim w=39.55u l=39.55u m=1
xplate_leak_n out_leak_n 0 cap_cmim w=39.55u l=39.55u m=1
xties_leak_p boot_leak_p 0 cap_cmim w=5.1u l=5.1u m=1
xties_leak_n boot_leak_n 0 cap_cmim w=5.1u l=5.1u m=1
xpreset_leak_p out_leak_p preset_gate preset_low 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xpreset_leak_n out_leak_n preset_gate preset_low 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

.control
save v(vdd) v(sample) v(in) v(out) v(boot) v(in_mid) v(out_mid) v(in_zero) v(out_zero)
+ v(sample_zero) v(boot_zero) v(in_ron) v(out_ron) v(out_leak_low) v(out_leak_high) v(out_leak_neg)
+ v(out_leak_p) v(out_leak_n)
+ v(xswitch.ctop) v(xswitch.cbot) v(xswitch.pgate) v(xswitch.off1) v(xswitch.off2)
+ v(xswitch.sample_b) v(xswitch.sample_early) v(xswitch.sample_late)
+ v(xswitch_zero.ctop) v(xswitch_zero.cbot) v(xswitch_zero.pgate) v(xswitch_zero.off1)
+ v(xswitch_zero.off2) v(xswitch_zero.sample_b) v(xswitch_zero.sample_early) v(xswitch_zero.sample_late)
* start from zero: the operating point of the floating plates fails at ss and -40 C,
* and the first 100 ns of hold charge the boost capacitors anyway
tran 50p 1410n uic

let supply = v(vdd)[0]
let half = supply / 2
let missing = 0

* tracking error and held step at each sampling edge after the idle
* the input node is read 0.3 ns before the 50 % crossing because the falling gate kicks it
let track_error_mv = 0
let pedestal_mv = 0
let pedestal_spread_mv = 0
let edge = 5
while edge <= 7
  let t_edge = -1
  meas tran t_edge when v(sample)=$&half fall=$&edge
  if t_edge < 0
    echo "sampling edge $&edge not found"
    let missing = missing + 1
  else
    let t_before = t_edge - 0.3e-9
    let t_held = t_edge + 5e-9
    let step = vector(3)
    let input = 0
    while input < 3
      let v_in = 1e3
      let v_out = 1e3
      let v_held = 1e3
      if input = 0
        meas tran v_in find v(in) at=$&t_before
        meas tran v_out find v(out) at=$&t_before
        meas tran v_held find v(out) at=$&t_held
      end
      if input = 1
        meas tran v_in find v(in_mid) at=$&t_before
        meas tran v_out find v(out_mid) at=$&t_before
        meas tran v_held find v(out_mid) at=$&t_held
      end
      if input = 2
        meas tran v_in find v(in_zero) at=$&t_before
        meas tran v_out find v(out_zero) at=$&t_before
        meas tran v_held find v(out_zero) at=$&t_held
      end
      if v_in > 100 or v_out > 100 or v_held > 100
        echo "held value $&input at edge $&edge not found"
        let missing = missing + 1
      end
      let error_mv = abs(v_out - v_in) * 1000
      let step[input] = (v_held - v_in) * 1000
      if error_mv > track_error_mv
        let track_error_mv = error_mv
      end
      if abs(step[input]) > pedestal_mv
        let pedestal_mv = abs(step[input])
      end
      let input = input + 1
    end
    let spread_mv = vecmax(step) - vecmin(step)
    if spread_mv > pedestal_spread_mv
      let pedestal_spread_mv = spread_mv
    end
  end
  let edge = edge + 1
end

* gate droop over the last 100 ns idle track phase
let t_rise = -1
let t_fall = -1
meas tran t_rise when v(sample)=$&half rise=5
meas tran t_fall when v(sample)=$&half fall=5
if t_rise < 0 or t_fall < 0
  echo "idle track phase not found"
  let missing = missing + 1
else
  let t_settled = t_rise + 5n
  let boot_start = -1
  let boot_end = -1
  meas tran boot_start find v(boot) at=$&t_settled
  meas tran boot_end find v(boot) at=$&t_fall
  let gate_drop_mv = (boot_start - boot_end) * 1000
  let boost_v = boot_end - v(in)[length(v(in)) - 1]
end

* on-resistance at vin = 0.9 V
let in_ron_v = -1
let out_ron_v = -1
meas tran in_ron_v find v(in_ron) at=985n
meas tran out_ron_v find v(out_ron) at=985n
let ron_ohm = (in_ron_v - out_ron_v) / 50u

* hold leakage over 200 ns: plate at 0.03 V against 0.9 V, 0.93 V against 0 V, and -0.1 V against 0.9 V
let leak_v = vector(6)
let leak_v = leak_v + 1e3
meas tran leak_low_start find v(out_leak_low) at=30n
meas tran leak_low_end find v(out_leak_low) at=230n
meas tran leak_high_start find v(out_leak_high) at=30n
meas tran leak_high_end find v(out_leak_high) at=230n
meas tran leak_neg_start find v(out_leak_neg) at=30n
meas tran leak_neg_end find v(out_leak_neg) at=230n
let leak_v[0] = leak_low_start
let leak_v[1] = leak_low_end
let leak_v[2] = leak_high_start
let leak_v[3] = leak_high_end
let leak_v[4] = leak_neg_start
let leak_v[5] = leak_neg_end
if vecmax(abs(leak_v)) > 100
  echo "hold leakage not found"
  let missing = missing + 1
end
let leak_low_mv = abs(leak_v[1] - leak_v[0]) * 1000
let leak_high_mv = abs(leak_v[3] - leak_v[2]) * 1000
let leak_mv = leak_low_mv
if leak_high_mv > leak_mv
  let leak_mv = leak_high_mv
end
let leak_neg_mv = abs(leak_v[5] - leak_v[4]) * 1000
let pair_start = 1e3
let pair_end = 1e3
let leak_pair = v(out_leak_p) - v(out_leak_n)
meas tran pair_start find leak_pair at=30n
meas tran pair_end find leak_pair at=230n
if abs(pair_start) > 100 or abs(pair_end) > 100
  echo "differential hold leakage not found"
  let missing = missing + 1
end
let leak_diff_mv = abs(pair_end - pair_start) * 1000

* largest voltage across any device of the switch over the supply, after start-up, at 0.9 V and 0 V in
* every MOS is judged gate to source, gate to drain, drain to source and gate to body, and the
* boost capacitor across its plates. where a channel forms, the gate oxide sees the gate to channel
* voltage, so gate to body counts only up to the larger of gate to source and gate to drain.
* junctions to the substrate and to the floating well are left out. the standard cells are judged at their pins.
let overstress_mv = -1e3
let late = time gt 200e-9
let n_vdd = v(vdd)
let n_0 = 0 * v(vdd)
let copy = 0
while copy < 2
  if copy = 0
    let n_in = v(in)
    let n_out = v(out)
    let n_s = v(sample)
    let n_boot = v(boot)
    let n_ctop = v(xswitch.ctop)
    let n_cbot = v(xswitch.cbot)
    let n_pg = v(xswitch.pgate)
    let n_o1 = v(xswitch.off1)
    let n_o2 = v(xswitch.off2)
    let n_sb = v(xswitch.sample_b)
    let n_se = v(xswitch.sample_early)
    let n_sl = v(xswitch.sample_late)
  else
    let n_in = v(in_zero)
    let n_out = v(out_zero)
    let n_s = v(sample_zero)
    let n_boot = v(boot_zero)
    let n_ctop = v(xswitch_zero.ctop)
    let n_cbot = v(xswitch_zero.cbot)
    let n_pg = v(xswitch_zero.pgate)
    let n_o1 = v(xswitch_zero.off1)
    let n_o2 = v(xswitch_zero.off2)
    let n_sb = v(xswitch_zero.sample_b)
    let n_se = v(xswitch_zero.sample_early)
    let n_sl = v(xswitch_zero.sample_late)
  end

  * gate to body with a channel: msw, min, mpgdn2, moff1
  let channel = abs(n_boot - n_in)
  let other = abs(n_boot - n_out)
  let channel = (channel ge other) * channel + (channel lt other) * other
  let body = abs(n_boot)
  let msw_gb = (body le channel) * body + (body gt channel) * channel
  let channel = abs(n_boot - n_in)
  let other = abs(n_boot - n_cbot)
  let channel = (channel ge other) * channel + (channel lt other) * other
  let min_gb = (body le channel) * body + (body gt channel) * channel
  let channel = abs(n_boot - n_pg)
  let other = abs(n_boot - n_cbot)
  let channel = (channel ge other) * channel + (channel lt other) * other
  let mpgdn2_gb = (body le channel) * body + (body gt channel) * channel
  let channel = abs(n_ctop - n_boot)
  let other = abs(n_ctop - n_o1)
  let channel = (channel ge other) * channel + (channel lt other) * other
  let body = abs(n_ctop)
  let moff1_gb = (body le channel) * body + (body gt channel) * channel

  let peak = vector(39)
  let peak[0] = vecmax(late * abs(n_in - n_out))
  let peak[1] = vecmax(late * abs(n_boot - n_in))
  let peak[2] = vecmax(late * abs(n_boot - n_out))
  let peak[3] = vecmax(late * msw_gb)
  let peak[4] = vecmax(late * abs(n_ctop - n_cbot))
  let peak[5] = vecmax(late * abs(n_in - n_cbot))
  let peak[6] = vecmax(late * abs(n_boot - n_cbot))
  let peak[7] = vecmax(late * min_gb)
  let peak[8] = vecmax(late * abs(n_cbot - n_sl))
  let peak[9] = vecmax(late * abs(n_cbot - n_0))
  let peak[10] = vecmax(late * abs(n_sl - n_0))
  let peak[11] = vecmax(late * abs(n_ctop - n_boot))
  let peak[12] = vecmax(late * abs(n_ctop - n_vdd))
  let peak[13] = vecmax(late * abs(n_boot - n_vdd))
  let peak[14] = vecmax(late * abs(n_pg - n_boot))
  let peak[15] = vecmax(late * abs(n_pg - n_ctop))
  let peak[16] = vecmax(late * abs(n_pg - n_s))
  let peak[17] = vecmax(late * abs(n_pg - n_vdd))
  let peak[18] = vecmax(late * abs(n_s - n_vdd))
  let peak[19] = vecmax(late * abs(n_pg - n_cbot))
  let peak[20] = vecmax(late * abs(n_s - n_cbot))
  let peak[21] = vecmax(late * abs(n_s - n_0))
  let peak[22] = vecmax(late * mpgdn2_gb)
  let peak[23] = vecmax(late * abs(n_boot - n_o1))
  let peak[24] = vecmax(late * abs(n_ctop - n_o1))
  let peak[25] = vecmax(late * moff1_gb)
  let peak[26] = vecmax(late * abs(n_o1 - n_vdd))
  let peak[27] = vecmax(late * abs(n_o1 - n_o2))
  let peak[28] = vecmax(late * abs(n_vdd - n_o2))
  let peak[29] = vecmax(late * abs(n_o2 - n_sb))
  let peak[30] = vecmax(late * abs(n_o2 - n_0))
  let peak[31] = vecmax(late * abs(n_sb - n_0))
  let peak[32] = vecmax(late * abs(n_sb - n_vdd))
  let peak[33] = vecmax(late * abs(n_s - n_sb))
  let peak[34] = vecmax(late * abs(n_se - n_0))
  let peak[35] = vecmax(late * abs(n_se - n_vdd))
  let peak[36] = vecmax(late * abs(n_sb - n_se))
  let peak[37] = vecmax(late * abs(n_se - n_sl))
  let peak[38] = vecmax(late * abs(n_sl - n_vdd))
  let worst_mv = (vecmax(peak) - supply) * 1000
  if worst_mv > overstress_mv
    let overstress_mv = worst_mv
  end
  let copy = copy + 1
end

if missing = 0 and in_ron_v > 0 and out_ron_v > 0
  print track_error_mv pedestal_mv pedestal_spread_mv gate_drop_mv ron_ohm leak_mv leak_neg_mv leak_diff_mv overstress_mv boost_v
else
  echo "bootstrap_idle: measurement failed"
end
.endc

.end
