# Metal1 and Metal2 tracks on the row template's grid, from the first row's origin

set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set die [$block getDieArea]
set row_origin [[lindex [$block getRows] 0] getOrigin]

proc track_offset {start pitch micron} {
    set pitch_dbu [expr {round($pitch * $micron)}]
    return [expr {(($start % $pitch_dbu) + $pitch_dbu) % $pitch_dbu / double($micron)}]
}

# Metal1 at 0.42 um from the row's base, Metal2 at 0.24 + 0.48 k um
set row_x [expr {[lindex $row_origin 0] - [$die xMin]}]
set row_y [expr {[lindex $row_origin 1] - [$die yMin]}]
set metal1_offset [track_offset $row_y 0.42 $micron]
set metal2_offset [track_offset [expr {$row_x + round(0.24 * $micron)}] 0.48 $micron]

make_tracks Metal1 -x_offset $metal2_offset -x_pitch 0.48 -y_offset $metal1_offset -y_pitch 0.42
make_tracks Metal2 -x_offset $metal2_offset -x_pitch 0.48 -y_offset $metal1_offset -y_pitch 0.42

# Upper layers as the kit's platform sets them
make_tracks Metal3 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48
make_tracks Metal4 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.0 -x_pitch 3.48 -y_offset 0.0 -y_pitch 0.48
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
