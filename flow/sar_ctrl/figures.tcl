# one corner of the routed controller, read afresh, as FIGURES_MODE asks:
# timing (worst setup and hold slack), delays (valid to the array outputs) or routed
# (antennas, unrouted nets, cells, power)

proc figure {name value} {
  puts "figure $name $value"
}

read_db $::env(FIGURES_ODB)
read_liberty $::env(FIGURES_LIBERTY)
read_sdc $::env(FIGURES_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $::env(FIGURES_SPEF)
set sta_recovery_removal_checks_enabled 1

if {$::env(FIGURES_MODE) eq "timing"} {
  check_setup -verbose
  report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
  report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
  report_check_types -max_slew -max_capacitance -max_fanout -violators
  report_worst_slack -max -digits 4
  report_worst_slack -min -digits 4
  report_tns -digits 4
  exit
}

# latest and earliest array output after valid at its port, which the converter benches use
if {$::env(FIGURES_MODE) eq "delays"} {
  set array_outputs [get_ports {dac_p[*] dac_n[*] cal_cycle}]
  foreach {kind name} {max array_latest_ns min array_earliest_ns} {
    set arrivals {}
    foreach path_end [find_timing_paths -path_delay $kind -from [get_clocks valid] -to $array_outputs \
                        -group_path_count 1000 -endpoint_path_count 1] {
      lappend arrivals [expr {[$path_end data_arrival_time] * 1e9}]
    }
    if {[llength $arrivals] != [llength $array_outputs]} {
      puts "error: [llength $arrivals] timed paths to [llength $array_outputs] array outputs"
      exit 1
    }
    set pick [expr {$kind eq "max" ? "max" : "min"}]
    figure $name [format %.4f [tcl::mathfunc::$pick {*}$arrivals]]
  }
  exit
}

# antennas and routing
check_antennas

set block [ord::get_db_block]
set unrouted 0
foreach net [$block getNets] {
  if {[$net getSigType] ni {SIGNAL CLOCK}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}
figure unrouted_nets $unrouted

set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[regexp {^sg13g2_(fill|decap)} [$master getName]]} continue
  incr cells
  set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
figure cells $cells
figure cell_area_um2 [format %.1f $area]

# power from the activity of a simulation
# the clocks run at their simulated average rates here, and registers that
# the activity names by their RTL names take its rates as well
read_vcd -scope $::env(FIGURES_SCOPE) $::env(FIGURES_ACTIVITY)
source $::env(FIGURES_ACTIVITY_TCL)
report_activity_annotation
report_power -digits 4
