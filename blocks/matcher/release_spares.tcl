# the spare cells kept through the floorplan's dead-logic removal; released before the supply grid
unset_dont_touch [get_cells {spare_* tie_low tie_high}]
