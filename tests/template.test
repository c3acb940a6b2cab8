# Every built LEF holds to the row template

source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases [file join $root tests cases lef]

test lef-good {two sites, one row} -body {
    dict get [zeox::lef_sites [file join $cases good.lef]] sites
} -result 2

test lef-width-off {0.01 um wider than two sites} -body {
    zeox::lef_sites [file join $cases width_off.lef]
} -returnCodes error -match glob -result {*not a whole number of 0.48 um sites}

test lef-height-off {0.01 um lower than the row} -body {
    zeox::lef_sites [file join $cases height_off.lef]
} -returnCodes error -match glob -result {*not the 5.04 um row}

test lef-other-site {a macro on another site} -body {
    zeox::lef_sites [file join $cases other_site.lef]
} -returnCodes error -match glob -result {*not zeox_hv}

test lef-zero-width {a macro with no width} -body {
    zeox::lef_sites [file join $cases zero_width.lef]
} -returnCodes error -match glob -result {*not a whole number*}

test lef-garbled {a SIZE line without BY} -body {
    zeox::lef_sites [file join $cases garbled.lef]
} -returnCodes error -match glob -result {*cannot read the SIZE*}

test lef-missing {no LEF at all} -body {
    zeox::lef_sites [file join $cases absent.lef]
} -returnCodes error -match glob -result {*no LEF}

# the built views, one test per cell
set built [lsort [glob -nocomplain -directory [file join $root build lef] hv_*.lef]]

test lef-built-present {make has built the LEF views} -body {
    expr {[llength $built] > 0}
} -result 1

foreach path $built {
    set cell [file rootname [file tail $path]]
    test lef-built-$cell "$cell is a whole number of sites and one row high" -body {
        dict get [zeox::lef_sites $path] height
    } -result 5.040
}

cleanupTests
