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

# Leaf with its frame's lower-left corner at x y, mirrored left to right if
# asked. Its GDS must lie within its drawn size, give or take the implants
# that reach past a leaf's edge, so a leaf that has grown stops the script.
proc macro_place {cell x y width height {mirror 0}} {
    macro_box $x $y $x $y
    getcell $cell child 0 0
    if {$mirror} {
        lassign [box values] llx - urx -
        set left  [expr {$llx / 200.0 - $x}]
        set right [expr {$x + $width - $urx / 200.0}]
        sideways
        lassign [box values] llx - - -
        move e [macro_um [expr {$x + $right - $llx / 200.0}]]um
        lassign [box values] llx lly urx ury
    }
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

# Via of a given type inside a metal box, inset on every side
proc macro_via {via inset llx lly urx ury} {
    macro_paint $via [expr {$llx + $inset}] [expr {$lly + $inset}] \
        [expr {$urx - $inset}] [expr {$ury - $inset}]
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
set driver_size {57.40 54.80}
set load_size   {46.00 67.00}
set iso_size    {5.00 47.89}

# Driver pads in its own frame: bottom and top of each metal2 pad, outputs
# on its right edge and en, hg, wu and mg on its left edge. vdd is its
# metal3 band along the top, vss its metal3 sheet along the bottom.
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
    mg      {46.35 47.35}
    mid_n   {43.35 44.35}
}
set driver_vdd {51.8 54.8}

# Supply vias on the driver, in its own frame: vss on its sheet beside the
# output pads, clear of its capacitor plate on metal4, and vdd on its band
set driver_vss_via {48.0 10.0 55.0 36.0}
set driver_vdd_via {29.5 52.0 35.5 54.6}

# Load pins on its top edge, in its own frame: x range
set load_pins {
    spoil {11.85 12.35}
    mid_n {15.75 16.25}
    vdd   {25.00 28.00}
    vss   {29.00 32.00}
}

# Core ports used, in its own frame
set core_out        {176.50 38.50 176.95 40.70}
set core_wake       {171.34 36.60 176.95 37.20}
set core_vss_left   {37.7 41.5}
set core_ibias      {52.1 53.1}
set core_enable     {18.61 19.61}

# Metal4 top plates of the core's bypass caps, which end at y 82.0, with
# the x where each line drops onto its own cap
set plate_top  82.0
set cg_hi_drop {38.5 41.5}
set cg_lo_drop {94.5 97.5}

# Metal5 supply sheets of the core above its bypass caps: x range of the
# part that each strap lands on, and the bottom of the straps
set core_vss_sheet {24.0 74.0}
set core_vdd_sheet {118.0 166.0}
set sheet_y        88.0

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------
# The core and the load sit on the macro's bottom edge, so the core's rfin
# and src plates and the load's out band are pins where they end. The load
# stands beside the core's out port, and the driver, mirrored so that its
# inputs face the macro's right edge, stands on the load. The isolation
# resistor stands at the left edge, next to the core's gate and ibias ports,
# and IBIAS comes in there. The driver's outputs drop in a channel between
# the core's bank and the driver, and those bound for the left cross the
# core between its bypass caps and its bank, where it has no wiring.
#
# The resistor stands 1.25 um off the core, the spacing of metal3 to the
# core's MIM bottom plates. The driver stands 0.2 um past the core's frame,
# so the wake column keeps 0.4 um from the driver's metal3 sheet, and the
# load 1.45 um further, to keep the wake column off the load's out band.
set iso_x   0.4
set iso_y   23.6925
set core_x  [expr {$iso_x + [lindex $iso_size 0] + 1.25}]
set core_y  0.0
set iso_right [expr {$iso_x + [lindex $iso_size 0]}]
set driver_x [expr {$core_x + 177.15}]
set load_x  [expr {$driver_x + 1.45}]
set load_y  0.0
set driver_y [expr {$load_y + [lindex $load_size 1] + 2.3}]

# Channel columns on metal3 (core frame x, width 0.33) from west to east.
# A line that turns west lower down stands further east, so no turn
# crosses another column.
set column_width 0.33
set columns {
    cg_hi   172.40
    cg_lo   173.03
    enable  173.66
    disable 174.29
    mid_n   174.92
    spoil   175.55
    wake    176.40
}

# Runs across the core: bottom edge and height. cg_hi and cg_lo on metal3
# between the bypass caps and the bank, 1.2 um clear of the caps' bottom
# plates, and enable and disable on metal2 under the caps' ground plates.
set cg_hi_run   {85.30 0.60}
set cg_lo_run   {83.90 0.60}
set enable_run  {77.00 0.60}
set disable_run {75.00 0.60}

# Drops of enable at the left edge and of disable in the gap beside the
# isolation resistor: x and width. disable turns west below the resistor.
set enable_drop  {0.0 0.6}
set disable_drop [list [expr {$iso_right + 0.3}] 0.4]
set disable_low  {21.0 21.6}

# Turns above the load's top edge onto its pins
set load_top  [expr {$load_y + [lindex $load_size 1]}]
set spoil_run [list [expr {$load_top + 0.40}] 0.40]
set mid_n_run [list [expr {$load_top + 1.30}] 0.40]

# Supply straps: the core's own straps up to the top edge, vss across the
# bank's top on metal4 to the driver, vdd on metal5 to the driver's band
set core_top    [expr {$core_y + [lindex $core_size 1]}]
set vss_run     [list [expr {$core_top - 20.0}] 8.0]
set vdd_drop    {24.8 28.2}

load cicada_macro -silent
macro_place cicada_core $core_x   $core_y   {*}$core_size
macro_place cicada_load $load_x   $load_y   {*}$load_size
macro_place mode_driver $driver_x $driver_y {*}$driver_size 1
macro_place bias_iso    $iso_x    $iso_y    {*}$iso_size

set driver_width [lindex $driver_size 0]
set macro_right  [expr {max($driver_x + $driver_width, $load_x + [lindex $load_size 0])}]

# Driver pad in macro coordinates, bottom and top
proc driver_pad {pins net} {
    global driver_y
    lassign [dict get $pins $net] y0 y1
    return [list [expr {$driver_y + $y0}] [expr {$driver_y + $y1}]]
}

# Driver frame box in macro coordinates, the driver being mirrored
proc driver_box {llx lly urx ury} {
    global driver_x driver_y driver_width
    return [list [expr {$driver_x + $driver_width - $urx}] [expr {$driver_y + $lly}] \
        [expr {$driver_x + $driver_width - $llx}] [expr {$driver_y + $ury}]]
}

proc column {net} {
    global columns column_width core_x
    set x0 [expr {$core_x + [dict get $columns $net]}]
    return [list $x0 [expr {$x0 + $column_width}]]
}

proc load_pin {net} {
    global load_pins load_x
    lassign [dict get $load_pins $net] x0 x1
    return [list [expr {$load_x + $x0}] [expr {$load_x + $x1}]]
}

# ----------------------------------------------------------------------------
# Driver outputs into the channel
# ----------------------------------------------------------------------------
# Each output leaves its pad on metal2 and turns down on metal3 in its own
# column, so the pad lines pass under the columns of the pads above them.
foreach {net -} $columns {
    lassign [driver_pad $driver_pins $net] pad_y0 pad_y1
    lassign [column $net] x0 x1
    macro_paint m2 $x0 $pad_y0 $driver_x $pad_y1
    macro_paint m3 $x0 [expr {$pad_y0 + 0.15}] $x1 [expr {$pad_y1 - 0.15}]
    macro_via via2 0.025 $x0 [expr {$pad_y0 + 0.15}] $x1 [expr {$pad_y1 - 0.15}]
}

# ----------------------------------------------------------------------------
# cg_hi and cg_lo onto the core's bypass caps
# ----------------------------------------------------------------------------
# Each runs west on metal3 above the caps, climbs to metal4 and drops onto
# the top plate of its own cap, which the core joins to its port.
foreach net {cg_hi cg_lo} {
    lassign [column $net] x0 x1
    lassign [set ${net}_run] run_y0 height
    set run_y1 [expr {$run_y0 + $height}]
    lassign [set ${net}_drop] drop_x0 drop_x1
    set drop_x0 [expr {$core_x + $drop_x0}]
    set drop_x1 [expr {$core_x + $drop_x1}]
    set pad_y1 [lindex [driver_pad $driver_pins $net] 1]
    macro_paint m3 $x0 $run_y0 $x1 [expr {$pad_y1 - 0.15}]
    macro_paint m3 $drop_x0 $run_y0 $x1 $run_y1
    macro_paint m3 $drop_x0 [expr {$run_y0 - 0.1}] $drop_x1 [expr {$run_y1 + 0.1}]
    macro_paint m4 $drop_x0 [expr {$core_y + $plate_top - 0.5}] $drop_x1 [expr {$run_y1 + 0.1}]
    macro_via via3 0.1 $drop_x0 [expr {$run_y0 - 0.1}] $drop_x1 [expr {$run_y1 + 0.1}]
    set ${net}_net [list $drop_x0 $run_y0 [expr {$drop_x1 + 2.0}] $run_y1]
}

# ----------------------------------------------------------------------------
# enable and disable
# ----------------------------------------------------------------------------
# Both run west on metal2 under the bypass caps. disable drops in the gap
# between the isolation resistor and the core and ends in the resistor's
# bottom pin. enable runs on over the resistor, meets its top pin, drops at
# the macro's left edge and ends in the core's enable port.
foreach net {enable disable} {
    lassign [column $net] x0 x1
    lassign [set ${net}_run] run_y0 height
    set run_y1 [expr {$run_y0 + $height}]
    set pad_y1 [lindex [driver_pad $driver_pins $net] 1]
    macro_paint m3 $x0 $run_y0 $x1 [expr {$pad_y1 - 0.15}]
    macro_paint m2 [lindex [set ${net}_drop] 0] $run_y0 [expr {$x1 + 0.05}] $run_y1
    macro_via via2 0.025 $x0 $run_y0 $x1 $run_y1
    set ${net}_net [list [expr {$core_x + 100.0}] $run_y0 [expr {$core_x + 102.0}] $run_y1]
}

# Pins of the isolation resistor, in macro coordinates: disable at its
# bottom edge, enable on metal4 at its top edge
set iso_top     [expr {$iso_y + [lindex $iso_size 1]}]
set iso_disable [list [expr {$iso_x + 0.5}] [expr {$iso_x + 1.2}]]
set iso_enable  [list [expr {$iso_x + 1.32}] [expr {$iso_x + 2.42}]]

# enable onto the resistor's top pin
lassign $iso_enable x0 x1
lassign $enable_run run_y0 height
set run_y1 [expr {$run_y0 + $height}]
macro_paint m4 $x0 [expr {$iso_top - 1.0}] $x1 [expr {$run_y1 + 0.2}]
macro_paint m3 $x0 [expr {$run_y0 - 0.2}] $x1 [expr {$run_y1 + 0.2}]
macro_paint m2 $x0 [expr {$run_y0 - 0.2}] $x1 [expr {$run_y1 + 0.2}]
macro_via via2 0.1 $x0 [expr {$run_y0 - 0.2}] $x1 [expr {$run_y1 + 0.2}]
macro_via via3 0.1 $x0 [expr {$run_y0 - 0.2}] $x1 [expr {$run_y1 + 0.2}]

# enable turns east on metal3 below the resistor and steps down to metal2
# 2.4 um short of the core, clear of the core's MIM plate on metal3.
lassign $enable_drop x0 width
set x1 [expr {$x0 + $width}]
lassign $core_enable y0 y1
set y0 [expr {$core_y + $y0}]
set y1 [expr {$core_y + $y1}]
set via_x0 [expr {$core_x - 3.0}]
set via_x1 [expr {$core_x - 2.4}]
macro_paint m2 $x0 $y0 $x1 $run_y0
macro_paint m3 $x0 $y0 $via_x1 $y1
macro_via via2 0.06 $x0 $y0 $x1 $y1
macro_via via2 0.06 $via_x0 $y0 $via_x1 $y1
macro_paint m2 $via_x0 $y0 [expr {$core_x + 0.6}] $y1

# disable turns west on metal2 below the resistor and rises onto its pin
lassign $disable_drop x0 width
set x1 [expr {$x0 + $width}]
lassign $disable_low y0 y1
lassign $iso_disable pin_x0 pin_x1
macro_paint m2 $x0 $y0 $x1 [lindex $disable_run 0]
macro_paint m2 $pin_x0 $y0 $x1 $y1
macro_paint m3 $pin_x0 $y0 $pin_x1 [expr {$iso_y + 0.6}]
macro_via via2 0.06 $pin_x0 $y0 $pin_x1 $y1

# ----------------------------------------------------------------------------
# Isolation resistor to the core, and IBIAS
# ----------------------------------------------------------------------------
set gate_strap [list [expr {$iso_x + 4.0}] [expr {$iso_y + 2.2}] [expr {$core_x + 0.6}] [expr {$iso_y + 4.6}]]
macro_paint m4 {*}$gate_strap
lassign $core_ibias y0 y1
macro_paint m4 $iso_right [expr {$core_y + $y0}] [expr {$core_x + 0.6}] [expr {$core_y + $y1}]

# vss of the resistor's ring to the core's vss port
lassign $core_vss_left y0 y1
macro_paint m3 [expr {$iso_x + 2.5}] [expr {$core_y + $y0}] [expr {$core_x + 0.6}] [expr {$core_y + $y1}]

# IBIAS comes in from the left edge on metal4, straight onto the resistor's
# upper pad, over the enable column.
set ibias_y [list [expr {$iso_y + 27.855}] [expr {$iso_y + 29.96}]]
macro_paint m4 0.0 [lindex $ibias_y 0] [expr {$iso_x + 3.0}] [lindex $ibias_y 1]

# ----------------------------------------------------------------------------
# Core to load
# ----------------------------------------------------------------------------
# out leaves the core's port on metal3 and rises onto the load's band, which
# abuts it. wake passes under it on metal2 in its own column, once and at
# right angles, because the core has wake next to out on its right edge.
lassign $core_out x0 y0 - y1
set out_y0 [expr {$core_y + $y0}]
set out_y1 [expr {$core_y + $y1}]
macro_paint m3 [expr {$core_x + $x0}] $out_y0 [expr {$load_x + 1.6}] $out_y1
macro_via via3 0.1 [expr {$load_x + 0.2}] $out_y0 [expr {$load_x + 1.6}] $out_y1

lassign [column wake] x0 x1
lassign $core_wake - wake_y0 - wake_y1
set wake_y0 [expr {$core_y + $wake_y0}]
set wake_y1 [expr {$core_y + $wake_y1}]
set step_y [expr {$out_y1 + 0.3}]
set pad_y1 [lindex [driver_pad $driver_pins wake] 1]
macro_paint m3 $x0 $step_y $x1 [expr {$pad_y1 - 0.15}]
macro_paint m2 $x0 [expr {$wake_y0 - 0.1}] $x1 [expr {$step_y + 0.7}]
macro_via via2 0.025 $x0 $step_y $x1 [expr {$step_y + 0.6}]
macro_via via2 0.025 $x0 $wake_y0 $x1 $wake_y1

# ----------------------------------------------------------------------------
# spoil and mid_n onto the load
# ----------------------------------------------------------------------------
# Both turn east on metal2 just above the load's top edge and drop onto
# its pins. spoil turns lower, so neither turn crosses the other's drop.
foreach net {spoil mid_n} {
    lassign [column $net] x0 x1
    lassign [set ${net}_run] run_y0 height
    set run_y1 [expr {$run_y0 + $height}]
    lassign [load_pin $net] pin_x0 pin_x1
    set pad_y1 [lindex [driver_pad $driver_pins $net] 1]
    macro_paint m3 $x0 $run_y0 $x1 [expr {$pad_y1 - 0.15}]
    macro_paint m2 [expr {$x0 - 0.05}] $run_y0 $pin_x1 $run_y1
    macro_paint m2 $pin_x0 [expr {$load_top - 0.5}] $pin_x1 $run_y1
    macro_via via2 0.025 $x0 $run_y0 $x1 $run_y1
    set ${net}_net [list $x0 [expr {$run_y1 + 2.0}] $x1 [expr {$run_y1 + 4.0}]]
}

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------
# VSS and VDD come down from their pins on the top edge over the core's
# bank, which has no metal5, and land on the core's own metal5 sheets above
# its bypass caps.
foreach {net sheet} [list vss $core_vss_sheet vdd $core_vdd_sheet] {
    lassign $sheet x0 x1
    macro_paint m5 [expr {$core_x + $x0}] [expr {$core_y + $sheet_y}] [expr {$core_x + $x1}] $core_top
}

# vss to the driver: metal4 across the bank's top, where the bank has no
# metal4, then down over the driver's output side onto its sheet
lassign $core_vss_sheet x0 x1
lassign $vss_run run_y0 height
set run_y1 [expr {$run_y0 + $height}]
lassign [driver_box {*}$driver_vss_via] via_x0 via_y0 via_x1 via_y1
macro_paint m4 [expr {$core_x + $x0}] $run_y0 $via_x1 $run_y1
macro_via via4 0.4 [expr {$core_x + $x0}] $run_y0 [expr {$core_x + $x1}] $run_y1
macro_paint m4 $via_x0 $via_y0 $via_x1 $run_y1
macro_via via3 0.2 $via_x0 $via_y0 $via_x1 $via_y1

# vss of the load: its metal2 pin up to the driver's sheet on metal3
lassign [load_pin vss] x0 x1
macro_paint m3 [expr {$x0 + 0.2}] [expr {$load_top - 1.0}] [expr {$x1 - 0.2}] [expr {$driver_y + 1.0}]
macro_via via2 0.1 [expr {$x0 + 0.2}] [expr {$load_top - 1.0}] [expr {$x1 - 0.2}] [expr {$load_top - 0.1}]

# vdd to the driver's band, and on over the driver down to the load's pin
lassign [driver_box {*}$driver_vdd_via] via_x0 via_y0 via_x1 via_y1
lassign $core_vdd_sheet - x1
lassign $vdd_drop drop_x0 drop_x1
set drop_x0 [expr {$load_x + $drop_x0}]
set drop_x1 [expr {$load_x + $drop_x1}]
set band_y0 [expr {$driver_y + [lindex $driver_vdd 0]}]
set band_y1 [expr {$driver_y + [lindex $driver_vdd 1]}]
macro_paint m5 [expr {$core_x + $x1 - 4.0}] $band_y0 [expr {max($via_x1, $drop_x1)}] $band_y1
macro_paint m4 $via_x0 $via_y0 $via_x1 $via_y1
macro_via via3 0.1 $via_x0 $via_y0 $via_x1 $via_y1
macro_via via4 0.3 $via_x0 $via_y0 $via_x1 $via_y1
macro_paint m5 $drop_x0 [expr {$load_top - 2.0}] $drop_x1 $band_y1
lassign [load_pin vdd] x0 x1
macro_via via4 0.2 $x0 [expr {$load_top - 2.0}] $x1 $load_top

# ----------------------------------------------------------------------------
# Pins and inner nets
# ----------------------------------------------------------------------------
# Pins are in the schematic's order. The driver's inputs face the right
# edge, mirrored.
lassign $core_vss_sheet vss_x0 vss_x1
lassign $core_vdd_sheet vdd_x0 vdd_x1
macro_pin RFIN  metal5 [expr {$core_x + 1.0}] $core_y [expr {$core_x + 55.0}] [expr {$core_y + 2.0}]
macro_pin RFOUT metal4 $load_x $load_y [expr {$load_x + 4.0}] [expr {$load_y + 2.0}]
foreach net {HG MG WU EN} {
    lassign [driver_pad $driver_pins [string tolower $net]] y0 y1
    macro_paint m2 [expr {$driver_x + $driver_width - 1.0}] $y0 $macro_right $y1
    macro_pin $net metal2 [expr {$macro_right - 1.0}] $y0 $macro_right $y1
}
macro_pin IBIAS metal4 0.0 [lindex $ibias_y 0] 1.0 [lindex $ibias_y 1]
macro_pin src   metal5 [expr {$core_x + 115.8}] $core_y [expr {$core_x + 169.065}] [expr {$core_y + 3.0}]
macro_pin VDD   metal5 [expr {$core_x + $vdd_x0}] [expr {$core_top - 2.0}] [expr {$core_x + $vdd_x1}] $core_top
macro_pin VSS   metal5 [expr {$core_x + $vss_x0}] [expr {$core_top - 2.0}] [expr {$core_x + $vss_x1}] $core_top

# Directions and uses for the LEF, as the blackbox declares them
foreach {name class use} {
    RFIN  input  analog
    RFOUT output analog
    HG    input  signal
    MG    input  signal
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

macro_net gate    metal4 {*}$gate_strap
macro_net enable  metal2 {*}$enable_net
macro_net disable metal2 {*}$disable_net
macro_net cg_hi   metal3 {*}$cg_hi_net
macro_net cg_lo   metal3 {*}$cg_lo_net
lassign [column wake] x0 x1
macro_net wake    metal3 $x0 [expr {$core_y + 60.0}] $x1 [expr {$core_y + 62.0}]
macro_net spoil   metal3 {*}$spoil_net
macro_net mid_n   metal3 {*}$mid_n_net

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
