# Static timing of the routed udsel_demo with OpenSTA, one Liberty corner per run.
#
#   sta -exit -no_init flow/block/sta.tcl     (udsel/flow/block.py sets the variables below)
#
# Environment (every value from docs/specification.md section 10.1, read by block.py; none has
# a default here, so a run without one stops):
#   LIBERTY   lib/udsel_<corner>.lib;  CORNER  its name (typ, slow, fast)
#   VERILOG   the block's netlist;  TOP  its module;  SPEF  parasitics written by flow.tcl
#   PERIOD    CK period in ns;  INPUT_TRANSITION  on CK and the data inputs, ns
#   INPUT_DELAY, OUTPUT_DELAY  ns, against CK;  LINE_LOAD  pF on LINE_P/LINE_N beside the line
#   DERATE_LATE, DERATE_EARLY  cell and net delay derates of the late and early paths
#   OUT       report file
#
# Differential pins are timed on their _P/_N pins as the Liberty describes them (every arc from
# both input pins to both output pins). CK_P is the clock; CK_N is its complement and carries no
# clock of its own. Selects, BY, RT and PD are static (false paths). The report starts with a
# SETTINGS line holding every value applied, which tests compare with the specification.

source [file join [file dirname [info script]] ../sta_env.tcl]

set lib     [must_env LIBERTY]
set corner  [must_env CORNER]
set verilog [must_env VERILOG]
set top     [must_env TOP]
set spef    [must_env SPEF]
set out     [must_env OUT]
set period  [must_env PERIOD]
set slew    [must_env INPUT_TRANSITION]
set in_dly  [must_env INPUT_DELAY]
set out_dly [must_env OUTPUT_DELAY]
set load    [must_env LINE_LOAD]
set late    [must_env DERATE_LATE]
set early   [must_env DERATE_EARLY]

read_liberty $lib
read_verilog $verilog
link_design $top
read_spef $spef

create_clock -name CK -period $period [get_ports CK_P]
set data_in [get_ports {D0_P D0_N D1_P D1_N D2_P D2_N D3_P D3_N}]
set_input_delay $in_dly -clock CK $data_in
set_input_transition $slew [concat [get_ports {CK_P CK_N}] $data_in]
set_output_delay $out_dly -clock CK [get_ports {LINE_P LINE_N}]
set_load $load [get_ports {LINE_P LINE_N}]
set_false_path -from [get_ports {S0 S1 BY RT PD CK_N}]
set_timing_derate -late $late
set_timing_derate -early $early

file delete -force $out
proc note {msg} {
  puts $msg
  set h [open $::out a]
  puts $h $msg
  close $h
}

note "SETTINGS corner=$corner liberty=[file tail $lib] spef=[file tail $spef] period=$period input_transition=$slew input_delay=$in_dly output_delay=$out_dly line_load=$load derate_late=$late derate_early=$early"
report_checks -path_delay max -group_path_count 3 -fields {slew cap input_pins} -digits 4 >> $out
report_checks -path_delay min -group_path_count 1 -fields {slew cap input_pins} -digits 4 >> $out
# the data path from an input to the line, whatever its constraint
report_checks -unconstrained -from [get_ports D0_P] -to [get_ports LINE_P] \
  -fields {slew cap input_pins} -digits 4 >> $out
report_wns -digits 4 >> $out
report_tns -digits 4 >> $out
set arrival none
foreach p [find_timing_paths -unconstrained -from [get_ports D0_P] -to [get_ports LINE_P]] {
  set arrival [sta::format_time [$p data_arrival_time] 4]
}
set npaths [llength [find_timing_paths -path_delay max -group_path_count 100 -endpoint_path_count 1]]
report_check_types -max_slew -max_capacitance -violators -digits 4 >> $out
note [format "RESULT corner=%s wns=%s tns=%s hold_wns=%s paths=%d d0p_to_linep=%s max_slew_violations=%d max_cap_violations=%d" \
  $corner [sta::format_time [sta::worst_slack_cmd max] 4] \
  [sta::format_time [sta::total_negative_slack_cmd max] 4] \
  [sta::format_time [sta::worst_slack_cmd min] 4] $npaths $arrival \
  [sta::max_slew_violation_count] [sta::max_capacitance_violation_count]]
