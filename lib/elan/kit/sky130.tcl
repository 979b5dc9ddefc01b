# SKY130 kit for the elan primitives (Magic tech sky130A, 1.8 V devices)

tech load [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
scalegrid 1 2

dict set elan::kit name sky130
dict set elan::kit vdd 1.8
dict set elan::kit band 1.5e9

# Magic layer names
dict set elan::kit layers {
    ndiff ndiff     pdiff pdiff
    ndc ndc         pdc pdc
    poly poly       pc pc
    ptap psd        ntap nsd
    ptapc psc       ntapc nsc
    nwell nwell
    rbody xpres     rhead xpc
    m0 li           v0 mcon        m1 metal1
}
dict set elan::kit labels {m0 li m1 metal1}

# Drawing rules in um. A narrow xhigh_po strip gets an implant 1.27 um wide,
# so ring_space_r and res_space keep it 0.785 um from N+ diffusion (Magic's
# rpm.3 + rpm.6 + nsd.5a), not the 0.525 um of a wide one. Magic grows the
# nitride poly cut 0.10 um around each poly contact and merges two cuts less
# than 0.26 um apart, while npc.2 wants 0.27 um between cuts it has not merged.
dict set elan::kit rules {
    contact 0.17
    contact_space 0.17
    contact_gate 0.055
    diff_enclosure 0.06
    diff_space 0.27
    diff_end 0.285
    poly_space 0.21
    poly_diff_space 0.075
    poly_endcap 0.13
    poly_contact_enclosure 0.05
    poly_contact_end 0.08
    poly_contact_diff_n 0.19
    poly_contact_diff_p 0.235
    m0_width 0.17
    m0_space 0.17
    m0_end 0.08
    m0_area 0.0561
    v0 0.17
    v0_space 0.19
    m0_via_end 0.0
    m0_via_side 0.0
    m1_width 0.14
    m1_space 0.14
    m1_via_side 0.03
    m1_via_end 0.06
    m1_area 0.083
    nwell_pdiff 0.18
    nwell_ndiff 0.34
    nwell_ntap 0.18
    tap_width 0.41
    tap_gate_space 0.27
    ring_space_n 0.27
    ring_space_p 0.30
    well_ring_space 0.13
    ring_space_r 0.785
    res_space 0.785
    npc_grow 0.10
    npc_merge 0.26
    npc_space 0.27
}

# Devices and their legal drawn sizes in um
dict set elan::kit devices {
    n {model sky130_fd_pr__nfet_01v8 w_min 0.42 w_max 4.0 l_min 0.15 l_max 2.0}
    p {model sky130_fd_pr__pfet_01v8 w_min 0.42 w_max 4.0 l_min 0.15 l_max 2.0}
}
dict set elan::kit mos_format {X%s %s %s %s %s %s w=%s l=%s}
# Junction area and perimeter of each finger (as, ad, ps, pd) in um2 and um, which the models read through their scale of 1u
dict set elan::kit junction_format {as=%s ad=%s ps=%s pd=%s}

# Thinnest gate oxide of the two devices in m (toxe of the nfet_01v8 model
# at tt), which sets the delay bench's window
dict set elan::kit gate_oxide 4.148e-9

# Poly resistor: the fixed-width xhigh_po models, by drawn width in um. The
# value is the model file's head and body expression at its nominal corner
# (@w drawn width, @l model length), and Magic extracts l as the drawn body
# plus 0.16 um. The model's body is a behavioural resistor, which ngspice
# gives no thermal noise, so the noise bench adds it back.
dict set elan::kit resistor {
    body_layer rbody
    head_layer rhead
    head_length 2.16
    contact {}
    cover {0 2.16}
    space 0.21
    body {0.5 20}
    width_kind choice
    widths {0.35 0.69 1.41 2.85 5.73}
    models {0.35 sky130_fd_pr__res_xhigh_po_0p35 0.69 sky130_fd_pr__res_xhigh_po_0p69
            1.41 sky130_fd_pr__res_xhigh_po_1p41 2.85 sky130_fd_pr__res_xhigh_po_2p85
            5.73 sky130_fd_pr__res_xhigh_po_5p73}
    format {XR%1$d %2$s %3$s %4$s %5$s l=%7$s}
    model_l {@body + 0.16}
    head {2 * 188.2 / (@w - 0.056 - 0.0672 * max(0.69 - @w, 0) + 1.41)}
    noiseless_body 1
    value {2 * 188.2 / (@w - 0.056 - 0.0672 * max(0.69 - @w, 0) + 1.41)
           + 2000.0 * (@l - 0.0592) / (@w - 0.056 - 0.0672 * max(0.69 - @w, 0))}
}
