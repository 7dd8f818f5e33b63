# ============================================================================
# bias_iso.tcl   isolation resistor, pass switch, bypass and gate clamp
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
# The clamp sits in a band below the resistor, beside the gate pad, with
# disable at the bottom edge. The resistor's ring, pads and vss tab keep
# their places above it. The bypass capacitor and the pass switch stand
# over the ring, and enable leaves at the top edge.
set width    5.0
set band     5.0
set device_y 2.6
set clamp_x  0.45
set diff_y0  [expr {$device_y + 0.44}]
set cap_x    0.42
set cap_y    31.0
set pass_x   1.5
set pass_y   44.5

# ----------------------------------------------------------------------------
# Clamp
# ----------------------------------------------------------------------------
set p [sky130::sky130_fd_pr__nfet_01v8_defaults]
dict set p w 0.42; dict set p l 0.15; dict set p nf 1; dict set p guard 0
iso_device sky130_fd_pr__nfet_01v8 MCLAMP $p $clamp_x $device_y

# The generator's upper gate contact is too small alone for metal1
iso_paint m1 [expr {$clamp_x + 0.22}] [expr {$device_y + 1.02}] [expr {$clamp_x + 0.51}] [expr {$device_y + 1.37}]

# gate: the clamp's drain and the resistor's lower head down to a bar that
# runs into the gate pad
set bar_y0 1.7
set bar_y1 2.1
set head_x0 0.88
set head_x1 1.47
set xs [iso_strip $clamp_x 1 $diff_y0 [expr {$diff_y0 + 0.42}]]
set bar_x0 [expr {$xs - 0.13}]
iso_paint m2 [expr {$head_x0 - 0.1}] $bar_y0 $head_x1 [expr {$band + 2.965}]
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

# vss: the clamp's source across and up to the ring's left side
set xs [expr {$clamp_x + 0.145}]
iso_paint m1 0.15 $diff_y0 [expr {$xs + 0.115}] [expr {$diff_y0 + 0.42}]
iso_paint m1 0.15 $diff_y0 0.4 [expr {$band + 0.6}]

iso_pin disable [expr {$clamp_x + 0.22}] [expr {$clamp_x + 0.51}] [expr {$device_y + 0.28}]

# ----------------------------------------------------------------------------
# Resistor
# ----------------------------------------------------------------------------
# One bar in a p-tap ring with metal1 on its sides. The lower head is gate,
# the upper head x, and both leave on metal2. The ibias pad beside the upper
# head is metal3 and metal4 only, so it stays apart from x.
set y0 $band
set p [sky130::sky130_fd_pr__res_high_po_0p69_defaults]
dict set p l 20; dict set p guard 1; dict set p viagl 100; dict set p viagr 100
iso_device sky130_fd_pr__res_high_po_0p69 iso_bar $p 0.0 $y0

# Heads in the bar's own frame, from its lower-left corner
foreach {low high} {0.86 2.965 22.855 24.96} {
    set low  [expr {$y0 + $low}]
    set high [expr {$y0 + $high}]
    iso_paint via1 $head_x0 [expr {$low + 0.1}] $head_x1 [expr {$high - 0.1}]
    iso_paint m2 [expr {$head_x0 - 0.1}] $low $head_x1 $high
}

set ibias_y0 [expr {$y0 + 22.855}]
set ibias_y1 [expr {$y0 + 24.96}]
iso_paint m3 2.4 $ibias_y0 $width $ibias_y1
iso_paint m4 2.4 $ibias_y0 $width $ibias_y1
iso_paint via3 2.5 [expr {$ibias_y0 + 0.1}] [expr {$width - 0.1}] [expr {$ibias_y1 - 0.1}]
iso_box [expr {$width - 1.0}] $ibias_y0 $width $ibias_y1
label ibias c metal4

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
# Bypass capacitor
# ----------------------------------------------------------------------------
# MCAP is three 12.5 um fingers of L = 1, gate contacted at the top only, so
# that a metal1 plate at the bottom joins its strips to the ring's metal1.
set p [sky130::sky130_fd_pr__nfet_01v8_defaults]
dict set p w 12.5; dict set p l 1; dict set p nf 3; dict set p guard 0; dict set p botc 0
iso_device sky130_fd_pr__nfet_01v8 MCAP $p $cap_x $cap_y

# vss plate over the ring's top edge
iso_paint m1 0.15 30.3 [expr {$cap_x + 4.13}] [expr {$cap_y + 0.25}]

# x: the gate contacts joined at the top, and the upper head's metal2 up
# onto them
set gate_y0 [expr {$cap_y + 12.79}]
set gate_y1 [expr {$cap_y + 13.02}]
iso_paint m1 [expr {$cap_x + 0.31}] $gate_y0 [expr {$cap_x + 3.85}] $gate_y1
iso_paint m1 [expr {$head_x0 - 0.1}] $gate_y0 [expr {$pass_x + 0.26}] [expr {$gate_y1 + 0.3}]
iso_paint via1 [expr {$head_x0 - 0.05}] [expr {$gate_y0 + 0.04}] [expr {$head_x1 - 0.05}] [expr {$gate_y1 + 0.26}]
iso_paint m2 [expr {$head_x0 - 0.1}] [expr {$y0 + 22.855}] $head_x1 [expr {$gate_y1 + 0.34}]

# ----------------------------------------------------------------------------
# Pass switch
# ----------------------------------------------------------------------------
# MPASS is contacted at the top only. Its left strip (x) drops on metal1 to
# the capacitor's gate bar, its right strip (ibias) reaches the metal3 riser
# from the ibias pad through metal2.
set p [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults]
dict set p w 2; dict set p l 0.15; dict set p nf 1; dict set p guard 0; dict set p botc 0
iso_device sky130_fd_pr__nfet_01v8_lvt MPASS $p $pass_x $pass_y

set pass_diff_y0 [expr {$pass_y + 0.13}]
set pass_diff_y1 [expr {$pass_y + 2.13}]
iso_paint m1 [expr {$pass_x + 0.03}] $gate_y0 [expr {$pass_x + 0.26}] $pass_diff_y1

# One finger puts the strips 0.44 apart, not at the pitch of iso_strip
set xs [expr {$pass_x + 0.585}]
set strip_y0 [expr {$pass_diff_y0 + 0.1}]
set strip_y1 [expr {$pass_diff_y1 - 0.4}]
iso_paint m1   [expr {$xs - 0.13}] $strip_y0 [expr {$xs + 0.13}] $strip_y1
iso_paint via1 [expr {$xs - 0.13}] [expr {$strip_y0 + 0.04}] [expr {$xs + 0.13}] [expr {$strip_y1 - 0.04}]
set riser_x0 3.4
iso_paint m2 [expr {$xs - 0.17}] [expr {$pass_diff_y0 + 0.02}] [expr {$width - 0.1}] [expr {$pass_diff_y1 - 0.32}]
iso_paint via2 [expr {$riser_x0 + 0.1}] [expr {$pass_diff_y0 + 0.12}] [expr {$width - 0.2}] [expr {$pass_diff_y1 - 0.42}]
iso_paint m3 $riser_x0 $ibias_y0 [expr {$width - 0.1}] [expr {$pass_diff_y1 - 0.32}]

# The ring's tap is too far from the pass switch for latch-up, so a tap
# beside it joins the capacitor's vss strip on metal1.
set tap_y0 [expr {$gate_y1 + 0.3}]
set tap_y1 [expr {$tap_y0 + 0.9}]
iso_paint psd  0.15 $tap_y0 0.6 $tap_y1
iso_paint psc  0.29 [expr {$tap_y0 + 0.12}] 0.46 [expr {$tap_y1 - 0.12}]
iso_paint li   0.29 [expr {$tap_y0 + 0.04}] 0.46 [expr {$tap_y1 - 0.04}]
iso_paint mcon 0.29 [expr {$tap_y0 + 0.12}] 0.46 [expr {$tap_y1 - 0.12}]
iso_paint m1   0.2  [expr {$cap_y + 12.3}] 0.49 [expr {$tap_y1 - 0.04}]
iso_paint m1   0.2  [expr {$cap_y + 12.3}] [expr {$cap_x + 0.26}] [expr {$cap_y + 12.63}]

# enable: the upper gate contact stacked up to a metal4 pad on the top edge
set contact_x [expr {$pass_x + 0.22}]
set contact_y [expr {$pass_y + 2.29}]
set top [expr {$contact_y + 1.1}]
iso_paint m1   [expr {$contact_x - 0.1}] $contact_y [expr {$contact_x + 0.4}] [expr {$contact_y + 0.65}]
iso_paint via1 [expr {$contact_x - 0.1}] [expr {$contact_y + 0.05}] [expr {$contact_x + 0.4}] [expr {$contact_y + 0.6}]
iso_paint m2   [expr {$contact_x - 0.15}] $contact_y [expr {$contact_x + 0.45}] [expr {$contact_y + 0.65}]
iso_paint via2 [expr {$contact_x - 0.1}] [expr {$contact_y + 0.05}] [expr {$contact_x + 0.4}] [expr {$contact_y + 0.6}]
iso_paint m3   [expr {$contact_x - 0.2}] $contact_y [expr {$contact_x + 0.5}] $top
iso_paint via3 [expr {$contact_x - 0.1}] [expr {$contact_y + 0.3}] [expr {$contact_x + 0.4}] [expr {$top - 0.1}]
iso_paint m4   [expr {$contact_x - 0.4}] [expr {$top - 1.0}] [expr {$contact_x + 0.7}] $top
iso_box [expr {$contact_x - 0.4}] [expr {$top - 1.0}] [expr {$contact_x + 0.7}] $top
label enable c metal4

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
