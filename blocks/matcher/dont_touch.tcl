# sleep goes straight from its port to every header
set_dont_touch [get_nets sleep]

# The spare cells drive nothing, so the floorplan's eliminate_dead_logic would remove them.
# release_spares.tcl takes the flag off again after the floorplan, since global_connect skips a
# dont_touch instance and would leave its supply pins open.
set_dont_touch [get_cells {spare_* tie_low tie_high}]
