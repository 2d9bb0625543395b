# Udsel block flow for OpenROAD: floorplan on UdselSite, place, power, route, write DEF.
#
#   openroad -exit -no_init flow/block/flow.tcl      (udsel/flow/block.py sets the variables below)
#
# Environment:
#   TECH_LEF   the kit's tech LEF ($FLOW_HOME/platforms/ihp-sg13g2/lef/sg13g2_tech.lef)
#   CELL_LEF   the library LEF as shipped, lef/udsel.lef (SITE UdselSite, CLASS CORE macros)
#   VERILOG    the block's structural netlist;  TOP  its module name
#   OUT_DIR    where DEF, ODB and reports go
#   UTIL       target row utilisation (default 0.45: the cells are large, routing is over them)
#   THREADS    OpenROAD threads (default 2)
#   RCX_RULES  OpenRCX rules (default: the ORFS platform's IHP_rcx_patterns.rules)
#   FILL_CELLS the library's fillers (CLASS CORE SPACER), placed in the rows' gaps after
#              detailed placement (default: none)
#
# Floorplan rules:
# * Only UdselSite rows (0.48 x 7.56 um); the kit's CoreSite (3.78 um) is never read, so a
#   7.56 um cell cannot land on a half-height row. Rows alternate R0/MX, so each VSS and VCC rail
#   is shared by the two rows that meet there.
# * Rows = number of udsel_tap instances in the netlist. Each row gets one udsel_tap at its left
#   end and one udsel_guard at its right end (both placed FIXED before global placement).
# * The guards form one column at the right edge free of cell Metal2/Metal3: the VSS and VCC
#   Metal2 straps run there and join the Metal1 followpins of every row.
# * Core origin at (4.80, 7.56) (OpenROAD snaps the core to whole rows): a multiple of the Metal2/Metal4 pitch (0.48) in x and of the
#   cells' Metal3 track pitch (0.42) in y, so the router's Metal3/Metal5 tracks (offset 0.21,
#   pitch 0.42) lie on the cells' Metal3 trunks.

proc env_or {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
  return $default
}
proc must_env {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "flow.tcl: environment variable $name is not set"
    exit 2
  }
  return $::env($name)
}
proc stage {name} {
  global stage_t0 stage_name
  set now [clock milliseconds]
  if {[info exists stage_name]} {
    puts [format "STAGE %s %.1f s" $stage_name [expr {($now - $stage_t0) / 1000.0}]]
  }
  set stage_name $name
  set stage_t0 $now
}

set tech_lef [must_env TECH_LEF]
set cell_lef [must_env CELL_LEF]
set verilog  [must_env VERILOG]
set top      [must_env TOP]
set out      [must_env OUT_DIR]
set util     [env_or UTIL 0.45]
set threads  [env_or THREADS 2]
file mkdir $out
set_thread_count $threads

stage read
read_lef $tech_lef
read_lef $cell_lef
puts "CELL_LEF $cell_lef"
read_verilog $verilog
link_design $top

set db    [ord::get_db]
set block [ord::get_db_block]
set dbu   [$block getDefUnits]
proc um {v} { return [expr {double($v) / $::dbu}] }

# ------------------------------------------------------------------ netlist census
set site_w 0.48
set row_h  7.56
set taps {}
set guards {}
set movable_w 0.0
set max_w 0.0
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  set w [um [$m getWidth]]
  set h [um [$m getHeight]]
  if {abs($h - $row_h) > 1e-6} {
    puts stderr "flow.tcl: [$m getName] is $h um tall, not one $row_h um UdselSite row"
    exit 3
  }
  if {[$m getSite] eq "NULL" || [[$m getSite] getName] ne "UdselSite"} {
    puts stderr "flow.tcl: [$m getName] is not on SITE UdselSite"
    exit 3
  }
  switch -- [$m getName] {
    udsel_tap   { lappend taps $inst;   set tap_w $w }
    udsel_guard { lappend guards $inst; set guard_w $w }
    default {
      set movable_w [expr {$movable_w + $w}]
      if {$w > $max_w} { set max_w $w }
    }
  }
}
set rows [llength $taps]
if {$rows < 1 || [llength $guards] != $rows} {
  puts stderr "flow.tcl: need one udsel_tap and one udsel_guard per row (taps $rows, guards [llength $guards])"
  exit 3
}
# bias nets: every cell with a VB pin has a full-width Metal3 VB trunk that joins the trunk of
# an abutting neighbour. With more than one bias net (udsel_bias and udsel_replica each drive
# their own), the cells of every bias net but the largest are padded by one site on each side
# (so they never abut a cell of another bias net); after placement any abutting pair on
# different bias nets stops the flow.
set vb_groups [dict create]
foreach inst [$block getInsts] {
  set it [$inst findITerm VB]
  if {$it eq "NULL" || $it eq ""} { continue }
  set n [$it getNet]
  if {$n eq "NULL" || $n eq ""} {
    puts stderr "flow.tcl: [$inst getName] has its VB pin unconnected"
    exit 3
  }
  dict lappend vb_groups [$n getName] $inst
}
set vb_main ""
dict for {n insts} $vb_groups {
  if {$vb_main eq "" || [llength $insts] > [llength [dict get $vb_groups $vb_main]]} { set vb_main $n }
}
set vb_padded {}
dict for {n insts} $vb_groups {
  puts "BIASNET $n [llength $insts] cells[expr {$n eq $vb_main ? {} : { (padded 1 site each side)}}]"
  if {$n ne $vb_main} { lappend vb_padded {*}$insts }
}
# the padding takes row length too (not counted as cell area in the utilisation)
set pad_w [expr {2 * $site_w * [llength $vb_padded]}]

set taps   [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} $taps]
set guards [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} $guards]

# row length: the movable cells at UTIL, at least the widest cell, plus the two end cells
set inner [expr {max(($movable_w + $pad_w) / ($rows * $util), $max_w + 4 * $site_w)}]
set core_w [expr {ceil(($inner + $tap_w + $guard_w) / $site_w) * $site_w}]
set core_h [expr {$rows * $row_h}]
set cx0 4.80
set cy0 7.56
set die_w [expr {$core_w + 2 * $cx0}]
set die_h [expr {$core_h + 2 * $cy0}]
puts [format "FLOORPLAN rows %d core %.2f x %.2f um die %.2f x %.2f um util %.3f (movable %.2f um of row)" \
        $rows $core_w $core_h $die_w $die_h \
        [expr {($movable_w + $rows * ($tap_w + $guard_w)) / ($rows * $core_w)}] $movable_w]

stage floorplan
initialize_floorplan -site UdselSite \
  -die_area  [list 0 0 $die_w $die_h] \
  -core_area [list $cx0 $cy0 [expr {$cx0 + $core_w}] [expr {$cy0 + $core_h}]]

# every row must be UdselSite; report orientations (R0 / MX alternate)
set orients {}
foreach row [$block getRows] {
  if {[[$row getSite] getName] ne "UdselSite"} {
    puts stderr "flow.tcl: row [$row getName] is on [[$row getSite] getName]"
    exit 3
  }
  lappend orients [$row getOrient]
}
puts "ROWS [llength $orients]: $orients"
if {[llength $orients] != $rows} {
  puts stderr "flow.tcl: expected $rows rows, floorplan made [llength $orients]"
  exit 3
}

# tracks: Metal3/Metal5 on the cells' trunk grid (0.21 + 0.42 k from the row origin)
make_tracks Metal1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42

# end cells: tap at the left end, guard at the right end of every row, FIXED
set i 0
foreach row [lsort -command {apply {{a b} {expr {[[$a getBBox] yMin] - [[$b getBBox] yMin]}}}} [$block getRows]] {
  set y [[$row getBBox] yMin]
  set o [$row getOrient]
  set t [lindex $taps $i]
  set g [lindex $guards $i]
  $t setOrient $o
  $t setLocation [expr {round($cx0 * $dbu)}] $y
  $t setPlacementStatus FIRM
  $g setOrient $o
  $g setLocation [expr {round(($cx0 + $core_w - $guard_w) * $dbu)}] $y
  $g setPlacementStatus FIRM
  incr i
}

# block pins: signals on Metal4 (top/bottom edges) and Metal5 (left/right edges)
place_pins -hor_layers Metal5 -ver_layers Metal4 -min_distance 2 \
  -corner_avoidance 8

stage place
# VCC/VSS before placement so that the power pins are never left floating
add_global_connection -net VCC -pin_pattern {^VCC$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
if {[llength $vb_padded]} {
  set_placement_padding -instances [get_cells [lmap i $vb_padded {$i getName}]] -left 1 -right 1
}
global_placement -density [expr {min(0.9, $util + 0.1)}] -skip_io -pad_left 1 -pad_right 1
detailed_placement
check_placement -verbose
optimize_mirroring
detailed_placement
check_placement -verbose

# no two abutting cells on different bias nets (their Metal3 VB trunks would short)
proc vb_net {inst} {
  set it [$inst findITerm VB]
  if {$it eq "NULL" || $it eq ""} { return "" }
  return [[$it getNet] getName]
}
set by_row [dict create]
foreach inst [$block getInsts] {
  set bb [$inst getBBox]
  dict lappend by_row [$bb yMin] [list [$bb xMin] [$bb xMax] $inst]
}
set vb_abut 0
set vb_short 0
dict for {y items} $by_row {
  set items [lsort -integer -index 0 $items]
  for {set k 1} {$k < [llength $items]} {incr k} {
    lassign [lindex $items [expr {$k - 1}]] ax0 ax1 a
    lassign [lindex $items $k] bx0 bx1 b
    if {$ax1 != $bx0} { continue }
    set na [vb_net $a]
    set nb [vb_net $b]
    if {$na eq "" || $nb eq ""} { continue }
    incr vb_abut
    if {$na ne $nb} {
      puts stderr "flow.tcl: [$a getName] ($na) abuts [$b getName] ($nb): VB trunks would short"
      incr vb_short
    }
  }
}
puts "VB_ABUT $vb_abut abutting VB pairs, $vb_short on different bias nets"
if {$vb_short} { exit 3 }

# fillers in the rows' gaps: rails and pSD run on from cell to cell
set fills [env_or FILL_CELLS ""]
if {[llength $fills]} {
  filler_placement $fills
  check_placement -verbose
  set nfill 0
  foreach inst [$block getInsts] {
    if {[lsearch -exact $fills [[$inst getMaster] getName]] >= 0} { incr nfill }
  }
  puts "FILLERS $nfill placed"
}

stage power
set_voltage_domain -power VCC -ground VSS
define_pdn_grid -name core -pins Metal2
# followpins centred on the row edges, inside the cells' rails: twice the narrower rail
# (FOLLOWPIN_W from the template: VSS 2 x 0.86, VCC 2 x 0.39 -> 0.78 um; wider, the VCC
# followpin would come within M1.e of the cells' top ring strap)
add_pdn_stripe -grid core -layer Metal1 -width [must_env FOLLOWPIN_W] -followpins
# two Metal2 straps in the guard column (right end of every row): the guards have no Metal2/Metal3
set gx [expr {$cx0 + $core_w - $guard_w}]
add_pdn_stripe -grid core -layer Metal2 -width 0.80 -spacing [expr {1.60 - 0.80}] \
  -pitch [expr {$core_w}] -offset [expr {$core_w - $guard_w + 0.90}] \
  -starts_with GROUND -extend_to_boundary
add_pdn_connect -grid core -layers {Metal1 Metal2}
pdngen

stage route
set_routing_layers -signal Metal2-Metal5
set_global_routing_layer_adjustment Metal2 0.5
set_global_routing_layer_adjustment Metal3 0.3
set_global_routing_layer_adjustment Metal4-Metal5 0.1
global_route -congestion_iterations 50 -verbose
stage detailed_route
detailed_route -output_drc $out/route_drc.rpt -verbose [env_or DRT_VERBOSE 1]
set drv [detailed_route_num_drvs]
puts "ROUTE_DRVS $drv"

stage extract
# parasitics for STA (OpenRCX with the ORFS platform's SG13G2 pattern rules)
set rcx_rules [env_or RCX_RULES $::env(FLOW_HOME)/platforms/ihp-sg13g2/IHP_rcx_patterns.rules]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rcx_rules
write_spef $out/$top.spef

stage write
write_def $out/$top.def
write_db  $out/$top.odb
write_verilog $out/${top}_final.v
# physical summary for udsel/flow/block.py
set f [open $out/floorplan.json w]
puts $f [format {{"rows": %d, "core": [%.3f, %.3f, %.3f, %.3f], "die": [0, 0, %.3f, %.3f], "util": %.4f, "route_drvs": %d}} \
  $rows $cx0 $cy0 [expr {$cx0 + $core_w}] [expr {$cy0 + $core_h}] $die_w $die_h \
  [expr {($movable_w + $rows * ($tap_w + $guard_w)) / ($rows * $core_w)}] $drv]
close $f
stage done
