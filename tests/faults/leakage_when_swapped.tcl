# Deliberate test bug: swaps the when conditions of hv_inv_1's two leakage states in the built
# typical Liberty, which differ about tenfold. Sign-off runs it in its copy of the project, and
# the leakage check must fail on it.
# Usage: tclsh tests/faults/leakage_when_swapped.tcl

source [file join [file dirname [file normalize [info script]]] liberty_edit.tcl]

liberty_edit::change build/lib/zeox_hv_typ_3p30V_25C.lib hv_inv_1 {text} {
    if {[regexp -all {when : "!A";} $text] != 1 || [regexp -all {when : "A";} $text] != 1} {
        error "hv_inv_1 has not one state !A and one state A"
    }
    return [string map {{when : "!A";} {when : "A";} {when : "A";} {when : "!A";}} $text]
}
