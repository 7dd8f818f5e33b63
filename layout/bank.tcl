# ============================================================================
# bank.tcl   supply decoupling bank, MOS gate caps under MIM
# ============================================================================

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------
set bank_width      150.0
set bank_height     177.0
set bank_mos_x      8.5         ;# diffusion left edge of every MOS row
set bank_mos_y      28.25       ;# center of the first row
set bank_mos_w      132.93      ;# diffusion width of one 16-finger row
set bank_row_pitch  26.57       ;# adjacent rows share a guard ring side
set bank_finger     8.29        ;# source/drain stripe pitch
set bank_trunk      {1.7 142.23}
set bank_res_x      60.0
set bank_res_y      1.6
set bank_res_w      84.42       ;# three 28 um bars a row
set bank_res_row    6.47        ;# row pitch of the kit's resistor array
set bank_res_tap    7.29        ;# pitch of the upper head's metal2 islands
set bank_mim_x      19.48
set bank_mim_y      19.0
set bank_mim_w      111.04
set bank_mim_col    28.06       ;# unit pitch of the kit's 25 x 25 array
set bank_mim_row    26.6

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
# Frame of one layer between two insets from the block edge. Contact
# layers get their side strips shortened so that no cut array bends.
proc bank_frame {layer outer inner {gap 0}} {
    global bank_width bank_height
    set right [expr {$bank_width - $outer}]
    set top   [expr {$bank_height - $outer}]
    set side  [expr {$gap > 0 ? $inner + $gap : $outer}]
    core_paint $layer $outer $outer $right $inner
    core_paint $layer $outer [expr {$bank_height - $inner}] $right $top
    core_paint $layer $outer $side $inner [expr {$bank_height - $side}]
    core_paint $layer [expr {$bank_width - $inner}] $side $right \
        [expr {$bank_height - $side}]
}

# ----------------------------------------------------------------------------
# Bank
# ----------------------------------------------------------------------------
proc draw_bank {} {
    global bank_width bank_height bank_mos_x bank_mos_y bank_mos_w \
        bank_row_pitch bank_finger bank_trunk bank_res_x bank_res_y \
        bank_res_w bank_res_row bank_res_tap bank_mim_x bank_mim_y \
        bank_mim_w bank_mim_col bank_mim_row
    set w $bank_width
    set h $bank_height
    set mos_right [expr {$bank_mos_x + $bank_mos_w}]
    set res_right [expr {$bank_res_x + $bank_res_w}]
    set mim_right [expr {$bank_mim_x + $bank_mim_w}]
    set bus_left  [lindex $bank_trunk 0]
    set bus_right [expr {[lindex $bank_trunk 1] + 6}]

    # MOS capacitors, two rows each
    # The 15 um latch-up reach limits a finger to W = 25 with a tap at both
    # ends. Each row keeps its own guard ring without metal, so the gate
    # buses cross it on metal1.
    set p [sky130::sky130_fd_pr__nfet_01v8_defaults]
    dict set p w 25; dict set p l 8; dict set p nf 16; dict set p full_metal 0
    set rows {}
    set row 0
    foreach name {MC1A MC1B MC2A MC2B MC3A MC3B} {
        set y [expr {$bank_mos_y + $row * $bank_row_pitch}]
        core_device sky130_fd_pr__nfet_01v8 $name $p \
            [expr {$bank_mos_x - 0.69}] [expr {$y - 13.55}]
        lappend rows $y
        incr row
    }

    # Damping resistor, two rows of three bars, and MIM array
    # The rows keep separate heads instead of sharing the middle one,
    # because a shared head would double the poly contact resistance,
    # which the kit's model leaves out.
    set p [sky130::sky130_fd_pr__res_generic_po_defaults]
    dict set p w 28; dict set p l 1.65; dict set p nx 3; dict set p m 2
    dict set p guard 0
    core_device sky130_fd_pr__res_generic_po RD $p $bank_res_x $bank_res_y
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w 25; dict set p l 25; dict set p nx 4; dict set p ny 4
    core_device sky130_fd_pr__cap_mim_m3_1 CVD $p $bank_mim_x $bank_mim_y

    # Substrate tap ring
    bank_frame psubdiff      0.3   0.9
    bank_frame psubdiffcont  0.515 0.685 0.4
    bank_frame locali        0.35  0.85
    bank_frame mcon          0.515 0.685 0.4
    bank_frame metal1        0.0   1.2
    bank_frame via1          0.8   1.06  0.45
    bank_frame metal2        0.0   1.2
    bank_frame via2          0.12  0.4   0.45

    # Row guard rings to the tap ring, locali under the trunks
    foreach y $rows {
        core_paint locali 0.35 [expr {$y - 0.3}] [expr {$bank_mos_x - 0.4}] \
            [expr {$y + 0.3}]
        core_paint locali [expr {$mos_right + 0.4}] [expr {$y - 0.3}] \
            [expr {$w - 0.35}] [expr {$y + 0.3}]
    }

    # Gate buses, bank
    for {set k 0} {$k <= 6} {incr k} {
        set y [expr {$bank_mos_y - 13.91 + $k * $bank_row_pitch}]
        core_paint metal1 $bus_left $y $bus_right [expr {$y + 1.25}]
        core_paint metal2 $bus_left [expr {$y - 0.36}] $bus_right \
            [expr {$y + 1.61}]
        core_paint via1 [expr {$bus_left + 0.3}] [expr {$y + 0.15}] \
            [expr {$bus_right - 0.3}] [expr {$y + 1.1}]
    }

    # Gate trunks, bank
    set bottom [expr {$bank_mos_y - 13.91}]
    set top    [expr {$bottom + 6 * $bank_row_pitch + 1.25}]
    foreach x $bank_trunk {
        core_paint metal1 $x $bottom [expr {$x + 6}] $top
        core_paint metal2 $x [expr {$bottom - 0.36}] [expr {$x + 6}] \
            [expr {$top + 0.36}]
        core_paint via1 [expr {$x + 0.3}] [expr {$bottom + 0.2}] \
            [expr {$x + 5.7}] [expr {$top - 0.2}]
    }

    # Source and drain straps, vss
    foreach y $rows {
        core_paint metal2 $bank_mos_x [expr {$y - 11.84}] $mos_right \
            [expr {$y + 11.84}]
        for {set j 0} {$j <= 16} {incr j} {
            set x [expr {$bank_mos_x + 0.145 + $j * $bank_finger}]
            core_paint metal1 [expr {$x - 0.16}] [expr {$y - 11.75}] \
                [expr {$x + 0.16}] [expr {$y + 11.75}]
            core_paint via1 [expr {$x - 0.13}] [expr {$y - 11.7}] \
                [expr {$x + 0.13}] [expr {$y + 11.7}]
        }
        core_paint via2 [expr {$bank_mos_x + 0.8}] [expr {$y - 11.6}] \
            [expr {$bank_mim_x - 0.5}] [expr {$y + 11.6}]
        core_paint via2 [expr {$mim_right + 0.5}] [expr {$y - 11.6}] \
            [expr {$mos_right - 0.8}] [expr {$y + 11.6}]
    }

    # Bottom plate sheet, vss
    set mim_top [expr {$bank_mim_y + 105.8}]
    core_paint metal3 0 0 [expr {$bank_mim_x + 0.05}] $h
    core_paint metal3 [expr {$mim_right - 0.05}] 0 $w $h
    core_paint metal3 0 0 $w [expr {$bank_mim_y + 0.65}]
    core_paint metal3 0 [expr {$mim_top - 0.05}] $w $h
    foreach c {0 1 2} {
        set x [expr {$bank_mim_x + 26.81 + $c * $bank_mim_col}]
        core_paint metal3 $x [expr {$bank_mim_y + 0.6}] [expr {$x + 1.3}] \
            $mim_top
    }
    foreach r {0 1 2} {
        set y [expr {$bank_mim_y + 25.95 + $r * $bank_mim_row}]
        core_paint metal3 $bank_mim_x $y $mim_right [expr {$y + 1.3}]
    }

    # Damping resistor heads, vdd outside and bank between the rows
    set vdd_low  [expr {$bank_res_y + 0.05}]
    set vdd_high [expr {$bank_res_y + $bank_res_row + 3.855}]
    set bank_low [expr {$bank_res_y + 3.855}]
    set bank_top [expr {$bank_res_y + $bank_res_row + 2.095}]
    box [expr {$bank_res_x - 0.6}]um [expr {$vdd_low - 0.6}]um \
        [expr {$res_right + 0.6}]um [expr {$vdd_high + 2.2}]um
    erase metal3
    foreach {y0 y1} [list $vdd_low [expr {$vdd_low + 2.045}] \
            $bank_low $bank_top $vdd_high [expr {$vdd_high + 2.045}]] {
        core_paint metal1 [expr {$bank_res_x + 0.02}] $y0 \
            [expr {$res_right - 0.02}] $y1
    }
    core_paint via1 [expr {$bank_res_x + 0.3}] [expr {$vdd_low + 0.25}] \
        [expr {$res_right - 0.3}] [expr {$vdd_low + 1.8}]
    core_paint via1 [expr {$bank_res_x + 0.3}] [expr {$bank_low + 0.25}] \
        [expr {$res_right - 0.3}] [expr {$bank_top - 0.25}]
    core_paint metal2 [expr {$bank_res_x - 0.1}] [expr {$bank_low - 0.105}] \
        [expr {$res_right + 0.1}] [expr {$bank_top + 0.105}]

    # Lower head supply stack, vdd
    set y [expr {$vdd_low - 0.1}]
    foreach layer {metal2 metal3} {
        core_paint $layer [expr {$bank_res_x - 0.1}] $y \
            [expr {$res_right + 0.1}] [expr {$y + 2.25}]
    }
    foreach layer {via2 via3} {
        core_paint $layer [expr {$bank_res_x + 0.3}] [expr {$y + 0.35}] \
            [expr {$res_right - 0.3}] [expr {$y + 1.9}]
    }

    # Upper head supply stack, vdd
    # Its metal2 is split into islands, so that the bank reaches the first
    # gate bus on metal2 risers between them.
    set y   [expr {$vdd_high - 0.05}]
    set bus [expr {$bank_mos_y - 13.91}]
    core_paint metal3 [expr {$bank_res_x - 0.1}] $y [expr {$res_right + 0.1}] \
        [expr {$y + 1.775}]
    core_paint via3 [expr {$bank_res_x + 0.3}] [expr {$y + 0.35}] \
        [expr {$res_right - 0.3}] [expr {$y + 1.45}]
    for {set i 0} {$i < 12} {incr i} {
        set x [expr {$bank_res_x + 0.02 + $i * $bank_res_tap}]
        core_paint metal2 $x $y [expr {$x + 4.19}] [expr {$y + 1.775}]
        foreach layer {via1 via2} {
            core_paint $layer [expr {$x + 0.25}] [expr {$y + 0.35}] \
                [expr {$x + 3.94}] [expr {$y + 1.45}]
        }
        if {$i > 0} {
            core_paint metal2 [expr {$x - 2.8}] $bank_top [expr {$x - 0.3}] $bus
        }
    }

    # Top plates and supply bus, vdd
    core_paint metal4 55.0 0 [expr {$w - 0.5}] 18.5
    core_paint metal4 0.5 7.0 [expr {$w - 0.5}] 18.5
    foreach c {0 1 2 3} {
        set x [expr {$bank_mim_x + 0.395 + $c * $bank_mim_col}]
        core_paint metal4 $x 18.0 [expr {$x + 24.61}] \
            [expr {$bank_mim_y + 1.195}]
        foreach r {0 1 2} {
            set y [expr {$bank_mim_y + 25.405 + $r * $bank_mim_row}]
            core_paint metal4 $x $y [expr {$x + 24.61}] [expr {$y + 2.39}]
        }
    }

    # Supply pins
    core_paint metal4 0.5 0 53.5 6.5
    core_paint via3   1.0 1.0 53.0 6.0
    core_paint via4   1.5 0.5 52.5 5.5
    core_paint via4   58.0 0.5 [expr {$w - 2.0}] 5.5
    set pins [dict create \
        vss [list [list metal5 1.0 0.0 53.0 6.0]] \
        vdd [list [list metal5 57.0 0.0 [expr {$w - 1.0}] 6.0]]]
    dict for {net rects} $pins {
        lassign [lindex $rects 0] layer llx lly urx ury
        core_paint $layer $llx $lly $urx $ury
        label $net c $layer
    }
    box ${bus_left}um 20um [expr {$bus_left + 6}]um 26um
    label bank c metal1

    box values 0 0 0 0
    return $pins
}
