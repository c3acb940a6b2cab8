# Icarus Verilog of the machine

namespace eval icarus {}

# The first iverilog on the path and the vvp beside it. Output of one Icarus release does
# not run in the vvp of another, and a machine can have two releases on PATH.
proc icarus::tools {{path ""}} {
    global env
    if {$path eq ""} {
        set path $env(PATH)
    }
    foreach folder [split $path :] {
        set compiler [file join $folder iverilog]
        if {$folder ne "" && [file executable $compiler] && ![file isdirectory $compiler]} {
            set runner [file join $folder vvp]
            if {![file executable $runner]} {
                error "no vvp beside $compiler"
            }
            return [list $compiler $runner]
        }
    }
    error "no iverilog on PATH"
}
