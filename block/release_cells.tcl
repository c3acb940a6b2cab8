# Hand-placed cells that give up dont_touch after floorplan, run through POST_FLOORPLAN_TCL

# eliminate_dead_logic has run by now, and no later step deletes a cell that is not a buffer.
# The flop's RESET_B is a load of rst_n, and a dont_touch load stops the resizer from
# buffering that net (RSZ-3006), so the flop goes back to the resizer.
set released [get_cells -hierarchical *keep_dfrbp2]
if {[llength $released] != 1} {
    error "release_cells: [llength $released] hand-placed flops found, where aon_cells holds 1"
}
unset_dont_touch $released
puts "release_cells: dont_touch taken off [get_full_name [lindex $released 0]]"
