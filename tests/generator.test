# Generator refusals and the cases just inside each limit

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc refusal {cell} {
    lassign [draw_case tests/cases/generator $cell] status message
    return [list $status [regexp -inline {zeox: \S+: \S+:} $message]]
}

test zone-nmos-over {NMOS finger 0.01 um taller than its zone} -body {
    refusal nmos_over_zone
} -result {1 {{zeox: nmos_over_zone: zone:}}}

test zone-nmos-fits {NMOS finger exactly as tall as its zone is drawn} -body {
    refusal nmos_fills_zone
} -result {0 {}}

test zone-pmos-over {PMOS finger 0.01 um taller than its zone} -body {
    refusal pmos_over_zone
} -result {1 {{zeox: pmos_over_zone: zone:}}}

test zone-pmos-fits {PMOS finger exactly as tall as its zone is drawn} -body {
    refusal pmos_fills_zone
} -result {0 {}}

test nmos-short {NMOS 0.005 um shorter than the 3.3 V rating} -body {
    refusal nmos_short
} -result {1 {{zeox: nmos_short: length:}}}

test pmos-short {PMOS 0.005 um shorter than the 3.3 V rating} -body {
    refusal pmos_short
} -result {1 {{zeox: pmos_short: length:}}}

test pin-track-1 {pin on Metal1 track 1 beside the VSS rail (R3)} -body {
    refusal pin_track_1
} -result {1 {{zeox: pin_track_1: pin:}}}

test pin-track-11 {pin on Metal1 track 11 beside the VDD rail (R3)} -body {
    refusal pin_track_11
} -result {1 {{zeox: pin_track_11: pin:}}}

test pin-track-2 {pin on track 2 is drawn} -body {
    refusal pin_track_2
} -result {0 {}}

test pin-track-10 {pin on track 10 is drawn} -body {
    refusal pin_track_10
} -result {0 {}}

test gate-near-edge {gate 0.335 um from the outline (R1)} -body {
    refusal gate_near_edge
} -result {1 {{zeox: gate_near_edge: TGO.c:}}}

test net-not-in-cdl {plan naming a net the CDL lacks} -body {
    refusal net_not_in_cdl
} -result {1 {{zeox: net_not_in_cdl: plan:}}}

test cdl-missing {no CDL beside the plan} -body {
    refusal cdl_missing
} -result {1 {{zeox: cdl_missing: cdl:}}}

test cdl-garbled {CDL card with a field that is no parameter} -body {
    refusal cdl_garbled
} -result {1 {{zeox: cdl_garbled: cdl:}}}

test cdl-thin-oxide {CDL device that is not sg13_hv_nmos or sg13_hv_pmos} -body {
    refusal lv_device
} -result {1 {{zeox: lv_device: device:}}}

test plan-garbled {plan with a command the generator does not know} -body {
    refusal plan_garbled
} -result {1 {{zeox: plan_garbled: plan:}}}

test message-names-rule {the refusal says what is wrong in words} -body {
    lindex [draw_case tests/cases/generator pin_track_1] 1
} -match glob -result {*pin A is on Metal1 track 1*tracks 2 to 10*}

test stack-net-not-in-cdl {NAND stack whose row names a series node the CDL lacks} -body {
    refusal stack_net_not_in_cdl
} -result {1 {{zeox: stack_net_not_in_cdl: plan:}}}

test tie-gate-on-rail {tie cell whose output device has its gate on a rail} -body {
    refusal tie_gate_on_rail
} -result {1 {{zeox: tie_gate_on_rail: gate:}}}

test route-track-1 {internal net routed on Metal1 track 1} -body {
    refusal route_track_1
} -result {1 {{zeox: route_track_1: route:}}}

test route-track-11 {internal net routed on Metal1 track 11} -body {
    refusal route_track_11
} -result {1 {{zeox: route_track_11: route:}}}

test gate-track-3 {gate net routed on track 3, one below the gate contact tracks} -body {
    refusal tie_gate_track_3
} -result {1 {{zeox: tie_gate_track_3: Cnt.e:}}}

test gate-track-6 {gate net routed on track 6, one above the gate contact tracks} -body {
    refusal tie_gate_track_6
} -result {1 {{zeox: tie_gate_track_6: Cnt.e:}}}

test no-route {internal gate net with no route} -body {
    refusal no_route
} -result {1 {{zeox: no_route: plan:}}}

test route-series-node {route on a series node, which has no contact} -body {
    refusal route_series_node
} -result {1 {{zeox: route_series_node: plan:}}}

test route-on-port {a port given a route instead of a pin} -body {
    refusal route_on_port
} -result {1 {{zeox: route_on_port: plan:}}}

test rail-wrong-row {VSS in the PMOS row} -body {
    refusal rail_wrong_row
} -result {1 {{zeox: rail_wrong_row: rail:}}}

test rail-room-9 {a route on track 9 leaves the VDD contact it crosses two cuts} -body {
    refusal rail_room_9
} -result {0 {}}

test rail-room-10 {a route on track 10 leaves the VDD contact it crosses no cut} -body {
    refusal rail_room_10
} -result {1 {{zeox: rail_room_10: rail:}}}

test tap-tie-not-in-cdl {tap plan drawing a ptap the CDL lacks} -body {
    refusal tap_tie_not_in_cdl
} -result {1 {{zeox: tap_tie_not_in_cdl: plan:}}}

cleanupTests
