# zeox row template: every cell obeys these numbers, so any two cells abut
# and every pin sits on the router's grid. Units are um. doc/template.md
# gives the rule behind each number.

namespace eval zeox {
    variable tpl

    # routing grid
    set tpl(m1_pitch)      0.42
    set tpl(m2_pitch)      0.48
    set tpl(m2_offset)     0.24
    set tpl(pin_track_lo)  2
    set tpl(pin_track_hi)  10

    # site and rails
    set tpl(site)          zeox_hv
    set tpl(site_width)    0.48
    set tpl(height)        5.04
    set tpl(rail_width)    0.44

    # device zones, Activ only
    set tpl(nzone)         {0.34 1.40}
    set tpl(pzone)         {2.64 4.70}

    # bands across the whole cell width
    set tpl(nwell)         {2.02 5.36}
    set tpl(psd)           {2.02 5.04}

    # side keep-outs
    set tpl(poly_keepout)  0.125
    set tpl(activ_keepout) 0.105
    set tpl(gate_keepout)  0.34

    # devices: lengths from the process specification, widths for drive 1
    set tpl(lmin_nmos)     0.60
    set tpl(lmin_pmos)     0.50

    # the rules the generator spaces things by
    set tpl(cont)          0.16
    set tpl(cont_space)    0.18
    set tpl(cont_activ)    0.07
    set tpl(cont_gate)     0.11
    set tpl(cont_poly)     0.07
    set tpl(cont_gate_activ) 0.14
    set tpl(poly_space)    0.18
    set tpl(poly_activ)    0.07
    set tpl(m1_endcap)     0.05
    set tpl(m1_width)      0.26
    set tpl(m1_bar)        0.24
    set tpl(m1_space)      0.18
    set tpl(m1_space_wide) 0.22
    set tpl(m1_wide)       0.30
    set tpl(m1_area)       0.09
    set tpl(via1)          0.19
    set tpl(activ_ext)     0.23
    set tpl(activ_space)   0.21
    set tpl(gate_space)    0.25
    set tpl(endcap)        0.18
    set tpl(poly_split)    1.89

    # tap cell
    set tpl(tap_ntap_x)    0.62
    set tpl(tap_ptap_x)    0.305
    set tpl(tap_ntap)      {2.64 4.64}
    set tpl(tap_ptap)      {0.34 1.14}
    set tpl(psd_window)    0.03
    set tpl(tap_pitch)     36.0

    # Magic's internal grid is 5 nm
    set tpl(grid)          0.005
}

proc zeox::snap {value} {
    variable tpl
    return [expr {round($value / $tpl(grid)) * $tpl(grid)}]
}

proc zeox::track_y {j} {
    variable tpl
    return [snap [expr {$j * $tpl(m1_pitch)}]]
}

proc zeox::m2_track_x {k} {
    variable tpl
    return [snap [expr {$tpl(m2_offset) + $k * $tpl(m2_pitch)}]]
}
