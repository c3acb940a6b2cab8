# Leakage of a GDS's NWell to the substrate, from its area and perimeter and the kit's ddnwpsub diode
# Usage: tclsh block/well_junction.tcl GDS TOP RUN_FOLDER

source [file join [file dirname [file dirname [file normalize [info script]]]] char function.tcl]

namespace eval well_junction {
    variable root $spice::root
    variable script [file join $root block nwell.py]
    variable limits [file join $root signoff zeox.limits.toml]
    variable model ddnwpsub

    # At ngspice's default gmin of 1e-12 S each of the model's four diodes would pass gmin times
    # the bias, 3.3 pA, over a thousand times the junction current of a 10 x 4 um well at 25 C.
    # reltol is tight because each point of the sweep starts from the last one's solution.
    variable options "gmin=1e-24 reltol=1e-6"

    # a measured area or perimeter must come back from ngspice within this fraction
    variable reach 1e-6
}

proc well_junction::model_text {} {
    variable model
    return "Model: the kit's $model (cornerDIO.lib), the well-to-substrate junction of its isolation\
        box, at the NWell's area and perimeter. It is the kit's only diode between an n-well and the\
        p-substrate and is fitted in reverse bias far beyond 3.3 V, whereas dantenna models a shallow\
        N+ diffusion."
}

# NWell of a GDS

proc well_junction::python {} {
    global env
    if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
        return $env(PYTHON_EXE)
    }
    return python3
}

# Area, perimeter and polygon count from one line of nwell.py, or an error naming the source
proc well_junction::parse {text source} {
    set number {[0-9]+(?:\.[0-9]+)?}
    set lines [lsearch -all -inline -not -exact [split [string trim $text] \n] ""]
    if {[llength $lines] != 1
            || ![regexp "^nwell area_um2 ($number) perimeter_um ($number) polygons (\[0-9\]+)\$" \
                [lindex $lines 0] -> area perimeter polygons]} {
        error "$source: cannot read its output '[string trim $text]'"
    }
    if {$area <= 0 || $perimeter <= 0 || $polygons < 1} {
        error "$source: no NWell in its output '[lindex $lines 0]'"
    }
    return [dict create area $area perimeter $perimeter polygons $polygons]
}

proc well_junction::measure {gds top} {
    variable script
    set python [python]
    if {[auto_execok $python] eq ""} {
        error "no Python at '$python' (PYTHON_EXE)"
    }
    if {[catch {exec $python $script $gds $top} output]} {
        error "[file tail $script] on $gds failed: [string trim $output]"
    }
    return [parse $output "[file tail $script] on $gds"]
}

# The kit's files

proc well_junction::models_folder {} {
    global env
    return [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
}

proc well_junction::read_file {path} {
    if {![file readable $path]} {
        error "the kit has no [file tail $path] at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# The cornerDIO.lib section of a process, once the kit is known to hold it and the model
proc well_junction::section {process} {
    variable model
    set folder [models_folder]
    if {![regexp -nocase -line "^\\s*\\.subckt\\s+$model\\s" [read_file [file join $folder diodes.lib]]]} {
        error "[file join $folder diodes.lib] defines no $model"
    }
    set section dio_$process
    if {![regexp -nocase -line "^\\s*\\.lib\\s+$section\\s*\$" [read_file [file join $folder cornerDIO.lib]]]} {
        error "[file join $folder cornerDIO.lib] has no section $section"
    }
    return $section
}

# The deck

proc well_junction::deck {corner section vdd temp area perimeter} {
    variable model
    variable options
    set lines [list \
        "* NWell junction to the substrate at $corner" \
        ".lib cornerDIO.lib $section" \
        ".temp $temp" \
        ".option $options" \
        "Vnwell nwell 0 $vdd" \
        [format "Xnwell nwell 0 %s ab=%.9e pb=%.9e" $model [expr {$area * 1e-12}] [expr {$perimeter * 1e-6}]] \
        ".save i(vnwell) @d.xnwell.douter\[area\] @d.xnwell.douteredge0\[pj\]" \
        ".meas dc current find i(vnwell) at=$vdd" \
        ".meas dc bottom_area find @d.xnwell.douter\[area\] at=$vdd" \
        ".meas dc edge_perimeter find @d.xnwell.douteredge0\[pj\] at=$vdd" \
        ".control" \
        "dc Vnwell [expr {$vdd - 0.1}] [expr {$vdd + 0.1}] 0.1" \
        "quit" \
        ".endc" \
        ".end"]
    return [join $lines \n]\n
}

# The reverse current in A from a run's log. The well's area and perimeter must have reached the
# model's diodes, as a subcircuit silently keeps its own defaults for a parameter it does not take.
proc well_junction::read_log {text log area perimeter vdd} {
    variable model
    variable reach
    if {[catch {spice::measurements $text} result]} {
        error "$result; see $log"
    }
    lassign $result values failed errors
    if {[llength $errors] > 0} {
        error "ngspice reported '[lindex $errors 0]'; see $log"
    }
    dict for {name reason} $failed {
        error "the measurement $name failed ($reason); see $log"
    }
    foreach name {current bottom_area edge_perimeter} {
        if {![dict exists $values $name]} {
            error "$log holds no measurement $name"
        }
    }
    foreach {name expected unit} [list bottom_area $area um2 edge_perimeter $perimeter um] {
        set value [dict get $values $name]
        if {abs($value - $expected) > $reach * $expected} {
            error "$model got $name $value $unit instead of $expected $unit; see $log"
        }
    }
    # the supply delivers a reverse current, which ngspice counts negative
    set current [expr {-[dict get $values current]}]
    if {$current <= 0} {
        error "the junction current at $vdd V is $current A, not a reverse current; see $log"
    }
    return $current
}

# The line at every corner: a dict by corner of vdd, temp, current (A), power (pW), model and section
proc well_junction::line {area perimeter corners folder} {
    variable model
    foreach {name value} [list area $area perimeter $perimeter] {
        if {![string is double -strict $value] || !($value > 0)} {
            error "the NWell $name '$value' is not a positive number"
        }
    }
    spice::check_ngspice
    spice::check_kit

    set lines [dict create]
    dict for {name corner} $corners {
        foreach key {process vdd temp} {
            if {![dict exists $corner $key]} {
                error "corner $name has no $key"
            }
        }
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $corner $key]]} {
                error "corner $name: $key '[dict get $corner $key]' is not a number"
            }
        }
        set vdd [dict get $corner vdd]
        set temp [dict get $corner temp]
        set section [section [dict get $corner process]]

        set run [spice::folder [file join $folder $name]]
        set handle [open [file join $run junction.sp] w]
        puts -nonewline $handle [deck $name $section $vdd $temp $area $perimeter]
        close $handle
        set log [file join $run ngspice.log]
        try {
            set text [spice::finish [spice::start $run junction.sp] $run]
            set current [read_log $text $log $area $perimeter $vdd]
        } on error {message} {
            error "$name: $message"
        }
        dict set lines $name [dict create vdd $vdd temp $temp current $current \
            power [expr {$current * $vdd * 1e12}] model $model section $section]
    }
    return $lines
}

proc well_junction::run {gds top folder} {
    variable limits
    set well [measure $gds $top]
    puts [format "NWell of %s in %s: %.2f um2, perimeter %.2f um, %d polygons" $top $gds \
        [dict get $well area] [dict get $well perimeter] [dict get $well polygons]]
    set lines [line [dict get $well area] [dict get $well perimeter] [corners::settings $limits] $folder]
    dict for {name line} $lines {
        puts [format "%-18s %10.3f pW, %.4g A at %g V reverse bias and %g C (%s)" $name \
            [dict get $line power] [dict get $line current] [dict get $line vdd] [dict get $line temp] \
            [dict get $line section]]
    }
    puts [model_text]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh block/well_junction.tcl GDS TOP RUN_FOLDER"
        exit 2
    }
    if {[catch {well_junction::run {*}$argv} message]} {
        flush stdout
        puts stderr "well_junction: $message"
        exit 1
    }
}
