# ============================================================================
# cicada_load.tcl   tank trim and Q-spoiler layout
# ============================================================================
# Run headless from build/layout/cicada_load by make layout.

# Side of the square tank trim in um, retuned on the extracted macro. The
# schematic and the overlap switch of benches/ac.sp have 9.4; keep all three
# equal, since LVS compares the sizes.
set load_trim_side 9.4

if {[catch {
# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
# Coordinates are in um, snapped to the 0.005 um grid.
proc load_um {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc load_box {llx lly urx ury} {
    box [load_um $llx]um [load_um $lly]um [load_um $urx]um [load_um $ury]um
}

proc load_paint {layer llx lly urx ury} {
    load_box $llx $lly $urx $ury
    paint $layer
}

# Device with its drawn lower-left corner at x y
proc load_device {device name params x y} {
    box [load_um $x]um [load_um $y]um [load_um $x]um [load_um $y]um
    magic::gencell sky130::$device $name {*}$params
    select cell $name
    move to [load_um $x]um [load_um $y]um
    select clear
}

# Stacked vias from metal1 up to metal top over one box
proc load_stack {top llx lly urx ury} {
    foreach via [lrange {via1 via2 via3} 0 [expr {$top - 2}]] {
        load_paint $via $llx $lly $urx $ury
    }
}

load cicada_load -silent

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------
# out runs up the left edge on metal4 and meets the core's out at y 38.5 to
# 40.7. The trim and the out ends of the spoiler bars sit beside it, and
# every vdd end faces the vdd spine on the right. The mid-gain bars sit above
# the full-bias switch, and their own switch along the top.
set band_right  4.0
set band_top    52.5
set damp_x      6.0
set trim_x      6.0
set trim_y      20.0
set bars_x      6.0
set bars_y      33.0
set wake_bar_x  21.0
set switch_x    5.0
set switch_y    43.0
set vdd_spine   {25.0 28.0}
set vss_spine   {29.0 32.0}
set spoil_x     12.1
set mid_bars_y  49.5
set mid_switch_y 60.5
set mid_x       16.0
set spoil_riser {19.85 20.35}
set top         67.0

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
set p [sky130::sky130_fd_pr__res_generic_po_defaults]
dict set p w 40; dict set p l 14.44; dict set p guard 0
load_device sky130_fd_pr__res_generic_po load_damp $p $damp_x 0

set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set p w $load_trim_side; dict set p l $load_trim_side
load_device sky130_fd_pr__cap_mim_m3_1 load_trim $p $trim_x $trim_y

# Spoiler bars inside p-tap rings with metal1 on every side
set ring {guard 1 viagl 100 viagr 100}
set p [sky130::sky130_fd_pr__res_high_po_5p73_defaults]
dict set p l 2.33; dict set p nx 2
set p [dict merge $p $ring]
load_device sky130_fd_pr__res_high_po_5p73 load_full_bars $p $bars_x $bars_y

set p [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set p l 20
set p [dict merge $p $ring]
load_device sky130_fd_pr__res_high_po_1p41 load_wake_bar $p $wake_bar_x $bars_y

set p [sky130::sky130_fd_pr__res_high_po_5p73_defaults]
dict set p l 1.4; dict set p nx 2
set p [dict merge $p $ring]
load_device sky130_fd_pr__res_high_po_5p73 load_mid_bars $p $bars_x $mid_bars_y

# ----------------------------------------------------------------------------
# out
# ----------------------------------------------------------------------------
load_paint m4 0 0 $band_right $band_top

# Trim top plate straight onto the band
set plate [expr {$trim_x + 0.395}]
load_paint m4 $band_right [expr {$trim_y + 0.395}] [expr {$plate + 0.2}] \
    [expr {$trim_y + $load_trim_side + 0.005}]

# Out ends of the three spoiler bars, one metal4 strap to the band
set heads_y0 [expr {$bars_y + 0.89}]
set heads_y1 [expr {$bars_y + 2.935}]
foreach x0 [list [expr {$bars_x + 0.85}] [expr {$bars_x + 7.06}]] {
    load_stack 4 [expr {$x0 + 0.15}] [expr {$heads_y0 + 0.15}] \
        [expr {$x0 + 5.54}] [expr {$heads_y1 - 0.15}]
}
set wake_head [expr {$wake_bar_x + 0.88}]
load_stack 4 [expr {$wake_head + 0.07}] [expr {$heads_y0 + 0.15}] \
    [expr {$wake_head + 1.24}] [expr {$heads_y1 - 0.15}]
load_paint m4 $band_right $heads_y0 [expr {$wake_head + 1.31}] $heads_y1

# Out ends of the mid-gain bars
set mid_heads_y0 [expr {$mid_bars_y + 0.89}]
set mid_heads_y1 [expr {$mid_bars_y + 2.935}]
foreach x0 [list [expr {$bars_x + 0.85}] [expr {$bars_x + 7.06}]] {
    load_stack 4 [expr {$x0 + 0.15}] [expr {$mid_heads_y0 + 0.15}] \
        [expr {$x0 + 5.54}] [expr {$mid_heads_y1 - 0.15}]
}
load_paint m4 $band_right $mid_heads_y0 [expr {$bars_x + 12.54}] $mid_heads_y1

# ----------------------------------------------------------------------------
# Trim foot
# ----------------------------------------------------------------------------
# The bottom plate comes straight down onto the damping resistor's upper
# head, strapped on metal3 along the whole head so that every contact
# carries its share.
set head_y0 16.645
set head_y1 18.69
load_paint m3 [expr {$damp_x + 0.02}] $head_y0 [expr {$damp_x + 39.98}] $head_y1
load_paint m3 $trim_x $head_y0 [expr {$trim_x + $load_trim_side + 1.86}] [expr {$trim_y + 0.5}]
load_stack 3 [expr {$damp_x + 0.3}] [expr {$head_y0 + 0.15}] \
    [expr {$damp_x + 39.7}] [expr {$head_y1 - 0.15}]

# ----------------------------------------------------------------------------
# Switches
# ----------------------------------------------------------------------------
# Each switch is drawn without its guard, so that its gate bars and its
# source and drain buses can be added as in the core's stacked row. Poly bars
# join the gate ends at top and bottom, because the generator contacts
# alternate fingers at alternate ends. Source strips go to the vdd bus above
# the row's centre and drain strips to the bus below it, and an n-tap runs
# along the top in one well with the row.
proc load_switch {name x y nf} {
    global vdd_spine
    set p [sky130::sky130_fd_pr__pfet_01v8_defaults]
    dict set p w 2; dict set p l 0.15; dict set p nf $nf; dict set p guard 0
    box [load_um $x]um [load_um $y]um [load_um $x]um [load_um $y]um
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name {*}$p

    set yc [expr {$y + 1.5}]
    set left  [expr {$x + 0.4}]
    set right [expr {$x + 0.565 + 0.48 * ($nf - 1) + 0.165}]
    foreach side {1 -1} {
        set outer [expr {$yc + $side * 1.485}]
        set inner [expr {$yc + $side * 1.11}]
        load_paint poly $left [expr {min($inner, $outer)}] $right [expr {max($inner, $outer)}]
        set low  [expr {$yc + ($side > 0 ? 1.235 : -1.405)}]
        set high [expr {$low + 0.17}]
        for {set finger 0} {$finger < $nf} {incr finger} {
            set gate [expr {$x + 0.565 + 0.48 * $finger}]
            load_paint pc   [expr {$gate - 0.085}] $low [expr {$gate + 0.085}] $high
            load_paint mcon [expr {$gate - 0.085}] $low [expr {$gate + 0.085}] $high
        }
        load_paint li $left $low $right $high
        set m1low [expr {$yc + ($side > 0 ? 1.16 : -1.68)}]
        load_paint m1 [expr {$x - 0.6}] $m1low $right [expr {$m1low + 0.52}]
    }
    load_paint m1 [expr {$x - 0.6}] [expr {$yc - 1.68}] [expr {$x - 0.2}] [expr {$yc + 1.68}]

    set source_bus [list [expr {$yc + 0.2}] [expr {$yc + 0.8}]]
    set drain_bus  [list [expr {$yc - 0.8}] [expr {$yc - 0.2}]]
    for {set strip 0} {$strip <= $nf} {incr strip} {
        set xs [expr {$x + 0.325 + 0.48 * $strip}]
        load_paint m1 [expr {$xs - 0.13}] [expr {$yc - 1.0}] [expr {$xs + 0.13}] [expr {$yc + 1.0}]
        set bus $source_bus
        if {$strip % 2} {set bus $drain_bus}
        set mid [expr {([lindex $bus 0] + [lindex $bus 1]) / 2.0}]
        load_paint via1 [expr {$xs - 0.13}] [expr {$mid - 0.13}] [expr {$xs + 0.13}] [expr {$mid + 0.13}]
    }
    set strip0 [expr {$x + 0.195}]
    set stripn [expr {$x + 0.455 + 0.48 * $nf}]
    load_paint m2 $strip0 [lindex $drain_bus 0] $stripn [lindex $drain_bus 1]
    load_paint m2 $strip0 [lindex $source_bus 0] [lindex $vdd_spine 1] [lindex $source_bus 1]

    set tap0 [expr {$yc + 1.95}]
    set tap1 [expr {$yc + 2.45}]
    load_paint nwell $x [expr {$yc - 0.8 - 1.0}] [expr {$stripn + 0.4}] [expr {$tap1 + 0.35}]
    load_paint nsubdiff [expr {$x + 0.2}] $tap0 $stripn $tap1
    load_paint nsubdiffcont [expr {$x + 0.4}] [expr {$tap0 + 0.165}] \
        [expr {$stripn - 0.2}] [expr {$tap1 - 0.165}]
    load_paint li [expr {$x + 0.2}] [expr {$tap0 + 0.08}] $stripn [expr {$tap1 - 0.08}]
    load_paint mcon [expr {$x + 0.4}] [expr {$tap0 + 0.165}] \
        [expr {$stripn - 0.2}] [expr {$tap1 - 0.165}]
    load_paint m1 [expr {$x + 0.2}] $tap0 $stripn $tap1
    load_paint via1 [expr {$stripn - 0.7}] [expr {$tap0 + 0.12}] $stripn [expr {$tap1 - 0.12}]
    load_paint m2 [expr {$stripn - 0.7}] [lindex $source_bus 0] $stripn $tap1

    # Source bus onto the vdd spine
    lassign $vdd_spine spine0 spine1
    foreach via {via2 via3} {
        load_paint $via [expr {$spine0 + 0.2}] [lindex $source_bus 0] \
            [expr {$spine1 - 0.2}] [lindex $source_bus 1]
    }
}

# Full-bias switch, 60 um, and mid-gain switch, 80 um
load_switch load_switch $switch_x $switch_y 30
load_switch load_mid_switch $switch_x $mid_switch_y 40

# Drain buses down onto the upper heads of the bars, the full-bias switch's
# 0.2 to 0.8 um and the mid-gain switch's likewise below its row's centre
set full_drain [expr {$switch_y + 1.3}]
set mid_drain  [expr {$mid_switch_y + 1.3}]
foreach {bars_y0 drain_top length} [list $bars_y $full_drain 2.33 $mid_bars_y $mid_drain 1.4] {
    set upper_y0 [expr {$bars_y0 + 2.885 + $length}]
    set upper_y1 [expr {$upper_y0 + 2.045}]
    foreach x0 [list [expr {$bars_x + 0.85}] [expr {$bars_x + 7.06}]] {
        load_paint m2 $x0 $upper_y0 [expr {$x0 + 5.69}] $drain_top
        load_paint via1 [expr {$x0 + 0.15}] [expr {$upper_y0 + 0.15}] \
            [expr {$x0 + 5.54}] [expr {$upper_y1 - 0.15}]
    }
}

# spoil rises beside the mid-gain bars on metal3, clear of their out straps,
# and comes back to its pin over the mid-gain switch
set bar_mid [expr {$switch_y + 2.92}]
set jog     {48.0 48.6}
set over    {65.0 65.6}
lassign $spoil_riser riser0 riser1
load_paint via1 [expr {$spoil_x - 0.13}] [expr {$bar_mid - 0.13}] \
    [expr {$spoil_x + 0.13}] [expr {$bar_mid + 0.13}]
load_paint m2 [expr {$spoil_x - 0.25}] [expr {$bar_mid - 0.2}] [expr {$spoil_x + 0.25}] [lindex $jog 1]
load_paint m2 [expr {$spoil_x - 0.25}] [lindex $jog 0] $riser1 [lindex $jog 1]
load_paint via2 [expr {$riser0 + 0.05}] [expr {[lindex $jog 0] + 0.05}] \
    [expr {$riser1 - 0.05}] [expr {[lindex $jog 1] - 0.05}]
load_paint m3 $riser0 [lindex $jog 0] $riser1 [lindex $over 1]
load_paint m3 [expr {$spoil_x - 0.25}] [lindex $over 0] $riser1 [lindex $over 1]
load_paint via2 [expr {$spoil_x - 0.2}] [expr {[lindex $over 0] + 0.05}] \
    [expr {$spoil_x + 0.2}] [expr {[lindex $over 1] - 0.05}]
load_paint m2 [expr {$spoil_x - 0.25}] [lindex $over 0] [expr {$spoil_x + 0.25}] $top

# mid_n up from the mid-gain switch's upper gate bar to the top edge
set bar_mid [expr {$mid_switch_y + 2.92}]
load_paint via1 [expr {$mid_x - 0.13}] [expr {$bar_mid - 0.13}] \
    [expr {$mid_x + 0.13}] [expr {$bar_mid + 0.13}]
load_paint m2 [expr {$mid_x - 0.25}] [expr {$bar_mid - 0.2}] [expr {$mid_x + 0.25}] $top

# ----------------------------------------------------------------------------
# vdd
# ----------------------------------------------------------------------------
lassign $vdd_spine spine0 spine1
load_paint m4 $spine0 0 $spine1 $top

# Lower head of the damping resistor
load_stack 4 [expr {$spine0 + 0.2}] 0.2 [expr {$spine1 - 0.2}] 1.95

# Upper end of the wake-up bar
set upper_wake_y0 [expr {$bars_y + 22.855}]
set upper_wake_y1 [expr {$bars_y + 24.96}]
load_stack 4 [expr {$wake_head + 0.07}] [expr {$upper_wake_y0 + 0.15}] \
    [expr {$wake_head + 1.24}] [expr {$upper_wake_y1 - 0.15}]
load_paint m4 $wake_head $upper_wake_y0 $spine1 $upper_wake_y1

# ----------------------------------------------------------------------------
# vss
# ----------------------------------------------------------------------------
# The rings are joined on metal1 and taken to the vss spine.
lassign $vss_spine spine0 spine1
load_paint m2 $spine0 $trim_y $spine1 $top
set ring_y0 [expr {$bars_y + 3.5}]
set ring_y1 [expr {$bars_y + 4.5}]
load_paint m1 [expr {$bars_x + 13.0}] $ring_y0 $spine1 $ring_y1
load_paint via1 [expr {$spine0 + 0.2}] [expr {$ring_y0 + 0.1}] [expr {$spine1 - 0.2}] [expr {$ring_y1 - 0.1}]
set ring_y0 [expr {$mid_bars_y + 3.0}]
set ring_y1 [expr {$mid_bars_y + 4.0}]
load_paint m1 [expr {$bars_x + 13.0}] $ring_y0 $spine1 $ring_y1
load_paint via1 [expr {$spine0 + 0.2}] [expr {$ring_y0 + 0.1}] [expr {$spine1 - 0.2}] [expr {$ring_y1 - 0.1}]

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------
foreach {net layer llx lly urx ury} [list \
    out   metal4 0 0 $band_right $band_top \
    spoil metal2 [expr {$spoil_x - 0.25}] [expr {$top - 1.0}] [expr {$spoil_x + 0.25}] $top \
    mid_n metal2 [expr {$mid_x - 0.25}] [expr {$top - 1.0}] [expr {$mid_x + 0.25}] $top \
    vdd   metal4 [lindex $vdd_spine 0] [expr {$top - 1.0}] [lindex $vdd_spine 1] $top \
    vss   metal2 [lindex $vss_spine 0] [expr {$top - 1.0}] [lindex $vss_spine 1] $top] {
    load_box $llx $lly $urx $ury
    label $net c $layer
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
lassign [box size] width height
puts [format "load size %.2f x %.2f um" [expr {$width / 200.0}] [expr {$height / 200.0}]]
puts [format "load area %.0f um2" [expr {$width * $height / 40000.0}]]
writeall force
gds write cicada_load.gds
} message]} {
    puts stderr "cicada_load.tcl: $message"
    exit 1
}
quit -noprompt
