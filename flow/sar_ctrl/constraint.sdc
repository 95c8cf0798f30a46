current_design sar_ctrl

# clocks
# valid is the comparator's bit clock, at its shortest cycle (fast corner), high for about 1 ns
create_clock -name valid -period 5.6 -waveform {0 1.0} [get_ports valid]
create_clock -name clk -period 200 [get_ports clk]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# clk and valid are unrelated. Every crossing between them is a toggle pair read
# through an xor (busy, eoc) or a clear, and only one toggle of a pair moves at a time.
set_clock_groups -asynchronous -group {clk} -group {valid}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set data_inputs [get_ports {reset start cal_enable recal tm tm_sel[*] tm_inj[*] cal_load cal_load_code[*] cal_load_done[*] comp}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk valid}]
set_load 0.01 [all_outputs]

# control inputs come from logic on clk, within a fifth of its period, and reset is asynchronous
set control_inputs [get_ports {reset start cal_enable recal tm tm_sel[*] tm_inj[*] cal_load cal_load_code[*] cal_load_done[*]}]
set_input_delay -clock clk -max 40 $control_inputs
set_input_delay -clock clk -min 0 $control_inputs

# comp is held by the converter's output latch for the whole bit cycle, and the rising edge
# of valid trails it by two sg13g2_dlygate4sd3_1 and an and gate, at least 1.0 ns in the slow
# library and 0.45 ns in the fast one. The flow's own run, which reads this file once for
# both corners, takes the smaller.
if {[info exists ::env(SAR_CTRL_CORNER)] && $::env(SAR_CTRL_CORNER) eq "slow"} {
  set comp_lead 1.0
} else {
  set comp_lead 0.45
}
set_input_delay -clock valid -max [expr {5.6 - $comp_lead}] [get_ports comp]
set_input_delay -clock valid -min 3.0 [get_ports comp]

# array outputs
# the register must update the array within 1.5 ns of valid rising at the port, so the
# array and comparator keep the remaining 4.1 ns of the shortest bit cycle
set array_outputs [get_ports {dac_p[*] dac_n[*] sub_p[*] sub_n[*] cal_cycle sample busy eoc code[*]}]
set_output_delay -clock valid -max 4.1 $array_outputs
set_output_delay -clock valid -min 0 $array_outputs

# outputs that clk launches, alone or through a toggle pair or the sub-DAC codes,
# are read on clk and get a fifth of its period. equalize is held to clk alone, because it
# rises after the last decision and falls at the rising edge of clk.
set clocked_outputs [get_ports {sub_p[*] sub_n[*] sample busy equalize eoc done_cal cal_code0[*] cal_code1[*] cal_code2[*] cal_count[*]}]
set_output_delay -clock clk -max 40 -add_delay $clocked_outputs
set_output_delay -clock clk -min 0 -add_delay $clocked_outputs
