# Reads a cell's LEF and holds it to the row template: a whole number of
# zeox_hv sites wide and exactly one row high.

proc zeox::lef_sites {path} {
    variable tpl
    if {![file readable $path]} {
        error "$path: no LEF"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set macros [regexp -all -inline -line {^\s*MACRO\s+(\S+)\s*$} $text]
    if {[llength $macros] != 2} {
        error "$path: expected one MACRO, found [expr {[llength $macros] / 2}]"
    }
    set macro [lindex $macros 1]
    if {![regexp -line {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;\s*$} $text -> width height]
            || ![string is double -strict $width] || ![string is double -strict $height]} {
        error "$path: cannot read the SIZE of $macro"
    }
    if {![regexp -line {^\s*SITE\s+(\S+)\s*;\s*$} $text -> site]} {
        error "$path: $macro names no SITE"
    }
    if {$site ne $tpl(site)} {
        error "$path: $macro stands on site $site, not $tpl(site)"
    }
    set sites [expr {$width / $tpl(site_width)}]
    if {abs($sites - round($sites)) > 1e-6 || round($sites) < 1} {
        error "$path: $macro is $width um wide, not a whole number of $tpl(site_width) um sites"
    }
    if {abs($height - $tpl(height)) > 1e-6} {
        error "$path: $macro is $height um high, not the $tpl(height) um row"
    }
    return [dict create macro $macro sites [expr {int(round($sites))}] width $width height $height]
}
