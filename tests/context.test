# The kit's cells beside ours: sums by hand, the mean of states, and the refusals

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root block context.tcl]

set cases [file join $root tests cases context]
set work [file join $root build tests context]
file delete -force $work
file mkdir $work

set tiny [file join $cases tiny.lib]
set hand [file join $cases hand.v]
set hand_stat [file join $cases hand_stat.txt]
set kit_liberty [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
set our_liberty [file join $root build lib zeox_hv_typ_3p30V_25C.lib]

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# A copy of a case with some text replaced, in the test's own folder
proc variant {source name map} {
    global work
    set text [read_text $source]
    set changed [string map $map $text]
    if {$changed eq $text} {
        error "the variant $name changes nothing in $source"
    }
    set path [file join $work $name]
    set handle [open $path w]
    puts -nonewline $handle $changed
    close $handle
    return $path
}

proc within {value wanted share} {
    expr {abs($value - $wanted) <= $share * abs($wanted)}
}

# The hand case: two ta_inv, one ta_nand and three ta_dff of the tiny Liberty
test hand {count, area and leakage of the hand netlist, within 0.1 %} -body {
    set figures [context::figures $hand $tiny $hand_stat]
    set area [expr {2 * 2.5 + 1 * 4.0 + 3 * 10.0}]
    set leakage [expr {2 * (1.0 + 3.0) / 2 + 1 * (1.0 + 2.0 + 6.0) / 3 + 3 * (8.0 + 4.0) / 2}]
    list [dict get $figures library] [dict get $figures voltage] [dict get $figures cells] \
        [within [dict get $figures area] $area 0.001] [within [dict get $figures leakage] $leakage 0.001]
} -result {ta_tiny 3.3 6 1 1}

# ta_inv rises and ta_dff falls from its first state, so the first, the last or the
# largest state each gives another figure than the mean
test mean-of-states {each cell's mean, with states in rising and in falling order} -body {
    set library [context::read_library $tiny]
    lmap cell {ta_inv ta_nand ta_dff} {format %.4f [context::cell_leakage $library $cell]}
} -result {2.0000 3.0000 6.0000}

test mean-by-supply {states of two supplies are averaged each on its own and added} -body {
    set library [context::read_library [variant $tiny two_supplies.lib [list {when : "!D";} {when : "!D"; related_pg_pin : VDDL;}]]]
    format %.4f [context::cell_leakage $library ta_dff]
} -result 12.0000

# Refusals of the inputs
test no-liberty {a Liberty that is not there} -body {
    context::figures $hand [file join $cases nokit.lib] $hand_stat
} -returnCodes error -match glob -result {*/nokit.lib: no Liberty}

test no-leakage {a used cell with no leakage_power group} -body {
    context::figures [file join $cases tie.v] $tiny $hand_stat
} -returnCodes error -match glob -result {*/tiny.lib: ta_tiehi has no leakage_power group}

test no-area {a used cell with no area} -body {
    context::figures [file join $cases no_area.v] $tiny $hand_stat
} -returnCodes error -match glob -result {*/tiny.lib: ta_bare has no area}

test absent-cell {a netlist naming a cell that the Liberty lacks} -body {
    context::figures [file join $cases absent.v] $tiny $hand_stat
} -returnCodes error -match glob -result {*/absent.v: ta_nokit is no cell of */tiny.lib}

test leakage-unit {a Liberty in nW} -body {
    context::figures $hand [variant $tiny nanowatt.lib {"1pW" "1nW"}] $hand_stat
} -returnCodes error -match glob -result {*/nanowatt.lib: leakage_power_unit is '1nW', not 1pW}

test no-voltage {a Liberty without nom_voltage} -body {
    context::figures $hand [variant $tiny no_voltage.lib {"nom_voltage : 3.3;" ""}] $hand_stat
} -returnCodes error -match glob -result {*/no_voltage.lib: cannot read nom_voltage ''}

# Yosys's stat report
test stat-garbled {two cell rows run together on one line} -body {
    context::figures $hand $tiny [file join $cases stat_garbled.txt]
} -returnCodes error -match glob -result {*/stat_garbled.txt: line 17: cannot read '2        5   ta_inv        1        4   ta_nand'}

test stat-missing {no stat report} -body {
    context::figures $hand $tiny [file join $cases nokit_stat.txt]
} -returnCodes error -match glob -result {*/nokit_stat.txt: no stat report}

test stat-no-area {a stat report without its chip area} -body {
    context::figures $hand $tiny [variant $hand_stat no_chip_area.txt {"   Chip area for module '\\ta_block': 39.000000\n" ""}]
} -returnCodes error -match glob -result {*/no_chip_area.txt: no chip area}

test stat-count {the stat report counts one ta_inv more than the netlist holds} -body {
    context::figures $hand $tiny [variant $hand_stat extra_inv.txt {"2        5   ta_inv" "3      7.5   ta_inv"}]
} -returnCodes error -match glob -result {*/hand.v holds 2 of ta_inv, and */extra_inv.txt counts 3}

# The area must agree with Yosys's within 1e-5 um2
test area-within {chip areas 0.9e-5 um2 above and below the sum} -body {
    lmap area {39.000009 38.999991} {
        dict get [context::figures $hand $tiny [variant $hand_stat area_$area.txt [list 39.000000 $area]]] cells
    }
} -result {6 6}

test area-past-above {a chip area 1.1e-5 um2 above the sum} -body {
    context::figures $hand $tiny [variant $hand_stat area_above.txt {39.000000 39.000011}]
} -returnCodes error -match glob -result {*/hand.v sums to 39.000000 um2 of cells, and */area_above.txt gives a chip area of 39.000011 um2}

test area-past-below {a chip area 1.1e-5 um2 below the sum} -body {
    context::figures $hand $tiny [variant $hand_stat area_below.txt {39.000000 38.999989}]
} -returnCodes error -match glob -result {*/hand.v sums to 39.000000 um2 of cells, and */area_below.txt gives a chip area of 38.999989 um2}

# Yosys itself. auto_execok caches its answer and does not look again when PATH changes,
# so its cache is cleared on either side of the test.
test no-yosys {no yosys on PATH} -setup {
    unset -nocomplain ::auto_execs
    set saved_path $env(PATH)
    file mkdir [file join $work empty]
    set env(PATH) [file join $work empty]
} -body {
    context::run $kit_liberty $our_liberty [file join $work no_yosys context.txt]
} -cleanup {
    set env(PATH) $saved_path
    unset -nocomplain ::auto_execs
} -returnCodes error -result {yosys is not on PATH}

test synthesis-no-liberty {synthesis onto a Liberty that is not there} -body {
    context::synthesise [file join $cases nokit.lib] {ta_tiehi L_HI} {ta_tiehi L_HI} {} [file join $work no_liberty]
} -returnCodes error -match glob -result {*/nokit.lib: no Liberty}

test synthesis-no-tie {synthesis with no tie-high cell} -body {
    context::synthesise $our_liberty {} {hv_tielo L_LO} {} [file join $work no_tie]
} -returnCodes error -match glob -result {yosys failed on *:*block/context_synth.tcl: ZEOX_TIEHI is not set}

test synthesis-fails {the tiny Liberty has no flop with a reset, so Yosys stops} -body {
    context::synthesise $tiny {ta_tiehi L_HI} {ta_tiehi L_HI} {} [file join $work tiny]
} -returnCodes error -match glob -result {yosys failed on */tiny.lib, see */yosys.log:*}

# Both libraries, as figures only
test both-libraries {the counter on the kit's cells and on ours} -body {
    set text [context::run $kit_liberty $our_liberty [file join $work context.txt]]
    puts -nonewline $text
    set rows [regexp -all -inline -line {^\| (\S+) \| ([\d.]+) \| (\d+) \| ([\d.]+) \| ([\d.]+) \|$} $text]
    set found {}
    foreach {whole library voltage cells area leakage} $rows {
        lappend found $library [expr {$cells > 0 && $area > 0}]
    }
    list $found [regexp -line {^Yosys \S+} $text]
} -result {{sg13g2_stdcell_typ_1p20V_25C 1 zeox_hv_typ_3p30V_25C 1} 1}

cleanupTests
