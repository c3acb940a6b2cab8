# Shared set-up for the zeox tests

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root generator cell.tcl]
source [file join $root generator lef_sites.tcl]

# Draw one case with the real generator in Magic, in a run folder of its own.
# Returns the exit code and what the generator printed on stderr.
proc draw_case {folder cell} {
    global root env
    set run [file join $root build tests $cell]
    file delete -force $run
    file mkdir $run
    set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set status 0
    set saved [array get env ZEOX_*]
    set env(ZEOX_CELL) $cell
    set env(ZEOX_CELLS) [file join $root $folder]
    set env(ZEOX_BUILD) $run
    try {
        exec magic -dnull -noconsole -rcfile $rc [file join $root generator build.tcl] \
            < /dev/null > [file join $run magic.log] 2> [file join $run stderr.log]
    } trap CHILDSTATUS {result options} {
        set status [lindex [dict get $options -errorcode] 2]
    } finally {
        foreach name [array names env ZEOX_*] {
            unset env($name)
        }
        array set env $saved
    }
    set handle [open [file join $run stderr.log]]
    set message [string trim [read $handle]]
    close $handle
    return [list $status $message]
}

# The first iverilog on the path and the vvp beside it
source [file join $root block icarus.tcl]
proc icarus {{path ""}} {
    return [icarus::tools $path]
}
