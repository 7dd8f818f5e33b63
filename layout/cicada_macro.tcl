# ============================================================================
# cicada_macro.tcl   whole LNA macro, leaves placed and strapped
# ============================================================================
# Run headless from build/layout/cicada_macro by make layout, after the
# leaves. Each leaf is read from its own GDS one folder up.

if {[catch {
# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
# Coordinates are in um, snapped to the 0.005 um grid.
proc macro_um {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc macro_box {llx lly urx ury} {
    box [macro_um $llx]um [macro_um $lly]um [macro_um $urx]um [macro_um $ury]um
}

proc macro_paint {layer llx lly urx ury} {
    macro_box $llx $lly $urx $ury
    paint $layer
}

# Leaf with its origin at x y. Its GDS must lie within its drawn size, give
# or take the implants that reach past a leaf's edge, so a leaf that has
# grown stops the script.
proc macro_place {cell x y width height} {
    macro_box $x $y $x $y
    getcell $cell child 0 0
    lassign [box values] llx lly urx ury
    set frame [list [expr {$x - 0.2}] [expr {$y - 0.2}] \
        [expr {$x + $width + 0.2}] [expr {$y + $height + 0.2}]]
    if {$llx / 200.0 < [lindex $frame 0] || $lly / 200.0 < [lindex $frame 1] ||
        $urx / 200.0 > [lindex $frame 2] || $ury / 200.0 > [lindex $frame 3]} {
        error "$cell reaches past its frame $frame"
    }
    select clear
}

# Pin on the cell boundary, in the leaf's own metal under it
proc macro_pin {name layer llx lly urx ury} {
    macro_paint $layer $llx $lly $urx $ury
    label $name c $layer
    port make
}

# Name of an inner net, so that testbenches can probe it
proc macro_net {name layer llx lly urx ury} {
    macro_box $llx $lly $urx $ury
    label $name c $layer
}

# ----------------------------------------------------------------------------
# Leaves
# ----------------------------------------------------------------------------
# Generated device cells of different leaves may share a name, and Magic
# would then merge them, so every name read twice is made unique.
gds unique yes
foreach leaf {cicada_core cicada_load bias_iso} {
    gds read ../$leaf.gds
}

# Leaf sizes (um), as their scripts print them
set core_size {176.95 264.40}
set load_size {46.00 59.00}
set iso_size  {4.00 25.82}

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------
# The core sits on the macro's bottom edge, so its rfin plate and its src
# plate are pins where they are. The load stands beside the core's out port
# with its out band down to the bottom edge. The isolation resistor faces
# the core's gate and ibias ports. wake and spoil leave the driver, run over
# the core's top, and come down on the right.
set core_x  60.0
set core_y  0.0
set load_x  [expr {$core_x + 181.0}]
set load_y  0.0
set iso_x   [expr {$core_x - 8.0}]
set iso_y   28.6925

# Lines over the top, inner to outer: bottom edge and height of each
set top_y   [expr {$core_y + [lindex $core_size 1]}]
set wake_y  [list [expr {$top_y + 1.6}] 0.6]
set spoil_y [list [expr {$top_y + 3.0}] 0.6]
set vdd_y   [list [expr {$top_y + 4.6}] 5.0]
set vss_y   [list [expr {$top_y + 10.6}] 5.0]
set macro_top [expr {$top_y + 15.6}]

# Their columns on the right
set wake_x  [list [expr {$core_x + 179.3}] 0.6]
set spoil_x [list [expr {$load_x + 11.85}] 0.5]
set vdd_x   [list [expr {$load_x + 24.0}] 5.0]
set vss_x   [list [expr {$load_x + 29.5}] 5.0]

load cicada_macro -silent
macro_place cicada_core $core_x $core_y {*}$core_size
macro_place cicada_load $load_x $load_y {*}$load_size
macro_place bias_iso    $iso_x  $iso_y  {*}$iso_size

set macro_right [expr {$load_x + [lindex $load_size 0]}]

# ----------------------------------------------------------------------------
# Core to load
# ----------------------------------------------------------------------------
# out leaves the core on metal3, rises to metal4 at once and meets the load's
# band 4 um away. wake passes under it on metal2, the one crossing of an RF
# line by a digital one, because the core has wake beside out on its right
# edge and the driver stands on its left.
set out_y0 [expr {$core_y + 38.5}]
set out_y1 [expr {$core_y + 40.7}]
macro_paint m3   [expr {$core_x + 176.5}] $out_y0 [expr {$core_x + 178.3}] $out_y1
macro_paint via3 [expr {$core_x + 177.2}] [expr {$out_y0 + 0.1}] \
    [expr {$core_x + 178.2}] [expr {$out_y1 - 0.1}]
macro_paint m4   [expr {$core_x + 177.1}] $out_y0 [expr {$load_x + 1.0}] $out_y1

# wake from its port out to the riser
set wake_y0 [expr {$core_y + 36.6}]
set wake_y1 [expr {$core_y + 37.2}]
lassign $wake_x wake_left wake_width
set wake_right [expr {$wake_left + $wake_width}]
macro_paint m3   [expr {$core_x + 176.5}] $wake_y0 $wake_right $wake_y1
macro_paint via2 $wake_left $wake_y0 $wake_right $wake_y1

# ----------------------------------------------------------------------------
# Right-hand columns
# ----------------------------------------------------------------------------
# Each line rises from its leaf to its own height over the core and turns
# left there, so the four lines nest and never cross.
set layers {wake m2 spoil m2 vdd m4 vss m3}
set column_bottom [list wake $wake_y0 spoil [expr {$load_y + 58.0}] \
    vdd [expr {$load_y + 59.5}] vss [expr {$load_y + 58.0}]]
foreach {net layer} $layers {
    lassign [set ${net}_x] x0 width
    lassign [set ${net}_y] y0 height
    macro_paint $layer $x0 [dict get $column_bottom $net] [expr {$x0 + $width}] \
        [expr {$y0 + $height}]
}

# The vdd column steps down to the width of the load's pin, clear of the
# load's own metal4 below it. The load's vss pin is on metal2 under the
# metal3 column.
macro_paint m4 [expr {$load_x + 25.0}] [expr {$load_y + 58.0}] [expr {$load_x + 28.0}] \
    [expr {$load_y + 60.0}]
lassign $vss_x x0 width
macro_paint via2 [expr {$load_x + 29.1}] [expr {$load_y + 58.1}] \
    [expr {$load_x + 31.9}] [expr {$load_y + 58.9}]

# ----------------------------------------------------------------------------
# Isolation resistor to the core
# ----------------------------------------------------------------------------
set iso_right [expr {$iso_x + [lindex $iso_size 0]}]
macro_paint m4 $iso_right [expr {$iso_y + 0.86}] [expr {$core_x + 1.0}] [expr {$iso_y + 2.965}]
macro_paint m4 $iso_right [expr {$core_y + 52.1}] [expr {$core_x + 1.0}] [expr {$core_y + 53.1}]
macro_paint m3 $iso_right [expr {$iso_y + 9.0}] [expr {$core_x + 1.0}] [expr {$iso_y + 15.0}]

# ----------------------------------------------------------------------------
# Pins and inner nets
# ----------------------------------------------------------------------------
macro_pin RFIN  metal5 [expr {$core_x + 1.0}] $core_y [expr {$core_x + 55.0}] [expr {$core_y + 2.0}]
macro_pin RFOUT metal4 $load_x $load_y [expr {$load_x + 4.0}] [expr {$load_y + 2.0}]
macro_pin src   metal5 [expr {$core_x + 115.8}] $core_y [expr {$core_x + 169.065}] [expr {$core_y + 3.0}]

macro_net gate  metal4 $iso_right [expr {$iso_y + 0.86}] [expr {$core_x + 1.0}] [expr {$iso_y + 2.965}]
macro_net wake  metal2 $wake_left [expr {$wake_y1 + 2.0}] $wake_right [expr {$wake_y1 + 4.0}]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
lassign [box values] llx lly urx ury
set width  [expr {($urx - $llx) / 200.0}]
set height [expr {($ury - $lly) / 200.0}]
puts [format "macro size %.2f x %.2f um" $width $height]
puts [format "macro area %.0f um2" [expr {$width * $height}]]
writeall force
gds write cicada_macro.gds

# Abstract: the labelled ports as pins, every other shape as obstruction
lef write cicada_macro.lef -pinonly
} message]} {
    puts stderr "cicada_macro.tcl: $message"
    exit 1
}
quit -noprompt
