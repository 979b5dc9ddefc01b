# SG13G2 kit for the elan primitives (Magic tech ihp-sg13g2, 1.2 V devices)

tech load [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.tech]
scalegrid 1 2

dict set elan::kit name sg13g2
dict set elan::kit vdd 1.2
dict set elan::kit band 5e9

# Magic layer names
dict set elan::kit layers {
    ndiff ndiff     pdiff pdiff
    ndc ndc         pdc pdc
    poly poly       pc pc
    ptap psd        ntap nsd
    ptapc psc       ntapc nsc
    nwell nwell
    rbody pres      rhead poly
    m0 metal1       v0 via1        m1 metal2
}
dict set elan::kit labels {m0 metal1 m1 metal2}

# Drawing rules in um
dict set elan::kit rules {
    contact 0.16
    contact_space 0.18
    contact_gate 0.11
    diff_enclosure 0.07
    diff_space 0.21
    diff_end 0.34
    poly_space 0.18
    poly_diff_space 0.07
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
    nwell_ndiff 0.31
    nwell_ntap 0.24
    tap_width 0.36
    tap_gate_space 0.33
    ring_space_n 0.30
    ring_space_p 0.30
    well_ring_space 0.24
    ring_space_r 0.55
    res_space 0.70
}

# Devices and their legal drawn sizes in um
dict set elan::kit devices {
    n {model sg13_lv_nmos w_min 0.30 w_max 4.0 l_min 0.13 l_max 2.0}
    p {model sg13_lv_pmos w_min 0.30 w_max 4.0 l_min 0.13 l_max 2.0}
}
dict set elan::kit mos_format {X%s %s %s %s %s %s w=%su l=%su ng=1}
# Junction area and perimeter of each finger (as, ad, ps, pd): um2 written with the suffix p (1e-12 m2) and um with the suffix u
dict set elan::kit junction_format {as=%sp ad=%sp ps=%su pd=%su}

# Thinnest gate oxide of the two devices in m (toxo of sg13g2_lv_pmos in the
# kit's sg13g2_moslv_parm.lib), which sets the delay bench's window
dict set elan::kit gate_oxide 1.9704e-9

# Magic writes no EXTBlock (111/0) over rppd, so the build adds it
dict set elan::kit gds_post extblock

# Poly resistor: rppd strips with one contact row at each end, exactly
# 0.20 um from the salicide block (Rppd.c), which Magic draws over the body
# only. The value is the model's sheet and end resistance at its nominal
# corner (@w drawn width, @l body length); the model widens the body by
# 0.006 um twice, in the subcircuit and in r3_cmc's xw.
dict set elan::kit resistor {
    body_layer rbody
    head_layer rhead
    head_length 0.43
    contact {pc 0.20 0.36 0.07}
    cover {0.135 0.425}
    space 0.18
    body {0.5 20}
    width_kind size
    widths {0.5 4.0}
    models {* rppd}
    format {XR%1$d %2$s %3$s %4$s %5$s w=%6$su l=%7$su b=0}
    model_l {@body}
    head {2 * 35.0 / @w}
    noiseless_body 0
    value {260.0 * @l / (@w + 0.012) + 2 * 35.0 / @w}
}
