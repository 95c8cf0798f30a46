quanta-sentry top_plate: top-plate capacitance of the converter against that of the array alone

* cdac_weights gives the array's own parasitic in Cu. The comparator inputs and the sampling
* switches add to it in the converter. Two copies of the array are held with the switches open,
* every bottom plate on ground and the comparator in reset, and each top plate is driven with
* 1 V of ac at 1 MHz. The first copy is alone, the second carries the switch pair
* and the comparator as in the converter. The capacitance of each top plate follows from its
* current, and the difference between the copies is what the converter adds.
* The plates are held at 0.25 V, the middle of their range during a conversion. Each copy draws
* its own mismatch, which moves the difference by about 1 fF (0.2 Cu) in a sample.
* With the bottom plates on vref the operating point failed in mismatch samples.

.param vtop=0.25
.csparam radians={2*3.14159265358979*1e6}

vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 5
vin_p source_p 0 0.45
vin_n source_n 0 0.45
rsource_p source_p vinp 200
rsource_n source_n vinn 200

* controller outputs: holding, every bottom plate on ground
vsample sample 0 0
vequalize equalize 0 0
vclock clock 0 0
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

* the array alone
vtop_alone_p top_alone_p 0 dc {vtop} ac 1
vtop_alone_n top_alone_n 0 dc {vtop} ac 1
xalone top_alone_p top_alone_n boot_alone_p boot_alone_n sample equalize
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ sp11 sp10 sp9 sp8 sp7 sp6 sp5 sp4 sp3 sp2 sp1 sp0
+ sn11 sn10 sn9 sn8 sn7 sn6 sn5 sn4 sn3 sn2 sn1 sn0
+ vref vdd 0 cdac

* the array with the switch pair and the comparator
vtop_p top_p 0 dc {vtop} ac 1
vtop_n top_n 0 dc {vtop} ac 1
xswitch_p vinp vinn top_p sample boot_p vdd 0 bootstrap_switch
xswitch_n vinn vinp top_n sample boot_n vdd 0 bootstrap_switch
xarray top_p top_n boot_p boot_n sample equalize
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ sp11 sp10 sp9 sp8 sp7 sp6 sp5 sp4 sp3 sp2 sp1 sp0
+ sn11 sn10 sn9 sn8 sn7 sn6 sn5 sn4 sn3 sn2 sn1 sn0
+ vref vdd 0 cdac
xdriver clkc clock vdd 0 sg13g2_buf_2
xcomparator top_p top_n clkc comp comp_n valid vdd 0 comparator
xload_comp comp_load comp vdd 0 sg13g2_inv_1
xload_valid valid_load valid vdd 0 sg13g2_inv_1

* the sub-dac middle nodes float behind their off switches: a 1 tohm shunt on every node gives
* them an operating point and moves nothing at 1 mhz
.options rshunt=1e12

.control
set num_threads=1
ac lin 1 1meg 1meg
let alone_p_ff = abs(imag(i(vtop_alone_p)))/radians*1e15
let alone_n_ff = abs(imag(i(vtop_alone_n)))/radians*1e15
let added_p_ff = abs(imag(i(vtop_p)))/radians*1e15 - alone_p_ff
let added_n_ff = abs(imag(i(vtop_n)))/radians*1e15 - alone_n_ff
print alone_p_ff alone_n_ff added_p_ff added_n_ff
.endc
.end
