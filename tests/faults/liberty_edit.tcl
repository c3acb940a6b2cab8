# Changes one cell group of a built Liberty in place, for the leakage faults

namespace eval liberty_edit {}

# Runs the body on the text of the cell's group, from "cell (NAME)" to the next cell or the
# library's end, and writes the file back with the text it returns
proc liberty_edit::change {path cell arguments body} {
    if {![file readable $path]} {
        error "no Liberty at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set start [string first "cell ($cell)" $text]
    if {$start < 0} {
        error "$path has no cell $cell"
    }
    set end [string first "\n  cell (" $text [expr {$start + 1}]]
    if {$end < 0} {
        set end [string length $text]
    }
    set group [string range $text $start [expr {$end - 1}]]
    set changed [apply [list $arguments $body] $group]
    if {$changed eq $group} {
        error "$path: $cell is unchanged"
    }
    set handle [open $path w]
    puts -nonewline $handle [string replace $text $start [expr {$end - 1}] $changed]
    close $handle
}
