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
foreach leaf {cicada_core mode_driver cicada_load bias_iso} {
    gds read ../$leaf.gds
}

# Leaf sizes (um), as their scripts print them
set core_size   {176.95 264.40}
set driver_size {47.50 54.80}
set load_size   {46.00 59.00}
set iso_size    {5.00 47.89}

# Driver pins in its own frame: bottom and top of each metal2 pad on its
# right edge, and of hg and wu on its left edge. vdd is its metal3 band
# along the top, vss its metal3 sheet below y 42.1.
set driver_pins {
    cg_lo   {44.55 45.55}
    cg_hi   {45.75 46.75}
    wake    {46.95 47.95}
    spoil   {48.15 49.15}
    enable  {49.35 50.35}
    disable {50.55 51.55}
    en      {47.55 48.55}
    hg      {48.75 49.75}
    wu      {49.95 50.95}
}
set driver_vdd {51.8 54.8}
set driver_vss_top 42.1

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------
# The core and the load sit on the macro's bottom edge, so the core's rfin
# and src plates and the load's out band are pins where they end. The load
# stands beside the core's out port. The driver faces the core's left edge
# from the macro's left edge, and the isolation resistor stands next to the
# core's gate and ibias ports. wake and spoil run up between the driver and
# the core, over the core's top, and down on the right.
set driver_x 0.0
set driver_y 0.0
set core_x   69.5
set core_y   0.0
set iso_x    63.0
set iso_y    23.6925
set load_x   [expr {$core_x + 181.0}]
set load_y   0.0

# Columns between the driver and the core, left to right: x and width
set left_enable  {47.8 0.6}
set left_disable {48.9 0.6}
set left_vdd     {50.5 2.0}
set left_vss     {50.5 5.0}
set left_spoil   {54.0 0.6}
set left_wake    {55.5 0.6}
set cg_lo_via    {57.0 1.0}
set cg_hi_via    {58.7 1.0}
set ibias_x      {60.5 1.0}

# Columns on the right
set right_wake  [list [expr {$core_x + 179.3}] 0.6]
set right_spoil [list [expr {$load_x + 11.85}] 0.5]
set right_vdd   [list [expr {$load_x + 24.0}] 5.0]
set right_vss   [list [expr {$load_x + 31.5}] 5.0]

# Lines over the core's top: bottom edge and height. wake and spoil nest,
# wake inside; vdd on metal4 and vss on metal5 share one band.
set top_y     [expr {$core_y + [lindex $core_size 1]}]
set wake_y    [list [expr {$top_y + 1.6}] 0.6]
set spoil_y   [list [expr {$top_y + 3.0}] 0.6]
set supply_y  [list [expr {$top_y + 4.6}] 6.0]
set macro_top [expr {$top_y + 10.6}]

# The left vdd comes down onto the driver's band here
set driver_vdd_drop {20.0 30.0}

load cicada_macro -silent
macro_place mode_driver $driver_x $driver_y {*}$driver_size
macro_place cicada_core $core_x   $core_y   {*}$core_size
macro_place cicada_load $load_x   $load_y   {*}$load_size
macro_place bias_iso    $iso_x    $iso_y    {*}$iso_size

set driver_right [expr {$driver_x + [lindex $driver_size 0]}]
set iso_right    [expr {$iso_x + [lindex $iso_size 0]}]
set macro_right  [expr {$load_x + [lindex $load_size 0]}]

# Driver pad, in macro coordinates
proc driver_pad {net} {
    global driver_pins driver_y
    lassign [dict get $driver_pins $net] y0 y1
    return [list [expr {$driver_y + $y0}] [expr {$driver_y + $y1}]]
}

# ----------------------------------------------------------------------------
# Driver to core
# ----------------------------------------------------------------------------
# cg_lo and cg_hi leave the driver on metal2 in the opposite order to the
# core's ports, so each rises to metal4 at its own via and cg_lo turns up
# past cg_hi. cg_lo stays 0.4 um below the isolation resistor's ibias pad.
lassign [driver_pad cg_lo] y0 y1
lassign $cg_lo_via x0 width
set x1 [expr {$x0 + $width}]
macro_paint m2 $driver_right $y0 $x1 $y1
macro_paint via2 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
macro_paint via3 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
macro_paint m4 $x0 $y0 $x1 [expr {$core_y + 51.15}]
macro_paint m4 $x0 [expr {$core_y + 48.7}] [expr {$core_x + 1.0}] [expr {$core_y + 51.15}]
set cg_lo_net [list $x0 [expr {$core_y + 48.7}] [expr {$x0 + 1.0}] [expr {$core_y + 51.15}]]

lassign [driver_pad cg_hi] y0 y1
lassign $cg_hi_via x0 width
set x1 [expr {$x0 + $width}]
macro_paint m2 $driver_right $y0 $x1 $y1
macro_paint via2 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
macro_paint via3 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
macro_paint m4 $x0 [expr {$core_y + 45.5}] [expr {$core_x + 1.0}] [expr {$core_y + 47.5}]
set cg_hi_net [list $x0 [expr {$core_y + 45.5}] [expr {$x0 + 1.0}] [expr {$core_y + 47.5}]]

# ----------------------------------------------------------------------------
# Isolation resistor to the core
# ----------------------------------------------------------------------------
set gate_strap [list [expr {$iso_x + 4.0}] [expr {$iso_y + 2.2}] [expr {$core_x + 1.0}] [expr {$iso_y + 4.6}]]
macro_paint m4 {*}$gate_strap
macro_paint m4 $iso_right [expr {$core_y + 52.1}] [expr {$core_x + 1.0}] [expr {$core_y + 53.1}]

# IBIAS comes up from the bottom edge on metal2, clear of the driver's
# lines, and meets the resistor's upper pad on metal4.
lassign $ibias_x x0 width
set x1 [expr {$x0 + $width}]
set pad_y0 [expr {$iso_y + 27.855}]
set pad_y1 [expr {$iso_y + 29.96}]
macro_paint m2 $x0 $core_y $x1 $pad_y1
macro_paint via2 [expr {$x0 + 0.1}] [expr {$pad_y0 + 0.2}] [expr {$x1 - 0.1}] [expr {$pad_y1 - 0.2}]
macro_paint via3 [expr {$x0 + 0.1}] [expr {$pad_y0 + 0.2}] [expr {$x1 - 0.1}] [expr {$pad_y1 - 0.2}]
macro_paint m4 $x0 $pad_y0 [expr {$iso_x + 3.0}] $pad_y1

# ----------------------------------------------------------------------------
# enable and disable
# ----------------------------------------------------------------------------
# Both leave the driver's top pads, above wake and spoil, so they drop on
# metal4 in their own columns beside the driver, over every line that leaves
# it, and run right on metal4 under the isolation resistor. disable rises on
# metal3 to the resistor's disable pin. enable goes on, down to metal2, into
# the core's enable port, and meets the resistor's enable pin at its top edge
# from above. The via pads stop 0.1 um short of the top pads' upper edge,
# clear of the driver's vdd strap.
set enable_y  {18.61 19.61}
set disable_y {20.2 20.8}
foreach net {enable disable} {
    lassign [driver_pad $net] pad_y0 pad_y1
    lassign [set left_$net] x0 width
    set x1 [expr {$x0 + $width}]
    lassign [set ${net}_y] line_y0 line_y1
    set top [expr {$pad_y1 - 0.1}]
    macro_paint m2 $driver_right $pad_y0 $x1 $pad_y1
    macro_paint m3 $x0 $pad_y0 $x1 $top
    macro_paint via2 [expr {$x0 + 0.1}] [expr {$pad_y0 + 0.2}] [expr {$x1 - 0.1}] [expr {$top - 0.2}]
    macro_paint via3 [expr {$x0 + 0.1}] [expr {$pad_y0 + 0.2}] [expr {$x1 - 0.1}] [expr {$top - 0.2}]
    macro_paint m4 $x0 $line_y0 $x1 $top
}

# Pins of the isolation resistor, in macro coordinates: disable at its
# bottom edge, enable on metal4 at its top edge
set iso_top     [expr {$iso_y + [lindex $iso_size 1]}]
set iso_disable [list [expr {$iso_x + 0.5}] [expr {$iso_x + 1.2}]]
set iso_enable  [list [expr {$iso_x + 1.32}] [expr {$iso_x + 2.42}]]
set enable_via  [list [expr {$core_x - 3.0}] [expr {$core_x - 2.4}]]

lassign $disable_y y0 y1
lassign $iso_disable x0 x1
macro_paint m4 [lindex $left_disable 0] $y0 $x1 $y1
macro_paint via3 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
macro_paint m3 $x0 $y0 $x1 [expr {$iso_y + 0.6}]

lassign $enable_y y0 y1
lassign $enable_via via_x0 via_x1
macro_paint m4 [lindex $left_enable 0] $y0 $via_x1 $y1
macro_paint m3 $via_x0 $y0 $via_x1 $y1
macro_paint via3 [expr {$via_x0 + 0.1}] [expr {$y0 + 0.2}] [expr {$via_x1 - 0.1}] [expr {$y1 - 0.2}]
macro_paint via2 [expr {$via_x0 + 0.1}] [expr {$y0 + 0.2}] [expr {$via_x1 - 0.1}] [expr {$y1 - 0.2}]
macro_paint m2 $via_x0 $y0 [expr {$core_x + 1.0}] $y1
set enable_net [list $via_x0 $y0 $via_x1 $y1]

# The enable column rises past the driver's top, runs right above the
# resistor and comes down onto its pad. Above y 55 the macro is clear between
# the column and the resistor on metal4.
lassign $left_enable x0 width
lassign $iso_enable pad_x0 pad_x1
set line_y0 [expr {$iso_top + 0.4}]
set line_y1 [expr {$line_y0 + 1.0}]
macro_paint m4 $x0 [lindex [driver_pad enable] 0] [expr {$x0 + $width}] $line_y1
macro_paint m4 $x0 $line_y0 $pad_x1 $line_y1
macro_paint m4 $pad_x0 [expr {$iso_top - 1.0}] $pad_x1 $line_y1

# ----------------------------------------------------------------------------
# Left supplies
# ----------------------------------------------------------------------------
# vss joins the driver's sheet, the isolation resistor's ring and the
# core's vss port on one metal3 strap below the driver's pads.
set vss_y0 [expr {$core_y + 37.7}]
set vss_y1 [expr {$core_y + 41.5}]
macro_paint m3 [expr {$driver_right - 1.0}] $vss_y0 [expr {$core_x + 1.0}] $vss_y1

# vdd leaves the driver's band on metal3, comes down beside the driver and
# rises to metal4 under the cg lines into the core's vdd port.
lassign $driver_vdd y0 y1
lassign $left_vdd x0 width
set x1 [expr {$x0 + $width}]
macro_paint m3 [expr {$driver_right - 1.0}] [expr {$driver_y + $y0}] $x1 [expr {$driver_y + $y1}]
macro_paint m3 $x0 [expr {$core_y + 42.0}] $x1 [expr {$driver_y + $y1}]
macro_paint via3 [expr {$x0 + 0.1}] [expr {$core_y + 42.1}] [expr {$x1 - 0.1}] [expr {$core_y + 43.9}]
macro_paint m4 $x0 [expr {$core_y + 41.7}] [expr {$core_x + 1.0}] [expr {$core_y + 44.0}]

# ----------------------------------------------------------------------------
# Core to load
# ----------------------------------------------------------------------------
# out leaves the core on metal3, rises to metal4 at once and meets the load's
# band 4 um away. wake passes under it on metal2: the core has wake next to
# out on its right edge and the driver on its left, so wake must cross out
# or the RFIN and src plates, and out is crossed once, at right angles.
set out_y0 [expr {$core_y + 38.5}]
set out_y1 [expr {$core_y + 40.7}]
macro_paint m3   [expr {$core_x + 176.5}] $out_y0 [expr {$core_x + 178.3}] $out_y1
macro_paint via3 [expr {$core_x + 177.2}] [expr {$out_y0 + 0.1}] \
    [expr {$core_x + 178.2}] [expr {$out_y1 - 0.1}]
macro_paint m4   [expr {$core_x + 177.1}] $out_y0 [expr {$load_x + 1.0}] $out_y1

# ----------------------------------------------------------------------------
# wake and spoil
# ----------------------------------------------------------------------------
# Each leaves the driver on metal2, rises in its own column to its own
# height over the core and comes down on the right, wake to the core's wake
# port and spoil to the load. spoil climbs to metal3 past the vdd riser, so
# the two lines never share a layer where they meet, whichever driver pad
# each starts from.
set wake_port_y0 [expr {$core_y + 36.6}]
set wake_port_y1 [expr {$core_y + 37.2}]
lassign $right_wake x0 width
set x1 [expr {$x0 + $width}]
macro_paint m3   [expr {$core_x + 176.5}] $wake_port_y0 $x1 $wake_port_y1
macro_paint via2 $x0 $wake_port_y0 $x1 $wake_port_y1

set spoil_via_x [expr {[lindex $left_vdd 0] + [lindex $left_vdd 1] + 0.6}]
set spoil_pin_y [expr {$load_y + 58.0}]
foreach {net layer} {wake m2 spoil m3} {
    lassign [driver_pad $net] pad_y0 pad_y1
    set stub_y0 [expr {$pad_y0 + 0.2}]
    set stub_y1 [expr {$pad_y1 - 0.2}]
    lassign [set left_$net] left width
    lassign [set right_$net] right -
    lassign [set ${net}_y] line_y0 height
    set line_y1 [expr {$line_y0 + $height}]
    set bottom [expr {$net eq "wake" ? $wake_port_y0 : $spoil_pin_y}]
    if {$layer eq "m2"} {
        macro_paint m2 $driver_right $stub_y0 [expr {$left + $width}] $stub_y1
    } else {
        macro_paint m2 $driver_right $stub_y0 [expr {$spoil_via_x + 0.6}] $stub_y1
        macro_paint via2 [expr {$spoil_via_x + 0.1}] [expr {$stub_y0 + 0.1}] \
            [expr {$spoil_via_x + 0.5}] [expr {$stub_y1 - 0.1}]
        macro_paint m3 $spoil_via_x $stub_y0 [expr {$left + $width}] $stub_y1
        macro_paint m2 [expr {$right - 0.15}] $bottom [expr {$right + $width + 0.15}] \
            [expr {$bottom + 1.0}]
        macro_paint via2 $right [expr {$bottom + 0.15}] [expr {$right + $width}] \
            [expr {$bottom + 0.85}]
        macro_paint m3 [expr {$right - 0.15}] $bottom [expr {$right + $width + 0.15}] \
            [expr {$bottom + 1.0}]
    }
    macro_paint $layer $left $stub_y0 [expr {$left + $width}] $line_y1
    macro_paint $layer $left $line_y0 [expr {$right + $width}] $line_y1
    macro_paint $layer $right $bottom [expr {$right + $width}] $line_y1
}

# ----------------------------------------------------------------------------
# Supply band over the core
# ----------------------------------------------------------------------------
# vdd on metal4 and vss on metal5 share the band over the core's top, and
# their pins are on its upper edge.
lassign $supply_y band_y0 height
set band_y1 [expr {$band_y0 + $height}]
lassign $driver_vdd_drop drop_x0 drop_x1
macro_paint m4 $drop_x0 $band_y0 [expr {[lindex $right_vdd 0] + [lindex $right_vdd 1]}] $band_y1
macro_paint m5 [lindex $left_vss 0] $band_y0 [expr {[lindex $right_vss 0] + [lindex $right_vss 1]}] $band_y1

# vdd down onto the driver's band
lassign $driver_vdd y0 y1
macro_paint m4 $drop_x0 [expr {$driver_y + $y0}] $drop_x1 $band_y1
macro_paint via3 [expr {$drop_x0 + 0.2}] [expr {$driver_y + $y0 + 0.2}] \
    [expr {$drop_x1 - 0.2}] [expr {$driver_y + $y1 - 0.2}]

# vss down beside the driver onto its metal3 strap
lassign $left_vss x0 width
set x1 [expr {$x0 + $width}]
macro_paint m5 $x0 [expr {$vss_y0 - 0.2}] $x1 $band_y1
macro_paint m4 $x0 $vss_y0 $x1 [expr {$vss_y1 - 0.2}]
macro_paint via4 [expr {$x0 + 0.3}] [expr {$vss_y0 + 0.3}] [expr {$x1 - 0.3}] [expr {$vss_y1 - 0.5}]
macro_paint via3 [expr {$x0 + 0.3}] [expr {$vss_y0 + 0.3}] [expr {$x1 - 0.3}] [expr {$vss_y1 - 0.5}]

# Right: vdd steps down to the width of the load's pin, clear of the load's
# own metal4 below it. vss runs from the load's metal2 pin to a via stack
# beside it, under the vss column.
lassign $right_vdd x0 width
macro_paint m4 $x0 [expr {$load_y + 59.5}] [expr {$x0 + $width}] $band_y1
macro_paint m4 [expr {$load_x + 25.0}] [expr {$load_y + 58.0}] [expr {$load_x + 28.0}] \
    [expr {$load_y + 60.0}]
lassign $right_vss x0 width
set stack [list [expr {$load_x + 32.8}] [expr {$load_y + 57.0}] [expr {$load_x + 35.8}] \
    [expr {$load_y + 59.0}]]
lassign $stack sx0 sy0 sx1 sy1
macro_paint m2 [expr {$load_x + 29.0}] $sy0 $sx1 $sy1
foreach layer {m3 m4} {
    macro_paint $layer {*}$stack
}
foreach via {via2 via3 via4} {
    macro_paint $via [expr {$sx0 + 0.2}] [expr {$sy0 + 0.2}] [expr {$sx1 - 0.2}] [expr {$sy1 - 0.2}]
}
macro_paint m5 $x0 $sy0 [expr {$x0 + $width}] $band_y1

# ----------------------------------------------------------------------------
# Pins and inner nets
# ----------------------------------------------------------------------------
# Pins are in the schematic's order.
lassign [driver_pad hg] hg_y0 hg_y1
lassign [driver_pad wu] wu_y0 wu_y1
lassign [driver_pad en] en_y0 en_y1
lassign $ibias_x x0 width
macro_pin RFIN  metal5 [expr {$core_x + 1.0}] $core_y [expr {$core_x + 55.0}] [expr {$core_y + 2.0}]
macro_pin RFOUT metal4 $load_x $load_y [expr {$load_x + 4.0}] [expr {$load_y + 2.0}]
macro_pin HG    metal2 $driver_x $hg_y0 [expr {$driver_x + 1.0}] $hg_y1
macro_pin WU    metal2 $driver_x $wu_y0 [expr {$driver_x + 1.0}] $wu_y1
macro_pin EN    metal2 $driver_x $en_y0 [expr {$driver_x + 1.0}] $en_y1
macro_pin IBIAS metal2 $x0 $core_y [expr {$x0 + $width}] [expr {$core_y + 2.0}]
macro_pin src   metal5 [expr {$core_x + 115.8}] $core_y [expr {$core_x + 169.065}] [expr {$core_y + 3.0}]
macro_pin VDD   metal4 $drop_x0 [expr {$band_y1 - 2.0}] [expr {$core_x + 60.0}] $band_y1
macro_pin VSS   metal5 [expr {$core_x + 80.0}] [expr {$band_y1 - 2.0}] [expr {$core_x + 160.0}] $band_y1
# Directions and uses for the LEF, as the blackbox declares them
foreach {name class use} {
    RFIN  input  analog
    RFOUT output analog
    HG    input  signal
    WU    input  signal
    EN    input  signal
    IBIAS input  analog
    src   inout  analog
    VDD   inout  power
    VSS   inout  ground
} {
    port $name class $class
    port $name use $use
}

macro_net gate  metal4 {*}$gate_strap
macro_net enable metal2 {*}$enable_net
macro_net disable metal3 [lindex $iso_disable 0] [expr {$iso_y - 1.0}] [lindex $iso_disable 1] \
    [expr {$iso_y + 0.6}]
macro_net cg_hi metal4 {*}$cg_hi_net
macro_net cg_lo metal4 {*}$cg_lo_net
lassign $left_wake x0 width
macro_net wake  metal2 $x0 [expr {$core_y + 60.0}] [expr {$x0 + $width}] [expr {$core_y + 62.0}]
lassign $left_spoil x0 width
macro_net spoil metal3 $x0 [expr {$core_y + 60.0}] [expr {$x0 + $width}] [expr {$core_y + 62.0}]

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
