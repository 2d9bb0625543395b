# Shared by the OpenSTA scripts (flow/block/sta.tcl, flow/orfs/sta/corners.tcl): a value the
# caller must set in the environment; none has a default, so a run without one stops.
proc must_env {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "[file tail [info script]]: environment variable $name is not set"
    exit 2
  }
  return $::env($name)
}
