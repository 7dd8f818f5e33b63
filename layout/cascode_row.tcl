# ============================================================================
# cascode_row.tcl   cascode row, split devices and gate bypass caps
# ============================================================================

proc cascode_row_pin {layer x0 y0 x1 y1} {
    list $layer {*}[lmap value [list $x0 $y0 $x1 $y1] {format %.2f $value}]
}

proc draw_cascode_row {} {
    # Segments left to right: kind, gate net, drain net
    set segments {
        {H cg_hi out}
        {D cg_lo vdd}
        {H cg_hi out}
        {D cg_lo vdd}
        {H cg_hi out}
        {D cg_lo vdd}
        {M vdd   out}
        {M vdd   out}
        {D cg_lo vdd}
        {H cg_hi out}
        {D cg_lo vdd}
        {H cg_hi out}
        {D cg_lo vdd}
        {H cg_hi out}
    }

    # Bypass cap units left to right: top plate net
    set caps {cg_hi cg_hi cg_lo cg_lo vdd vdd}

    # Rows above the devices: net, bottom, top
    # out is kept 1 um from vdd, its neighbour, because its coupling there
    # costs stability.
    set rows {
        out   {8.70  10.90}
        vdd   {11.90 15.10}
        cg_hi {15.50 18.50}
        cg_lo {18.90 21.90}
    }

    # Floor plan in um
    set nf      18
    set finger  0.48
    set pitch   9.85
    set x0      14.94
    set yd      5.00
    set unit    28.00
    set width   166.86
    set xend    [expr {$x0 + ([llength $segments] - 1) * $pitch + 8.93}]
    set mx0     [expr {$x0 - 0.60}]
    set mx1     [expr {$xend + 0.60}]
    set rx0     [expr {$x0 - 1.60}]
    set rx1     [expr {$xend + 1.60}]

    # The caps sit 1.34 um above the ring's metal3 band, the capm.11 spacing
    # to unrelated metal3, because Magic cannot tell that the band is vss.
    set ycap    24.20
    set height  [expr {$ycap + 25.40}]

    # ------------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------------
    # Gate contacts stay on li so that the metal1 stripes can run over them.
    set mos [sky130::sky130_fd_pr__nfet_01v8_defaults]
    dict set mos w       2
    dict set mos l       0.15
    dict set mos nf      $nf
    dict set mos guard   0
    dict set mos viagate 0
    # Metal1 covers a fifth of each strip, sources at the bottom and drains
    # at the top, so that casc and out do not face each other on metal1.
    dict set mos viasrc  -20
    dict set mos viadrn  +20

    set index 0
    foreach segment $segments {
        lassign $segment kind gate drain
        set sx [expr {$x0 + $index * $pitch}]
        core_device sky130_fd_pr__nfet_01v8 $kind$index $mos $sx $yd

        # Even strips, both ends included, are sources so that neighbouring
        # segments face each other with casc.
        lassign [dict get $rows $drain] dy0 dy1
        for {set k 0} {$k <= $nf} {incr k} {
            set cx [expr {$sx + $k * $finger}]
            if {$k % 2 == 0} {
                core_paint m1   [expr {$cx + 0.03}] [expr {$yd - 0.30}] [expr {$cx + 0.26}] [expr {$yd + 0.70}]
                core_paint m1   [expr {$cx - 0.16}] 0.40 [expr {$cx + 0.45}] 3.50
                core_paint m1   [expr {$cx + 0.03}] 3.40 [expr {$cx + 0.26}] [expr {$yd - 0.25}]
                core_paint via1 [expr {$cx - 0.06}] 0.50 [expr {$cx + 0.35}] 3.30
            } else {
                core_paint m1   [expr {$cx + 0.03}] [expr {$yd + 2.20}] [expr {$cx + 0.26}] [expr {$yd + 2.65}]
                core_paint m1   [expr {$cx + 0.03}] [expr {$yd + 2.60}] [expr {$cx + 0.26}] $dy0
                core_paint m1   [expr {$cx - 0.16}] $dy0 [expr {$cx + 0.45}] [expr {$dy1 - 0.10}]
                if {$drain eq "out"} {
                    # out has no metal2 row: each drain steps up to metal3 on
                    # its own pad, via1 low and via2 high.
                    core_paint via1 [expr {$cx - 0.06}] [expr {$dy0 + 0.10}] [expr {$cx + 0.35}] [expr {$dy0 + 0.90}]
                    core_paint m2   [expr {$cx - 0.16}] $dy0 [expr {$cx + 0.45}] $dy1
                    core_paint via2 [expr {$cx - 0.06}] [expr {$dy0 + 1.20}] [expr {$cx + 0.35}] [expr {$dy1 - 0.10}]
                } else {
                    core_paint via1 [expr {$cx - 0.06}] [expr {$dy0 + 0.20}] [expr {$cx + 0.35}] [expr {$dy1 - 0.20}]
                }
            }
        }

        # Gate straps and end links
        core_paint li [expr {$sx - 0.34}] [expr {$yd - 0.25}] [expr {$sx + 9.27}] [expr {$yd + 0.25}]
        core_paint li [expr {$sx - 0.34}] [expr {$yd + 2.63}] [expr {$sx + 9.27}] [expr {$yd + 3.13}]
        lassign [dict get $rows $gate] gy0 gy1
        foreach lx [list [expr {$sx - 0.38}] [expr {$sx + 9.05}]] {
            core_paint m1   $lx [expr {$yd - 0.05}] [expr {$lx + 0.26}] [expr {$gy1 - 0.10}]
            core_paint mcon [expr {$lx + 0.04}] [expr {$yd + 0.04}] [expr {$lx + 0.21}] [expr {$yd + 0.21}]
            core_paint mcon [expr {$lx + 0.04}] [expr {$yd + 2.72}] [expr {$lx + 0.21}] [expr {$yd + 2.89}]
            core_paint via1 $lx [expr {$gy0 + 0.20}] [expr {$lx + 0.26}] [expr {$gy1 - 0.20}]
        }
        incr index
    }

    # ------------------------------------------------------------------------
    # Rows and casc bus
    # ------------------------------------------------------------------------
    dict for {net span} $rows {
        lassign $span ry0 ry1
        if {$net ne "out"} {
            core_paint m2 $mx0 $ry0 $mx1 $ry1
        }
        if {$net ni {out vdd}} {
            core_paint via2 [expr {$mx0 + 0.20}] [expr {$ry0 + 0.10}] [expr {$mx1 - 0.20}] [expr {$ry1 - 0.10}]
        }
        if {$net eq "out"} {
            # Metal3 only over the drain pads of the out segments, so that the
            # vdd drains of the dump segments pass under metal4 alone.
            core_paint m4   $mx0 $ry0 $width $ry1
            set index 0
            foreach segment $segments {
                if {[lindex $segment 2] eq "out"} {
                    set sx [expr {$x0 + $index * $pitch}]
                    set px0 [expr {$sx + $finger - 0.16}]
                    set px1 [expr {$sx + ($nf - 1) * $finger + 0.45}]
                    core_paint m3   $px0 $ry0 $px1 $ry1
                    core_paint via3 [expr {$px0 + 0.20}] [expr {$ry0 + 0.10}] [expr {$px1 - 0.20}] [expr {$ry1 - 0.10}]
                }
                incr index
            }
        } elseif {$net eq "vdd"} {
            # vdd stays on metal2 along out, and takes metal3 only at the left
            # port and under its cap straps.
            set spans [list [list 0 [expr {$mx0 + 3.00}]]]
            set index 0
            foreach cap $caps {
                if {$cap eq "vdd"} {
                    set ux [expr {$index * $unit}]
                    lappend spans [list [expr {$ux + 7.70}] [expr {$ux + 17.70}]]
                }
                incr index
            }
            foreach span $spans {
                lassign $span sx0 sx1
                core_paint m3 $sx0 $ry0 $sx1 $ry1
                set vx0 [expr {max($sx0, $mx0) + 0.20}]
                set vx1 [expr {min($sx1, $mx1) - 0.20}]
                if {$vx1 > $vx0} {
                    core_paint via2 $vx0 [expr {$ry0 + 0.10}] $vx1 [expr {$ry1 - 0.10}]
                }
            }
            core_paint m4   0 $ry0 4.00 $ry1
            core_paint via3 0.10 [expr {$ry0 + 0.10}] 3.90 [expr {$ry1 - 0.10}]
        } else {
            core_paint m3   0 $ry0 [expr {$width - 4.00}] $ry1
            core_paint m4   0 $ry0 4.00 $ry1
            core_paint via3 0.10 [expr {$ry0 + 0.10}] 3.90 [expr {$ry1 - 0.10}]
        }
    }

    foreach layer {m2 m3 m4} {
        core_paint $layer [expr {$x0 - 0.40}] 0 [expr {$xend + 0.40}] 3.50
    }
    core_paint via2 [expr {$x0 - 0.20}] 0.20 [expr {$xend + 0.20}] 3.30
    core_paint via3 [expr {$x0 - 0.20}] 0.20 [expr {$xend + 0.20}] 3.30

    # ------------------------------------------------------------------------
    # Substrate ring
    # ------------------------------------------------------------------------
    foreach layer {psd li} {
        core_paint $layer $rx0 4.10 $rx1 4.55
        core_paint $layer $rx0 22.30 $rx1 22.90
        core_paint $layer $rx0 4.10 [expr {$rx0 + 0.45}] 22.90
        core_paint $layer [expr {$rx1 - 0.45}] 4.10 $rx1 22.90
    }
    core_paint psc [expr {$rx0 + 0.14}] 4.24 [expr {$rx1 - 0.14}] 4.41
    core_paint psc [expr {$rx0 + 0.14}] 22.44 [expr {$rx1 - 0.14}] 22.76
    core_paint psc [expr {$rx0 + 0.14}] 4.24 [expr {$rx0 + 0.31}] 22.76
    core_paint psc [expr {$rx1 - 0.31}] 4.24 [expr {$rx1 - 0.14}] 22.76

    # Top side up to metal3
    core_paint m1   [expr {$rx0 + 0.40}] 22.38 [expr {$rx1 - 0.40}] 22.82
    core_paint mcon [expr {$rx0 + 0.50}] 22.50 [expr {$rx1 - 0.50}] 22.70
    core_paint m2   [expr {$rx0 + 0.40}] 22.35 [expr {$rx1 - 0.40}] 22.85
    core_paint via1 [expr {$rx0 + 0.60}] 22.45 [expr {$rx1 - 0.60}] 22.75
    core_paint via2 [expr {$rx0 + 0.70}] 22.45 [expr {$rx1 - 0.70}] 22.75
    core_paint m3   [expr {$rx0 + 0.40}] 22.30 $width 23.00

    # ------------------------------------------------------------------------
    # Bypass caps
    # ------------------------------------------------------------------------
    set mim [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set mim w 25
    dict set mim l 25

    set index 0
    foreach net $caps {
        set ux [expr {$index * $unit}]
        core_device sky130_fd_pr__cap_mim_m3_1 C$index $mim $ux $ycap

        # Top plate down to its row
        lassign [dict get $rows $net] ry0 ry1
        core_paint m4   [expr {$ux + 7.70}] [expr {$ry0 + 0.10}] [expr {$ux + 17.70}] [expr {$ycap + 0.40}]
        core_paint via3 [expr {$ux + 7.80}] [expr {$ry0 + 0.20}] [expr {$ux + 17.60}] [expr {$ry1 - 0.20}]

        # Bottom plate contact widened and taken down to the ring
        set bx1 [expr {min($ux + 27.60, $width)}]
        core_paint m4   [expr {$ux + 25.60}] 22.30 $bx1 [expr {$ycap + 25.34}]
        core_paint via3 [expr {$ux + 25.70}] 22.40 [expr {$bx1 - 0.10}] 22.90

        # Magic does not stack via4 on the cap's own top plate contact, so vdd
        # reaches metal5 on the strap below the unit.
        if {$net eq "vdd"} {
            core_paint via4 [expr {$ux + 8.00}] 16.00 [expr {$ux + 17.40}] 23.80
        } else {
            core_paint via4 [expr {$ux + 25.75}] [expr {$ycap + 0.50}] [expr {$ux + 27.45}] [expr {$ycap + 24.90}]
        }
        incr index
    }

    # Metal5 ground over the gate caps, vdd over the vdd caps
    set split [expr {[lsearch $caps vdd] * $unit}]
    set vss5  [list 0 $ycap [expr {$split - 0.20}] $height]
    set vdd5  [list [expr {$split + 1.40}] 15.50 $width $height]
    core_paint m5 {*}$vss5
    core_paint m5 {*}$vdd5

    # ------------------------------------------------------------------------
    # Pins
    # ------------------------------------------------------------------------
    lassign [dict get $rows out] oy0 oy1
    set pins [dict create \
        casc [list [cascode_row_pin metal4 [expr {$x0 - 0.40}] 0 [expr {$xend + 0.40}] 3.50]] \
        out  [list [cascode_row_pin metal4 [expr {$width - 4.00}] $oy0 $width $oy1]] \
        vdd  [list [cascode_row_pin metal5 {*}$vdd5]] \
        vss  [list [cascode_row_pin metal5 {*}$vss5]]]
    foreach net {vdd cg_hi cg_lo} {
        lassign [dict get $rows $net] ry0 ry1
        dict lappend pins $net [cascode_row_pin metal4 0 $ry0 4.00 $ry1]
    }

    dict for {net rects} $pins {
        foreach rect $rects {
            core_box {*}[lrange $rect 1 end]
            label $net c [lindex $rect 0]
        }
    }
    return $pins
}
