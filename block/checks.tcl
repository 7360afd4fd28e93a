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

proc ectel_followpins {block layer_name} {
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
  return $followpins
}

# the followpins give the height of a rail band
proc ectel_band_height {followpins} {
  set heights {}
  foreach followpin $followpins {
    lassign [lindex $followpin 1] x0 y0 x1 y1
    lappend heights [expr {$y1 - $y0}]
  }
  set heights [lsort -unique -integer $heights]
  if {[llength $heights] != 1} {
    error "ectel: followpins of unequal heights $heights"
  }
  return [lindex $heights 0]
}

# the kit's rows have the smallest site height of the block
proc ectel_kit_row_height {block} {
  set height 0
  foreach row [$block getRows] {
    set site_height [[$row getSite] getHeight]
    if {$height == 0 || $site_height < $height} {
      set height $site_height
    }
  }
  if {$height == 0} {
    error "ectel: no rows in the block"
  }
  return $height
}

# rails of one supply pin of a placed cell, in block coordinates: the pin's
# boxes clipped to each band of y centred on a kit row line of the cell and
# joined along x, where they span the cell's width
proc ectel_pin_rails {inst mterm layer_name row_height band_height} {
  set boxes {}
  foreach mpin [$mterm getMPins] {
    foreach box [$mpin getGeometry] {
      if {[$box getTechLayer] ne "NULL" && [[$box getTechLayer] getName] eq $layer_name} {
        lappend boxes [ectel_place_box $inst $box]
      }
    }
  }

  set cell [$inst getBBox]
  set rails {}
  for {set line [$cell yMin]} {$line <= [$cell yMax]} {incr line $row_height} {
    set band_y0 [expr {$line - $band_height / 2}]
    set band_y1 [expr {$band_y0 + $band_height}]
    set spans {}
    set bottom $band_y1
    set top $band_y0
    foreach box $boxes {
      lassign $box x0 y0 x1 y1
      set y0 [expr {max($y0, $band_y0)}]
      set y1 [expr {min($y1, $band_y1)}]
      if {$y1 <= $y0} {
        continue
      }
      lappend spans [list $x0 $x1]
      set bottom [expr {min($bottom, $y0)}]
      set top [expr {max($top, $y1)}]
    }

    set reach [$cell xMin]
    foreach span [lsort -integer -index 0 $spans] {
      lassign $span x0 x1
      if {$x0 > $reach} {
        break
      }
      set reach [expr {max($reach, $x1)}]
    }
    if {[llength $spans] > 0 && $reach >= [$cell xMax]} {
      lappend rails [list [$cell xMin] $bottom [$cell xMax] $top]
    }
  }
  return [list [llength $boxes] $rails]
}

# every placed cell shows its rails, three for a TEL cell and two for a kit
# cell, each within the height of a followpin of its own net and touching none
# of another
proc ectel_check_rails {block {layer_name Metal1}} {
  set followpins [ectel_followpins $block $layer_name]
  set band_height [ectel_band_height $followpins]
  set row_height [ectel_kit_row_height $block]

  set rails 0
  set faults {}
  foreach inst [$block getInsts] {
    if {[lsearch {PLACED FIRM LOCKED COVER} [$inst getPlacementStatus]] < 0} {
      lappend faults "[$inst getName] is not placed"
      continue
    }
    set cell_rails 0
    foreach iterm [$inst getITerms] {
      set mterm [$iterm getMTerm]
      if {![ectel_is_supply $mterm]} {
        continue
      }
      lassign [ectel_pin_rails $inst $mterm $layer_name $row_height $band_height] boxes pin_rails
      if {$boxes == 0} {
        lappend faults "[$inst getName]/[$mterm getName] has no $layer_name box"
      }
      incr cell_rails [llength $pin_rails]
      set net [$iterm getNet]
      if {$net eq "NULL"} {
        lappend faults "[$inst getName]/[$mterm getName] is on no net"
        continue
      }

      foreach rail $pin_rails {
        incr rails
        set own {}
        foreach followpin $followpins {
          lassign $followpin name shape
          if {![ectel_overlaps $rail $shape]} {
            continue
          }
          if {$name ne [$net getName]} {
            lappend faults "[$inst getName]/[$mterm getName] ([$net getName]) lies on a $name followpin at $rail"
          } elseif {[lindex $rail 1] >= [lindex $shape 1] && [lindex $rail 3] <= [lindex $shape 3]} {
            lappend own [list [lindex $shape 0] [lindex $shape 2]]
          } else {
            lappend faults "[$inst getName]/[$mterm getName] at $rail is off the $name followpin at $shape"
          }
        }
        if {[llength $own] == 0} {
          lappend faults "[$inst getName]/[$mterm getName] at $rail lies on no [$net getName] followpin"
          continue
        }

        # the followpins of its own net must run the rail's whole length
        lassign $rail reach _ end
        foreach span [lsort -integer -index 0 $own] {
          lassign $span x0 x1
          if {$x0 > $reach} {
            break
          }
          set reach [expr {max($reach, $x1)}]
        }
        if {$reach < $end} {
          lappend faults "[$inst getName]/[$mterm getName] at $rail has no [$net getName] followpin from $reach"
        }
      }
    }
    set least [expr {[ectel_is_tel $inst] ? 3 : 2}]
    if {$cell_rails < $least} {
      lappend faults "[$inst getName] ([[$inst getMaster] getName]) shows $cell_rails rails, fewer than $least"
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

# the dual-rail data pins; the encoder's D and the decoder's Z are CMOS-level
proc ectel_is_data_pin {iterm clocks biases} {
  set mterm [$iterm getMTerm]
  set name [$mterm getName]
  if {![ectel_is_tel [$iterm getInst]] || [ectel_is_supply $mterm]} {
    return 0
  }
  if {[lsearch -exact [concat $clocks $biases] $name] >= 0} {
    return 0
  }
  set pin "[[$mterm getMaster] getName]/$name"
  return [expr {[lsearch -exact {ectel_enc_1/D ectel_dec_1/Z} $pin] < 0}]
}

proc ectel_add_net {list_name net} {
  upvar $list_name nets
  if {[lsearch -exact $nets $net] < 0} {
    lappend nets $net
  }
}

# no kit pin on a TEL data rail or a bias net, no kit output on a TEL clock,
# and each bias pin of a TEL cell on the net of its own name, which reaches
# nothing else
proc ectel_check_drivers {block {clocks {CK CKD}} {biases {VPW VTRIM VBAL}}} {
  set faults {}
  set rails {}
  set bias_nets {}
  set clock_nets {}
  foreach inst [$block getInsts] {
    if {![ectel_is_tel $inst]} {
      continue
    }
    foreach iterm [$inst getITerms] {
      set name [[$iterm getMTerm] getName]
      set net [$iterm getNet]
      if {[lsearch -exact $biases $name] >= 0} {
        if {$net eq "NULL" || [$net getName] ne $name} {
          lappend faults "[$inst getName]/$name is not on net $name"
        }
        if {$net ne "NULL"} {
          ectel_add_net bias_nets [list $net $name]
        }
      } elseif {$net eq "NULL"} {
        continue
      } elseif {[lsearch -exact $clocks $name] >= 0} {
        ectel_add_net clock_nets $net
      } elseif {[ectel_is_data_pin $iterm $clocks $biases]} {
        ectel_add_net rails $net
      }
    }
  }
  if {[llength $rails] == 0} {
    error "ectel: no TEL nets in the block"
  }

  foreach net $rails {
    foreach iterm [$net getITerms] {
      set inst [$iterm getInst]
      if {![ectel_is_tel $inst]} {
        lappend faults "[$inst getName]/[[$iterm getMTerm] getName] ([[$inst getMaster] getName]) is on TEL rail [$net getName]"
      }
    }
  }
  foreach pair $bias_nets {
    lassign $pair net name
    foreach iterm [$net getITerms] {
      set inst [$iterm getInst]
      if {![ectel_is_tel $inst] || [[$iterm getMTerm] getName] ne $name} {
        lappend faults "[$net getName] reaches [$inst getName]/[[$iterm getMTerm] getName]"
      }
    }
  }
  # a kit output on CK or CKD fails, clock-tree buffers included, until the
  # block has a clock tree of its own
  foreach net $clock_nets {
    foreach iterm [$net getITerms] {
      set inst [$iterm getInst]
      if {[$iterm isOutputSignal] && ![ectel_is_tel $inst]} {
        lappend faults "[$inst getName]/[[$iterm getMTerm] getName] ([[$inst getMaster] getName]) drives TEL clock [$net getName]"
      }
    }
  }

  if {[llength $faults] > 0} {
    foreach fault $faults {
      puts "ectel driver: $fault"
    }
    error "ectel: [llength $faults] TEL net faults"
  }
  puts "ectel: no kit pin on [llength $rails] TEL rails or [llength $bias_nets] bias nets, no kit output on [llength $clock_nets] clock nets"
}
