# Runs inside Magic: draws one cell and writes its .mag, GDS and LEF.
# Called as: magic -dnull -noconsole -rcfile RC generator/build.tcl
# with ZEOX_CELL, ZEOX_CELLS (plan and CDL folder) and ZEOX_BUILD set.

source [file join [file dirname [file normalize [info script]]] cell.tcl]

proc zeox::build {cell source_dir build_dir} {
    draw $cell [file join $source_dir $cell.cdl] [file join $source_dir $cell.tcl]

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
}

# Any error, a refusal or a failed write, ends Magic with a non-zero exit;
# left uncaught, Magic would fall back to its prompt and exit 0 on end of input.
if {[catch {zeox::build $env(ZEOX_CELL) $env(ZEOX_CELLS) $env(ZEOX_BUILD)} message]} {
    puts stderr "zeox: $message"
    exit 1
}
exit 0
