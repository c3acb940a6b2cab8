# LEF reader: the outline, pins and obstructions of a file's one MACRO

namespace eval lef_reader {}

# Returns macro, class, site, width, height, pins and obstructions. Pins map each name, in
# the file's order, to its direction, use and shapes; a shape is LAYER X0 Y0 X1 Y1 in um
# from the outline's lower left corner.
proc lef_reader::read_lef {path} {
    if {![file readable $path]} {
        error "$path: no LEF"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set macros [lsearch -all -inline -regexp $lines {^\s*MACRO\s}]
    if {[llength $macros] != 1} {
        error "$path: expected one MACRO, found [llength $macros]"
    }

    set lef [dict create macro "" class "" site "" pins [dict create] obstructions {}]
    set origin {0 0}
    set context outside
    set number 0
    foreach line $lines {
        incr number
        set text [string trim [regsub {#.*$} $line ""]]
        if {$text eq ""} {
            continue
        }
        set where "$path: line $number"

        switch -- $context {
            outside {
                if {[regexp {^MACRO\s+(\S+)$} $text -> macro]} {
                    dict set lef macro $macro
                    set context macro
                } elseif {[regexp {^MACRO\s} $text]} {
                    error "$where: cannot read '$text'"
                }
            }
            macro {
                switch -regexp -matchvar match -- $text {
                    {^CLASS\s+(.+?)\s*;$} {
                        dict set lef class [lindex $match 1]
                    }
                    {^SITE\s+(\S+)\s*;$} {
                        dict set lef site [lindex $match 1]
                    }
                    {^(?:FOREIGN|SYMMETRY)\s.*;$} {}
                    {^ORIGIN\s+(\S+)\s+(\S+)\s*;$} {
                        set origin [numbers [lrange $match 1 2] $where ORIGIN]
                    }
                    {^SIZE\s+(\S+)\s+BY\s+(\S+)\s*;$} {
                        lassign [numbers [lrange $match 1 2] $where SIZE] width height
                        dict set lef width $width
                        dict set lef height $height
                    }
                    {^PIN\s+(\S+)$} {
                        set pin [lindex $match 1]
                        if {[dict exists $lef pins $pin]} {
                            error "$where: a second PIN $pin"
                        }
                        dict set lef pins $pin [dict create direction "" use "" shapes {}]
                        set context pin
                    }
                    {^OBS$} {
                        set layer ""
                        set context obstruction
                    }
                    {^END\s+(\S+)$} {
                        if {[lindex $match 1] ne [dict get $lef macro]} {
                            error "$where: END [lindex $match 1] inside MACRO [dict get $lef macro]"
                        }
                        set context done
                    }
                    default {
                        error "$where: cannot read '$text'"
                    }
                }
            }
            pin {
                switch -regexp -matchvar match -- $text {
                    {^DIRECTION\s+(\S+)\s*;$} {
                        dict set lef pins $pin direction [lindex $match 1]
                    }
                    {^USE\s+(\S+)\s*;$} {
                        dict set lef pins $pin use [lindex $match 1]
                    }
                    {^(?:SHAPE\s|ANTENNA[A-Z]+\s).*;$} {}
                    {^PORT$} {
                        set layer ""
                        set context port
                    }
                    {^END\s+(\S+)$} {
                        if {[lindex $match 1] ne $pin} {
                            error "$where: END [lindex $match 1] inside PIN $pin"
                        }
                        set context macro
                    }
                    default {
                        error "$where: cannot read '$text'"
                    }
                }
            }
            port - obstruction {
                switch -regexp -matchvar match -- $text {
                    {^LAYER\s+(\S+)\s*;$} {
                        set layer [lindex $match 1]
                    }
                    {^RECT(\s.*)?$} {
                        if {$layer eq ""} {
                            error "$where: a RECT before any LAYER"
                        }
                        if {![regexp {^RECT\s+(.*?)\s*;$} $text -> coordinates]
                                || [llength [set coordinates [regexp -all -inline {\S+} $coordinates]]] != 4} {
                            error "$where: a RECT takes four numbers and a ';', not '$text'"
                        }
                        lassign [numbers $coordinates $where RECT] x0 y0 x1 y1
                        lassign $origin dx dy
                        set shape [list $layer \
                            [expr {min($x0, $x1) + $dx}] [expr {min($y0, $y1) + $dy}] \
                            [expr {max($x0, $x1) + $dx}] [expr {max($y0, $y1) + $dy}]]
                        if {$context eq "port"} {
                            set shapes [dict get $lef pins $pin shapes]
                            lappend shapes $shape
                            dict set lef pins $pin shapes $shapes
                        } else {
                            dict lappend lef obstructions $shape
                        }
                    }
                    {^END$} {
                        set context [expr {$context eq "port" ? "pin" : "macro"}]
                    }
                    default {
                        error "$where: cannot read '$text'"
                    }
                }
            }
        }
    }

    if {$context ne "done"} {
        error "$path: MACRO [dict get $lef macro] is never closed"
    }
    if {![dict exists $lef width]} {
        error "$path: MACRO [dict get $lef macro] has no SIZE"
    }
    return $lef
}

proc lef_reader::numbers {words where what} {
    foreach word $words {
        if {![string is double -strict $word]} {
            error "$where: cannot read '$word' in $what as a number"
        }
    }
    return $words
}
