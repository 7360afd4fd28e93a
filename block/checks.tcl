proc ectel_is_tel {inst} {
  return [string match ectel_* [[$inst getMaster] getName]]
}

proc ectel_is_supply {mterm} {
  return [expr {[lsearch {POWER GROUND} [$mterm getSigType]] >= 0}]
}

# every net on a signal pin of a TEL cell: the rails, CK and VPW
proc ectel_tel_nets {block} {
  set nets {}
  foreach inst [$block getInsts] {
    if {![ectel_is_tel $inst]} {
      continue
    }
    foreach iterm [$inst getITerms] {
      set net [$iterm getNet]
      if {$net eq "NULL" || [ectel_is_supply [$iterm getMTerm]]} {
        continue
      }
      if {[lsearch -exact $nets $net] < 0} {
        lappend nets $net
      }
    }
  }
  return $nets
}

# two-row rows on the kit's VDD rails: each starts at an MX kit row, whose
# bottom edge is VDD, and covers the R0 row above it
proc ectel_build_rows {site_name} {
  set block [ord::get_db_block]
  set site ""
  set kit_rows {}
  foreach row [$block getRows] {
    if {[[$row getSite] getName] eq $site_name} {
      set site [$row getSite]
      odb::dbRow_destroy $row
    } else {
      lappend kit_rows $row
    }
  }
  if {$site eq ""} {
    error "ectel: no rows of site $site_name, so ADDITIONAL_SITES does not name it"
  }

  set built 0
  foreach row $kit_rows {
    if {[$row getOrient] ne "MX"} {
      continue
    }
    set origin [$row getOrigin]
    set x [lindex $origin 0]
    set y [lindex $origin 1]
    set above_y [expr {$y + [[$row getSite] getHeight]}]
    foreach upper $kit_rows {
      if {[lindex [$upper getOrigin] 0] == $x && [lindex [$upper getOrigin] 1] == $above_y
          && [$upper getOrient] eq "R0"} {
        set sites [expr {min([$row getSiteCount], [$upper getSiteCount])}]
        set sites [expr {$sites * [[$row getSite] getWidth] / [$site getWidth]}]
        odb::dbRow_create $block "ectel_row_$built" $site $x $y R0 HORIZONTAL $sites [$site getWidth]
        incr built
      }
    }
  }
  if {$built == 0} {
    error "ectel: no pair of kit rows with VDD at both outer edges"
  }
  puts "ectel: $built rows of $site_name on the kit's VDD rails"
}

# one tap at each row start and every pitch_um after it
proc ectel_place_taps {master_name pin_name pitch_um} {
  set block [ord::get_db_block]
  set master [[ord::get_db] findMaster $master_name]
  if {$master eq "NULL"} {
    error "ectel: no master $master_name"
  }
  set net [$block findNet $pin_name]
  if {$net eq "NULL"} {
    error "ectel: no net $pin_name for the taps"
  }
  set site_name [[$master getSite] getName]
  set untouched [$net isDoNotTouch]
  set count 0
  foreach row [$block getRows] {
    set site [$row getSite]
    if {[$site getName] ne $site_name} {
      continue
    }
    set step [expr {int([ord::microns_to_dbu $pitch_um] / [$site getWidth]) * [$site getWidth]}]
    set start [lindex [$row getOrigin] 0]
    set end [expr {$start + [$row getSiteCount] * [$site getWidth]}]
    set y [lindex [$row getOrigin] 1]
    for {set x $start} {$x + [$master getWidth] <= $end} {incr x $step} {
      set inst [odb::dbInst_create $block $master "ectel_tap_$count"]
      $inst setOrient R0
      $inst setLocation $x $y
      $inst setPlacementStatus FIRM
      $net setDoNotTouch 0
      [$inst findITerm $pin_name] connect $net
      $net setDoNotTouch $untouched
      incr count
    }
  }
  if {$count == 0} {
    error "ectel: no row of site $site_name to take $master_name"
  }
  puts "ectel: $count $master_name at a pitch of $pitch_um um"
}

proc ectel_overlaps {a b} {
  lassign $a ax0 ay0 ax1 ay1
  lassign $b bx0 by0 bx1 by1
  return [expr {min($ax1, $bx1) > max($ax0, $bx0) && min($ay1, $by1) > max($ay0, $by0)}]
}

# a pin box of the master in block coordinates
proc ectel_place_box {inst box} {
  set master [$inst getMaster]
  set w [$master getWidth]
  set h [$master getHeight]
  lassign [$inst getLocation] x y
  set x0 [$box xMin]
  set x1 [$box xMax]
  set y0 [$box yMin]
  set y1 [$box yMax]
  switch [$inst getOrient] {
    R0 {}
    MX {lassign [list [expr {$h - $y1}] [expr {$h - $y0}]] y0 y1}
    MY {lassign [list [expr {$w - $x1}] [expr {$w - $x0}]] x0 x1}
    R180 {
      lassign [list [expr {$w - $x1}] [expr {$w - $x0}]] x0 x1
      lassign [list [expr {$h - $y1}] [expr {$h - $y0}]] y0 y1
    }
    default {error "ectel: [$inst getName] has orientation [$inst getOrient]"}
  }
  return [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]
}

# every full-width Metal1 rail of every placed cell lies within the height of
# a followpin of its own net and touches none of another
proc ectel_check_rails {block {layer_name Metal1}} {
  set followpins {}
  foreach net [$block getNets] {
    foreach swire [$net getSWires] {
      foreach wire [$swire getWires] {
        if {[$wire isVia] || [$wire getWireShapeType] ne "FOLLOWPIN"} {
          continue
        }
        if {[[$wire getTechLayer] getName] ne $layer_name} {
          continue
        }
        lappend followpins [list [$net getName] \
          [list [$wire xMin] [$wire yMin] [$wire xMax] [$wire yMax]]]
      }
    }
  }
  if {[llength $followpins] == 0} {
    error "ectel: no $layer_name followpins in the block"
  }

  set rails 0
  set faults {}
  foreach inst [$block getInsts] {
    if {[lsearch {PLACED FIRM LOCKED COVER} [$inst getPlacementStatus]] < 0} {
      lappend faults "[$inst getName] is not placed"
      continue
    }
    set width [[$inst getMaster] getWidth]
    foreach iterm [$inst getITerms] {
      set mterm [$iterm getMTerm]
      if {![ectel_is_supply $mterm]} {
        continue
      }
      set net [$iterm getNet]
      if {$net eq "NULL"} {
        lappend faults "[$inst getName]/[$mterm getName] is on no net"
        continue
      }
      foreach mpin [$mterm getMPins] {
        foreach box [$mpin getGeometry] {
          if {[$box getTechLayer] eq "NULL" || [[$box getTechLayer] getName] ne $layer_name} {
            continue
          }
          if {[$box xMin] > 0 || [$box xMax] < $width} {
            continue
          }
          set rail [ectel_place_box $inst $box]
          incr rails
          set own 0
          foreach followpin $followpins {
            lassign $followpin name shape
            if {![ectel_overlaps $rail $shape]} {
              continue
            }
            if {$name ne [$net getName]} {
              lappend faults "[$inst getName]/[$mterm getName] ([$net getName]) lies on a $name followpin at $rail"
            } elseif {[lindex $rail 1] >= [lindex $shape 1] && [lindex $rail 3] <= [lindex $shape 3]} {
              set own 1
            } else {
              lappend faults "[$inst getName]/[$mterm getName] at $rail is off the $name followpin at $shape"
            }
          }
          if {!$own} {
            lappend faults "[$inst getName]/[$mterm getName] at $rail lies on no [$net getName] followpin"
          }
        }
      }
    }
  }
  if {$rails == 0} {
    error "ectel: no cell rails in the block"
  }
  if {[llength $faults] > 0} {
    foreach fault $faults {
      puts "ectel rail: $fault"
    }
    error "ectel: [llength $faults] rail faults"
  }
  puts "ectel: $rails cell rails on followpins of their own nets"
}

# no kit cell drives a TEL rail or CK, and VPW reaches only VPW pins of TEL cells
proc ectel_check_drivers {block {bias VPW}} {
  set faults {}
  foreach inst [$block getInsts] {
    set iterm [$inst findITerm $bias]
    if {[ectel_is_tel $inst] && $iterm ne "NULL"} {
      set net [$iterm getNet]
      if {$net eq "NULL" || [$net getName] ne $bias} {
        lappend faults "[$inst getName]/$bias is not on net $bias"
      }
    }
  }
  set nets [ectel_tel_nets $block]
  if {[llength $nets] == 0} {
    error "ectel: no TEL nets in the block"
  }
  foreach net $nets {
    foreach iterm [$net getITerms] {
      set inst [$iterm getInst]
      set mterm [$iterm getMTerm]
      if {[$net getName] eq $bias} {
        if {![ectel_is_tel $inst] || [$mterm getName] ne $bias} {
          lappend faults "$bias reaches [$inst getName]/[$mterm getName]"
        }
      } elseif {[$iterm isOutputSignal] && ![ectel_is_tel $inst]} {
        lappend faults "[$inst getName] ([[$inst getMaster] getName]) drives TEL net [$net getName]"
      }
    }
  }
  if {[llength $faults] > 0} {
    foreach fault $faults {
      puts "ectel driver: $fault"
    }
    error "ectel: [llength $faults] TEL net faults"
  }
  puts "ectel: [llength $nets] TEL nets driven only by TEL cells and block pins"
}
