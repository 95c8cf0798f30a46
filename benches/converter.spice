* converter with its controller, shared by the whole-converter benches
* the deck supplies clk, reset, start and cal_load as analog nodes, the inputs vinp and vinn
* behind their source resistors, and the parameters cal_on, load_code, load_done, tm_on,
* tm_sel_value and tm_inj_value; the load code steps to load_code_late at load_switch. the
* bench's script adds the controller delays

* supply and reference
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
lreference vref_source vref_mid 1n
rreference vref_mid vref 5

* static controller pins
vcal_enable cal_enable 0 {vdd*cal_on}
vrecal recal 0 0
vtm tm 0 {vdd*tm_on}
vtm_sel0 tm_sel0 0 {vdd*(floor(tm_sel_value/1)-2*floor(tm_sel_value/2))}
vtm_sel1 tm_sel1 0 {vdd*(floor(tm_sel_value/2)-2*floor(tm_sel_value/4))}
vtm_inj0 tm_inj0 0 {vdd*(floor(tm_inj_value/1)-2*floor(tm_inj_value/2))}
vtm_inj1 tm_inj1 0 {vdd*(floor(tm_inj_value/2)-2*floor(tm_inj_value/4))}
vtm_inj2 tm_inj2 0 {vdd*(floor(tm_inj_value/4)-2*floor(tm_inj_value/8))}
vtm_inj3 tm_inj3 0 {vdd*(floor(tm_inj_value/8)-2*floor(tm_inj_value/16))}
vload_done0 load_done0 0 {vdd*(floor(load_done/1)-2*floor(load_done/2))}
vload_done1 load_done1 0 {vdd*(floor(load_done/2)-2*floor(load_done/4))}
vload_done2 load_done2 0 {vdd*(floor(load_done/4)-2*floor(load_done/8))}
vload_code0 load_code0 0 pwl(0 {vdd*(floor(load_code/1)-2*floor(load_code/2))} {load_switch} {vdd*(floor(load_code/1)-2*floor(load_code/2))}
+ {load_switch+0.1n} {vdd*(floor(load_code_late/1)-2*floor(load_code_late/2))})
vload_code1 load_code1 0 pwl(0 {vdd*(floor(load_code/2)-2*floor(load_code/4))} {load_switch} {vdd*(floor(load_code/2)-2*floor(load_code/4))}
+ {load_switch+0.1n} {vdd*(floor(load_code_late/2)-2*floor(load_code_late/4))})
vload_code2 load_code2 0 pwl(0 {vdd*(floor(load_code/4)-2*floor(load_code/8))} {load_switch} {vdd*(floor(load_code/4)-2*floor(load_code/8))}
+ {load_switch+0.1n} {vdd*(floor(load_code_late/4)-2*floor(load_code_late/8))})
vload_code3 load_code3 0 pwl(0 {vdd*(floor(load_code/8)-2*floor(load_code/16))} {load_switch} {vdd*(floor(load_code/8)-2*floor(load_code/16))}
+ {load_switch+0.1n} {vdd*(floor(load_code_late/8)-2*floor(load_code_late/16))})
vload_code4 load_code4 0 pwl(0 {vdd*(floor(load_code/16)-2*floor(load_code/32))} {load_switch} {vdd*(floor(load_code/16)-2*floor(load_code/32))}
+ {load_switch+0.1n} {vdd*(floor(load_code_late/16)-2*floor(load_code_late/32))})
vload_code5 load_code5 0 pwl(0 {vdd*(floor(load_code/32)-2*floor(load_code/64))} {load_switch} {vdd*(floor(load_code/32)-2*floor(load_code/64))}
+ {load_switch+0.1n} {vdd*(floor(load_code_late/32)-2*floor(load_code_late/64))})
vload_code6 load_code6 0 pwl(0 {vdd*(floor(load_code/64)-2*floor(load_code/128))} {load_switch} {vdd*(floor(load_code/64)-2*floor(load_code/128))}
+ {load_switch+0.1n} {vdd*(floor(load_code_late/64)-2*floor(load_code_late/128))})
vload_code7 load_code7 0 pwl(0 {vdd*(floor(load_code/128)-2*floor(load_code/256))} {load_switch} {vdd*(floor(load_code/128)-2*floor(load_code/256))}
+ {load_switch+0.1n} {vdd*(floor(load_code_late/128)-2*floor(load_code_late/256))})
vload_code8 load_code8 0 pwl(0 {vdd*(floor(load_code/256)-2*floor(load_code/512))} {load_switch} {vdd*(floor(load_code/256)-2*floor(load_code/512))}
+ {load_switch+0.1n} {vdd*(floor(load_code_late/256)-2*floor(load_code_late/512))})
vload_code9 load_code9 0 pwl(0 {vdd*(floor(load_code/512)-2*floor(load_code/1024))} {load_switch} {vdd*(floor(load_code/512)-2*floor(load_code/1024))}
+ {load_switch+0.1n} {vdd*(floor(load_code_late/512)-2*floor(load_code_late/1024))})
vload_code10 load_code10 0 pwl(0 {vdd*(floor(load_code/1024)-2*floor(load_code/2048))} {load_switch} {vdd*(floor(load_code/1024)-2*floor(load_code/2048))}
+ {load_switch+0.1n} {vdd*(floor(load_code_late/1024)-2*floor(load_code_late/2048))})
vload_code11 load_code11 0 pwl(0 {vdd*(floor(load_code/2048)-2*floor(load_code/4096))} {load_switch} {vdd*(floor(load_code/2048)-2*floor(load_code/4096))}
+ {load_switch+0.1n} {vdd*(floor(load_code_late/2048)-2*floor(load_code_late/4096))})
vload_code12 load_code12 0 pwl(0 {vdd*(floor(load_code/4096)-2*floor(load_code/8192))} {load_switch} {vdd*(floor(load_code/4096)-2*floor(load_code/8192))}
+ {load_switch+0.1n} {vdd*(floor(load_code_late/4096)-2*floor(load_code_late/8192))})
vload_code13 load_code13 0 pwl(0 {vdd*(floor(load_code/8192)-2*floor(load_code/16384))} {load_switch} {vdd*(floor(load_code/8192)-2*floor(load_code/16384))}
+ {load_switch+0.1n} {vdd*(floor(load_code_late/8192)-2*floor(load_code_late/16384))})
vload_code14 load_code14 0 pwl(0 {vdd*(floor(load_code/16384)-2*floor(load_code/32768))} {load_switch} {vdd*(floor(load_code/16384)-2*floor(load_code/32768))}
+ {load_switch+0.1n} {vdd*(floor(load_code_late/16384)-2*floor(load_code_late/32768))})

* the bridges and the controller take the corner's delays from tools/controller_timing.py:
* ctrl_in for the input buffers, ctrl_core for the registers and gates, ctrl_edge for the
* output drivers' edge
.model logic_in adc_bridge in_low={0.35*vdd} in_high={0.65*vdd} rise_delay={ctrl_in} fall_delay={ctrl_in}
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={ctrl_edge} t_fall={ctrl_edge}
.model controller d_cosim simulation="$ROOT/build/cosim/sar_ctrl_cosim.so" delay={ctrl_core}

abridge_in [valid comp clk reset start cal_enable recal tm tm_sel0 tm_sel1 tm_inj0 tm_inj1 tm_inj2 tm_inj3 cal_load load_done0 load_done1 load_done2 load_code0 load_code1 load_code2 load_code3 load_code4 load_code5 load_code6 load_code7 load_code8 load_code9 load_code10 load_code11 load_code12 load_code13 load_code14]
+ [d_valid d_comp d_clk d_reset d_start d_cal_enable d_recal d_tm d_tm_sel0 d_tm_sel1 d_tm_inj0 d_tm_inj1 d_tm_inj2 d_tm_inj3 d_cal_load d_load_done0 d_load_done1 d_load_done2 d_load_code0 d_load_code1 d_load_code2 d_load_code3 d_load_code4 d_load_code5 d_load_code6 d_load_code7 d_load_code8 d_load_code9 d_load_code10 d_load_code11 d_load_code12 d_load_code13 d_load_code14] logic_in
actrl [d_load_code14 d_load_code13 d_load_code12 d_load_code11 d_load_code10 d_load_code9 d_load_code8 d_load_code7 d_load_code6 d_load_code5 d_load_code4 d_load_code3 d_load_code2 d_load_code1 d_load_code0 d_load_done2 d_load_done1 d_load_done0 d_cal_load d_tm_inj3 d_tm_inj2 d_tm_inj1 d_tm_inj0 d_tm_sel1 d_tm_sel0 d_tm d_recal d_cal_enable d_start d_reset d_clk d_comp d_valid]
+ [d_equalize d_done_cal d_eoc d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_sn11 d_sn10 d_sn9 d_sn8 d_sn7 d_sn6 d_sn5 d_sn4 d_sn3 d_sn2 d_sn1 d_sn0 d_sp11 d_sp10 d_sp9 d_sp8 d_sp7 d_sp6 d_sp5 d_sp4 d_sp3 d_sp2 d_sp1 d_sp0 d_dn9 d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0 d_dp9 d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0 d_cal_cycle d_busy d_sample] controller
abridge_out [d_sample d_busy d_cal_cycle d_dp0 d_dp1 d_dp2 d_dp3 d_dp4 d_dp5 d_dp6 d_dp7 d_dp8 d_dp9 d_dn0 d_dn1 d_dn2 d_dn3 d_dn4 d_dn5 d_dn6 d_dn7 d_dn8 d_dn9 d_sp0 d_sp1 d_sp2 d_sp3 d_sp4 d_sp5 d_sp6 d_sp7 d_sp8 d_sp9 d_sp10 d_sp11 d_sn0 d_sn1 d_sn2 d_sn3 d_sn4 d_sn5 d_sn6 d_sn7 d_sn8 d_sn9 d_sn10 d_sn11 d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8 d_code9 d_eoc d_done_cal d_equalize]
+ [sample busy cal_cycle dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 eoc done_cal equalize] logic_out

* converter
xadc vinp vinn vref vdd 0 sample busy cal_cycle equalize
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ sp11 sp10 sp9 sp8 sp7 sp6 sp5 sp4 sp3 sp2 sp1 sp0
+ sn11 sn10 sn9 sn8 sn7 sn6 sn5 sn4 sn3 sn2 sn1 sn0
+ comp valid sar_adc
