# ============================================================================
# stacked_row.tcl   input device and cascode in one row, mirror, input caps
# ============================================================================

# Wake-up mirror fingers (MW, 2 um each, split around MB) and the fingers of
# its series switch (MS, 2 um each). Keep them equal to the schematic.
set stacked_row_wake_fingers   40
set stacked_row_switch_fingers 8

# Cascode units: gate net and drain net. Each unit is ten pairs of 2 um
# fingers around one drain strip, five pairs in each half of the row.
set stacked_row_units {
    M   {vdd   out}
    H1  {cg_hi out}
    H2  {cg_hi out}
    H3  {cg_hi out}
    D1  {cg_lo vdd}
    D2  {cg_lo vdd}
    D3  {cg_lo vdd}
}

# Cascode pairs along the left half, left to right. The right half holds
# the same pairs in mirror order.
set stacked_row_pairs {
    H1 D1 H2 M  D2 H3 D3
    D3 H3 D2 M  H2 D1 H1
    H1 D1 H2 M  D2 H3 D3
    D3 H3 D2 M  H2 D1 H1
    H1 D1 H2 M  D2 H3 D3
}

# Rows above the ring: net, bottom and top from the row's centre line
# out is kept 1 um from vdd, its neighbour, because its coupling there
# costs stability.
set stacked_row_rows {
    out   {3.00  5.20}
    vdd   {6.20  9.40}
    cg_hi {9.80  12.80}
    cg_lo {13.20 16.20}
    ibias {16.60 17.60}
    wref  {18.00 19.00}
}

# Centre line of the row in the block
set stacked_row_yc 35.5

# Enable switch (MEN, 5 um fingers) in the mirror's common source. Keep it
# equal to the schematic.
set stacked_row_enable_fingers 64
set stacked_row_enable_width   5

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc stacked_row_width {nf} {
    return [expr {0.48 * $nf + 0.29}]
}

# Center of source/drain strip k of a device drawn at x
proc stacked_row_strip {x k} {
    return [expr {$x + 0.145 + 0.48 * $k}]
}

proc stacked_row_nfet {name x y nf {width 2}} {
    set x [core_um $x]
    set y [core_um $y]
    box ${x}um ${y}um ${x}um ${y}um
    set parameters [sky130::sky130_fd_pr__nfet_01v8_defaults]
    dict set parameters w     $width
    dict set parameters l     0.15
    dict set parameters nf    $nf
    dict set parameters guard 0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name {*}$parameters
}

proc stacked_row_mim {name x y} {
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

# Poly bars join the gate ends of a generated device at top and bottom, so
# every finger is contacted at both ends although the generator alternates
# its contacts. half is half the finger width.
proc stacked_row_gate_bars {x yc nf {half 1.0}} {
    set left  [expr {$x + 0.22}]
    set right [expr {$x + 0.48 * $nf + 0.07}]
    foreach side {1 -1} {
        set outer [expr {$yc + $side * ($half + 0.44)}]
        set inner [expr {$yc + $side * ($half + 0.11)}]
        core_paint poly $left [expr {min($inner, $outer)}] \
            $right [expr {max($inner, $outer)}]
        set low  [expr {$yc + ($side > 0 ? $half + 0.19 : -$half - 0.36)}]
        set high [expr {$low + 0.17}]
        for {set finger 0} {$finger < $nf} {incr finger} {
            set gate [expr {$x + 0.385 + 0.48 * $finger}]
            core_paint pc   [expr {$gate - 0.085}] $low [expr {$gate + 0.085}] $high
            core_paint mcon [expr {$gate - 0.085}] $low [expr {$gate + 0.085}] $high
        }
        core_paint li $left $low $right $high
        set m1low  [expr {$yc + ($side > 0 ? $half + 0.16 : -$half - 0.62)}]
        core_paint m1 $left $m1low $right [expr {$m1low + 0.46}]
    }
}

# Via from a gate bar up to a metal3 line
proc stacked_row_gate_tap {xs yc side} {
    set mid [expr {$yc + $side * 1.39}]
    core_paint via1 [expr {$xs - 0.13}] [expr {$mid - 0.13}] \
        [expr {$xs + 0.13}] [expr {$mid + 0.13}]
    core_paint m2 [expr {$xs - 0.14}] [expr {$mid - 0.2}] \
        [expr {$xs + 0.14}] [expr {$mid + 0.2}]
    core_paint via2 [expr {$xs - 0.14}] [expr {$mid - 0.14}] \
        [expr {$xs + 0.14}] [expr {$mid + 0.14}]
}

# Mirror source strip down on metal2, across the ring's bottom side, to the
# enable switch's drain bar at y0
proc stacked_row_mirror_source {xs yc y0} {
    core_paint m1 [expr {$xs - 0.13}] [expr {$yc - 1.0}] \
        [expr {$xs + 0.13}] [expr {$yc + 1.0}]
    core_paint via1 [expr {$xs - 0.13}] [expr {$yc - 0.9}] \
        [expr {$xs + 0.13}] [expr {$yc - 0.3}]
    core_paint m2 [expr {$xs - 0.13}] $y0 [expr {$xs + 0.13}] [expr {$yc - 0.25}]
}

# Substrate tap strip: p+ diffusion, li and metal1 with their contacts
proc stacked_row_tap {llx lly urx ury} {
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

proc stacked_row_dummy {name x yc} {
    stacked_row_nfet $name $x [expr {$yc - 1.44}] 2
    core_paint m1 [expr {$x + 0.015}] [expr {$yc - 2.6}] \
        [expr {$x + 1.235}] [expr {$yc + 2.4}]
}

# m2 riser from y0 up to a row, with its via onto the row
proc stacked_row_riser {xs y0 net yc} {
    lassign [dict get $::stacked_row_rows $net] bottom top
    set bottom [expr {$yc + $bottom}]
    set top    [expr {$yc + $top}]
    core_paint m2   [expr {$xs - 0.14}] $y0 [expr {$xs + 0.14}] [expr {$top - 0.05}]
    core_paint via2 [expr {$xs - 0.14}] [expr {$bottom + 0.1}] \
        [expr {$xs + 0.14}] [expr {$top - 0.1}]
}

# Metal1 band over a strip with its contacts, and via1 when asked
proc stacked_row_band {xs y0 y1 {via 1}} {
    core_paint mcon [expr {$xs - 0.085}] [expr {$y0 + 0.05}] \
        [expr {$xs + 0.085}] [expr {$y1 - 0.05}]
    core_paint m1 [expr {$xs - 0.13}] $y0 [expr {$xs + 0.13}] $y1
    if {$via} {
        core_paint via1 [expr {$xs - 0.13}] [expr {$y0 + 0.05}] \
            [expr {$xs + 0.13}] [expr {$y1 - 0.05}]
    }
}

# One half of the stacked row, 140 gates. Along the row the strips run
# S G1 C G2 D G2 C G1 S ... with G1 an input gate, C a casc strip, G2 a
# cascode gate and D a cascode drain. Input gates reach a poly bar below the
# row, contacted on every finger. Cascode gates of one pair share a pad above
# their drain.
proc stacked_row_half {x yc pairs} {
    global stacked_row_units
    set gates 140
    set right [expr {$x + [stacked_row_width $gates]}]

    # Diffusion and strip contacts
    # A casc strip carries no current along its length, so its contact is
    # kept short in the middle, to keep its li clear of the src and drain
    # strips beside it.
    core_paint ndiff $x [expr {$yc - 1.0}] $right [expr {$yc + 1.0}]
    for {set k 0} {$k <= $gates} {incr k} {
        set xs [stacked_row_strip $x $k]
        set reach [expr {$k % 2 ? 0.255 : 0.94}]
        core_paint ndc [expr {$xs - 0.085}] [expr {$yc - $reach}] \
            [expr {$xs + 0.085}] [expr {$yc + $reach}]
        core_paint li [expr {$xs - 0.085}] [expr {$yc - $reach - 0.08}] \
            [expr {$xs + 0.085}] [expr {$yc + $reach + 0.08}]
    }

    # Gates
    for {set k 0} {$k < $gates} {incr k} {
        set xg [expr {$x + 0.385 + 0.48 * $k}]
        if {$k % 4 == 0 || $k % 4 == 3} {
            core_paint poly [expr {$xg - 0.075}] [expr {$yc - 1.67}] \
                [expr {$xg + 0.075}] [expr {$yc + 1.13}]
        } else {
            core_paint poly [expr {$xg - 0.075}] [expr {$yc - 1.13}] \
                [expr {$xg + 0.075}] [expr {$yc + 1.11}]
        }
    }

    # Input gate bar, bottom only
    set first [expr {$x + 0.385}]
    set last  [expr {$x + 0.385 + 0.48 * ($gates - 1)}]
    core_paint poly [expr {$first - 0.165}] [expr {$yc - 1.67}] \
        [expr {$last + 0.165}] [expr {$yc - 1.34}]
    for {set k 0} {$k < $gates} {incr k} {
        if {$k % 4 == 1 || $k % 4 == 2} continue
        set xg [expr {$x + 0.385 + 0.48 * $k}]
        core_paint pc   [expr {$xg - 0.085}] [expr {$yc - 1.59}] \
            [expr {$xg + 0.085}] [expr {$yc - 1.42}]
        core_paint mcon [expr {$xg - 0.085}] [expr {$yc - 1.59}] \
            [expr {$xg + 0.085}] [expr {$yc - 1.42}]
    }
    core_paint li [expr {$first - 0.165}] [expr {$yc - 1.59}] \
        [expr {$last + 0.165}] [expr {$yc - 1.42}]
    core_paint m1 [expr {$first - 0.165}] [expr {$yc - 1.75}] \
        [expr {$last + 0.165}] [expr {$yc - 1.3}]

    # casc bus
    set casc_left  [stacked_row_strip $x 1]
    set casc_right [stacked_row_strip $x [expr {$gates - 1}]]
    core_paint m1 [expr {$casc_left - 0.13}] [expr {$yc - 0.2}] \
        [expr {$casc_right + 0.13}] [expr {$yc + 0.2}]

    # Strips: sources down to the src bus, casc on the bus, drains up
    for {set k 0} {$k <= $gates} {incr k} {
        set xs [stacked_row_strip $x $k]
        switch [expr {$k % 4}] {
            0 {
                stacked_row_band $xs [expr {$yc - 0.95}] [expr {$yc - 0.5}]
                core_paint m2 [expr {$xs - 0.13}] [expr {$yc - 3.2}] \
                    [expr {$xs + 0.13}] [expr {$yc - 0.5}]
            }
            1 - 3 {
                stacked_row_band $xs [expr {$yc - 0.2}] [expr {$yc + 0.2}] 0
            }
            2 {
                stacked_row_band $xs [expr {$yc + 0.5}] [expr {$yc + 0.95}]

                # Input gate tap below the drain
                core_paint via1 [expr {$xs - 0.13}] [expr {$yc - 1.7}] \
                    [expr {$xs + 0.13}] [expr {$yc - 1.35}]
                core_paint m2 [expr {$xs - 0.14}] [expr {$yc - 1.75}] \
                    [expr {$xs + 0.14}] [expr {$yc - 1.3}]
                core_paint via2 [expr {$xs - 0.14}] [expr {$yc - 1.665}] \
                    [expr {$xs + 0.14}] [expr {$yc - 1.385}]
            }
        }
    }

    # Cascode pairs: pad over the drain, li jog to the source column on its
    # left, and a riser from there to the gate's row
    set pair 0
    foreach unit $pairs {
        lassign [dict get $stacked_row_units $unit] gate drain
        set source [stacked_row_strip $x [expr {4 * $pair}]]
        set xd     [stacked_row_strip $x [expr {4 * $pair + 2}]]
        core_paint poly [expr {$xd - 0.315}] [expr {$yc + 1.11}] \
            [expr {$xd + 0.315}] [expr {$yc + 1.44}]
        core_paint pc [expr {$xd - 0.085}] [expr {$yc + 1.19}] \
            [expr {$xd + 0.085}] [expr {$yc + 1.36}]
        core_paint li [expr {$source - 0.165}] [expr {$yc + 1.19}] \
            [expr {$xd + 0.165}] [expr {$yc + 1.36}]
        core_paint mcon [expr {$source - 0.085}] [expr {$yc + 1.19}] \
            [expr {$source + 0.085}] [expr {$yc + 1.36}]
        core_paint m1 [expr {$source - 0.145}] [expr {$yc + 1.1}] \
            [expr {$source + 0.145}] [expr {$yc + 1.62}]
        core_paint via1 [expr {$source - 0.13}] [expr {$yc + 1.2}] \
            [expr {$source + 0.13}] [expr {$yc + 1.55}]
        stacked_row_riser $source [expr {$yc + 1.15}] $gate $yc
        stacked_row_riser $xd [expr {$yc + 0.5}] $drain $yc
        incr pair
    }
}

# Via stack from the casc bus up to metal4
proc stacked_row_casc_stack {xs yc} {
    core_paint via1 [expr {$xs - 0.13}] [expr {$yc - 0.2}] [expr {$xs + 0.13}] [expr {$yc + 0.2}]
    core_paint m2   [expr {$xs - 0.14}] [expr {$yc - 0.2}] [expr {$xs + 0.14}] [expr {$yc + 0.2}]
    core_paint via2 [expr {$xs - 0.14}] [expr {$yc - 0.14}] [expr {$xs + 0.14}] [expr {$yc + 0.14}]
    core_paint m3   [expr {$xs - 0.3}]  [expr {$yc - 0.3}] [expr {$xs + 0.3}]  [expr {$yc + 0.3}]
    core_paint via3 [expr {$xs - 0.16}] [expr {$yc - 0.16}] [expr {$xs + 0.16}] [expr {$yc + 0.16}]
}

# Horizontal bus from metal2 up to metal5
proc stacked_row_bus {llx lly urx ury} {
    foreach layer {m2 m3} {core_paint $layer $llx $lly $urx $ury}
    core_paint via2 [expr {$llx + 0.2}] [expr {$lly + 0.2}] \
        [expr {$urx - 0.2}] [expr {$ury - 0.2}]
    core_paint m4 $llx $lly $urx $ury
    core_paint m5 $llx $lly $urx $ury
    core_paint via3 [expr {$llx + 0.2}] [expr {$lly + 0.2}] \
        [expr {$urx - 0.2}] [expr {$ury - 0.2}]
    core_paint via4 [expr {$llx + 0.6}] [expr {$lly + 0.6}] \
        [expr {$urx - 0.6}] [expr {$ury - 0.6}]
}

proc stacked_row_label {name rect} {
    lassign $rect layer llx lly urx ury
    core_box $llx $lly $urx $ury
    label $name c $layer
}

# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------

proc draw_stacked_row {} {
    global stacked_row_pairs stacked_row_rows
    set yc      $::stacked_row_yc
    set x0      4.0
    set pitch   28.06
    set gap     0.35
    set dummy   [stacked_row_width 2]
    set half    [stacked_row_width 140]
    set ring_bottom [expr {$yc - 2.6}]
    set ring_top    [expr {$yc + 2.4}]
    set bus_bottom  [expr {$yc - 8.2}]
    set bus_top     [expr {$yc - 3.2}]

    # Enable switch under the mirror bypass, its drain bar just below the
    # src bus
    set enable_nf    $::stacked_row_enable_fingers
    set enable_half  [expr {$::stacked_row_enable_width / 2.0}]
    set enable_yc    [expr {$bus_bottom - 5.3}]
    set drain_bar    [expr {$enable_yc + 4.0}]

    # Row placement
    # MW's halves flank MB so that the mirror tracks M1's halves. MS sits
    # past the last dummy, clear of the gate line, with its ibias tap after it.
    set wake_left  [expr {($::stacked_row_wake_fingers + 1) / 2}]
    set wake_right [expr {$::stacked_row_wake_fingers / 2}]
    set switch     $::stacked_row_switch_fingers
    set d1   [expr {$x0 + 0.9}]
    set m1a  [expr {$d1 + $dummy + $gap}]
    set d2   [expr {$m1a + $half + $gap}]
    set mwa  [expr {$d2 + $dummy + $gap}]
    set mb   [expr {$mwa + [stacked_row_width $wake_left] + $gap}]
    set mwb  [expr {$mb + [stacked_row_width 4] + $gap}]
    set jog  [expr {$mwb + [stacked_row_width $wake_right] + 0.5}]
    set d3   [expr {$jog + 0.85}]
    set m1b  [expr {$d3 + $dummy + $gap}]
    set d4   [expr {$m1b + $half + $gap}]
    set ms   [expr {$d4 + $dummy + $gap}]
    set tap  [expr {$ms + [stacked_row_width $switch] + 0.6}]
    set x1   [expr {$tap + 1.2}]

    # ------------------------------------------------------------------------
    # Input device, cascode and dummies
    # ------------------------------------------------------------------------
    set pairs [concat {*}$stacked_row_pairs]
    stacked_row_dummy D1 $d1 $yc
    stacked_row_half  $m1a $yc $pairs
    stacked_row_dummy D2 $d2 $yc
    stacked_row_dummy D3 $d3 $yc
    stacked_row_half  $m1b $yc [lreverse $pairs]
    stacked_row_dummy D4 $d4 $yc

    # The halves' casc buses join on metal4 over the mirror
    set casc_a [stacked_row_strip $m1a 139]
    set casc_b [stacked_row_strip $m1b 1]
    stacked_row_casc_stack $casc_a $yc
    stacked_row_casc_stack $casc_b $yc
    core_paint m4 [expr {$casc_a - 0.3}] [expr {$yc - 0.3}] \
        [expr {$casc_b + 0.3}] [expr {$yc + 0.3}]

    # ------------------------------------------------------------------------
    # Mirror reference and wake-up mirror
    # ------------------------------------------------------------------------
    # MB is diode connected. Its middle strip rises to the ibias row and also
    # drops to the bypass caps below the row.
    stacked_row_nfet MB $mb [expr {$yc - 1.44}] 4
    stacked_row_gate_bars $mb $yc 4
    foreach k {0 2 4} {
        set xs [stacked_row_strip $mb $k]
        core_paint m1 [expr {$xs - 0.13}] [expr {$yc - 1.62}] \
            [expr {$xs + 0.13}] [expr {$yc + 1.62}]
    }
    foreach k {1 3} {stacked_row_mirror_source [stacked_row_strip $mb $k] $yc $drain_bar}
    set xmb [stacked_row_strip $mb 2]
    core_paint via1 [expr {$xmb - 0.13}] [expr {$yc - 0.3}] \
        [expr {$xmb + 0.13}] [expr {$yc + 0.3}]
    stacked_row_riser $xmb [expr {$yc - 0.35}] ibias $yc
    core_paint via1 [expr {$xmb - 0.13}] [expr {$yc - 1.55}] \
        [expr {$xmb + 0.13}] [expr {$yc - 1.2}]
    core_paint m2 [expr {$xmb - 0.14}] [expr {$yc - 2.8}] \
        [expr {$xmb + 0.14}] [expr {$yc - 1.15}]
    core_paint m3 [expr {$xmb - 0.3}] [expr {$yc - 2.8}] \
        [expr {$xmb + 0.3}] [expr {$yc - 2.2}]
    core_paint via2 [expr {$xmb - 0.14}] [expr {$yc - 2.64}] \
        [expr {$xmb + 0.14}] [expr {$yc - 2.36}]
    core_paint via3 [expr {$xmb - 0.16}] [expr {$yc - 2.66}] \
        [expr {$xmb + 0.16}] [expr {$yc - 2.34}]

    # Wake-up mirror fingers. The strips that face the dummies are
    # mirror_src, the others are wref. Each half joins its wref strips on
    # metal2 and rises to the wref row, MWA at its last strip and MWB at the
    # jog.
    stacked_row_nfet MWA $mwa [expr {$yc - 1.44}] $wake_left
    stacked_row_nfet MWB $mwb [expr {$yc - 1.44}] $wake_right
    foreach {x nf flip} [list $mwa $wake_left 0 $mwb $wake_right $wake_right] {
        stacked_row_gate_bars $x $yc $nf
        for {set k 0} {$k <= $nf} {incr k} {
            set xs [stacked_row_strip $x $k]
            if {($k + $flip) % 2 == 0} {
                stacked_row_mirror_source $xs $yc $drain_bar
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
    # MWA's wref strips are the odd ones, MWB's those of the other parity
    # when its finger count is odd.
    set wref_a [stacked_row_strip $mwa [expr {$wake_left - 1 + $wake_left % 2}]]
    core_paint m2 [expr {[stacked_row_strip $mwa 1] - 0.13}] [expr {$yc + 0.55}] \
        [expr {$wref_a + 0.13}] [expr {$yc + 1.0}]
    stacked_row_riser $wref_a [expr {$yc + 0.55}] wref $yc
    set wref_b [stacked_row_strip $mwb [expr {1 - $wake_right % 2}]]
    core_paint m2 [expr {$wref_b - 0.13}] [expr {$yc + 0.55}] \
        [expr {$jog + 0.3}] [expr {$yc + 1.0}]
    core_paint m2 [expr {$jog - 0.3}] [expr {$yc + 0.55}] [expr {$jog + 0.3}] [expr {$yc + 1.0}]
    stacked_row_riser $jog [expr {$yc + 0.55}] wref $yc

    # ------------------------------------------------------------------------
    # Series switch: even strips ibias, odd strips wref
    # ------------------------------------------------------------------------
    stacked_row_nfet MS $ms [expr {$yc - 1.44}] $switch
    stacked_row_gate_bars $ms $yc $switch
    for {set k 0} {$k <= $switch} {incr k} {
        set xs [stacked_row_strip $ms $k]
        core_paint m1 [expr {$xs - 0.13}] [expr {$yc - 1.0}] \
            [expr {$xs + 0.13}] [expr {$yc + 1.0}]
        if {$k % 2 == 0} {
            core_paint via1 [expr {$xs - 0.13}] [expr {$yc - 0.95}] \
                [expr {$xs + 0.13}] [expr {$yc - 0.6}]
        } else {
            core_paint via1 [expr {$xs - 0.13}] [expr {$yc - 0.3}] \
                [expr {$xs + 0.13}] [expr {$yc + 0.3}]
            core_paint m2 [expr {$xs - 0.14}] [expr {$yc - 0.35}] \
                [expr {$xs + 0.14}] [expr {$yc + 1.0}]
            set last $xs
        }
    }
    core_paint m2 [expr {[stacked_row_strip $ms 1] - 0.14}] [expr {$yc + 0.55}] \
        [expr {$last + 0.14}] [expr {$yc + 1.0}]
    stacked_row_riser $last [expr {$yc + 0.55}] wref $yc
    core_paint m2 [expr {[stacked_row_strip $ms 0] - 0.13}] [expr {$yc - 1.0}] \
        [expr {$tap + 0.3}] [expr {$yc - 0.5}]
    core_paint via2 [expr {$tap - 0.14}] [expr {$yc - 0.89}] [expr {$tap + 0.14}] [expr {$yc - 0.61}]
    core_paint m3 [expr {$tap - 0.3}] [expr {$yc - 1.05}] [expr {$tap + 0.3}] [expr {$yc - 0.45}]
    core_paint via3 [expr {$tap - 0.16}] [expr {$yc - 0.91}] [expr {$tap + 0.16}] [expr {$yc - 0.59}]

    # wake from the switch's gate to the row's right edge
    set wake_x [stacked_row_strip $ms 1]
    stacked_row_gate_tap $wake_x $yc 1
    core_paint m3 [expr {$wake_x - 0.3}] [expr {$yc + 1.1}] $x1 [expr {$yc + 1.7}]

    # ------------------------------------------------------------------------
    # Substrate ring
    # ------------------------------------------------------------------------
    foreach strip [list \
            [list $x0 $ring_bottom $x1 [expr {$ring_bottom + 0.5}]] \
            [list $x0 [expr {$ring_top - 0.5}] $x1 $ring_top] \
            [list $x0 $ring_bottom [expr {$x0 + 0.5}] $ring_top] \
            [list [expr {$x1 - 0.5}] $ring_bottom $x1 $ring_top]] {
        stacked_row_tap {*}$strip
    }

    # Ring tap at the top left corner, over to the vss spine on metal3
    core_paint m2 $x0 [expr {$ring_top - 0.5}] [expr {$x0 + 0.8}] $ring_top
    core_paint via1 [expr {$x0 + 0.1}] [expr {$ring_top - 0.45}] \
        [expr {$x0 + 0.7}] [expr {$ring_top - 0.05}]
    core_paint via2 [expr {$x0 + 0.1}] [expr {$ring_top - 0.45}] \
        [expr {$x0 + 0.7}] [expr {$ring_top - 0.05}]
    core_paint m3 0.5 [expr {$ring_top - 0.5}] [expr {$x0 + 0.8}] $ring_top

    # ------------------------------------------------------------------------
    # Gate line and src bus
    # ------------------------------------------------------------------------
    # The gate line on metal3 lies over the input gate bars and the mirror's
    # lower bars, and turns down to the DC block at the left end.
    set gate_right [expr {$m1b + $half}]
    core_paint m3 0.5 [expr {$yc - 1.8}] $gate_right [expr {$yc - 1.25}]
    core_paint m3 0.5 [expr {$yc - 2.6}] 3.0 [expr {$yc - 1.25}]
    core_paint via3 0.7 [expr {$yc - 2.4}] 2.8 [expr {$yc - 1.45}]

    # The bus keeps only metal3 under the mirror, where ibias and vss rise
    # from the caps below and mirror_src comes down on metal2.
    set bus_left  [expr {[stacked_row_strip $m1a 0] - 0.14}]
    set bus_right [expr {[stacked_row_strip $m1b 140] + 0.14}]
    set gap_left  [expr {[stacked_row_strip $m1a 140] + 0.14}]
    set gap_right [expr {[stacked_row_strip $m1b 0] - 0.14}]
    stacked_row_bus $bus_left  $bus_bottom $gap_left  $bus_top
    core_paint m3   $gap_left  $bus_bottom $gap_right $bus_top
    stacked_row_bus $gap_right $bus_bottom $bus_right $bus_top
    set src_left 115.8
    core_paint m5 $src_left 0 $bus_right $bus_top

    # ------------------------------------------------------------------------
    # DC block
    # ------------------------------------------------------------------------
    stacked_row_mim CDC1 0 0
    stacked_row_mim CDC2 $pitch 0
    foreach x [list 0 $pitch] {
        core_paint m4 [expr {$x + 25.96}] 0.06 [expr {$x + 28.0}] 25.34
        core_paint via4 [expr {$x + 26.6}] 0.5 [expr {$x + 27.85}] 24.9
        core_paint m4 [expr {$x + 0.395}] 25.0 [expr {$x + 25.005}] 25.8
    }
    core_paint m5 0 0 [expr {$pitch + 28.1}] 25.4
    core_paint m4 0 25.8 [expr {$pitch + 25.005}] 26.6
    core_paint m4 0 25.8 3.0 [expr {$yc - 1.25}]

    # ------------------------------------------------------------------------
    # Mirror bypass
    # ------------------------------------------------------------------------
    # Bottom plates are vss on metal5 over the caps, top plates ibias on
    # metal4 above them. Both rise through the gap in the src bus.
    set bypass 58.0
    stacked_row_mim CBB1 $bypass 0
    stacked_row_mim CBB2 [expr {$bypass + $pitch}] 0
    foreach x [list $bypass [expr {$bypass + $pitch}]] {
        core_paint m4 [expr {$x + 25.96}] 0.06 [expr {$x + 28.0}] 25.34
        core_paint via4 [expr {$x + 26.6}] 0.5 [expr {$x + 27.85}] 24.9
        core_paint m4 [expr {$x + 0.395}] 25.0 [expr {$x + 25.005}] 25.8
    }
    core_paint m5 $bypass 0 [expr {$bypass + $pitch + 28.1}] 25.4
    core_paint m4 [expr {$bypass + 0.395}] 25.8 [expr {$bypass + $pitch + 25.005}] 26.6
    core_paint m4 [expr {$xmb - 0.9}] 25.8 [expr {$xmb + 0.9}] [expr {$yc - 2.2}]

    set vss_x 78.0
    core_paint m5 $vss_x 25.0 [expr {$vss_x + 3.0}] [expr {$yc - 3.4}]
    core_paint m4 $vss_x [expr {$yc - 5.2}] [expr {$vss_x + 3.0}] [expr {$yc - 2.2}]
    core_paint via4 [expr {$vss_x + 0.3}] [expr {$yc - 5.0}] [expr {$vss_x + 2.7}] [expr {$yc - 3.6}]
    core_paint m3 $vss_x [expr {$yc - 2.8}] [expr {$vss_x + 3.0}] [expr {$yc - 2.1}]
    core_paint via3 [expr {$vss_x + 0.2}] [expr {$yc - 2.7}] [expr {$vss_x + 2.8}] [expr {$yc - 2.2}]

    # The caps' vss lands on the ring between the mirror_src lines
    foreach k {5 7 9} {
        set xs [stacked_row_strip $mwa $k]
        core_paint m2   [expr {$xs - 0.2}]  [expr {$yc - 2.8}]  [expr {$xs + 0.2}]  [expr {$yc - 2.1}]
        core_paint via2 [expr {$xs - 0.14}] [expr {$yc - 2.7}]  [expr {$xs + 0.14}] [expr {$yc - 2.2}]
        core_paint via1 [expr {$xs - 0.13}] [expr {$yc - 2.55}] [expr {$xs + 0.13}] [expr {$yc - 2.15}]
    }

    # ------------------------------------------------------------------------
    # Enable switch
    # ------------------------------------------------------------------------
    # MEN lies under the mirror bypass, centred on MB. Even strips are vss
    # and odd strips mirror_src, and both rise on metal2 over the top gate
    # bar: vss onto a metal1 bar whose columns join the ring, mirror_src
    # into the drain bar that the mirror's source lines come down to.
    set enable_width [stacked_row_width $enable_nf]
    set enable_x  [expr {$xmb - $enable_width / 2.0}]
    set enable_x1 [expr {$enable_x + $enable_width}]
    set vss_bar   [expr {$enable_yc + $enable_half + 0.8}]
    set tap_y     [expr {$enable_yc - $enable_half - 1.6}]
    stacked_row_nfet MEN $enable_x [expr {$enable_yc - $enable_half - 0.44}] \
        $enable_nf $::stacked_row_enable_width
    stacked_row_gate_bars $enable_x $enable_yc $enable_nf $enable_half

    core_paint m1 $enable_x $vss_bar [expr {$enable_x1 + 0.8}] [expr {$vss_bar + 0.5}]
    core_paint m2 $enable_x $drain_bar $enable_x1 [expr {$drain_bar + 0.7}]
    for {set k 0} {$k <= $enable_nf} {incr k} {
        set xs [stacked_row_strip $enable_x $k]
        core_paint m1 [expr {$xs - 0.13}] [expr {$enable_yc - $enable_half}] \
            [expr {$xs + 0.13}] [expr {$enable_yc + $enable_half}]
        core_paint via1 [expr {$xs - 0.13}] [expr {$enable_yc - 1.7}] \
            [expr {$xs + 0.13}] [expr {$enable_yc + 2.2}]
        if {$k % 2} {
            core_paint m2 [expr {$xs - 0.13}] [expr {$enable_yc - 1.7}] \
                [expr {$xs + 0.13}] [expr {$drain_bar + 0.7}]
        } else {
            core_paint m2 [expr {$xs - 0.13}] [expr {$enable_yc - 1.7}] \
                [expr {$xs + 0.13}] [expr {$vss_bar + 0.5}]
            core_paint via1 [expr {$xs - 0.13}] [expr {$vss_bar + 0.05}] \
                [expr {$xs + 0.13}] [expr {$vss_bar + 0.45}]
        }
    }

    # Substrate tap below, tied up the right end to the vss bar, and the vss
    # bar up to the ring in columns
    stacked_row_tap $enable_x $tap_y [expr {$enable_x1 + 0.8}] [expr {$tap_y + 0.5}]
    core_paint m1 [expr {$enable_x1 + 0.3}] $tap_y [expr {$enable_x1 + 0.8}] [expr {$vss_bar + 0.5}]
    for {set column 0} {$column < 8} {incr column} {
        set cx [expr {$enable_x + 1.0 + 4.0 * $column}]
        core_paint m1 $cx $vss_bar [expr {$cx + 1.2}] [expr {$ring_bottom + 0.25}]
    }

    # enable joins both gate bars at the left end and runs left on metal1
    # under the caps to a metal2 stub at the core's left edge
    set gate_low  [expr {$enable_yc - $enable_half - 0.62}]
    set gate_high [expr {$enable_yc + $enable_half + 0.62}]
    set stub_x 4.5
    core_paint m1 [expr {$enable_x - 0.6}] $gate_low [expr {$enable_x - 0.2}] $gate_high
    core_paint m1 [expr {$enable_x - 0.6}] [expr {$gate_high - 0.46}] [expr {$enable_x + 0.3}] $gate_high
    core_paint m1 $stub_x $gate_low [expr {$enable_x + 0.3}] [expr {$gate_low + 0.46}]
    core_paint via1 $stub_x $gate_low [expr {$stub_x + 0.6}] [expr {$gate_low + 0.46}]
    set enable_pin [list metal2 0.0 [core_um [expr {$gate_low - 0.27}]] \
        [expr {$stub_x + 0.6}] [core_um [expr {$gate_low + 0.73}]]]
    core_paint m2 {*}[lrange $enable_pin 1 end]

    # ------------------------------------------------------------------------
    # Rows
    # ------------------------------------------------------------------------
    set rows_left 4.0
    set spans [dict create \
        out   [list [stacked_row_strip $m1a 0] $x1] \
        vdd   [list $rows_left $gate_right] \
        cg_hi [list $rows_left $gate_right] \
        cg_lo [list $rows_left $gate_right] \
        ibias [list $rows_left [expr {$tap + 0.3}]] \
        wref  [list [expr {$wref_a - 0.3}] [expr {$last + 0.3}]]]
    dict for {net span} $spans {
        lassign $span sx0 sx1
        lassign [dict get $stacked_row_rows $net] ry0 ry1
        core_paint m3 $sx0 [expr {$yc + $ry0}] $sx1 [expr {$yc + $ry1}]
    }

    # ibias from the switch's tap up to its row
    lassign [dict get $stacked_row_rows ibias] ry0 ry1
    core_paint m4 [expr {$tap - 0.3}] [expr {$yc - 1.05}] [expr {$tap + 0.3}] [expr {$yc + $ry1}]
    core_paint via3 [expr {$tap - 0.2}] [expr {$yc + $ry0 + 0.1}] [expr {$tap + 0.2}] [expr {$yc + $ry1 - 0.1}]

    # vss spine up the left column
    lassign [dict get $stacked_row_rows wref] - top
    set height [expr {$yc + $top}]
    core_paint m3 0.5 [expr {$ring_top - 0.5}] 3.5 $height

    # ------------------------------------------------------------------------
    # Pins
    # ------------------------------------------------------------------------
    set pins [dict create]
    foreach {net layer llx lly urx ury} [list \
            rfin   metal5  0                   0                      [expr {$pitch + 28.1}]  25.4 \
            gate   metal4  0                   25.8                   3.0                     [expr {$yc - 1.25}] \
            vss    metal3  0.5                 [expr {$ring_top - 0.5}] 3.5                   $height \
            src    metal5  $src_left           0                      $bus_right              3.0 \
            wake   metal3  [expr {$x1 - 1.0}]  [expr {$yc + 1.1}]     $x1                     [expr {$yc + 1.7}]] {
        set rect [list $layer]
        foreach value [list $llx $lly $urx $ury] {lappend rect [core_um $value]}
        stacked_row_label $net $rect
        dict set pins $net [list $rect]
    }
    foreach net {vdd cg_hi cg_lo ibias} {
        lassign [dict get $stacked_row_rows $net] ry0 ry1
        set y0 [expr {$yc + $ry0}]
        set y1 [expr {$yc + $ry1}]
        core_paint m4 $rows_left $y0 [expr {$rows_left + 3.0}] $y1
        core_paint via3 [expr {$rows_left + 0.1}] [expr {$y0 + 0.1}] \
            [expr {$rows_left + 2.9}] [expr {$y1 - 0.1}]
        set rect [list metal4 [core_um $rows_left] [core_um $y0] [core_um [expr {$rows_left + 3.0}]] [core_um $y1]]
        stacked_row_label $net $rect
        dict set pins $net [list $rect]
    }
    lassign [dict get $stacked_row_rows out] ry0 ry1
    set rect [list metal3 [core_um [expr {$x1 - 1.0}]] [core_um [expr {$yc + $ry0}]] [core_um $x1] [core_um [expr {$yc + $ry1}]]]
    stacked_row_label out $rect
    dict set pins out [list $rect]

    stacked_row_label enable $enable_pin
    dict set pins enable [list $enable_pin]

    set rect [list metal1 [core_um [expr {$casc_a - 2.0}]] [core_um [expr {$yc - 0.2}]] [core_um $casc_a] [core_um [expr {$yc + 0.2}]]]
    stacked_row_label casc $rect
    return $pins
}
