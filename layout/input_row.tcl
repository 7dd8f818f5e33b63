# ============================================================================
# input_row.tcl   input device, mirror reference and their capacitors
# ============================================================================

# Wake-up mirror fingers (MW, 2 um each, split around MB) and the fingers of
# its series switch (MS, 2 um each). Keep them equal to the schematic.
set input_row_wake_fingers   40
set input_row_switch_fingers 8

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc input_row_width {nf} {
    return [expr {0.48 * $nf + 0.29}]
}

proc input_row_nfet {name x y nf {contacts {}}} {
    set x [core_um $x]
    set y [core_um $y]
    box ${x}um ${y}um ${x}um ${y}um
    set parameters [sky130::sky130_fd_pr__nfet_01v8_defaults]
    dict set parameters w     2
    dict set parameters l     0.15
    dict set parameters nf    $nf
    dict set parameters guard 0
    foreach {key value} $contacts {dict set parameters $key $value}
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name {*}$parameters
}

proc input_row_mim {name x y} {
    set x [core_um $x]
    set y [core_um $y]
    box ${x}um ${y}um ${x}um ${y}um
    set parameters [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set parameters w  25
    dict set parameters l  25
    dict set parameters nx 1
    dict set parameters ny 1
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$parameters
}

# Poly bars join the gate ends at top and bottom, so every finger is
# contacted at both ends although the generator alternates its contacts.
proc input_row_gate_bars {x yc nf} {
    set left  [expr {$x + 0.22}]
    set right [expr {$x + 0.48 * $nf + 0.07}]
    foreach side {1 -1} {
        set outer [expr {$yc + $side * 1.44}]
        set inner [expr {$yc + $side * 1.11}]
        core_paint poly $left [expr {min($inner, $outer)}] \
            $right [expr {max($inner, $outer)}]
        set low  [expr {$yc + ($side > 0 ? 1.19 : -1.36)}]
        set high [expr {$low + 0.17}]
        for {set finger 0} {$finger < $nf} {incr finger} {
            set gate [expr {$x + 0.385 + 0.48 * $finger}]
            core_paint pc   [expr {$gate - 0.085}] $low [expr {$gate + 0.085}] $high
            core_paint mcon [expr {$gate - 0.085}] $low [expr {$gate + 0.085}] $high
        }
        core_paint li $left $low $right $high
        set m1low  [expr {$yc + ($side > 0 ? 1.16 : -1.62)}]
        core_paint m1 $left $m1low $right [expr {$m1low + 0.46}]
    }
}

# Center of source/drain strip k of a device drawn at x
proc input_row_strip {x k} {
    return [expr {$x + 0.145 + 0.48 * $k}]
}

# Via from a gate bar up to the gate sheet on metal3
proc input_row_gate_tap {xs yc side} {
    set mid [expr {$yc + $side * 1.39}]
    core_paint via1 [expr {$xs - 0.13}] [expr {$mid - 0.13}] \
        [expr {$xs + 0.13}] [expr {$mid + 0.13}]
    core_paint m2 [expr {$xs - 0.14}] [expr {$mid - 0.2}] \
        [expr {$xs + 0.14}] [expr {$mid + 0.2}]
    core_paint via2 [expr {$xs - 0.14}] [expr {$mid - 0.14}] \
        [expr {$xs + 0.14}] [expr {$mid + 0.14}]
}

# Strip down to the ring's bottom side on metal2
proc input_row_ground {xs yc} {
    core_paint m1 [expr {$xs - 0.13}] [expr {$yc - 1.0}] \
        [expr {$xs + 0.13}] [expr {$yc + 1.0}]
    core_paint via1 [expr {$xs - 0.13}] [expr {$yc - 0.9}] \
        [expr {$xs + 0.13}] [expr {$yc - 0.3}]
    core_paint m2 [expr {$xs - 0.13}] [expr {$yc - 2.25}] \
        [expr {$xs + 0.13}] [expr {$yc - 0.25}]
    core_paint via1 [expr {$xs - 0.13}] [expr {$yc - 2.2}] \
        [expr {$xs + 0.13}] [expr {$yc - 1.9}]
}

proc input_row_dummy {name x yc} {
    input_row_nfet $name $x [expr {$yc - 1.44}] 2
    core_paint m1 [expr {$x + 0.015}] [expr {$yc - 2.3}] \
        [expr {$x + 1.235}] [expr {$yc + 2.3}]
}

# Input device half: drains up to casc, sources down to src. Metal1 covers
# only the half of each strip that holds its via, so that casc and src do
# not face each other along the fingers.
proc input_row_half {name x yc} {
    input_row_nfet $name $x [expr {$yc - 1.44}] 70 {viasrc +45 viadrn -45}
    input_row_gate_bars $x $yc 70
    for {set k 0} {$k <= 70} {incr k} {
        set xs [input_row_strip $x $k]
        set side [expr {$k % 2 == 0 ? 1 : -1}]
        core_paint m1 [expr {$xs - 0.13}] [expr {$yc + $side * 0.05}] \
            [expr {$xs + 0.13}] [expr {$yc + $side * 1.0}]
        if {$k % 2 == 0} {
            core_paint via1 [expr {$xs - 0.13}] [expr {$yc + 0.1}] \
                [expr {$xs + 0.13}] [expr {$yc + 0.9}]
            core_paint m2 [expr {$xs - 0.13}] [expr {$yc + 0.05}] \
                [expr {$xs + 0.13}] [expr {$yc + 2.8}]
            if {$k > 0 && $k < 70} {input_row_gate_tap $xs $yc -1}
        } else {
            core_paint via1 [expr {$xs - 0.13}] [expr {$yc - 0.9}] \
                [expr {$xs + 0.13}] [expr {$yc - 0.1}]
            core_paint m2 [expr {$xs - 0.13}] [expr {$yc - 2.8}] \
                [expr {$xs + 0.13}] [expr {$yc - 0.05}]
            input_row_gate_tap $xs $yc 1
        }
    }
}

# Horizontal bus from metal2 up to metal5
proc input_row_bus {llx lly urx ury} {
    foreach layer {m2 m3 m4} {core_paint $layer $llx $lly $urx $ury}
    foreach via {via2 via3} {
        core_paint $via [expr {$llx + 0.2}] [expr {$lly + 0.2}] \
            [expr {$urx - 0.2}] [expr {$ury - 0.2}]
    }
    core_paint via4 [expr {$llx + 0.6}] [expr {$lly + 0.2}] \
        [expr {$urx - 0.2}] [expr {$ury - 0.2}]
}

proc input_row_label {name rect} {
    lassign $rect layer llx lly urx ury
    core_box $llx $lly $urx $ury
    label $name c $layer
}

# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------

proc draw_input_row {} {
    set yc      28.5
    set x0      57.0
    set height  60.9
    set ycap    33.6
    set pitch   28.06
    set gap     0.35
    set dummy   [input_row_width 2]
    set half    [input_row_width 70]

    # Row placement
    # MW's halves flank MB so that the mirror tracks M1's halves. MS sits
    # past the last dummy, clear of the gate lines, with its ibias tap after it.
    set wake_left  [expr {($::input_row_wake_fingers + 1) / 2}]
    set wake_right [expr {$::input_row_wake_fingers / 2}]
    set switch     $::input_row_switch_fingers
    set d1   [expr {$x0 + 0.9}]
    set m1a  [expr {$d1 + $dummy + $gap}]
    set d2   [expr {$m1a + $half + $gap}]
    set mwa  [expr {$d2 + $dummy + $gap}]
    set mb   [expr {$mwa + [input_row_width $wake_left] + $gap}]
    set mwb  [expr {$mb + [input_row_width 4] + $gap}]
    set jog  [expr {$mwb + [input_row_width $wake_right] + 0.5}]
    set d3   [expr {$jog + 0.85}]
    set m1b  [expr {$d3 + $dummy + $gap}]
    set d4   [expr {$m1b + $half + $gap}]
    set ms   [expr {$d4 + $dummy + $gap}]
    set tap  [expr {$ms + [input_row_width $switch] + 0.6}]
    set x1   [expr {$tap + 1.2}]

    # Input device and dummies
    input_row_dummy D1 $d1 $yc
    input_row_half  M1A $m1a $yc
    input_row_dummy D2 $d2 $yc
    input_row_dummy D3 $d3 $yc
    input_row_half  M1B $m1b $yc
    input_row_dummy D4 $d4 $yc

    # Mirror reference, diode connected
    input_row_nfet MB $mb [expr {$yc - 1.44}] 4
    input_row_gate_bars $mb $yc 4
    foreach k {0 2 4} {
        set xs [input_row_strip $mb $k]
        core_paint m1 [expr {$xs - 0.13}] [expr {$yc - 1.62}] \
            [expr {$xs + 0.13}] [expr {$yc + 1.62}]
    }
    foreach k {1 3} {input_row_ground [input_row_strip $mb $k] $yc}

    # Wake-up mirror fingers. The strips that face the dummies are vss, the
    # others are wref and join on metal2 above the row's centre line.
    input_row_nfet MWA $mwa [expr {$yc - 1.44}] $wake_left
    input_row_nfet MWB $mwb [expr {$yc - 1.44}] $wake_right
    foreach {x nf flip} [list $mwa $wake_left 0 $mwb $wake_right $wake_right] {
        input_row_gate_bars $x $yc $nf
        for {set k 0} {$k <= $nf} {incr k} {
            set xs [input_row_strip $x $k]
            if {($k + $flip) % 2 == 0} {
                input_row_ground $xs $yc
            } else {
                core_paint m1 [expr {$xs - 0.13}] [expr {$yc - 1.0}] \
                    [expr {$xs + 0.13}] [expr {$yc + 1.0}]
                core_paint via1 [expr {$xs - 0.13}] [expr {$yc + 0.1}] \
                    [expr {$xs + 0.13}] [expr {$yc + 0.9}]
                core_paint m2 [expr {$xs - 0.13}] [expr {$yc + 0.05}] \
                    [expr {$xs + 0.13}] [expr {$yc + 1.0}]
            }
        }
    }
    foreach side {1 -1} {
        set low [expr {$yc + ($side > 0 ? 1.16 : -1.62)}]
        core_paint m1 [expr {$mwa + 0.22}] $low \
            [expr {$mwb + 0.48 * $wake_right + 0.07}] [expr {$low + 0.46}]
    }
    core_paint m2 [expr {$mwa + 0.3}] [expr {$yc + 0.55}] [expr {$jog + 0.3}] [expr {$yc + 1.0}]
    core_paint m2 [expr {$jog - 0.3}] [expr {$yc - 0.35}] [expr {$jog + 0.3}] [expr {$yc + 1.0}]
    core_paint via2 [expr {$jog - 0.14}] [expr {$yc - 0.14}] [expr {$jog + 0.14}] [expr {$yc + 0.14}]

    # Series switch: even strips ibias, odd strips wref
    input_row_nfet MS $ms [expr {$yc - 1.44}] $switch
    input_row_gate_bars $ms $yc $switch
    for {set k 0} {$k <= $switch} {incr k} {
        set xs [input_row_strip $ms $k]
        core_paint m1 [expr {$xs - 0.13}] [expr {$yc - 1.0}] \
            [expr {$xs + 0.13}] [expr {$yc + 1.0}]
        if {$k % 2 == 0} {
            core_paint via1 [expr {$xs - 0.13}] [expr {$yc - 0.95}] \
                [expr {$xs + 0.13}] [expr {$yc - 0.6}]
        } else {
            core_paint via1 [expr {$xs - 0.13}] [expr {$yc - 0.3}] \
                [expr {$xs + 0.13}] [expr {$yc + 0.3}]
            core_paint m2 [expr {$xs - 0.14}] [expr {$yc - 0.35}] \
                [expr {$xs + 0.14}] [expr {$yc + 0.35}]
            core_paint via2 [expr {$xs - 0.14}] [expr {$yc - 0.14}] \
                [expr {$xs + 0.14}] [expr {$yc + 0.14}]
            set last $xs
        }
    }
    core_paint m2 [expr {[input_row_strip $ms 0] - 0.13}] [expr {$yc - 1.0}] \
        [expr {$tap + 0.3}] [expr {$yc - 0.5}]
    core_paint via2 [expr {$tap - 0.14}] [expr {$yc - 0.89}] [expr {$tap + 0.14}] [expr {$yc - 0.61}]
    core_paint m3 [expr {$tap - 0.3}] [expr {$yc - 1.05}] [expr {$tap + 0.3}] [expr {$yc - 0.45}]
    core_paint via3 [expr {$tap - 0.16}] [expr {$yc - 0.91}] [expr {$tap + 0.16}] [expr {$yc - 0.59}]
    core_paint m4 [expr {$tap - 0.3}] [expr {$yc - 1.05}] [expr {$tap + 0.3}] [expr {$yc + 0.5}]

    # wref on metal3 from the jog to the switch
    core_paint m3 [expr {$jog - 0.3}] [expr {$yc - 0.3}] [expr {$last + 0.3}] [expr {$yc + 0.3}]

    # wake from the switch's gate to the row's right edge
    set wake_x [input_row_strip $ms 1]
    input_row_gate_tap $wake_x $yc 1
    core_paint m3 [expr {$wake_x - 0.3}] [expr {$yc + 1.1}] $x1 [expr {$yc + 1.7}]

    # Substrate ring
    set bottom [expr {$yc - 2.3}]
    set top    [expr {$yc + 2.3}]
    foreach strip [list \
            [list $x0 $bottom $x1 [expr {$bottom + 0.5}]] \
            [list $x0 [expr {$top - 0.5}] $x1 $top] \
            [list $x0 $bottom [expr {$x0 + 0.5}] $top] \
            [list [expr {$x1 - 0.5}] $bottom $x1 $top]] {
        lassign $strip llx lly urx ury
        core_paint psd $llx $lly $urx $ury
        core_paint li  $llx $lly $urx $ury
        core_paint m1  $llx $lly $urx $ury
        if {$urx - $llx > $ury - $lly} {
            set mid [expr {($lly + $ury) / 2.0}]
            core_paint psc  [expr {$llx + 0.165}] [expr {$mid - 0.085}] \
                [expr {$urx - 0.165}] [expr {$mid + 0.085}]
            core_paint mcon [expr {$llx + 0.165}] [expr {$mid - 0.085}] \
                [expr {$urx - 0.165}] [expr {$mid + 0.085}]
        } else {
            set mid [expr {($llx + $urx) / 2.0}]
            core_paint psc  [expr {$mid - 0.085}] [expr {$lly + 0.165}] \
                [expr {$mid + 0.085}] [expr {$ury - 0.165}]
            core_paint mcon [expr {$mid - 0.085}] [expr {$lly + 0.165}] \
                [expr {$mid + 0.085}] [expr {$ury - 0.165}]
        }
    }

    # Ring tap up to the vss lane
    core_paint m1 $x0 [expr {$top - 0.5}] [expr {$x0 + 0.8}] [expr {$top + 1.4}]
    foreach layer {m2 m3} {
        core_paint $layer $x0 [expr {$top + 0.5}] [expr {$x0 + 0.8}] [expr {$top + 1.3}]
    }
    foreach via {via1 via2 via3} {
        core_paint $via [expr {$x0 + 0.1}] [expr {$top + 0.6}] \
            [expr {$x0 + 0.7}] [expr {$top + 1.2}]
    }

    # Gate lines on metal3 over the gate bars only, joined at the left end
    set gate_right [expr {$m1b + $half}]
    foreach side {1 -1} {
        set low [expr {$yc + ($side > 0 ? 1.1 : -1.7)}]
        core_paint m3 [expr {$x0 - 3.0}] $low $gate_right [expr {$low + 0.6}]
    }
    core_paint m3 [expr {$x0 - 3.0}] [expr {$yc - 1.7}] [expr {$x0 - 0.8}] [expr {$yc + 1.7}]
    set xmb [input_row_strip $mb 2]

    # Mirror tap and ibias strip
    core_paint via1 [expr {$xmb - 0.13}] [expr {$yc - 0.3}] \
        [expr {$xmb + 0.13}] [expr {$yc + 0.3}]
    core_paint m2 [expr {$xmb - 0.14}] [expr {$yc - 0.35}] \
        [expr {$xmb + 0.14}] [expr {$yc + 0.35}]
    core_paint via2 [expr {$xmb - 0.14}] [expr {$yc - 0.14}] \
        [expr {$xmb + 0.14}] [expr {$yc + 0.14}]
    core_paint m3 [expr {$xmb - 0.3}] [expr {$yc - 0.3}] \
        [expr {$xmb + 0.3}] [expr {$yc + 0.3}]
    core_paint via3 [expr {$xmb - 0.16}] [expr {$yc - 0.16}] \
        [expr {$xmb + 0.16}] [expr {$yc + 0.16}]
    core_paint m4 [expr {$x0 - 0.3}] [expr {$yc - 0.5}] [expr {$tap + 0.3}] [expr {$yc + 0.5}]
    core_paint m4 [expr {$x0 - 0.3}] [expr {$yc - 0.8}] [expr {$x0 + 1.3}] [expr {$yc + 0.8}]
    core_paint via4 [expr {$x0 - 0.1}] [expr {$yc - 0.6}] [expr {$x0 + 1.1}] [expr {$yc + 0.6}]
    core_paint m5 [expr {$x0 - 0.3}] [expr {$yc - 0.8}] [expr {$x0 + 1.3}] $ycap

    # casc and src buses
    # The casc plate on metal5 starts 1.6 um right of the ibias riser.
    set busleft  [expr {[input_row_strip $m1a 0] - 0.13}]
    set busright [expr {[input_row_strip $m1b 70] + 0.13}]
    input_row_bus $busleft [expr {$top + 0.3}] $busright [expr {$top + 3.3}]
    # casc rises to the cascode row on two metal5 straps, one over the
    # middle of each half, instead of a plate over the whole row.
    set straps {}
    foreach x [list $m1a $m1b] {
        set middle [expr {$x + $half / 2.0}]
        lappend straps [list [expr {$middle - 4.0}] [expr {$middle + 4.0}]]
    }
    foreach strap $straps {
        lassign $strap sx0 sx1
        core_paint m5 $sx0 [expr {$top + 0.3}] $sx1 $height
    }
    input_row_bus $busleft [expr {$bottom - 3.3}] $busright [expr {$bottom - 0.3}]
    core_paint m5 $busleft 0 $busright [expr {$bottom - 0.3}]

    # DC block
    input_row_mim CDC1 0 0
    input_row_mim CDC2 $pitch 0
    foreach x [list 0 $pitch] {
        core_paint m4 [expr {$x + 25.96}] 0.06 [expr {$x + 28.0}] 25.34
        core_paint via4 [expr {$x + 26.6}] 0.5 [expr {$x + 27.85}] 24.9
        core_paint m4 [expr {$x + 0.395}] 25.0 [expr {$x + 25.005}] 25.8
    }
    core_paint m5 0 0 [expr {$pitch + 28.1}] 25.4
    core_paint m4 0 25.8 [expr {$x0 - 0.8}] [expr {$yc + 1.2}]
    core_paint via3 [expr {$x0 - 2.8}] [expr {$yc - 1.5}] [expr {$x0 - 1.0}] [expr {$yc + 1.0}]

    # Mirror bypass
    input_row_mim CBB1 0 $ycap
    input_row_mim CBB2 $pitch $ycap
    foreach x [list 0 $pitch] {
        core_paint m3 [expr {$x + 1.0}] [expr {$ycap - 1.0}] \
            [expr {$x + 25.8}] [expr {$ycap + 0.1}]
        core_paint via3 [expr {$x + 1.2}] [expr {$ycap - 0.9}] \
            [expr {$x + 25.6}] [expr {$ycap - 0.55}]
        core_paint m4 [expr {$x + 0.395}] [expr {$ycap + 25.0}] \
            [expr {$x + 25.005}] [expr {$ycap + 25.8}]
    }
    core_paint m4 0 [expr {$top - 0.6}] [expr {$x0 + 0.8}] [expr {$ycap - 0.35}]

    # Plate vias are not allowed over the capacitor contact, so the top
    # plates are joined on metal4 above the capacitors and taken up there.
    core_paint m4 0 [expr {$ycap + 25.8}] [expr {$x0 + 1.3}] [expr {$ycap + 27.2}]
    core_paint via4 0.3 [expr {$ycap + 25.9}] [expr {$x0 + 1.1}] [expr {$ycap + 27.1}]
    core_paint m5 0 $ycap [expr {$x0 + 1.3}] $height

    # Pins
    set pins [dict create]
    foreach {net layer llx lly urx ury} [list \
            rfin   metal5  0                   0                       [expr {$pitch + 28.1}]  25.4 \
            gate   metal4  0                   25.8                    3.0                     [expr {$yc + 1.2}] \
            vss    metal4  0                   [expr {$top - 0.6}]     3.0                     [expr {$ycap - 0.35}] \
            ibias  metal5  0                   $ycap                   3.0                     $height \
            src    metal5  $busleft            0                       $busright               3.0 \
            wake   metal3  [expr {$x1 - 1.0}]  [expr {$yc + 1.1}]      $x1                     [expr {$yc + 1.7}]] {
        set rect [list $layer]
        foreach value [list $llx $lly $urx $ury] {lappend rect [core_um $value]}
        input_row_label $net $rect
        dict set pins $net [list $rect]
    }
    foreach strap $straps {
        lassign $strap sx0 sx1
        set rect [list metal5 [core_um $sx0] [core_um [expr {$height - 3.0}]] [core_um $sx1] [core_um $height]]
        input_row_label casc $rect
        dict lappend pins casc $rect
    }
    return $pins
}
