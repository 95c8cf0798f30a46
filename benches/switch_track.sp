quanta-sentry switch_track: tracking of the switch pair after a long idle refresh, loaded as in the converter

vsupply vdd 0 {vdd}

* controller: idle refresh for 1 us, then two conversion periods
vpattern pattern 0 pwl(0 0 100n 0 100.1n {vdd} 200n {vdd} 200.1n 0 300n 0 300.1n {vdd}
+ 400n {vdd} 400.1n 0 500n 0 500.1n {vdd} 600n {vdd} 600.1n 0 700n 0 700.1n {vdd}
+ 800n {vdd} 800.1n 0 900n 0 900.1n {vdd} 1000n {vdd} 1000.1n 0
+ 1160n 0 1160.1n {vdd} 1200n {vdd} 1200.1n 0 1360n 0 1360.1n {vdd} 1400n {vdd} 1400.1n 0)
xdriver sample pattern vdd 0 sg13g2_buf_2

* full-scale pair and mid-scale pair from 200 ohm sources
vsource_p src_p 0 0.9
vsource_n src_n 0 0
rsource_p src_p in_p 200
rsource_n src_n in_n 200
xswitch_p in_p in_n out_p sample boot_p vdd 0 bootstrap_switch
xswitch_n in_n in_p out_n sample boot_n vdd 0 bootstrap_switch

vsource_mid src_mid 0 0.45
rsource_mid_p src_mid in_mid_p 200
rsource_mid_n src_mid in_mid_n 200
xswitch_mid_p in_mid_p in_mid_n out_mid_p sample boot_mid_p vdd 0 bootstrap_switch
xswitch_mid_n in_mid_n in_mid_p out_mid_n sample boot_mid_n vdd 0 bootstrap_switch

* each plate: the whole extracted array's top plate (about 676 unit areas with its parasitic),
* a comparator input device in reset, and the tie-switch gates on boot
xplate_p out_p 0 cap_cmim w=42.1u l=42.1u m=1
xinput_p vdd out_p vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 m=1
xties_p boot_p 0 cap_cmim w=5.1u l=5.1u m=1
xplate_n out_n 0 cap_cmim w=42.1u l=42.1u m=1
xinput_n vdd out_n vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 m=1
xties_n boot_n 0 cap_cmim w=5.1u l=5.1u m=1
xplate_mid_p out_mid_p 0 cap_cmim w=42.1u l=42.1u m=1
xinput_mid_p vdd out_mid_p vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 m=1
xties_mid_p boot_mid_p 0 cap_cmim w=5.1u l=5.1u m=1
xplate_mid_n out_mid_n 0 cap_cmim w=42.1u l=42.1u m=1
xinput_mid_n vdd out_mid_n vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 m=1
xties_mid_n boot_mid_n 0 cap_cmim w=5.1u l=5.1u m=1

.control
save v(vdd) v(sample) v(in_p) v(out_p) v(in_n) v(out_n) v(in_mid_p) v(out_mid_p) v(in_mid_n) v(out_mid_n)
* start from zero: the floating plates have no operating point, and the first 100 ns of hold
* charge the boost capacitors anyway
tran 50p 1410n uic

let supply = v(vdd)[0]
let half = supply / 2
let missing = 0

* tracking error at the three sampling edges after the idle, read 0.3 ns before the
* 50 % crossing because the falling gate kicks the input
let track_error_mv = 0
let edge = 5
while edge <= 7
  let t_edge = -1
  meas tran t_edge when v(sample)=$&half fall=$&edge
  if t_edge < 0
    echo "sampling edge $&edge not found"
    let missing = missing + 1
  else
    let t_before = t_edge - 0.3e-9
    let side = 0
    while side < 4
      let v_in = 1e3
      let v_out = 1e3
      if side = 0
        meas tran v_in find v(in_p) at=$&t_before
        meas tran v_out find v(out_p) at=$&t_before
      end
      if side = 1
        meas tran v_in find v(in_n) at=$&t_before
        meas tran v_out find v(out_n) at=$&t_before
      end
      if side = 2
        meas tran v_in find v(in_mid_p) at=$&t_before
        meas tran v_out find v(out_mid_p) at=$&t_before
      end
      if side = 3
        meas tran v_in find v(in_mid_n) at=$&t_before
        meas tran v_out find v(out_mid_n) at=$&t_before
      end
      if v_in > 100 or v_out > 100
        echo "plate $&side at edge $&edge not found"
        let missing = missing + 1
      end
      let error_mv = abs(v_out - v_in) * 1000
      if error_mv > track_error_mv
        let track_error_mv = error_mv
      end
      let side = side + 1
    end
  end
  let edge = edge + 1
end

if missing = 0
  print track_error_mv
else
  echo "switch_track: $&missing measurements failed"
end
.endc

.end
