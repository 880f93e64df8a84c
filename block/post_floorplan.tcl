# tiles left to right, as the fabric's: edge tap, half the footers, the gated
# slices, the other half of the footers, edge tap
set tiles {
  {t0_tap0 t0_foot0 t0_buf0 t0_buf1 t0_buf2 t0_buf3 t0_bit0 t0_foot1 t0_tap1}
  {t1_tap0 t1_foot0 t1_buf0 t1_buf1 t1_tap1}
}

# tile 0 a row above the middle and tile 1 two rows below it, so the drivers
# and clamps have the rows between and around them
set block [ord::get_db_block]
set rows {}
foreach row [$block getRows] {
  lappend rows [list [lindex [$row getOrigin] 1] $row]
}
set rows [lmap pair [lsort -integer -index 0 $rows] {lindex $pair 1}]
set middle [expr {[llength $rows] / 2}]
set tile_rows [list [expr {$middle + 1}] [expr {$middle - 2}]]

foreach names $tiles row_index $tile_rows {
  set row [lindex $rows $row_index]
  lassign [$row getOrigin] row_x row_y
  set site_width [$row getSpacing]
  set sites [$row getSiteCount]

  set insts {}
  set width 0
  foreach name $names {
    set inst [$block findInst $name]
    if {$inst == "NULL"} {
      error "post_floorplan: $name is not in the block"
    }
    set master [$inst getMaster]
    if {[$master getWidth] % $site_width != 0} {
      error "post_floorplan: [$master getName] is not a whole count of sites"
    }
    lappend insts $inst
    incr width [$master getWidth]
  }

  # abutted, centred in the row on its site grid
  set tile_sites [expr {$width / $site_width}]
  if {$tile_sites > $sites} {
    error "post_floorplan: [lindex $names 0] tile needs $tile_sites sites, [$row getName] has $sites"
  }
  set x [expr {$row_x + (($sites - $tile_sites) / 2) * $site_width}]
  foreach inst $insts {
    $inst setOrient [$row getOrient]
    $inst setLocation $x $row_y
    # FIRM is odb's name for DEF's FIXED
    $inst setPlacementStatus FIRM
    incr x [[$inst getMaster] getWidth]
  }
  puts "post_floorplan: [join $names {, }] fixed in [$row getName] ([$row getOrient])"
}
