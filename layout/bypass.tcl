# ============================================================================
# bypass.tcl   cascode gate bypass caps over the stacked row
# ============================================================================

proc bypass_pin {layer x0 y0 x1 y1} {
    list $layer {*}[lmap value [list $x0 $y0 $x1 $y1] {format %.2f $value}]
}

proc draw_bypass {} {
    # Cap units left to right: top plate net
    set caps {cg_hi cg_hi cg_lo cg_lo vdd vdd}

    set unit    28.00
    set width   166.86
    set band    0.70

    # The caps sit 1.2 um above the vss band on metal3, for the capm.11
    # spacing to unrelated metal3, because Magic cannot tell that the band
    # is their own bottom plate net.
    set ycap    1.90
    set height  [expr {$ycap + 25.40}]

    set mim [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set mim w 25
    dict set mim l 25

    set pins [dict create]
    set index 0
    foreach net $caps {
        set ux [expr {$index * $unit}]
        core_device sky130_fd_pr__cap_mim_m3_1 C$index $mim $ux $ycap

        # Top plate strap down to the block edge, where the core takes it on
        # to its row
        core_paint m4 [expr {$ux + 7.70}] 0 [expr {$ux + 17.70}] [expr {$ycap + 0.40}]
        dict lappend pins $net [bypass_pin metal4 [expr {$ux + 7.70}] 0 [expr {$ux + 17.70}] 1.00]

        # Bottom plate contact widened and taken down to the band
        set bx1 [expr {min($ux + 27.60, $width)}]
        core_paint m4   [expr {$ux + 25.60}] 0 $bx1 [expr {$ycap + 25.34}]
        core_paint via3 [expr {$ux + 25.70}] 0.10 [expr {$bx1 - 0.10}] 0.60

        # Magic does not stack via4 on the cap's own top plate contact, so vdd
        # reaches metal5 on the strap below the unit.
        if {$net eq "vdd"} {
            core_paint via4 [expr {$ux + 8.00}] 0.20 [expr {$ux + 17.40}] [expr {$ycap - 0.40}]
        } else {
            core_paint via4 [expr {$ux + 25.75}] [expr {$ycap + 0.50}] [expr {$ux + 27.45}] [expr {$ycap + 24.90}]
        }
        incr index
    }
    core_paint m3 0 0 $width $band

    # Metal5 ground over the gate caps, vdd over the vdd caps
    set split [expr {[lsearch $caps vdd] * $unit}]
    set vss5  [list 0 $ycap [expr {$split - 0.20}] $height]
    set vdd5  [list [expr {$split + 1.40}] 0 $width $height]
    core_paint m5 {*}$vss5
    core_paint m5 {*}$vdd5

    # Pins: the metal5 sheets first, for the bank above
    set sheets [dict create \
        vdd [list [bypass_pin metal5 {*}$vdd5]] \
        vss [list [bypass_pin metal5 {*}$vss5] [bypass_pin metal3 0 0 $width $band]]]
    dict for {net rects} $pins {
        dict lappend sheets $net {*}$rects
    }
    dict for {net rects} $sheets {
        foreach rect $rects {
            core_box {*}[lrange $rect 1 end]
            label $net c [lindex $rect 0]
        }
    }
    return $sheets
}
