# Deliberate test bug: halves hv_dfrbp_1's leakage state !D&!CLK&!RESET_B&!Q in the built
# typical Liberty, one of its four states with RESET_B low. Sign-off runs it in its copy of the
# project, and the leakage check must fail on it.
# Usage: tclsh tests/faults/dfrbp_reset_leakage_halved.tcl

source [file join [file dirname [file normalize [info script]]] liberty_edit.tcl]

liberty_edit::change build/lib/zeox_hv_typ_3p30V_25C.lib hv_dfrbp_1 {text} {
    set pattern {(value : )([^;]+)(;\s*when : "!D&!CLK&!RESET_B&!Q";)}
    if {![regexp $pattern $text -> head value tail]} {
        error "hv_dfrbp_1 has no state !D&!CLK&!RESET_B&!Q"
    }
    return [regsub $pattern $text "\\1[expr {$value / 2.0}]\\3"]
}
