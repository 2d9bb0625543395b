# Udsel hook TAPCELL_TCL (OpenROAD, floorplan stage): Udsel rows apart from the kit's rows, and
# the Udsel cells placed in them.
#
# initialize_floorplan with ADDITIONAL_SITES lays rows of both sites over the whole core; a
# 7.56 um Udsel cell then lands on a pair of 3.78 um CoreSite rows, where every VCC rail
# overlaps a kit VSS followpin, and nothing reports it (measured). Here every row is replaced:
# * Udsel rows (UdselSite) at the bottom of the core, one per udsel_tap instance, on multiples
#   of the Metal3 pitch (make_tracks.tcl), alternating so that the top row's upper rail is VSS;
# * when the design has kit cells: a gap of UDSEL_GAP (default one CoreSite row), then the
#   kit's CoreSite rows up to the top of the core, the first with its VSS rail at the bottom
#   (vss_join.tcl joins the two VSS rails across the gap). With no gap the kit's Activ meets the
#   Udsel ring (Act.b) and pdngen stops: PDN-0179 "Unable to repair all channels"
#   (measured, UDSEL_GAP=0).
# Udsel cells are placed here, FIRM (DEF FIXED), so that global/detailed placement, mirroring and the
# resizer never move or flip them (measured without: GPL-0304, DPL-0400/0008/0036, and
# optimize_mirroring chose MY although the LEF allows only X): per row a udsel_tap at the left
# end, a udsel_guard at the right end (the guards form the column where pdn.tcl puts the
# Metal2 straps: they have no Metal2/Metal3), the other cells spread over the rows (widest
# first into the emptiest row, then by instance name), at least one site apart, so that two
# cells' full-width Metal3 VB trunks never meet (two bias nets would short). Fillers close the
# gaps at the end of the flow (FILL_CELLS).
set ublock [ord::get_db_block]
set udb [ord::get_db]
set udbu [$ublock getDefUnits]

proc udsel_site { name } {
  foreach lib [$::udb getLibs] {
    set s [$lib findSite $name]
    if { $s ne "NULL" && $s ne "" } { return $s }
  }
  utl::error FLW 7610 "udsel rows: no SITE $name in the LEFs read"
}
proc um { v } { return [format %.3f [expr { double($v) / $::udbu }]] }

set usite [udsel_site UdselSite]
set ksite [udsel_site $::env(PLACE_SITE)]
set uw [$usite getWidth]
set uh [$usite getHeight]
set kh [$ksite getHeight]
set kw [$ksite getWidth]

set taps {}
set guards {}
set movable {}
set nkit 0
foreach inst [$ublock getInsts] {
  set m [$inst getMaster]
  set s [$m getSite]
  if { $s eq "NULL" } { continue }
  if { [$s getName] eq "UdselSite" } {
    if { [$m getHeight] != $uh } {
      utl::error FLW 7611 "udsel rows: [$m getName] is [um [$m getHeight]] um tall, not one UdselSite row"
    }
    switch -- [$m getName] {
      udsel_tap { lappend taps $inst }
      udsel_guard { lappend guards $inst }
      default { lappend movable $inst }
    }
  } elseif { [$s getName] eq [$ksite getName] } {
    incr nkit
  }
}
set nrows [llength $taps]
if { $nrows == 0 && [llength $movable] == 0 } {
  puts "UDSEL_ROWS 0 (no Udsel cell): the platform's rows"
  cut_rows
  return
}
if { $nrows == 0 || [llength $guards] != $nrows } {
  utl::error FLW 7612 "udsel rows: the netlist needs one udsel_tap and one udsel_guard per Udsel\
    row (taps $nrows, guards [llength $guards])"
}
# the row orientations below assume VSS along the bottom edge of an R0 cell, for the Udsel cells
# and the kit's: read from the LEF pins, not assumed
proc vss_at_bottom { master } {
  set mt [$master findMTerm VSS]
  if { $mt eq "NULL" } { return 0 }
  foreach mp [$mt getMPins] {
    foreach b [$mp getGeometry] {
      if { [$b yMin] <= 0 && [$b xMin] <= 0 && [$b xMax] >= [$master getWidth] } { return 1 }
    }
  }
  return 0
}
if { ![vss_at_bottom [[lindex $taps 0] getMaster]] } {
  utl::error FLW 7616 "udsel rows: udsel_tap's VSS rail is not along its bottom edge (LEF)"
}
if { $nkit > 0 } {
  foreach inst [$ublock getInsts] {
    set m [$inst getMaster]
    if { [$m getSite] ne "NULL" && [[$m getSite] getName] eq [$ksite getName] && [$m findMTerm VSS] ne "NULL" } {
      if { ![vss_at_bottom $m] } {
        utl::error FLW 7617 "udsel rows: [$m getName]'s VSS rail is not along its bottom edge (LEF)"
      }
      break
    }
  }
}
set by_name { apply {{a b} {string compare [$a getName] [$b getName]}} }
set taps [lsort -command $by_name $taps]
set guards [lsort -command $by_name $guards]
set tap_w [[[lindex $taps 0] getMaster] getWidth]
set guard_w [[[lindex $guards 0] getMaster] getWidth]

# ------------------------------------------------------------------ geometry
set core [$ublock getCoreArea]
set pitch3 [[[$udb getTech] findLayer Metal3] getPitch]
set x0 [expr { (([$core xMin] + $uw - 1) / $uw) * $uw }]
set y0 [expr { (([$core yMin] + $pitch3 - 1) / $pitch3) * $pitch3 }]
set nsites [expr { ([$core xMax] - $x0) / $uw }]
set row_w [expr { $nsites * $uw }]
set inner [expr { $row_w - $tap_w - $guard_w }]
set utop [expr { $y0 + $nrows * $uh }]
if { $::env(UDSEL_GAP) ne "" } {
  set gap [expr { round($::env(UDSEL_GAP) * $udbu) }]
} else {
  set gap $kh
}
if { $utop > [$core yMax] } {
  utl::error FLW 7613 "udsel rows: $nrows Udsel rows need [um [expr {$utop - [$core yMin]}]] um\
    of core height, the core has [um [expr {[$core yMax] - [$core yMin]}]] um"
}
set nk 0
set kx0 [expr { (([$core xMin] + $kw - 1) / $kw) * $kw }]
set nksites [expr { ([$core xMax] - $kx0) / $kw }]
if { $nkit > 0 } {
  set ky0 [expr { $utop + $gap }]
  set nk [expr { ([$core yMax] - $ky0) / $kh }]
  if { $nk < 1 } {
    utl::error FLW 7614 "udsel rows: no room for a $::env(PLACE_SITE) row above the Udsel rows\
      and the gap (core top [um [$core yMax]] um, kit rows from [um $ky0] um)"
  }
}

# ------------------------------------------------------------------ spread the cells over the rows
set items {}
foreach inst $movable { lappend items [list [[$inst getMaster] getWidth] [$inst getName] $inst] }
set items [lsort -integer -decreasing -index 0 [lsort -index 1 $items]]
for { set r 0 } { $r < $nrows } { incr r } {
  set used($r) 0
  set cnt($r) 0
  set content($r) {}
}
foreach it $items {
  lassign $it w name inst
  set best -1
  for { set r 0 } { $r < $nrows } { incr r } {
    set room [expr { $inner - $used($r) - ($cnt($r) + 2) * $uw - $w }]
    if { $room < 0 } { continue }
    if { $best < 0 || $used($r) < $used($best) } { set best $r }
  }
  if { $best < 0 } {
    utl::error FLW 7615 "udsel rows: $name ([[$inst getMaster] getName], [um $w] um) fits in none\
      of the $nrows Udsel rows of [um $row_w] um (cells at least one site apart); widen the core\
      or add a row (one udsel_tap and one udsel_guard more)"
  }
  incr used($best) $w
  incr cnt($best)
  lappend content($best) [list $name $inst]
}

# ------------------------------------------------------------------ rows
foreach row [$ublock getRows] { odb::dbRow_destroy $row }
set placed 0
for { set r 0 } { $r < $nrows } { incr r } {
  set y [expr { $y0 + $r * $uh }]
  set o [expr { (($nrows - 1 - $r) % 2 == 0) ? "MX" : "R0" }]
  odb::dbRow_create $ublock UDSEL_ROW_$r $usite $x0 $y $o HORIZONTAL $nsites $uw
  set t [lindex $taps $r]
  set g [lindex $guards $r]
  foreach {inst x} [list $t $x0 $g [expr { $x0 + $row_w - $guard_w }]] {
    $inst setOrient $o
    $inst setLocation $x $y
    $inst setPlacementStatus FIRM
  }
  set cells [lmap c [lsort -index 0 $content($r)] { lindex $c 1 }]
  set k [llength $cells]
  set free_sites [expr { ($inner - $used($r)) / $uw }]
  set gap_sites [expr { $free_sites / ($k + 1) }]
  set extra [expr { $free_sites - $gap_sites * ($k + 1) }]
  set x [expr { $x0 + $tap_w }]
  set j 0
  foreach inst $cells {
    incr x [expr { ($gap_sites + ($j < $extra ? 1 : 0)) * $uw }]
    $inst setOrient $o
    $inst setLocation $x $y
    $inst setPlacementStatus FIRM
    incr x [[$inst getMaster] getWidth]
    incr j
    incr placed
  }
  puts "UDSEL_ROW $r $o y [um $y] cells $k gap [um [expr {$gap_sites * $uw}]] um\
    fill [format %.3f [expr { double($used($r)) / $inner }]]"
}
for { set r 0 } { $r < $nk } { incr r } {
  set y [expr { $ky0 + $r * $kh }]
  set o [expr { $r % 2 == 0 ? "R0" : "MX" }]
  odb::dbRow_create $ublock KIT_ROW_$r $ksite $kx0 $y $o HORIZONTAL $nksites $kw
}
puts "UDSEL_ROWS $nrows Udsel rows ([um $y0] .. [um $utop] um, [um $row_w] um long, $placed cells\
  placed, $nrows taps, $nrows guards), [expr {$nk}] kit rows above a gap of [um $gap] um ($nkit kit cells)"
