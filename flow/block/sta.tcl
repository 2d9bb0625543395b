# Static timing of the routed udsel_demo with OpenSTA, one Liberty corner per run.
#
#   sta -exit -no_init flow/block/sta.tcl     (udsel/flow/block.py sets the variables below)
#
# Environment:
#   LIBERTY   lib/udsel_typ.lib or lib/udsel_slow.lib;  CORNER  its name (typ, slow)
#   VERILOG   the block's netlist;  TOP  its module;  SPEF  parasitics written by flow.tcl
#   PERIOD    CK period in ns (default 0.2: a 5 GHz clock, 10 Gb/s through the 2:1 retimer)
#   LINE_LOAD load on LINE_P/LINE_N in pF besides the routed line (default 0.1)
#   OUT       report file
#
# Differential pins are timed on their _P/_N pins as the Liberty describes them (every arc from
# both input pins to both output pins). CK_P is the clock; CK_N is its complement and carries no
# clock of its own. Selects, BY, RT and PD are static (false paths).

proc must_env {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "sta.tcl: environment variable $name is not set"
    exit 2
  }
  return $::env($name)
}
proc env_or {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
  return $default
}

set lib     [must_env LIBERTY]
set corner  [must_env CORNER]
set verilog [must_env VERILOG]
set top     [must_env TOP]
set spef    [must_env SPEF]
set out     [must_env OUT]
set period  [env_or PERIOD 0.2]
set load    [env_or LINE_LOAD 0.1]

read_liberty $lib
read_verilog $verilog
link_design $top
read_spef $spef

create_clock -name CK -period $period [get_ports CK_P]
set data_in [get_ports {D0_P D0_N D1_P D1_N D2_P D2_N D3_P D3_N}]
set_input_delay 0 -clock CK $data_in
set_input_transition [expr {$period / 10.0}] [concat [get_ports {CK_P CK_N}] $data_in]
set_output_delay 0 -clock CK [get_ports {LINE_P LINE_N}]
set_load $load [get_ports {LINE_P LINE_N}]
set_false_path -from [get_ports {S0 S1 BY RT PD CK_N}]

file delete -force $out
proc note {msg} {
  puts $msg
  set h [open $::out a]
  puts $h $msg
  close $h
}

note "CORNER $corner  LIBERTY $lib  PERIOD $period ns  LINE_LOAD $load pF"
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
note [format "RESULT corner=%s wns=%s tns=%s paths=%d d0p_to_linep=%s" $corner \
  [sta::format_time [sta::worst_slack_cmd max] 4] [sta::format_time [sta::total_negative_slack_cmd max] 4] \
  $npaths $arrival]
