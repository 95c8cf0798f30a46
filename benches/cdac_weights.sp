quanta-sentry cdac_weights: bank weights, sub-dac steps and top-plate parasitic of the array alone

* every bottom plate is held by its own driver: a control input high pulls it to ground, low to vref.
* vref carries 1 V of ac; with one bank on vref and the rest on ground the top plate's ac voltage is
* that bank's share of the whole top-plate capacitance. the share with every bank on ground (vref's own
* coupling to the top plate) is taken off each.
* cu is the 527 units of the main banks over their summed shares; a weight in lsb is twice its cu.

.csparam supply={vdd}

vsupply vdd 0 {vdd}
vreference vref_source 0 dc {vref} ac 1
rreference vref_source vref 5

* tracking over: tie and reset switches off, series pull-ups on
vboot_p boot_p 0 0
vboot_n boot_n 0 0
vsample sample 0 0
vequalize equalize 0 0

* controls, all high (every plate on ground) until a bank is selected
vdp9 dac_p9 0 {vdd}
vdp8 dac_p8 0 {vdd}
vdp7 dac_p7 0 {vdd}
vdp6 dac_p6 0 {vdd}
vdp5 dac_p5 0 {vdd}
vdp4 dac_p4 0 {vdd}
vdp3 dac_p3 0 {vdd}
vdp2 dac_p2 0 {vdd}
vdp1 dac_p1 0 {vdd}
vdp0 dac_p0 0 {vdd}
vsp11 sub_p11 0 {vdd}
vsp10 sub_p10 0 {vdd}
vsp9 sub_p9 0 {vdd}
vsp8 sub_p8 0 {vdd}
vsp7 sub_p7 0 {vdd}
vsp6 sub_p6 0 {vdd}
vsp5 sub_p5 0 {vdd}
vsp4 sub_p4 0 {vdd}
vsp3 sub_p3 0 {vdd}
vsp2 sub_p2 0 {vdd}
vsp1 sub_p1 0 {vdd}
vsp0 sub_p0 0 {vdd}
vdn9 dac_n9 0 {vdd}
vdn8 dac_n8 0 {vdd}
vdn7 dac_n7 0 {vdd}
vdn6 dac_n6 0 {vdd}
vdn5 dac_n5 0 {vdd}
vdn4 dac_n4 0 {vdd}
vdn3 dac_n3 0 {vdd}
vdn2 dac_n2 0 {vdd}
vdn1 dac_n1 0 {vdd}
vdn0 dac_n0 0 {vdd}
vsn11 sub_n11 0 {vdd}
vsn10 sub_n10 0 {vdd}
vsn9 sub_n9 0 {vdd}
vsn8 sub_n8 0 {vdd}
vsn7 sub_n7 0 {vdd}
vsn6 sub_n6 0 {vdd}
vsn5 sub_n5 0 {vdd}
vsn4 sub_n4 0 {vdd}
vsn3 sub_n3 0 {vdd}
vsn2 sub_n2 0 {vdd}
vsn1 sub_n1 0 {vdd}
vsn0 sub_n0 0 {vdd}

xarray top_p top_n boot_p boot_n sample equalize
+ dac_p9 dac_p8 dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0
+ dac_n9 dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0
+ sub_p11 sub_p10 sub_p9 sub_p8 sub_p7 sub_p6 sub_p5 sub_p4 sub_p3 sub_p2 sub_p1 sub_p0
+ sub_n11 sub_n10 sub_n9 sub_n8 sub_n7 sub_n6 sub_n5 sub_n4 sub_n3 sub_n2 sub_n1 sub_n0
+ vref vdd 0 cdac

* dc path for the floating top plates, over 10000 times their impedance at 1 mhz
rtop_p top_p 0 1e9
rtop_n top_n 0 1e9
* the sub-dac middle nodes float behind their off switches: a 1 tohm shunt on every node gives
* them an operating point and moves nothing at 1 mhz
.options rshunt=1e12

.control
set num_threads=1
set noaskquit
* results live in the const plot: every ac run opens a plot of its own
* the last entry is the baseline, every plate on ground
let raw_p = vector(23)
let raw_n = vector(23)
let index = 0

foreach bank 9 8 7 6 5 4 3 2 1 0
  alter vdp$bank dc = 0
  alter vdn$bank dc = 0
  ac lin 1 1meg 1meg
  let raw_p[index] = vm(top_p)
  let raw_n[index] = vm(top_n)
  setplot const
  alter vdp$bank dc = $&supply
  alter vdn$bank dc = $&supply
  let index = index + 1
end
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11
  alter vsp$bit dc = 0
  alter vsn$bit dc = 0
  ac lin 1 1meg 1meg
  let raw_p[index] = vm(top_p)
  let raw_n[index] = vm(top_n)
  setplot const
  alter vsp$bit dc = $&supply
  alter vsn$bit dc = $&supply
  let index = index + 1
end

ac lin 1 1meg 1meg
let raw_p[22] = vm(top_p)
let raw_n[22] = vm(top_n)
setplot const
let share_p = raw_p[0,21] - raw_p[22]
let share_n = raw_n[0,21] - raw_n[22]

* main banks in order c256 c128 c64 c32 c16 c16r c8 c4 c2 c1, then sub-dac bits 0 to 11
let main_p = 10*mean(share_p[0,9])
let main_n = 10*mean(share_n[0,9])
let lsb_p = 2*share_p*527/main_p
let lsb_n = 2*share_n*527/main_n
let cp_p_cu = (1 - 22*mean(share_p))*527/main_p
let cp_n_cu = (1 - 22*mean(share_n))*527/main_n

let weight_c256_p_lsb = lsb_p[0]
let weight_c128_p_lsb = lsb_p[1]
let weight_c64_p_lsb = lsb_p[2]
let weight_c32_p_lsb = lsb_p[3]
let weight_c16_p_lsb = lsb_p[4]
let weight_c16r_p_lsb = lsb_p[5]
let weight_c8_p_lsb = lsb_p[6]
let weight_c4_p_lsb = lsb_p[7]
let weight_c2_p_lsb = lsb_p[8]
let weight_c1_p_lsb = lsb_p[9]
let sub0_p_lsb = lsb_p[10]
let sub1_p_lsb = lsb_p[11]
let sub2_p_lsb = lsb_p[12]
let sub3_p_lsb = lsb_p[13]
let sub4_p_lsb = lsb_p[14]
let sub5_p_lsb = lsb_p[15]
let sub6_p_lsb = lsb_p[16]
let sub7_p_lsb = lsb_p[17]
let sub8_p_lsb = lsb_p[18]
let sub9_p_lsb = lsb_p[19]
let sub10_p_lsb = lsb_p[20]
let sub11_p_lsb = lsb_p[21]
let weight_c256_n_lsb = lsb_n[0]
let weight_c128_n_lsb = lsb_n[1]
let weight_c64_n_lsb = lsb_n[2]
let weight_c32_n_lsb = lsb_n[3]
let weight_c16_n_lsb = lsb_n[4]
let weight_c16r_n_lsb = lsb_n[5]
let weight_c8_n_lsb = lsb_n[6]
let weight_c4_n_lsb = lsb_n[7]
let weight_c2_n_lsb = lsb_n[8]
let weight_c1_n_lsb = lsb_n[9]
let sub0_n_lsb = lsb_n[10]
let sub1_n_lsb = lsb_n[11]
let sub2_n_lsb = lsb_n[12]
let sub3_n_lsb = lsb_n[13]
let sub4_n_lsb = lsb_n[14]
let sub5_n_lsb = lsb_n[15]
let sub6_n_lsb = lsb_n[16]
let sub7_n_lsb = lsb_n[17]
let sub8_n_lsb = lsb_n[18]
let sub9_n_lsb = lsb_n[19]
let sub10_n_lsb = lsb_n[20]
let sub11_n_lsb = lsb_n[21]
print weight_c256_p_lsb weight_c128_p_lsb weight_c64_p_lsb weight_c32_p_lsb weight_c16_p_lsb weight_c16r_p_lsb weight_c8_p_lsb weight_c4_p_lsb weight_c2_p_lsb weight_c1_p_lsb
print weight_c256_n_lsb weight_c128_n_lsb weight_c64_n_lsb weight_c32_n_lsb weight_c16_n_lsb weight_c16r_n_lsb weight_c8_n_lsb weight_c4_n_lsb weight_c2_n_lsb weight_c1_n_lsb
print sub0_p_lsb sub1_p_lsb sub2_p_lsb sub3_p_lsb sub4_p_lsb sub5_p_lsb sub6_p_lsb sub7_p_lsb sub8_p_lsb sub9_p_lsb sub10_p_lsb sub11_p_lsb
print sub0_n_lsb sub1_n_lsb sub2_n_lsb sub3_n_lsb sub4_n_lsb sub5_n_lsb sub6_n_lsb sub7_n_lsb sub8_n_lsb sub9_n_lsb sub10_n_lsb sub11_n_lsb
* sub-dac step: the quarter-unit bit of each calibrated weight, 0.5 lsb nominal
let step_c64_p_lsb = lsb_p[10]
let step_c128_p_lsb = lsb_p[14]
let step_c256_p_lsb = lsb_p[18]
let step_c64_n_lsb = lsb_n[10]
let step_c128_n_lsb = lsb_n[14]
let step_c256_n_lsb = lsb_n[18]
print step_c64_p_lsb step_c128_p_lsb step_c256_p_lsb step_c64_n_lsb step_c128_n_lsb step_c256_n_lsb
print cp_p_cu cp_n_cu

* code magnitudes 0 to 15 by bit
compose bit0 values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1
compose bit1 values 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1
compose bit2 values 0 0 0 0 1 1 1 1 0 0 0 0 1 1 1 1
compose bit3 values 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1

* sum of the magnitude bits of each sub-dac for magnitudes 0 to 15, side p then n, c64 c128 c256
let sums = vector(96)
let steps = vector(90)
let side = 0
while side < 2
  let weight = 0
  while weight < 3
    if side = 0
      let bits = lsb_p[10 + 4*weight, 13 + 4*weight]
    else
      let bits = lsb_n[10 + 4*weight, 13 + 4*weight]
    end
    let sum = bit0*bits[0] + bit1*bits[1] + bit2*bits[2] + bit3*bits[3]
    let first = 16*(3*side + weight)
    let m = 0
    while m < 16
      let sums[first + m] = sum[m]
      let m = m + 1
    end
    * every step of the signed code: the magnitude steps of both sides, whichever side the
    * weight's capacitor falls on
    let m = 0
    while m < 15
      let steps[15*(3*side + weight) + m] = sum[m + 1] - sum[m]
      let m = m + 1
    end
    let weight = weight + 1
  end
  let side = side + 1
end
let step_error_pct = 100*vecmax(abs(steps/0.5 - 1))
let step_min_lsb = vecmin(steps)
let step_max_lsb = vecmax(steps)
print step_error_pct step_min_lsb step_max_lsb

* the calibration's own targets, both sides averaged: each weight against the sum of the weights
* below it, those above c32 with their learned codes. a code c >= 0 adds the magnitude bits of the
* weight's own side, c < 0 subtracts those of the other side, so averaged over the two sides
* both signs take the mean of the two sub-dacs.
let average = (lsb_p + lsb_n)/2
let low = average[3] + average[4] + average[5]
let corrections = vector(3)
let errors = vector(3)
let targets = vector(3)
let weight = 0
while weight < 3
  let half = (sums[16*weight, 16*weight + 15] + sums[48 + 16*weight, 63 + 16*weight])/2
  if weight = 0
    let target = low
  end
  if weight = 1
    let target = low + average[2] + corrections[0]
  end
  if weight = 2
    let target = low + average[2] + corrections[0] + average[1] + corrections[1]
  end
  let value = average[2 - weight]
  let errors[weight] = value - target
  let targets[weight] = target
  * the learned code: the signed code that brings the weight nearest its target
  let best = abs(value - target)
  let corrections[weight] = 0
  let m = 1
  while m < 16
    if abs(value + half[m] - target) < best
      let best = abs(value + half[m] - target)
      let corrections[weight] = half[m]
    end
    if abs(value - half[m] - target) < best
      let best = abs(value - half[m] - target)
      let corrections[weight] = -half[m]
    end
    let m = m + 1
  end
  let weight = weight + 1
end
let error_c64_lsb = errors[0]
let error_c128_lsb = errors[1]
let error_c256_lsb = errors[2]
let target_c64_lsb = targets[0]
let target_c128_lsb = targets[1]
let target_c256_lsb = targets[2]
print target_c64_lsb target_c128_lsb target_c256_lsb
print error_c64_lsb error_c128_lsb error_c256_lsb

* range the calibration needs: largest error from its target plus the 4 lsb of injection
let cal_range_lsb = vecmax(abs(errors)) + 4
print cal_range_lsb
.endc
.end
