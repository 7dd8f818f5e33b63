# ============================================================================
# bias_iso.tcl   isolation resistor, pass switch and gate clamp
# ============================================================================
# Run headless from build/layout/bias_iso by make layout.

if {[catch {
# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
# Coordinates are in um, snapped to the 0.005 um grid.
proc iso_um {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc iso_box {llx lly urx ury} {
    box [iso_um $llx]um [iso_um $lly]um [iso_um $urx]um [iso_um $ury]um
}

proc iso_paint {layer llx lly urx ury} {
    iso_box $llx $lly $urx $ury
    paint $layer
}

proc iso_device {device name params x y} {
    box [iso_um $x]um [iso_um $y]um [iso_um $x]um [iso_um $y]um
    magic::gencell sky130::$device $name {*}$params
    select cell $name
    move to [iso_um $x]um [iso_um $y]um
    select clear
}

# Source or drain strip k of a device drawn at x, with metal1 wide enough
# for via1 over the diffusion from y0 to y1
proc iso_strip {x k y0 y1} {
    set xs [expr {$x + 0.145 + 0.48 * $k}]
    iso_paint m1   [expr {$xs - 0.13}] $y0 [expr {$xs + 0.13}] $y1
    iso_paint via1 [expr {$xs - 0.13}] [expr {$y0 + 0.04}] [expr {$xs + 0.13}] [expr {$y1 - 0.04}]
    return $xs
}

# Pin stack at the bottom edge: metal1 line from a gate contact down, up to
# a metal3 pad
proc iso_pin {name x0 x1 top} {
    iso_paint m1   $x0 0.05 $x1 $top
    iso_paint via1 $x0 0.1  $x1 0.5
    iso_paint m2   [expr {$x0 - 0.04}] 0.05 [expr {$x1 + 0.04}] 0.55
    iso_paint via2 $x0 0.1  [expr {$x0 + 0.3}] 0.5
    iso_paint m3   [expr {$x0 - 0.17}] 0.0 [expr {$x0 + 0.53}] 0.6
    iso_box [expr {$x0 - 0.17}] 0.0 [expr {$x0 + 0.53}] 0.6
    label $name c metal3
}

load bias_iso -silent

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------
# The switches sit in a band below the resistor, whose ring, pads and vss
# tab keep their places above it. enable and disable leave at the bottom
# edge, gate on the right edge beside the switches.
set width    5.0
set band     5.0
set device_y 2.6
set clamp_x  0.45
set pass_x   1.9
set diff_y0  [expr {$device_y + 0.44}]

# ----------------------------------------------------------------------------
# Switches
# ----------------------------------------------------------------------------
# MPASS is lvt, two 1 um fingers whose middle strip is gate. The generator
# contacts its fingers at alternate ends, so a poly bar joins them below.
set p [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults]
dict set p w 1; dict set p l 0.15; dict set p nf 2; dict set p guard 0
iso_device sky130_fd_pr__nfet_01v8_lvt MPASS $p $pass_x $device_y
iso_paint poly [expr {$pass_x + 0.22}] $device_y [expr {$pass_x + 1.03}] [expr {$diff_y0 - 0.11}]

set p [sky130::sky130_fd_pr__nfet_01v8_defaults]
dict set p w 0.42; dict set p l 0.15; dict set p nf 1; dict set p guard 0
iso_device sky130_fd_pr__nfet_01v8 MCLAMP $p $clamp_x $device_y

# The generator's upper gate contacts are too small alone for metal1
iso_paint m1 [expr {$clamp_x + 0.22}] [expr {$device_y + 1.02}] [expr {$clamp_x + 0.51}] [expr {$device_y + 1.37}]
iso_paint m1 [expr {$pass_x + 0.72}]  [expr {$device_y + 1.6}]  [expr {$pass_x + 1.01}]  [expr {$device_y + 1.95}]

# gate: the clamp's drain and the pass switch's middle strip down to a bar
# that runs into the gate pad
set bar_y0 1.7
set bar_y1 2.1
set xs [iso_strip $clamp_x 1 $diff_y0 [expr {$diff_y0 + 0.42}]]
iso_paint m2 [expr {$xs - 0.13}] $bar_y0 [expr {$xs + 0.13}] [expr {$diff_y0 + 0.5}]
set bar_x0 [expr {$xs - 0.13}]
set xs [iso_strip $pass_x 1 $diff_y0 [expr {$diff_y0 + 1.0}]]
iso_paint m2 [expr {$xs - 0.13}] $bar_y0 [expr {$xs + 0.13}] [expr {$diff_y0 + 1.1}]
iso_paint m2 $bar_x0 $bar_y0 $width $bar_y1

set pad_x0 3.3
set pad_y0 1.2
set pad_y1 4.6
foreach layer {m2 m3 m4} {iso_paint $layer $pad_x0 $pad_y0 $width $pad_y1}
foreach via {via2 via3} {
    iso_paint $via [expr {$pad_x0 + 0.1}] [expr {$pad_y0 + 0.1}] \
        [expr {$width - 0.1}] [expr {$pad_y1 - 0.1}]
}
iso_box [expr {$width - 1.0}] $pad_y0 $width $pad_y1
label gate c metal4

# bias: the pass switch's outer strips straight up into the resistor's
# lower head
set bias_top [expr {$band + 2.965}]
foreach k {0 2} {
    set xs [iso_strip $pass_x $k $diff_y0 [expr {$diff_y0 + 1.0}]]
    iso_paint m2 [expr {$xs - 0.13}] [expr {$diff_y0 - 0.08}] [expr {$xs + 0.13}] $bias_top
    set bias_x1 [expr {$xs + 0.13}]
}

# vss: the clamp's source across and up to the ring's left side
set xs [expr {$clamp_x + 0.145}]
iso_paint m1 0.15 $diff_y0 [expr {$xs + 0.115}] [expr {$diff_y0 + 0.42}]
iso_paint m1 0.15 $diff_y0 0.4 [expr {$band + 0.6}]

# enable and disable from the lower gate contacts to the bottom edge
iso_pin disable [expr {$clamp_x + 0.22}] [expr {$clamp_x + 0.51}] [expr {$device_y + 0.28}]
iso_pin enable  [expr {$pass_x + 0.24}]  [expr {$pass_x + 0.53}]  [expr {$device_y + 0.28}]

# ----------------------------------------------------------------------------
# Resistor
# ----------------------------------------------------------------------------
# One bar in a p-tap ring with metal1 on its sides. The lower head is bias
# on metal2. The upper head is taken up to a metal4 pad on the right edge,
# where the core's ibias port is met.
set y0 $band
set p [sky130::sky130_fd_pr__res_high_po_0p69_defaults]
dict set p l 20; dict set p guard 1; dict set p viagl 100; dict set p viagr 100
iso_device sky130_fd_pr__res_high_po_0p69 iso_bar $p 0.0 $y0

# Heads in the bar's own frame, from its lower-left corner
set head_x0 0.88
set head_x1 1.47
set heads {
    bias  0.86   2.965
    ibias 22.855 24.96
}
foreach {net low high} $heads {
    set low  [expr {$y0 + $low}]
    set high [expr {$y0 + $high}]
    iso_paint via1 $head_x0 [expr {$low + 0.1}] $head_x1 [expr {$high - 0.1}]
    if {$net eq "bias"} {
        iso_paint m2 [expr {$head_x0 - 0.1}] $low $bias_x1 $high
        continue
    }
    iso_paint m2 [expr {$head_x0 - 0.1}] $low $width $high
    foreach via {via2 via3} {
        iso_paint $via 2.5 [expr {$low + 0.1}] [expr {$width - 0.1}] [expr {$high - 0.1}]
    }
    iso_paint m3 2.4 $low $width $high
    iso_paint m4 2.4 $low $width $high
    iso_box [expr {$width - 1.0}] $low $width $high
    label $net c metal4
}

# vss on a tab off the ring's right side, up to metal3
set ring_right 2.2
set tab_y0 [expr {$y0 + 9.0}]
set tab_y1 [expr {$y0 + 15.0}]
iso_paint m1 [expr {$ring_right - 0.3}] $tab_y0 $width $tab_y1
foreach via {via1 via2} {
    iso_paint $via [expr {$ring_right + 0.3}] [expr {$tab_y0 + 0.2}] \
        [expr {$width - 0.1}] [expr {$tab_y1 - 0.2}]
}
iso_paint m3 [expr {$ring_right + 0.3}] $tab_y0 $width $tab_y1
iso_box [expr {$width - 1.0}] $tab_y0 $width $tab_y1
label vss c metal3

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
lassign [box size] width height
puts [format "iso size %.2f x %.2f um" [expr {$width / 200.0}] [expr {$height / 200.0}]]
puts [format "iso area %.0f um2" [expr {$width * $height / 40000.0}]]
writeall force
gds write bias_iso.gds
} message]} {
    puts stderr "bias_iso.tcl: $message"
    exit 1
}
quit -noprompt
