# always-on column of the bijou rows: a slot for a column cell and a bijou_wellbreak at the start
# of every row, with the slots listed as row and instance pairs in ALWAYS_ON_COLUMN_CELLS

proc bijou_column_sites { } {
  if { ![info exists ::env(ALWAYS_ON_COLUMN_SITES)] || $::env(ALWAYS_ON_COLUMN_SITES) == "" } {
    if { [llength [bijou_column_cells]] > 0 } {
      error "always_on: ALWAYS_ON_COLUMN_CELLS lists cells, but ALWAYS_ON_COLUMN_SITES is not set"
    }
    return 0
  }
  set sites $::env(ALWAYS_ON_COLUMN_SITES)
  if { ![string is integer -strict $sites] || $sites <= 0 } {
    error "always_on: ALWAYS_ON_COLUMN_SITES is not a positive whole number: $sites"
  }
  return $sites
}

proc bijou_column_cells { } {
  if { ![info exists ::env(ALWAYS_ON_COLUMN_CELLS)] } {
    return {}
  }
  set cells $::env(ALWAYS_ON_COLUMN_CELLS)
  if { [llength $cells] % 2 } {
    error "always_on: ALWAYS_ON_COLUMN_CELLS is not a list of row and instance pairs: $cells"
  }
  return $cells
}

proc bijou_rows_by_height { block } {
  return [lsort -command { apply { { a b } {
    expr { [lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1] }
  } } } [$block getRows]]
}

# Cut every row at the column's right edge, so that tapcell ties no column well to VDDV; returns
# the rows as they were.
proc bijou_cut_column { column_sites } {
  set db [ord::get_db]
  set block [ord::get_db_block]
  set wellbreak [$db findMaster bijou_wellbreak]
  if { $wellbreak == "NULL" } {
    error "always_on: no master bijou_wellbreak in the libraries"
  }

  set column_rows {}
  foreach row [bijou_rows_by_height $block] {
    set site [$row getSite]
    set spacing [$row getSpacing]
    set break_sites [expr { [$wellbreak getWidth] / $spacing }]
    set left_sites [expr { $column_sites + $break_sites }]
    set count [$row getSiteCount]
    if { $count <= $left_sites } {
      error "always_on: row [$row getName] of $count sites has no room right of the column"
    }
    lassign [$row getOrigin] x y
    set name [$row getName]
    set orient [$row getOrient]
    odb::dbRow_destroy $row
    odb::dbRow_create $block $name $site [expr { $x + $left_sites * $spacing }] $y $orient \
      HORIZONTAL [expr { $count - $left_sites }] $spacing
    lappend column_rows [list $name $site $x $y $orient $count $column_sites $break_sites $spacing]
  }
  return $column_rows
}

proc bijou_place_fixed { inst x y orient } {
  $inst setOrient $orient
  $inst setLocation $x $y
  $inst setPlacementStatus FIRM
}

# the rows made whole, the column's cells and a well break in every row
proc bijou_fill_column { column_rows cells } {
  set db [ord::get_db]
  set block [ord::get_db_block]
  set wellbreak [$db findMaster bijou_wellbreak]

  # every column cell listed once, in a row that exists
  set placed {}
  foreach { row_index name } $cells {
    if { ![string is integer -strict $row_index] || $row_index < 0 || $row_index >= [llength $column_rows] } {
      error "always_on: $name is given row $row_index, outside rows 0 to [expr { [llength $column_rows] - 1 }]"
    }
    if { [dict exists $placed $row_index] } {
      error "always_on: row $row_index is given two cells, [dict get $placed $row_index] and $name"
    }
    dict set placed $row_index $name
  }
  foreach inst [$block getInsts] {
    if { [regexp {^bijou_hdrsw_[0-9]+$} [[$inst getMaster] getName]] && [lsearch -exact $cells [$inst getName]] < 0 } {
      error "always_on: header [$inst getName] has no slot in the column"
    }
  }

  set index 0
  set empty 0
  foreach column_row $column_rows {
    lassign $column_row name site x y orient count column_sites break_sites spacing
    foreach row [$block getRows] {
      if { [$row getName] == $name } {
        odb::dbRow_destroy $row
      }
    }
    odb::dbRow_create $block $name $site $x $y $orient HORIZONTAL $count $spacing

    # An empty slot is blocked for the placer. A filled one is not, since detailed placement
    # counts a fixed cell under a blockage as out of its row.
    if { [dict exists $placed $index] } {
      set inst_name [dict get $placed $index]
      set inst [$block findInst $inst_name]
      if { $inst == "NULL" } {
        error "always_on: no instance $inst_name in the netlist"
      }
      if { [[$inst getMaster] getWidth] > $column_sites * $spacing } {
        error "always_on: $inst_name is wider than the column's $column_sites sites"
      }
      bijou_place_fixed $inst $x $y $orient
    } else {
      odb::dbBlockage_create $block $x $y [expr { $x + $column_sites * $spacing }] [expr { $y + [$site getHeight] }]
      incr empty
    }
    set break_inst [odb::dbInst_create $block $wellbreak "always_on_break_$index"]
    bijou_place_fixed $break_inst [expr { $x + $column_sites * $spacing }] $y $orient
    incr index
  }
  puts "always_on: [dict size $placed] cells, $empty empty slots and $index well breaks"
}
