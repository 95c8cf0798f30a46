quanta-sentry top_plate: whole top-plate capacitance of the converter in its hold state

* The array's weights alone (cdac_weights) leave out the comparator inputs and the switch junctions
* on the top plates. Here the converter holds with its switches open and its bit clock stopped, and
* vref carries 1 V of ac. With every bottom plate on ground the top plate's ac voltage is vref's own
* coupling. With the main banks on vref it rises by their share of the whole top-plate capacitance,
* and with the sub-dacs on vref as well by the share of every switched capacitor. The remainder is
* the parasitic, in units of the 527 Cu of the main banks.

.include $ROOT/spice/sar_adc.spice

.csparam supply={vdd}

vsupply vdd 0 {vdd}
vreference vref_source 0 dc {vref} ac 1
rreference vref_source vref 5
vin_p source_p 0 0.45
vin_n source_n 0 0.45
rsource_p source_p vinp 200
rsource_n source_n vinn 200

* controller outputs: holding, not converting
vsample sample 0 0
vbusy busy 0 0
vcal_cycle cal_cycle 0 0

* bottom-plate controls, all high (every plate on ground) to begin with
vdp9 dp9 0 {vdd}
vdp8 dp8 0 {vdd}
vdp7 dp7 0 {vdd}
vdp6 dp6 0 {vdd}
vdp5 dp5 0 {vdd}
vdp4 dp4 0 {vdd}
vdp3 dp3 0 {vdd}
vdp2 dp2 0 {vdd}
vdp1 dp1 0 {vdd}
vdp0 dp0 0 {vdd}
vsp11 sp11 0 {vdd}
vsp10 sp10 0 {vdd}
vsp9 sp9 0 {vdd}
vsp8 sp8 0 {vdd}
vsp7 sp7 0 {vdd}
vsp6 sp6 0 {vdd}
vsp5 sp5 0 {vdd}
vsp4 sp4 0 {vdd}
vsp3 sp3 0 {vdd}
vsp2 sp2 0 {vdd}
vsp1 sp1 0 {vdd}
vsp0 sp0 0 {vdd}
vdn9 dn9 0 {vdd}
vdn8 dn8 0 {vdd}
vdn7 dn7 0 {vdd}
vdn6 dn6 0 {vdd}
vdn5 dn5 0 {vdd}
vdn4 dn4 0 {vdd}
vdn3 dn3 0 {vdd}
vdn2 dn2 0 {vdd}
vdn1 dn1 0 {vdd}
vdn0 dn0 0 {vdd}
vsn11 sn11 0 {vdd}
vsn10 sn10 0 {vdd}
vsn9 sn9 0 {vdd}
vsn8 sn8 0 {vdd}
vsn7 sn7 0 {vdd}
vsn6 sn6 0 {vdd}
vsn5 sn5 0 {vdd}
vsn4 sn4 0 {vdd}
vsn3 sn3 0 {vdd}
vsn2 sn2 0 {vdd}
vsn1 sn1 0 {vdd}
vsn0 sn0 0 {vdd}

xadc vinp vinn vref vdd 0 sample busy cal_cycle
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ sp11 sp10 sp9 sp8 sp7 sp6 sp5 sp4 sp3 sp2 sp1 sp0
+ sn11 sn10 sn9 sn8 sn7 sn6 sn5 sn4 sn3 sn2 sn1 sn0
+ comp valid sar_adc

* the held plates, the boost capacitors and the sub-dac middle nodes float: a 1 tohm shunt on
* every node gives them an operating point and moves nothing at 1 mhz
.options rshunt=1e12

.control
set num_threads=1
* results live in the const plot: every ac run opens a plot of its own
* in order: every plate on ground, main banks on vref, everything on vref
let raw_p = vector(3)
let raw_n = vector(3)
ac lin 1 1meg 1meg
let raw_p[0] = vm(xadc.top_p)
let raw_n[0] = vm(xadc.top_n)
setplot const

foreach bank 9 8 7 6 5 4 3 2 1 0
  alter vdp$bank dc = 0
  alter vdn$bank dc = 0
end
ac lin 1 1meg 1meg
let raw_p[1] = vm(xadc.top_p)
let raw_n[1] = vm(xadc.top_n)
setplot const

foreach bit 11 10 9 8 7 6 5 4 3 2 1 0
  alter vsp$bit dc = 0
  alter vsn$bit dc = 0
end
ac lin 1 1meg 1meg
let raw_p[2] = vm(xadc.top_p)
let raw_n[2] = vm(xadc.top_n)
setplot const

let top_cp_p_cu = (1 - (raw_p[2] - raw_p[0]))*527/(raw_p[1] - raw_p[0])
let top_cp_n_cu = (1 - (raw_n[2] - raw_n[0]))*527/(raw_n[1] - raw_n[0])
print top_cp_p_cu top_cp_n_cu
.endc
.end
