# Runs inside Magic: draws one cell and writes its .mag, GDS and LEF.
# Called as: magic -dnull -noconsole -rcfile RC generator/build.tcl
# with ZEOX_CELL, ZEOX_CELLS (plan and CDL folder) and ZEOX_BUILD set.

source [file join [file dirname [file normalize [info script]]] cell.tcl]

set cell $env(ZEOX_CELL)
set source_dir $env(ZEOX_CELLS)
set build_dir $env(ZEOX_BUILD)

if {[catch {
    zeox::draw $cell [file join $source_dir $cell.cdl] [file join $source_dir $cell.tcl]
} message]} {
    puts stderr "zeox: $message"
    exit 1
}

set build_dir [file normalize $build_dir]
foreach folder {mag gds lef} {
    file mkdir [file join $build_dir $folder]
}

# save from inside build/mag so the cell keeps its bare name
cd [file join $build_dir mag]
save $cell

# fixed seed so GDS writes are repeatable
random seed 1
gds write [file join $build_dir gds $cell.gds]
set lef_path [file join $build_dir lef $cell.lef]
lef write $lef_path -toplayer

# name the generator on the first line
set handle [open $lef_path]
set text [read $handle]
close $handle
set handle [open $lef_path w]
puts -nonewline $handle "# $cell, written by Magic's lef write from generator/build.tcl\n$text"
close $handle
exit 0
