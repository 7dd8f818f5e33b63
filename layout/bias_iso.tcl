# ============================================================================
# bias_iso.tcl   bias isolation resistor layout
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

load bias_iso -silent

# ----------------------------------------------------------------------------
# Resistor
# ----------------------------------------------------------------------------
# One bar in a p-tap ring with metal1 on its sides. Each head is taken out
# of the ring on metal2 and up to a metal4 pad on the right edge, where the
# core's gate and ibias ports are met, gate below and ibias above.
set x0 0.0
set y0 0.0
set p [sky130::sky130_fd_pr__res_high_po_0p69_defaults]
dict set p l 20; dict set p guard 1; dict set p viagl 100; dict set p viagr 100
box [iso_um $x0]um [iso_um $y0]um [iso_um $x0]um [iso_um $y0]um
magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 iso_bar {*}$p
select cell iso_bar
move to [iso_um $x0]um [iso_um $y0]um
select clear

# Heads in the bar's own frame, from its lower-left corner
set head_x0  [expr {$x0 + 0.88}]
set head_x1  [expr {$x0 + 1.47}]
set right    [expr {$x0 + 4.0}]
set pad_x0   [expr {$x0 + 2.5}]
set pads {
    gate  0.86   2.965
    ibias 22.855 24.96
}

foreach {net low high} $pads {
    set low  [expr {$y0 + $low}]
    set high [expr {$y0 + $high}]
    iso_paint via1 $head_x0 [expr {$low + 0.1}] $head_x1 [expr {$high - 0.1}]
    iso_paint m2 [expr {$head_x0 - 0.1}] $low $right $high
    foreach via {via2 via3} {
        iso_paint $via $pad_x0 [expr {$low + 0.1}] [expr {$right - 0.1}] [expr {$high - 0.1}]
    }
    iso_paint m3 [expr {$pad_x0 - 0.1}] $low $right $high
    iso_paint m4 [expr {$pad_x0 - 0.1}] $low $right $high
    iso_box [expr {$right - 1.0}] $low $right $high
    label $net c metal4
}

# vss on a tab off the ring's right side, up to metal3
set ring_right [expr {$x0 + 2.2}]
set tab_y0 [expr {$y0 + 9.0}]
set tab_y1 [expr {$y0 + 15.0}]
iso_paint m1 [expr {$ring_right - 0.3}] $tab_y0 $right $tab_y1
foreach via {via1 via2} {
    iso_paint $via [expr {$ring_right + 0.3}] [expr {$tab_y0 + 0.2}] \
        [expr {$right - 0.1}] [expr {$tab_y1 - 0.2}]
}
iso_paint m3 [expr {$ring_right + 0.3}] $tab_y0 $right $tab_y1
iso_box [expr {$right - 1.0}] $tab_y0 $right $tab_y1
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
