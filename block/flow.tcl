# Synthesises, places and routes the demonstrator block with OpenROAD-flow-scripts
# Usage: tclsh block/flow.tcl PLATFORM_SOURCE PLATFORM_OUT BLOCK_OUT

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable build [file join $root build]
    variable design [file join $root block config.mk]
    variable platform_files {config.mk make_tracks.tcl tapcell.tcl pdn.tcl constraint.sdc}
    variable stages {synth floorplan place cts route finish}
    variable results {6_final.odb 6_final.gds 6_final.v 6_final.spef 6_final.def 6_final.sdc}
    variable cores 4
    variable tail 30

    # variables of config.mk and options of tapcell.tcl that name cells, and how many of
    # their words are cells (0 for all)
    variable cell_variables {
        DONT_USE_CELLS 0 FILL_CELLS 0 TIEHI_CELL_AND_PORT 1 TIELO_CELL_AND_PORT 1
        MIN_BUF_CELL_AND_PORTS 1 ABC_DRIVER_CELL 1 CTS_BUF_LIST 0
    }
    variable cell_options {-tapcell_master -endcap_master}
}

proc flow::read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Every cell that the platform names, with where it names it
proc flow::named_cells {source} {
    variable cell_variables
    variable cell_options
    set config [file join $source config.mk]
    if {![file readable $config]} {
        error "the platform $source has no config.mk"
    }
    set named {}
    foreach line [split [read_text $config] \n] {
        if {![regexp {^\s*export\s+(\w+)\s*\??=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {![dict exists $cell_variables $name]} {
            continue
        }
        set words [regexp -all -inline {\S+} $value]
        set count [dict get $cell_variables $name]
        if {$count > 0} {
            set words [lrange $words 0 $count-1]
        }
        foreach cell $words {
            lappend named $cell "$name in $config"
        }
    }
    set tapcell [file join $source tapcell.tcl]
    if {[file readable $tapcell]} {
        foreach option $cell_options {
            foreach {whole cell} [regexp -all -inline -- "$option\\s+(\\S+)" [read_text $tapcell]] {
                lappend named $cell "$option in $tapcell"
            }
        }
    }
    return $named
}

# Refuses a platform that names a cell with no built LEF
proc flow::check_cells {source} {
    variable build
    set missing {}
    foreach {cell where} [named_cells $source] {
        if {![file exists [file join $build lef $cell.lef]]} {
            lappend missing "$cell ($where)"
        }
    }
    if {[llength $missing] > 0} {
        error "the platform names cells with no LEF in build/lef: [join $missing {, }]"
    }
}

# build/platform/zeox: our platform files, the kit's setRC.tcl and the cells' CDL in one file
proc flow::assemble {source out} {
    global env
    variable root
    variable build
    variable platform_files
    foreach file $platform_files {
        if {![file readable [file join $source $file]]} {
            error "the platform $source has no $file"
        }
    }
    set kit [file join $env(FLOW_HOME) platforms ihp-sg13g2]
    if {![file isdirectory $kit]} {
        error "no ihp-sg13g2 platform under $env(FLOW_HOME)/platforms"
    }
    set folder [file join $out zeox]
    file delete -force $folder
    file mkdir $folder
    foreach file $platform_files {
        file copy [file join $source $file] [file join $folder $file]
    }

    # the flow's detailed placement reads setRC.tcl from the platform folder itself
    file copy [file join $kit setRC.tcl] [file join $folder setRC.tcl]

    set cdl [open [file join $folder zeox_hv.cdl] w]
    puts $cdl "* zeox cells, the CDL of every cell with a built LEF, written by block/flow.tcl"
    foreach lef [lsort [glob -nocomplain -directory [file join $build lef] hv_*.lef]] {
        set cell [file rootname [file tail $lef]]
        puts $cdl [read_text [file join $root cells $cell.cdl]]
    }
    close $cdl
    return $folder
}

# One stage of the flow, timed; a failure shows the end of the stage's newest log
proc flow::stage {work platform_out target} {
    global env
    variable root
    variable build
    variable design
    variable cores
    variable tail
    set start [clock milliseconds]
    set command [list make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=$design \
        PLATFORM_HOME=[file normalize $platform_out] WORK_HOME=$work NUM_CORES=$cores \
        ZEOX_ROOT=$root ZEOX_BUILD=$build $target]
    set here [pwd]
    cd $work
    set status [catch {exec {*}$command > [file join $work $target.log] 2>@1}]
    cd $here
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts [format "flow %s took %.1f s" $target $seconds]
    if {$status} {
        set logs [glob -nocomplain -directory [file join $work logs zeox aon_counter base] *.log]
        set newest [lindex [lsort -command {apply {{a b} {expr {[file mtime $a] - [file mtime $b]}}}} $logs] end]
        if {$newest eq ""} {
            set newest [file join $work $target.log]
        }
        set lines [split [string trimright [read_text $newest] \n] \n]
        puts "--- the end of $newest"
        puts [join [lrange $lines end-[expr {$tail - 1}] end] \n]
        error "the flow's $target stage failed"
    }
    return $seconds
}

# The final netlist as CDL, taps and fill included, with the cells' CDL as masters
proc flow::write_cdl {work folder out} {
    set script [file join $work write_cdl.tcl]
    set handle [open $script w]
    puts $handle [join [list "read_db [file join $out 6_final.odb]" \
        "write_cdl -include_fillers -masters [file join $folder zeox_hv.cdl] [file join $out 6_final.cdl]"] \n]
    close $handle
    if {[catch {exec openroad -no_init -no_splash -exit $script > [file join $work write_cdl.log] 2>@1}]} {
        error "write_cdl failed; see [file join $work write_cdl.log]"
    }
}

proc flow::run {source platform_out out} {
    global env
    variable results
    variable stages
    if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
        error "FLOW_HOME does not name the flow's folder"
    }
    foreach tool {make openroad yosys} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on PATH"
        }
    }
    check_cells $source
    set folder [assemble $source $platform_out]

    set out [file normalize $out]
    set work [file join $out flow]
    file delete -force $work
    file mkdir $work
    set times {}
    foreach target $stages {
        lappend times $target [stage $work $platform_out $target]
    }
    foreach file $results {
        file copy -force [file join $work results zeox aon_counter base $file] [file join $out $file]
    }
    write_cdl $work $folder $out

    set handle [open [file join $out stage_times.txt] w]
    foreach {target seconds} $times {
        puts $handle [format "%s %.1f" $target $seconds]
    }
    close $handle
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh block/flow.tcl PLATFORM_SOURCE PLATFORM_OUT BLOCK_OUT"
        exit 2
    }
    if {[catch {flow::run {*}$argv} message]} {
        flush stdout
        puts stderr "block: $message"
        exit 1
    }
}
