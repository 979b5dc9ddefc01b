# SG13G2 kit for the elan primitives (Magic tech ihp-sg13g2, 1.2 V devices)

tech load [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.tech]
scalegrid 1 2

dict set elan::kit name sg13g2
dict set elan::kit vdd 1.2

# Magic layer names
dict set elan::kit layers {
    ndiff ndiff     pdiff pdiff
    ndc ndc         pdc pdc
    poly poly       pc pc
    ptap psd        ntap nsd
    ptapc psc       ntapc nsc
    nwell nwell
    m0 metal1       v0 via1        m1 metal2
}
dict set elan::kit labels {m0 metal1 m1 metal2}

# Drawing rules in um
dict set elan::kit rules {
    contact 0.16
    contact_space 0.18
    contact_gate 0.11
    diff_enclosure 0.07
    diff_end 0.34
    poly_space 0.18
    poly_endcap 0.18
    poly_contact_enclosure 0.07
    poly_contact_end 0.07
    poly_contact_diff_n 0.14
    poly_contact_diff_p 0.14
    m0_width 0.16
    m0_space 0.18
    m0_end 0.05
    m0_area 0.09
    v0 0.20
    v0_space 0.21
    m0_via_end 0.045
    m0_via_side 0.005
    m1_width 0.20
    m1_space 0.21
    m1_via_side 0.0
    m1_via_end 0.045
    m1_area 0.144
    nwell_pdiff 0.31
    nwell_ntap 0.24
    tap_width 0.36
    ring_space_n 0.30
    ring_space_p 0.30
    well_ring_space 0.24
}

# Devices and their legal drawn sizes in um
dict set elan::kit devices {
    n {model sg13_lv_nmos w_min 0.30 w_max 4.0 l_min 0.13 l_max 2.0}
    p {model sg13_lv_pmos w_min 0.30 w_max 4.0 l_min 0.13 l_max 2.0}
}
dict set elan::kit mos_format {X%s %s %s %s %s %s w=%su l=%su ng=1}

# Poly resistor: rppd with w, l and b
dict set elan::kit resistor {
    layer rppd
    models {any rppd}
}
