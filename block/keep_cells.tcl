# Hand-placed row cells, run before floorplan through PRE_FLOORPLAN_TCL

# Supplies first, because global_connect skips dont_touch instances
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# Their outputs reach no port, so eliminate_dead_logic at floorplan and remove_buffers at
# global placement would delete them
set kept [get_cells -hierarchical *keep_*]
if {[llength $kept] != 13} {
    error "keep_cells: [llength $kept] hand-placed cells found, where aon_cells holds 13"
}
set_dont_touch $kept
puts "keep_cells: dont_touch on [llength $kept] hand-placed cells"
