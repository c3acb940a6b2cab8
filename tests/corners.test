# The corners of a sign-off configuration and its include

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root char corners.tcl]

set cases [file join $root tests cases corners]

proc settings {name} {
    global cases root
    return [corners::settings [file join $cases $name] $root]
}

test corners-three {the include's two corners, then our own, each with its settings} -body {
    settings three.toml
} -result {typ_3p30V_25C {process tt vdd 3.3 temp 25} slow_3p00V_125C {process ss vdd 3.0 temp 125} fast_3p60V_m40C {process ff vdd 3.6 temp -40}}

test corners-project {the project's own configuration gives the three corners in that order} -body {
    dict keys [corners::settings [file join $root signoff zeox.toml]]
} -result {typ_3p30V_25C slow_3p00V_125C fast_3p60V_m40C}

test corners-limits {the locked limits file alone gives the specification's two} -body {
    dict keys [corners::settings [file join $root signoff zeox.limits.toml]]
} -result {typ_3p30V_25C slow_3p00V_125C}

test corners-disagree {a corner given again with another VDD} -body {
    settings disagree.toml
} -returnCodes error -match glob -result {*disagree.toml: corner typ_3p30V_25C gives vdd as '3.6', and its include as '3.3'}

test corners-include-missing {an include that is not there} -body {
    settings include_missing.toml
} -returnCodes error -match glob -result {no configuration at */tests/cases/corners/absent.toml}

test corners-no-process {a corner without its process} -body {
    settings no_process.toml
} -returnCodes error -match glob -result {*no_process.toml: corner fast_3p60V_m40C has no process}

test corners-garbled {a VDD that is no number} -body {
    settings garbled.toml
} -returnCodes error -match glob -result {*garbled.toml line 5: cannot read the corner's vdd '3.6V'}

test corners-process-unknown {a process that is none of tt, ss, ff, sf and fs} -body {
    settings process_unknown.toml
} -returnCodes error -match glob -result {*process_unknown.toml: corner fast_3p60V_m40C has the process 'xx'}

test corners-none {a configuration with no corner} -body {
    settings no_corner.toml
} -returnCodes error -match glob -result {*no_corner.toml names no corner}

cleanupTests
