# Udsel hook POST_PDN_TCL (OpenROAD): check where pdngen put the Udsel straps, and join the VSS
# of the Udsel rows with the VSS of the kit's rows across the gap between them.
#
# rows.tcl leaves a gap between the top Udsel row (upper rail VSS) and the first kit row (lower
# rail VSS); a Metal1 VSS bar fills it edge to edge, so the two VSS followpins are one net
# without a via (no cell lies in the gap). Every Metal2 box of VCC/VSS over the Udsel rows must
# lie inside the guard column (else the flow stops here, before routing). The voltage domain's
# region (pdn.tcl) has done its work once pdngen drew the grid; it is removed, since global
# placement with a region holding no movable cell diverges (GPL-0304, measured).
set vblock [ord::get_db_block]
set vdbu [$vblock getDefUnits]
set urows {}
set krows {}
foreach row [$vblock getRows] {
  if { [[$row getSite] getName] eq "UdselSite" } { lappend urows $row } else { lappend krows $row }
}
set utop {} ; set ux0 {} ; set ux1 {}
foreach r $urows {
  set b [$r getBBox]
  if { $utop eq "" || [$b yMax] > $utop } { set utop [$b yMax] }
  if { $ux0 eq "" || [$b xMin] < $ux0 } { set ux0 [$b xMin] }
  if { $ux1 eq "" || [$b xMax] > $ux1 } { set ux1 [$b xMax] }
}
set gx0 {} ; set gx1 {}
foreach inst [$vblock getInsts] {
  if { [[$inst getMaster] getName] ne "udsel_guard" } { continue }
  set gx0 [[$inst getBBox] xMin]
  set gx1 [[$inst getBBox] xMax]
}
set ubot {}
foreach r $urows { set y [[$r getBBox] yMin]; if { $ubot eq "" || $y < $ubot } { set ubot $y } }
foreach name {VCC VSS} {
  set net [$vblock findNet $name]
  if { $net eq "NULL" } { utl::error FLW 7630 "udsel pdn: no $name net" }
  foreach sw [$net getSWires] {
    foreach box [$sw getWires] {
      if { [$box isVia] || [[$box getTechLayer] getName] ne "Metal2" } { continue }
      if { [$box yMax] <= $ubot || [$box yMin] >= $utop } { continue }
      if { [$box xMin] < $gx0 || [$box xMax] > $gx1 } {
        utl::error FLW 7631 "udsel pdn: a $name Metal2 strap ([expr {[$box xMin] / double($vdbu)}] ..\
          [expr {[$box xMax] / double($vdbu)}] um) leaves the guard column"
      }
    }
  }
}
if { [llength $krows] } {
  set kbot {} ; set kx0 {} ; set kx1 {}
  foreach r $krows {
    set b [$r getBBox]
    if { $kbot eq "" || [$b yMin] < $kbot } { set kbot [$b yMin] }
    if { $kx0 eq "" || [$b xMin] < $kx0 } { set kx0 [$b xMin] }
    if { $kx1 eq "" || [$b xMax] > $kx1 } { set kx1 [$b xMax] }
  }
  set vss [$vblock findNet VSS]
  set sw [odb::dbSWire_create $vss ROUTED]
  set m1 [[[ord::get_db] getTech] findLayer Metal1]
  set bx0 [expr { max($ux0, $kx0) }]
  set bx1 [expr { min($ux1, $kx1) }]
  odb::dbSBox_create $sw $m1 $bx0 $utop $bx1 $kbot STRIPE
  puts "UDSEL_VSS_JOIN Metal1 VSS bar [expr {$bx0 / double($vdbu)}] [expr {$utop / double($vdbu)}]\
    [expr {$bx1 / double($vdbu)}] [expr {$kbot / double($vdbu)}] um"
}
foreach g [$vblock getGroups] {
  if { [$g getName] eq "UDSEL" } { odb::dbGroup_destroy $g }
}
foreach r [$vblock getRegions] {
  if { [$r getName] eq "UDSEL" } { odb::dbRegion_destroy $r }
}

# ------------------------------------------------------------------ VDD to the level converters
# A Udsel cell with a VDD pin (udsel_ls12, udsel_cml2cmos12: the kit's 1.2 V supply beside VCC)
# has it on Metal3 inside the cell, where neither grid reaches: global_connect (pdn.tcl) puts the
# pin on net VDD, and here a Metal4 wire takes it to the nearest kit VDD followpin above (Metal1;
# the Udsel cells draw nothing on Metal4): Via3 on the pin, Metal4 up, Via3/Via2/Via1 down to the
# rail, with Metal3/Metal2 pads of the layers' minimum area. The vias' shapes come from the
# platform's tech LEF: the cut of ViaN_XX, the upper metal of ViaN_XY (long in y), and the lower
# metal of ViaN_XX; for Via3, which sits on the 0.2 um tall Metal3 pin, the upper metal of
# Via3_XX instead (0.2 um tall, inside the pin). The detailed router may use these vias on
# signal nets too, so each must be legal alone: Via1's Metal1 is the tech's own (V1.c wants
# 0.01 um of Metal1 around the cut, more than the Metal2 box gives).
proc udsel_vdd_via { block n } {
  set name udsel_vdd_via$n
  set v [$block findVia $name]
  if { $v ne "NULL" && $v ne "" } { return $v }
  set tech [[ord::get_db] getTech]
  set lower [$tech findLayer Metal$n]
  set upper [$tech findLayer Metal[expr {$n + 1}]]
  set cut [$tech findLayer Via$n]
  set shapes {}
  foreach tv {XX XY} {
    set t [$tech findVia Via${n}_$tv]
    if { $t eq "NULL" || $t eq "" } { utl::error FLW 7638 "udsel pdn: no VIA Via${n}_$tv in the tech LEF" }
    foreach b [$t getBoxes] {
      set l [[$b getTechLayer] getName]
      if { $l eq [$upper getName] || ($tv eq "XX" && $l in [list [$cut getName] [$lower getName]]) } {
        dict set shapes $tv/$l [list [$b xMin] [$b yMin] [$b xMax] [$b yMax]]
      }
    }
  }
  set v [odb::dbVia_create $block $name]
  set low [expr { $n == 3 ? "XX/[$upper getName]" : "XX/[$lower getName]" }]
  odb::dbBox_create $v $lower {*}[dict get $shapes $low]
  odb::dbBox_create $v $cut {*}[dict get $shapes XX/[$cut getName]]
  odb::dbBox_create $v $upper {*}[dict get $shapes XY/[$upper getName]]
  return $v
}
set vdd [$vblock findNet VDD]
set vdd_pins {}
foreach inst [$vblock getInsts] {
  set m [$inst getMaster]
  if { [$m getSite] eq "NULL" || [[$m getSite] getName] ne "UdselSite" } { continue }
  if { [$m findMTerm VDD] eq "NULL" } { continue }
  lappend vdd_pins $inst
}
if { [llength $vdd_pins] } {
  if { $vdd eq "NULL" || [llength $krows] == 0 } {
    utl::error FLW 7632 "udsel pdn: [[lindex $vdd_pins 0] getName] ([[[lindex $vdd_pins 0] getMaster] getName])\
      has a VDD pin but the block has no kit rows with a VDD grid"
  }
  set tech [[ord::get_db] getTech]
  set vias {}
  foreach n {1 2 3} { lappend vias [udsel_vdd_via $vblock $n] }
  lassign $vias v1 v2 v3
  set m2 [$tech findLayer Metal2]
  set m3 [$tech findLayer Metal3]
  set m4 [$tech findLayer Metal4]
  set grid [$tech getManufacturingGrid]
  # reach of each via's shapes: the Metal3 of udsel_vdd_via3 at the pin (ex, ey), its Metal4
  # (wx, wy), and the Metal2/Metal3 of the stack at the rail (px, py)
  set px 0 ; set py 0
  foreach v $vias {
    foreach bx [$v getBoxes] {
      set l [[$bx getTechLayer] getName]
      if { $v eq $v3 && $l eq "Metal3" } { set ex [$bx xMax] ; set ey [$bx yMax] }
      if { $v eq $v3 && $l eq "Metal4" } { set wx [$bx xMax] ; set wy [$bx yMax] }
      if { $l in {Metal2 Metal3} } {
        set px [expr { max($px, [$bx xMax]) }]
        set py [expr { max($py, [$bx yMax]) }]
      }
    }
  }
  # Metal4 wire as wide as the via's Metal4 (at least the layer's minimum width); pads as tall
  # as the stack's Metal2/Metal3 and long enough for the layers' minimum area
  set ww [expr { max([$m4 getWidth], 2 * $wx) }]
  set ph [expr { 2 * $py }]
  set area [expr { max([$m2 getArea], [$m3 getArea]) * $vdbu * $vdbu }]
  set pl [expr { max($px, $grid * int(ceil($area / $ph / 2.0 / $grid))) }]
  # the kit's VDD followpins (Metal1 boxes of net VDD)
  set rails {}
  foreach sw [$vdd getSWires] {
    foreach box [$sw getWires] {
      if { [$box isVia] || [[$box getTechLayer] getName] ne "Metal1" } { continue }
      lappend rails [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
    }
  }
  set vsw [odb::dbSWire_create $vdd ROUTED]
  foreach inst $vdd_pins {
    set it [$inst findITerm VDD]
    if { [$it getNet] eq "NULL" || [[$it getNet] getName] ne "VDD" } {
      utl::error FLW 7637 "udsel pdn: [$inst getName]/VDD is not on net VDD after global_connect"
    }
    set shapes {}
    foreach mp [[$it getMTerm] getMPins] {
      foreach b [$mp getGeometry] { lappend shapes $b }
    }
    if { [llength $shapes] != 1 || [[[lindex $shapes 0] getTechLayer] getName] ne "Metal3" } {
      utl::error FLW 7634 "udsel pdn: [[$inst getMaster] getName]'s VDD pin is not one Metal3 rectangle"
    }
    set pb [$it getBBox]
    # centre on twice the manufacturing grid, so that the vias' edges stay on it
    set x [expr { 2 * $grid * round(([$pb xMin] + [$pb xMax]) / (4.0 * $grid)) }]
    set y [expr { ([$pb yMin] + [$pb yMax]) / 2 }]
    if { [$pb yMax] - [$pb yMin] < 2 * $ey || ([$pb yMin] + [$pb yMax]) % (2 * $grid)
         || $x - $ex < [$pb xMin] || $x + $ex > [$pb xMax] } {
      utl::error FLW 7635 "udsel pdn: [$inst getName]'s VDD pin ([expr {[$pb dx] / double($vdbu)}] x\
        [expr {[$pb dy] / double($vdbu)}] um) does not hold the Via3's Metal3"
    }
    set ry {}
    foreach r $rails {
      lassign $r rx0 ry0 rx1 ry1
      if { $ry0 > $y && $rx0 <= $x - $pl && $rx1 >= $x + $pl && ($ry eq "" || $ry0 < [lindex $ry 0]) } {
        set ry [list $ry0 $ry1]
      }
    }
    if { $ry eq "" } {
      utl::error FLW 7636 "udsel pdn: no kit VDD followpin above [$inst getName]'s VDD pin"
    }
    set yr [expr { ([lindex $ry 0] + [lindex $ry 1]) / 2 }]
    set hw [expr { $ww / 2 }]
    odb::dbSBox_create $vsw $v3 $x $y STRIPE
    odb::dbSBox_create $vsw $m4 [expr {$x - $hw}] [expr {$y - $wy}] [expr {$x + $hw}] [expr {$yr + $wy}] STRIPE
    odb::dbSBox_create $vsw $v3 $x $yr STRIPE
    foreach m [list $m3 $m2] v [list $v2 $v1] {
      odb::dbSBox_create $vsw $m [expr {$x - $pl}] [expr {$yr - $ph / 2}] [expr {$x + $pl}] [expr {$yr + $ph / 2}] STRIPE
      odb::dbSBox_create $vsw $v $x $yr STRIPE
    }
    puts "UDSEL_VDD_PIN [$inst getName] ([[$inst getMaster] getName]) Metal4 [expr {$ww / double($vdbu)}] um\
      at x [expr {$x / double($vdbu)}] um from [expr {$y / double($vdbu)}] um to the VDD rail at\
      [expr {$yr / double($vdbu)}] um, pads [expr {2 * $pl / double($vdbu)}] x [expr {$ph / double($vdbu)}] um"
  }
}
