# tap columns of the bijou rows
#
# tapcell puts a row's own taps twice the distance apart, with the rows between offset by one
# distance, so the distance is half the template's tap pitch. A tap also ends every row.

source [file join [file dirname [info script]] template.tcl]

set distance [expr { $bijou(tap_pitch_sites) * $bijou(site_width) / 2.0 }]
tapcell -tapcell_master bijou_tap -endcap_master bijou_tap -distance $distance
