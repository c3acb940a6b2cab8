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

# plans that place their own gate contacts, wires and jumpers

test split-column {a column with one gate net in each row is drawn} -body {
    refusal split_column
} -result {0 {}}

test split-automatic {split column in a plan that leaves the wiring to the generator} -body {
    lindex [draw_case tests/cases/generator split_automatic] 1
} -match glob -result {*plan: MN0 and MP0 share a column but not a gate net*}

test split-gat-b {split column with its gate contacts one track apart (Gat.b)} -body {
    refusal split_gat_b
} -result {1 {{zeox: split_gat_b: Gat.b:}}}

test split-gat-b-half {split column with its gate contacts a track and a half apart} -body {
    refusal split_gat_b_half
} -result {0 {}}

test split-no-gate {split column whose PMOS part has no gate contact} -body {
    refusal split_no_gate
} -result {1 {{zeox: split_no_gate: plan:}}}

test gate-cnt-e {gate contact 0.135 um from an NMOS 0.705 um wide (Cnt.e)} -body {
    refusal gate_cnt_e
} -result {1 {{zeox: gate_cnt_e: Cnt.e:}}}

test gate-cnt-e-inside {gate contact 0.14 um from an NMOS 0.70 um wide} -body {
    refusal gate_cnt_e_inside
} -result {0 {}}

test gate-no-device {gate contact for a device no column holds} -body {
    refusal gate_no_device
} -result {1 {{zeox: gate_no_device: plan:}}}

test gate-track-garbled {gate contact on track 4.3} -body {
    refusal gate_track_garbled
} -result {1 {{zeox: gate_track_garbled: plan:}}}

test wire-track-1-5 {wire halfway between tracks 1 and 2} -body {
    refusal wire_track_1_5
} -result {1 {{zeox: wire_track_1_5: wire:}}}

test wire-track-2 {wire on track 2 is drawn} -body {
    refusal wire_track_2
} -result {0 {}}

test wire-past-end {wire to a column the rows lack} -body {
    refusal wire_past_end
} -result {1 {{zeox: wire_past_end: plan:}}}

test wire-place-garbled {wire to a place that is no column place} -body {
    refusal wire_place_garbled
} -result {1 {{zeox: wire_place_garbled: plan:}}}

test contact-unwired {diffusion whose net has no wire} -body {
    lindex [draw_case tests/cases/generator contact_unwired] 1
} -match glob -result {*plan: the Y diffusion at x = * reaches no wire of Y}

test gate-unwired {gate contact whose net has no wire} -body {
    lindex [draw_case tests/cases/generator gate_unwired] 1
} -match glob -result {*plan: the gate contact of A at x = * reaches no wire of A}

test pin-off-wire {pin on a track where its net has no wire} -body {
    refusal pin_off_wire
} -result {1 {{zeox: pin_off_wire: pin:}}}

test pin-class-garbled {pin with the class inout} -body {
    refusal pin_class_garbled
} -result {1 {{zeox: pin_class_garbled: plan:}}}

test wired-with-route {plan with its own wires and a route} -body {
    lindex [draw_case tests/cases/generator wired_with_route] 1
} -match glob -result {*plan: a plan that draws its own wires takes no route}

test gate-without-wires {gate contact in a plan the generator wires} -body {
    lindex [draw_case tests/cases/generator gate_without_wires] 1
} -match glob -result {*plan: gate contacts, straps, drops and jumpers come with the plan's own wires}

test jumper {inner net carried across the rails by a jumper} -body {
    refusal jumper
} -result {0 {}}

test jumper-gat-d {jumper foot on track 2.5, 0.06 um from the NMOS Activ (Gat.d)} -body {
    refusal jumper_gat_d
} -result {1 {{zeox: jumper_gat_d: Gat.d:}}}

test jumper-place {jumper at a gate instead of a gap} -body {
    refusal jumper_place
} -result {1 {{zeox: jumper_place: plan:}}}

test jumper-gap-short {columns 0.005 um closer than a jumper needs} -body {
    refusal jumper_gap_short
} -result {1 {{zeox: jumper_gap_short: spacing:}}}

test jumper-gap-exact {columns exactly as far apart as a jumper needs} -body {
    refusal jumper_gap_exact
} -result {0 {}}

test jumper-pair-short {two jumpers in one gap 0.005 um closer than they need} -body {
    refusal jumper_pair_short
} -result {1 {{zeox: jumper_pair_short: spacing:}}}

test jumper-pair-exact {two jumpers in one gap at their least width} -body {
    refusal jumper_pair_exact
} -result {0 {}}

test jumper-order {jumper whose tracks fall} -body {
    refusal jumper_order
} -result {1 {{zeox: jumper_order: plan:}}}

test jumper-three {jumper with gate contacts on three tracks} -body {
    refusal jumper_three
} -result {0 {}}

test drop {a vertical strip joining two bars of one net is drawn} -body {
    refusal drop
} -result {0 {}}

test drop-track-1-5 {a vertical strip reaching halfway between tracks 1 and 2} -body {
    refusal drop_track_1_5
} -result {1 {{zeox: drop_track_1_5: wire:}}}

test strap {two output fingers joined by a poly strap with one gate contact} -body {
    refusal strap
} -result {0 {}}

test strap-single {strap on a device of one finger} -body {
    lindex [draw_case tests/cases/generator strap_single] 1
} -match glob -result {*plan: strap MN0: a strap joins two fingers or more, and MN0 has 1}

test strap-with-gate {strapped device with gate contacts of its own} -body {
    refusal strap_with_gate
} -result {1 {{zeox: strap_with_gate: plan:}}}

test strap-apart {strap over two fingers with a column between them} -body {
    lindex [draw_case tests/cases/generator strap_apart] 1
} -match glob -result {*plan: strap MN1: columns 0 and 2 are not neighbours}

test strap-twice {a device strapped twice} -body {
    lindex [draw_case tests/cases/generator strap_twice] 1
} -match glob -result {*plan: strap MN1: column 1 is strapped already}

test strap-split {strap over a column with one gate net in each row} -body {
    lindex [draw_case tests/cases/generator strap_split] 1
} -match glob -result {*plan: strap MN1: column 1 carries two gate nets}

test strap-gat-d {strap on track 3, 0.065 um from an NMOS 0.705 um wide (Gat.d)} -body {
    refusal strap_gat_d
} -result {1 {{zeox: strap_gat_d: Gat.d:}}}

test strap-gat-d-inside {strap on track 3, 0.07 um from an NMOS 0.70 um wide} -body {
    refusal strap_gat_d_inside
} -result {0 {}}

test strap-without-wires {strap in a plan that the generator wires} -body {
    refusal strap_without_wires
} -result {1 {{zeox: strap_without_wires: plan:}}}

cleanupTests
