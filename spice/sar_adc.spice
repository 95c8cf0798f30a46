* quanta-sentry converter core: switches, array, comparator and bit clock
* the controller is attached at the level above (d_cosim in the benches)

.subckt sar_adc vinp vinn vref vdd vss sample busy cal_cycle equalize
+ dac_p[9] dac_p[8] dac_p[7] dac_p[6] dac_p[5] dac_p[4] dac_p[3] dac_p[2] dac_p[1] dac_p[0]
+ dac_n[9] dac_n[8] dac_n[7] dac_n[6] dac_n[5] dac_n[4] dac_n[3] dac_n[2] dac_n[1] dac_n[0]
+ sub_p[11] sub_p[10] sub_p[9] sub_p[8] sub_p[7] sub_p[6] sub_p[5] sub_p[4] sub_p[3] sub_p[2] sub_p[1] sub_p[0]
+ sub_n[11] sub_n[10] sub_n[9] sub_n[8] sub_n[7] sub_n[6] sub_n[5] sub_n[4] sub_n[3] sub_n[2] sub_n[1] sub_n[0]
+ comp valid

* sampling switches
xswitch_p vinp vinn top_p sample boot_p vdd vss bootstrap_switch
xswitch_n vinn vinp top_n sample boot_n vdd vss bootstrap_switch

* capacitor array
xarray top_p top_n boot_p boot_n sample equalize
+ dac_p[9] dac_p[8] dac_p[7] dac_p[6] dac_p[5] dac_p[4] dac_p[3] dac_p[2] dac_p[1] dac_p[0]
+ dac_n[9] dac_n[8] dac_n[7] dac_n[6] dac_n[5] dac_n[4] dac_n[3] dac_n[2] dac_n[1] dac_n[0]
+ sub_p[11] sub_p[10] sub_p[9] sub_p[8] sub_p[7] sub_p[6] sub_p[5] sub_p[4] sub_p[3] sub_p[2] sub_p[1] sub_p[0]
+ sub_n[11] sub_n[10] sub_n[9] sub_n[8] sub_n[7] sub_n[6] sub_n[5] sub_n[4] sub_n[3] sub_n[2] sub_n[1] sub_n[0]
+ vref vdd vss cdac

* comparator and asynchronous bit clock
xcomparator top_p top_n clkc decide_p decide_n valid_latch vdd vss comparator

* The decision is held in a latch while the comparator resets, and the rising edge of the
* register clock valid trails it by two delay gates (at least 1.0 ns in the slow library),
* so the SAR register sees comp settled through its multiplexers and held for the rest of the
* bit cycle. The and gate passes the fall at once, so each bit cycle grows by one delay only.
xhold_set comp_n decide_p comp vdd vss sg13g2_nor2_1
xhold_reset comp decide_n comp_n vdd vss sg13g2_nor2_1
xvalid_delay1 valid_delayed1 valid_latch vdd vss sg13g2_dlygate4sd3_1
xvalid_delay2 valid_delayed2 valid_delayed1 vdd vss sg13g2_dlygate4sd3_1
xvalid_gate valid valid_latch valid_delayed2 vdd vss sg13g2_and2_1
xwire_comp comp vss cparasitic c=5f
xwire_valid valid vss cparasitic c=5f
xclock valid busy dly_out dly_in clkc vdd vss bit_clock
xdelay dly_in cal_cycle dly_out vdd vss delay_cell

* reference decoupling: 6 x 7.35 pF mim, about 44 pF
xdecap[5] vref vss cap_cmim w=70u l=70u m=1
xdecap[4] vref vss cap_cmim w=70u l=70u m=1
xdecap[3] vref vss cap_cmim w=70u l=70u m=1
xdecap[2] vref vss cap_cmim w=70u l=70u m=1
xdecap[1] vref vss cap_cmim w=70u l=70u m=1
xdecap[0] vref vss cap_cmim w=70u l=70u m=1
xwire_vref vref vss cparasitic c=20f
.ends sar_adc
