# DEF reader: units, rows and components of a placed block

namespace eval def_reader {}

# DEF statements of a file, each a list of words, with the section each lies in
proc def_reader::statements {path} {
    if {![file readable $path]} {
        error "$path: no DEF"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all -line {#.*$} $text "" text

    set statements {}
    set section ""
    foreach statement [split $text ";"] {
        set words [regexp -all -inline {\S+} $statement]

        # a section's END carries no semicolon, so it opens the next statement's words
        while {[lindex $words 0] eq "END" && [llength $words] >= 2} {
            set section ""
            set words [lrange $words 2 end]
        }
        if {[llength $words] == 0} {
            continue
        }
        if {[lindex $words 0] eq "COMPONENTS" && [llength $words] == 2} {
            set section COMPONENTS
            continue
        }
        lappend statements [list $section $words]
    }
    return $statements
}

proc def_reader::number {path words index what} {
    set value [lindex $words $index]
    if {![string is double -strict $value]} {
        error "$path: cannot read the $what in '[join $words]'"
    }
    return $value
}

# Rows as {name x y end} and components as {name master x y}, in um; an unplaced
# component has no position
proc def_reader::read_def {path} {
    set units ""
    set rows {}
    set components {}
    set section_seen 0
    foreach entry [statements $path] {
        lassign $entry section words
        set head [lindex $words 0]
        if {$head eq "UNITS"} {
            if {[lrange $words 0 2] ne {UNITS DISTANCE MICRONS}} {
                error "$path: cannot read '[join $words]'"
            }
            set units [expr {double([number $path $words 3 "units"])}]
            continue
        }
        if {$head eq "ROW"} {
            # ROW name site x y orientation DO count BY 1 STEP step 0
            if {[llength $words] != 13 || [lindex $words 6] ne "DO" || [lindex $words 8] ne "BY"
                    || [lindex $words 10] ne "STEP"} {
                error "$path: cannot read '[join $words]'"
            }
            if {[lindex $words 9] != 1} {
                error "$path: row [lindex $words 1] is not one site high"
            }
            lappend rows [list [lindex $words 1] [number $path $words 3 x] [number $path $words 4 y] \
                [number $path $words 7 "site count"] [number $path $words 11 step]]
            continue
        }
        if {$section eq "COMPONENTS"} {
            set section_seen 1
            if {$head ne "-" || [llength $words] < 3} {
                error "$path: cannot read the component '[join $words]'"
            }
            set at [lsearch -regexp $words {^(PLACED|FIXED|COVER)$}]
            if {$at < 0} {
                lappend components [list [lindex $words 1] [lindex $words 2]]
                continue
            }
            if {[lindex $words $at+1] ne "(" || [lindex $words $at+4] ne ")"} {
                error "$path: cannot read the placement of [lindex $words 1]"
            }
            lappend components [list [lindex $words 1] [lindex $words 2] \
                [number $path $words $at+2 x] [number $path $words $at+3 y]]
        }
    }
    if {$units eq ""} {
        error "$path: no UNITS DISTANCE MICRONS"
    }
    if {[llength $rows] == 0} {
        error "$path: no ROW"
    }
    if {!$section_seen} {
        error "$path: no COMPONENTS"
    }
    set rows [lmap row $rows {
        lassign $row name x y count step
        list $name [expr {$x / $units}] [expr {$y / $units}] [expr {($x + $count * $step) / $units}]
    }]
    set components [lmap component $components {
        if {[llength $component] == 2} {
            set component
        } else {
            lassign $component name master x y
            list $name $master [expr {$x / $units}] [expr {$y / $units}]
        }
    }]
    return [list $rows $components]
}
