# ============================================================================
# cicada_core.tcl   LNA core layout, blocks placed and wired
# ============================================================================
# Run headless from build/layout/cicada_core by make layout. Each block is drawn by the
# proc of its own file into a cell of its own, lower-left corner at (0, 0),
# and returns its pins as a dict: net -> list of {layer llx lly urx ury} in um.

if {[catch {
# ----------------------------------------------------------------------------
# Drawing helpers, shared by the blocks
# ----------------------------------------------------------------------------
# Coordinates are in um, snapped to the 0.005 um grid.
proc core_um {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc core_box {llx lly urx ury} {
    box [core_um $llx]um [core_um $lly]um [core_um $urx]um [core_um $ury]um
}

proc core_paint {layer llx lly urx ury} {
    core_box $llx $lly $urx $ury
    paint $layer
}

# The kit's MIM array carries the FIXED_BBOX of one unit, so it lands off
# the box. Every device is moved to put its drawn lower-left corner at x y.
proc core_device {device name params x y} {
    box [core_um $x]um [core_um $y]um [core_um $x]um [core_um $y]um
    magic::gencell sky130::$device $name {*}$params
    select cell $name
    move to [core_um $x]um [core_um $y]um
    select clear
}

set here [file dirname [file normalize [info script]]]
source [file join $here stacked_row.tcl]
source [file join $here bypass.tcl]
source [file join $here bank.tcl]

proc build_block {cell draw} {
    load $cell -silent
    box values 0 0 0 0
    set pins [$draw]
    select top cell
    set size [box size]
    return [list $pins [expr {[lindex $size 0] / 200.0}] [expr {[lindex $size 1] / 200.0}]]
}

proc core_place {cell x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell
}

# Pin of a placed block in core coordinates
proc core_pin {pins net index x y} {
    lassign [lindex [dict get $pins $net] $index] layer llx lly urx ury
    return [list $layer [expr {$llx + $x}] [expr {$lly + $y}] [expr {$urx + $x}] [expr {$ury + $y}]]
}

# Vertical strap from the top of a lower pin to the bottom of an upper one,
# over their common width, with a via in the gap where the layers differ.
array set core_via {metal3-metal4 via3 metal4-metal3 via3 metal4-metal5 via4 metal5-metal4 via4}

proc core_strap {lower upper} {
    global core_via
    lassign $lower low_layer low_x0 - low_x1 low_top
    lassign $upper up_layer up_x0 up_bottom up_x1 -
    set x0 [expr {max($low_x0, $up_x0)}]
    set x1 [expr {min($low_x1, $up_x1)}]
    if {$x1 - $x0 < 3.0} {error "strap of [expr {$x1 - $x0}] um between $lower and $upper"}
    if {$low_layer eq $up_layer} {
        core_paint $low_layer $x0 $low_top $x1 $up_bottom
        return
    }
    set middle [expr {($low_top + $up_bottom) / 2.0}]
    core_paint $low_layer $x0 $low_top $x1 [expr {$middle + 1.0}]
    core_paint $up_layer $x0 [expr {$middle - 1.0}] $x1 $up_bottom
    core_paint $core_via($low_layer-$up_layer) [expr {$x0 + 0.5}] [expr {$middle - 0.8}] \
        [expr {$x1 - 0.5}] [expr {$middle + 0.8}]
}

# Stub from a pin out to the core edge at x, carrying the port label
proc core_port {name pin edge_x} {
    lassign $pin layer llx lly urx ury
    if {$edge_x <= $llx} {set llx $edge_x} elseif {$edge_x > $urx} {set urx $edge_x}
    core_paint $layer $llx $lly $urx $ury
    label $name c $layer
}

# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------
lassign [build_block core_stacked draw_stacked_row] stacked stacked_width stacked_height
lassign [build_block core_bypass  draw_bypass]      bypass  bypass_width  bypass_height
lassign [build_block core_bank    draw_bank]        bank    bank_width    bank_height

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Stacked row with its rows at the bottom, gate bypass caps above it, bank on
# top. The row block's left column carries the vss spine on metal3 under the
# port stubs.
set gap       5.0
set stacked_x 0.0
set stacked_y 0.0
set bypass_x  0.0
set bypass_y  [expr {$stacked_y + $stacked_height + 0.6}]
set bank_x    22.0
set bank_y    [expr {$bypass_y + $bypass_height + $gap}]

load cicada_core -silent
core_place core_stacked $stacked_x $stacked_y
core_place core_bypass  $bypass_x  $bypass_y
core_place core_bank    $bank_x    $bank_y

set core_width  [expr {max($stacked_x + $stacked_width, $bypass_x + $bypass_width, $bank_x + $bank_width)}]
set core_height [expr {$bank_y + $bank_height}]

# ----------------------------------------------------------------------------
# Block to block
# ----------------------------------------------------------------------------
core_strap [core_pin $bypass vss 0 $bypass_x $bypass_y] [core_pin $bank vss 0 $bank_x $bank_y]
core_strap [core_pin $bypass vdd 0 $bypass_x $bypass_y] [core_pin $bank vdd 0 $bank_x $bank_y]
core_strap [core_pin $stacked vss 0 $stacked_x $stacked_y] [core_pin $bypass vss 1 $bypass_x $bypass_y]

# Each cap strap on metal4 down to its own row, crossing the rows above it
foreach net {cg_hi cg_lo vdd} {
    lassign [dict get $stacked_row_rows $net] row_bottom row_top
    set row_bottom [expr {$stacked_y + $stacked_row_yc + $row_bottom}]
    set row_top    [expr {$stacked_y + $stacked_row_yc + $row_top}]
    set count [llength [dict get $bypass $net]]
    for {set index 0} {$index < $count} {incr index} {
        lassign [core_pin $bypass $net $index $bypass_x $bypass_y] layer llx lly urx -
        if {$layer ne "metal4"} continue
        core_paint metal4 $llx [expr {$row_bottom + 0.1}] $urx $lly
        core_paint via3 [expr {$llx + 0.1}] [expr {$row_bottom + 0.2}] \
            [expr {$urx - 0.1}] [expr {$row_top - 0.2}]
    }
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
foreach net {rfin gate enable vss cg_hi cg_lo vdd ibias} {
    core_port $net [core_pin $stacked $net 0 $stacked_x $stacked_y] 0.0
}
core_port out  [core_pin $stacked out 0 $stacked_x $stacked_y] $core_width
core_port wake [core_pin $stacked wake 0 $stacked_x $stacked_y] $core_width

lassign [core_pin $stacked src 0 $stacked_x $stacked_y] layer llx lly urx ury
core_box $llx $lly $urx $ury
label src c $layer

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
puts [format "core size %.2f x %.2f um" $core_width $core_height]
puts [format "core area %.0f um2" [expr {$core_width * $core_height}]]
writeall force
gds write cicada_core.gds
} message]} {
    puts stderr "cicada_core.tcl: $message"
    exit 1
}
quit -noprompt
