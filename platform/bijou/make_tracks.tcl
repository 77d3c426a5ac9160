# routing tracks of the bijou rows
#
# Vertical tracks lie on the site centres, where every signal pin is, and horizontal tracks on
# the rows' Metal1 grid. With the kit's own tracks a Via1 could land off a pin's centre and break
# M1.b against the next cell's pin. Pitches come from the technology LEF, phases from the rows.

set block [ord::get_db_block]
set tech [ord::get_db_tech]
set rows [$block getRows]
if { [llength $rows] == 0 } {
  error "make_tracks: the floorplan has no rows"
}

# pitches
set site_width [[[lindex $rows 0] getSite] getWidth]
set vertical_pitch [[$tech findLayer Metal2] getPitch]
set horizontal_pitch [[$tech findLayer Metal1] getPitch]
if { $site_width != $vertical_pitch } {
  error "make_tracks: site width $site_width is not the Metal2 pitch $vertical_pitch"
}
if { [expr { 2 * ($site_width / 2) }] != $site_width } {
  error "make_tracks: site width $site_width has no centre on the database grid"
}

# phases, the same for every row
set x_phase ""
set y_phase ""
foreach row $rows {
  lassign [$row getOrigin] x y
  set row_x_phase [expr { ($x + $site_width / 2) % $vertical_pitch }]
  set row_y_phase [expr { $y % $horizontal_pitch }]
  if { $x_phase eq "" } {
    set x_phase $row_x_phase
    set y_phase $row_y_phase
  } elseif { $row_x_phase != $x_phase || $row_y_phase != $y_phase } {
    error "make_tracks: row [$row getName] is off the grid of the first row"
  }
}

# routing layers up to the top signal layer
if { [info exists ::env(MAX_ROUTING_LAYER)] } {
  set top_layer $::env(MAX_ROUTING_LAYER)
} else {
  set top_layer Metal5
}
set top_level [[$tech findLayer $top_layer] getRoutingLevel]
foreach layer [$tech getLayers] {
  set level [$layer getRoutingLevel]
  if { [$layer getType] ne "ROUTING" || $level < 1 || $level > $top_level } {
    continue
  }
  make_tracks [$layer getName] \
    -x_offset [ord::dbu_to_microns $x_phase] -x_pitch [ord::dbu_to_microns $vertical_pitch] \
    -y_offset [ord::dbu_to_microns $y_phase] -y_pitch [ord::dbu_to_microns $horizontal_pitch]
}
