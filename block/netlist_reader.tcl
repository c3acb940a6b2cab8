# Structural Verilog reader for the routed netlist: ports, and instances with their connections

namespace eval netlist_reader {}

# The one module of a flat netlist as a dict: name, ports {name {direction width}} and
# instances {name {cell CELL pins {PIN NET ...}}}, with escaped names kept without the
# backslash. A pin left open has the net "".
proc netlist_reader::read_netlist {path} {
    if {![file readable $path]} {
        error "$path: no netlist"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all -line {//.*$} $text "" text

    set statements [statements $text $path]
    set modules [lsearch -all -inline -regexp $statements {^module\s}]
    if {[llength $modules] != 1} {
        error "$path: holds [llength $modules] modules, not one"
    }
    if {![regexp {^module\s+(\S+)} [lindex $modules 0] -> name]} {
        error "$path: cannot read '[lindex $modules 0]'"
    }

    set ports [dict create]
    set instances [dict create]
    foreach statement $statements {
        switch -regexp -matchvar match -- $statement {
            {^module\s} - {^endmodule$} - {^wire\s} - {^supply[01]\s} {}
            {^(input|output|inout)\s+(?:wire\s+)?(?:\[(\d+):(\d+)\]\s*)?(.+)$} {
                lassign $match whole direction high low names
                set width [expr {$high eq "" ? 1 : abs($high - $low) + 1}]
                foreach port [split $names ,] {
                    dict set ports [string trim $port] [list $direction $width]
                }
            }
            {^assign\s} {
                error "$path: an assign statement, which the reader does not follow: '$statement'"
            }
            default {
                lassign [instance $statement $path] instance cell pins
                if {[dict exists $instances $instance]} {
                    error "$path: the instance $instance is named twice"
                }
                dict set instances $instance [dict create cell $cell pins $pins]
            }
        }
    }
    return [dict create name $name ports $ports instances $instances]
}

# Statements end at a semicolon, and endmodule stands alone
proc netlist_reader::statements {text path} {
    set statements {}
    set rest $text
    while 1 {
        set rest [string trimleft $rest]
        if {$rest eq ""} {
            break
        }
        if {[regexp {^endmodule\M} $rest]} {
            lappend statements endmodule
            set rest [string range $rest 9 end]
            continue
        }
        set end [string first ";" $rest]
        if {$end < 0} {
            error "$path: '[string range $rest 0 60]' does not end in ';'"
        }
        lappend statements [regsub -all {\s+} [string trim [string range $rest 0 $end-1]] " "]
        set rest [string range $rest $end+1 end]
    }
    return $statements
}

# CELL NAME ( .PIN(NET), ... ), where NAME and NET may be escaped
proc netlist_reader::instance {statement path} {
    set name {(?:\\\S+|[A-Za-z_][\w$]*)}
    if {![regexp "^(\[A-Za-z_\]\\w*)\\s+($name)\\s*\\((.*)\\)\$" $statement -> cell instance body]} {
        error "$path: cannot read '$statement'"
    }
    set pins {}
    set rest [string trim $body]
    while {$rest ne ""} {
        if {![regexp "^\\.(\\w+)\\s*\\(\\s*($name\\s*(?:\\\[\\d+\\\])?|\\d+'b\[01\]|)\\s*\\)\\s*(,\\s*)?(.*)\$" $rest -> pin net comma after]} {
            error "$path: $cell [unescape $instance]: cannot read the connection '[string range $rest 0 40]'"
        }
        if {[dict exists $pins $pin]} {
            error "$path: $cell [unescape $instance]: the pin $pin is connected twice"
        }
        dict set pins $pin [unescape [string trim $net]]
        if {$comma eq "" && $after ne ""} {
            error "$path: $cell [unescape $instance]: cannot read the connection '[string range $after 0 40]'"
        }
        set rest $after
    }
    return [list [unescape $instance] $cell $pins]
}

proc netlist_reader::unescape {name} {
    if {[string index $name 0] eq "\\"} {
        return [string trimright [string range $name 1 end]]
    }
    return $name
}

# A name as Verilog must write it: escaped where it is no plain identifier
proc netlist_reader::escape {name} {
    if {[regexp {^[A-Za-z_][\w$]*$} $name]} {
        return $name
    }
    return "\\$name "
}
