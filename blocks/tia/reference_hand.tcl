# Hand calculation of the input bias references over the locked corners and the crossings
# Run as: tclsh blocks/tia/reference_hand.tcl (writes doc/bias_reference_hand.rst)
#
# First-order formulas on the kits' own coefficients. Each coefficient below
# names the kit file and the section that holds it. The operating point at
# tt gives each formula its level (anchor), so the page compares spreads and
# supply changes, not absolute currents.

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] scripts rst.tcl]

namespace eval hand {
    variable kits {
        sky130 {
            vdd 1.8
            sheet {typical 2000.0 high 2300.0 low 1700.0}
            sheet_source "sw_sky130_fd_pr__res_xhigh_po_rs in continuous/parameters_res_nom.spice, _high.spice and _low.spice"
            tc1 {-1.47e-3 - 5e-7 * $rs}
            tc2 2.7e-6
            tref 25.0
            tc_source "model resbody of subckt sky130_fd_pr__res_xhigh_po in continuous/models_resistors.spice"
            n {tempco_per_k {-0.31303 / 303.15} beta_exponent -1.8134
               shift {tt 0 ss 0.015 ff -0.015 sf -0.027 fs 0.027} mobility {tt 1 ss 0.98 ff 1.02 sf 1.05 fs 0.95}}
            p {tempco_per_k {-0.4485 / 303.15} beta_exponent -0.33954
               shift {tt 0 ss 0.01 ff -0.01 sf 0.037 fs -0.037} mobility {tt 1 ss 0.95 ff 1.05 sf 0.90 fs 1.10}}
            device_source "kt1 and ute (tnom 30 C) of the first bin of subckts sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 in continuous/models_fet.spice; Vth = Vth(tnom) + kt1 (T/Tnom - 1); the corner shifts sw_vth0 and sw_u0 of each device in continuous/parameters_fet_tt.spice, _ss, _ff, _sf and _fs (the PMOS shift given here on |Vth|)"
            anchor {ib 159.5e-6 ratio 4 rb 11544 vth_p 0.9555 i1 156.9e-6 power 2.459 vx 0.74 vy 1.05 vov 0.17}
        }
        sg13g2 {
            vdd 1.2
            sheet {typical 260.0 high 286.0 low 234.0}
            sheet_source "rsh_rppd of the sections res_typ, res_wcs and res_bcs in models/cornerRES.lib"
            tc1 {170e-6}
            tc2 0.4e-6
            tref 27.0
            tc_source "tc1 and tc2 of model res_rppd (r3_cmc) in models/resistors_mod.lib"
            n {tempco_per_k -0.00068785 beta_exponent -2.4165
               shift {tt 0 ss 0.03 ff -0.03 sf 0.03 fs -0.03} mobility {tt 1 ss 0.95 ff 1.05 sf 0.95 fs 1.05}}
            p {tempco_per_k -0.00075111 beta_exponent -1.6974
               shift {tt 0 ss 0.03 ff -0.03 sf -0.03 fs 0.03} mobility {tt 1 ss 0.95 ff 1.05 sf 1.05 fs 0.95}}
            device_source "stvfbo (taken as the threshold's fall per kelvin, its surface-potential part left out) and stbeto (tr 27 C) of sg13_lv_nmos and sg13_lv_pmos in models/sg13g2_moslv_parm.lib. The PSP corner sections of models/cornerMOSlv.lib (mos_ss, mos_ff, mos_sf, mos_fs) move ctl, themuo and other PSP parameters, not a threshold, so this page takes a threshold shift of 30 mV and a mobility factor of 5 % for a slow or fast device, an assumption of this calculation"
            anchor {ib 253.4e-6 ratio 5 rb 5578 vth_p 0.3609 i1 255.0e-6 power 2.056 vx 0.47 vy 0.62 vov 0.25}
        }
    }
}

# The strip's value at a passive corner and temperature, relative to typical at tref
proc hand::resistance {kit passive temp} {
    variable kits
    set k [dict get $kits $kit]
    set rs [dict get $k sheet $passive]
    set tc1 [expr [dict get $k tc1]]
    set dt [expr {$temp - [dict get $k tref]}]
    set typical [dict get $k sheet typical]
    set tc1_typical [expr [string map [list {$rs} $typical] [dict get $k tc1]]]
    set dt27 [expr {27.0 - [dict get $k tref]}]
    set at27 [expr {1 + $tc1_typical * $dt27 + [dict get $k tc2] * $dt27 ** 2}]
    return [expr {$rs / $typical * (1 + $tc1 * $dt + [dict get $k tc2] * $dt ** 2) / $at27}]
}

# A device's threshold change (V, on its magnitude) and beta factor at a
# device corner and temperature, against tt at 27 C
proc hand::device {kit type process temp} {
    variable kits
    set k [dict get $kits $kit]
    set d [dict get $k $type]
    set tempco [expr [dict get $d tempco_per_k]]
    set shift [expr {[dict get $d shift $process] + $tempco * ($temp - 27.0)}]
    set beta [expr {[dict get $d mobility $process] * pow(($temp + 273.15) / 300.15, [dict get $d beta_exponent])}]
    return [list $shift $beta]
}

# Mr and Rb: I = (s VDD - Vsg) / Rb, Vsg = Vth + Vov, Vov growing as the
# square root of I over beta; solved by fixed point. Returns Ib over its tt value.
proc hand::mirror_rb {kit process passive temp supply} {
    variable kits
    set a [dict get $kits $kit anchor]
    set vdd [dict get $kits $kit vdd]
    set i0 [expr {[dict get $a ib] / [dict get $a ratio]}]
    set vsg0 [expr {$vdd - $i0 * [dict get $a rb]}]
    set vov0 [expr {$vsg0 - [dict get $a vth_p]}]
    lassign [device $kit p $process $temp] shift beta
    set r [resistance $kit $passive $temp]
    set i $i0
    for {set step 0} {$step < 200} {incr step} {
        set vsg [expr {[dict get $a vth_p] + $shift + $vov0 * sqrt($i / $i0 / $beta)}]
        set next [expr {($supply * $vdd - $vsg) / ([dict get $a rb] * $r)}]
        set i [expr {0.5 * $i + 0.5 * max($next, 1e-9)}]
    }
    return [expr {$i / $i0}]
}

# Beta multiplier on the same strip: I = 2 (1 - 1/sqrt(K))^2 / (beta R^2), no supply term
proc hand::beta_multiplier {kit process passive temp supply} {
    lassign [device $kit n $process $temp] shift beta
    set r [resistance $kit $passive $temp]
    return [expr {1.0 / ($beta * $r ** 2)}]
}

# Vgs over R: I = Vgs / R, Vgs the sense NMOS's Vth + Vov at the current
# that the start-up strip Rs gives it, (s VDD - Vy) / Rs, with Vy the drive
# NMOS's gate-source voltage, which moves with its threshold
proc hand::vgs_r {kit process passive temp supply} {
    variable kits
    set a [dict get $kits $kit anchor]
    set vdd [dict get $kits $kit vdd]
    lassign [device $kit n $process $temp] shift beta
    set r [resistance $kit $passive $temp]
    set vx0 [dict get $a vx]
    set vy0 [dict get $a vy]
    set vov0 [dict get $a vov]
    set vth0 [expr {$vx0 - $vov0}]
    set current [expr {($supply * $vdd - ($vy0 + $shift)) / ($vdd - $vy0) / $r}]
    set vgs [expr {$vth0 + $shift + $vov0 * sqrt(max($current, 1e-6) / $beta)}]
    return [expr {$vgs / $vx0 / $r}]
}

# The cases: the seven locked corners and the 39 crossings, as
# {name process passive temp supply}
proc hand::cases {} {
    set cases {}
    foreach {name process passive temp} {tt tt typical 27 tt_cold tt typical -40 tt_hot tt typical 125
            ss_cold ss high -40 ss_hot ss high 125 ff_cold ff low -40 ff_hot ff low 125} {
        lappend cases [list $name $process $passive $temp 1.0]
    }
    foreach corner {{ss high cold -40} {ss high hot 125} {ss low cold -40} {ss low hot 125}
            {ff high cold -40} {ff high hot 125} {ff low cold -40} {ff low hot 125}
            {sf typical cold -40} {sf typical hot 125} {fs typical cold -40} {fs typical hot 125} {tt typical room 27}} {
        lassign $corner process passive word temp
        foreach {percent supply} {95 0.95 100 1.0 105 1.05} {
            lappend cases [list ${process}_${passive}_${word}_$percent $process $passive $temp $supply]
        }
    }
    return $cases
}

# Worst power and gm1 that a reference gives the amplifier at today's tt
# current: I1 follows Ib, power goes as s (I1 + 50 uA) over its tt value
# plus the reference's own branches, and gm1 as the square root of beta I1
proc hand::amplifier {kit candidate} {
    variable kits
    set a [dict get $kits $kit anchor]
    set extra [dict create mirror_rb 0.0 beta_multiplier 0.25 vgs_r 0.5]
    set rows {}
    foreach case [cases] {
        lassign $case name process passive temp supply
        set ib [$candidate $kit $process $passive $temp $supply]
        lassign [device $kit n $process $temp] shift beta
        set i1 [dict get $a i1]
        set load [expr {($ib * $i1 + 50e-6 + [dict get $extra $candidate] * $ib * [dict get $a ib] / [dict get $a ratio]) / ($i1 + 50e-6)}]
        set power [expr {[dict get $a power] * $supply * $load}]
        set gm [expr {sqrt($beta * $ib)}]
        lappend rows [list $name $ib $power $gm]
    }
    return $rows
}

proc hand::summary {kit candidate} {
    set rows [amplifier $kit $candidate]
    set ib [lsort -real -index 1 $rows]
    set power [lindex [lsort -real -index 2 $rows] end]
    set gm [lindex [lsort -real -index 3 $rows] 0]
    set swing {}
    foreach corner {tt_typical_room ss_high_cold ff_low_hot} {
        set low [lindex [lsearch -inline -index 0 $rows ${corner}_95] 1]
        set high [lindex [lsearch -inline -index 0 $rows ${corner}_105] 1]
        lappend swing [format %+.1f [expr {100 * ($high / $low - 1)}]]
    }
    return [list [format %.2f [expr {[lindex $ib end 1] / [lindex $ib 0 1]}]] \
        "[format %.2f [expr {[lindex $ib 0 1]}]] ([lindex $ib 0 0])" \
        "[format %.2f [lindex $ib end 1]] ([lindex $ib end 0])" \
        "[format %.2f [lindex $power 2]] ([lindex $power 0])" \
        "[format %.2f [lindex $gm 3]] ([lindex $gm 0])" \
        [join $swing " / "]]
}


if {[info exists argv0] && [file tail $argv0] eq "reference_hand.tcl"} {
    set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    set lines [list ".. Generated by blocks/tia/reference_hand.tcl (tclsh blocks/tia/reference_hand.tcl); do not edit" "" \
        "Input bias references by hand" "=============================" "" \
        "Every figure on this page comes from one run, tclsh blocks/tia/reference_hand.tcl. Ib is given relative to its value at tt, 27 C and the nominal supply, over the seven locked corners and the 39 crossings. Power is the amplifier's at 50 uA into IN, in mW, and gm1 is relative to tt, each at today's tt current of M1." ""]
    foreach kit {sky130 sg13g2} {
        set k [dict get $hand::kits $kit]
        lappend lines $kit [string repeat - [string length $kit]] "" \
            "Resistor: [dict get $k sheet_source]; [dict get $k tc_source]." "" \
            "Devices: [dict get $k device_source]." "" \
            "Anchors from the operating point of the committed amplifier at tt (make KIT=$kit reference): [join [lmap {key value} [dict get $k anchor] {list $key $value}] {, }]." ""
        set rows {}
        foreach candidate {mirror_rb beta_multiplier vgs_r} {
            lappend rows [list $candidate {*}[hand::summary $kit $candidate]]
        }
        set locked {}
        foreach candidate {mirror_rb beta_multiplier vgs_r} {
            set row [list $candidate]
            foreach case [lrange [hand::cases] 0 6] {
                lassign $case name process passive temp supply
                lappend row [format %.3f [hand::$candidate $kit $process $passive $temp $supply]]
            }
            lappend locked $row
        }
        lappend lines "Ib over its tt value at the seven locked corners:" "" \
            [rst::table [concat reference [lmap case [lrange [hand::cases] 0 6] {lindex $case 0}]] $locked] "" \
            "Over the seven locked corners and the 39 crossings:" ""
        lappend lines [rst::table {reference "Ib spread" "lowest Ib" "highest Ib" "worst power mW" "lowest gm1" "Ib 95 to 105 % (tt / ss_cold / ff_hot)"} $rows] ""
    }
    set channel [open [file join $root doc bias_reference_hand.rst] w]
    puts -nonewline $channel "[join $lines \n]\n"
    close $channel
}
