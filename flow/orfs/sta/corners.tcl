# Sign-off timing of an ORFS block at one corner: the kit's standard-cell Liberty and Udsel's
# of that corner, the block's final netlist, parasitics and SDC (ORFS times one corner only).
#
#   sta -exit -no_init flow/orfs/sta/corners.tcl   (udsel/flow/orfs.py sets the variables)
#
# Environment: CORNER, KIT_LIB, UDSEL_LIB, VERILOG, TOP, SPEF, SDC, DERATE_LATE, DERATE_EARLY,
# OUT. None has a default: a run without one stops. The report's SETTINGS line holds what was
# applied, its RESULT line the verdict's numbers.
source [file join [file dirname [info script]] ../../sta_env.tcl]
set corner [must_env CORNER]
set out    [must_env OUT]
read_liberty [must_env KIT_LIB]
read_liberty [must_env UDSEL_LIB]
read_verilog [must_env VERILOG]
link_design  [must_env TOP]
read_spef    [must_env SPEF]
read_sdc     [must_env SDC]
set late  [must_env DERATE_LATE]
set early [must_env DERATE_EARLY]
set_timing_derate -late $late
set_timing_derate -early $early
set h [open $out w]
puts $h "SETTINGS corner=$corner kit_lib=[file tail $::env(KIT_LIB)] udsel_lib=[file tail $::env(UDSEL_LIB)] spef=[file tail $::env(SPEF)] sdc=[file tail $::env(SDC)] derate_late=$late derate_early=$early"
close $h
report_checks -path_delay max -digits 4 >> $out
report_checks -path_delay min -digits 4 >> $out
set h [open $out a]
puts $h [format "RESULT corner=%s setup_wns=%s hold_wns=%s paths=%d" $corner \
  [sta::format_time [sta::worst_slack_cmd max] 4] [sta::format_time [sta::worst_slack_cmd min] 4] \
  [llength [find_timing_paths -path_delay max -group_path_count 100 -endpoint_path_count 1]]]
close $h
