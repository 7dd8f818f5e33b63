# ============================================================================
# mode_driver.tcl   mode driver layout, gates above the delay capacitor
# ============================================================================
# Run headless from build/layout/mode_driver by make layout. The gates stand
# in one row above the capacitor, pfets on top, with their wiring in a
# channel of metal2 tracks between the pfet and nfet rows.

if {[catch {
# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
# Coordinates are in um, snapped to the 0.005 um grid.
proc driver_um {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc driver_box {llx lly urx ury} {
    box [driver_um $llx]um [driver_um $lly]um [driver_um $urx]um [driver_um $ury]um
}

proc driver_paint {layer llx lly urx ury} {
    driver_box $llx $lly $urx $ury
    paint $layer
}

# ----------------------------------------------------------------------------
# Gates
# ----------------------------------------------------------------------------
# Inverters: input, output, pfet W and fingers, nfet W and fingers
set driver_inverters {
    INV0        {hg        hg_n      1.3  1  0.65 1}
    INV_W0      {wu        wu_n      1.3  1  0.65 1}
    INV_DELAY   {wu_slow   wu_late   1.3  1  0.65 1}
    INV_WAKE    {wu_n      wake      1.3  1  0.65 1}
    INV_SPOIL   {spoil_n   spoil     6    3  2    1}
    INV_MGON    {mg_on_n   mg_on     1.3  1  0.65 1}
    INV_GAIN    {gain_hi   gain_hi_n 1.3  1  0.65 1}
    INV_HI      {gain_hi_n cg_hi     24   12 8    4}
    INV_LO      {gain_hi   cg_lo     24   12 8    4}
    INV_MID0    {mid_on_n  mid_on    1.3  1  0.65 1}
    INV_MID     {mid_on    mid_n     6    3  2    1}
    INV_EN0     {en        en_n      1.3  1  0.65 1}
    INV_ENABLE  {en_n      enable    2    1  1    1}
    INV_DISABLE {enable    disable   1.3  1  0.65 1}
}

# NAND gates: inputs a and b, output, pfet W and nfet W of each finger. The
# nfet of input a sits next to the output, as in the schematic.
set driver_nands {
    NAND        {wu        wu_late   spoil_n   1.3 1.3}
    NAND_MG     {mg        wu_n      mg_on_n   1.3 1.3}
    NAND_HI     {hg_n      mg_on_n   gain_hi   2   2}
    NAND_MID    {hg_n      mg_on     mid_on_n  1.3 1.3}
}

# Columns whose pfets are high-Vt, painted as pfethvt over each channel
set driver_high_vt {
    INV_SPOIL NAND_MG INV_MGON NAND_HI NAND_MID INV_GAIN INV_HI INV_LO
    INV_MID0 INV_MID INV_EN0 INV_ENABLE INV_DISABLE
}

# Row order, left to right. RW is the delay resistor, drawn between the
# gates; its capacitor lies under the whole row.
set driver_order {
    INV0 INV_W0 RW INV_DELAY NAND INV_WAKE INV_SPOIL
    NAND_MG INV_MGON NAND_HI NAND_MID INV_GAIN INV_HI INV_LO INV_MID0 INV_MID
    INV_EN0 INV_ENABLE INV_DISABLE
}

# Channel tracks, bottom up, from two below the first. Nets that share a
# track must not overlap. The edge pins sit on every other track, so that
# their 1 um stubs clear. The lowest two run over the nfets, which hold
# nothing above metal1.
set driver_tracks {
    {mid_n}
    {}
    {hg_n cg_lo}
    {wu_n en_n}
    {mg_on_n cg_hi}
    {mg gain_hi_n mid_on}
    {wake}
    {en}
    {spoil}
    {hg gain_hi}
    {wu_late mg_on enable}
    {wu}
    {wu_slow spoil_n mid_on_n disable}
}
set driver_left_pins  {mg en hg wu}
set driver_right_pins {mid_n cg_lo cg_hi wake spoil enable disable}

# Delay resistor: segments in series, each the kit's 0.35 um resistor.
# Keep both equal to the schematic.
set driver_segments       13
set driver_segment_length 8.34

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------
set width      57.4
set row_y      41.1         ;# bottom of the gate row, its vss rail
set row_height 13.7
set height     [expr {$row_y + $row_height}]

# Heights within the row
set nfet_top    3.10        ;# channel side of every nfet
set pfet_bottom 10.60       ;# channel side of every pfet
set track_y0    2.75
set track_pitch 0.60

set pitch      0.48         ;# finger pitch
set column_gap 0.70
set first_x    1.80
set pin_depth  1.50

# Capacitor units of 18 um in a 2 x 2 array on one bottom plate
set mim_unit   18.0
set mim_gap    1.0
set mim_x      0.5
set mim_y      3.6          ;# above the vss strap along the bottom edge

# ----------------------------------------------------------------------------
# Columns
# ----------------------------------------------------------------------------
# A column is a pfet over an nfet. Each side lists its strip nets (rail for
# the supply, - for an inner strip) and its finger gates. Lines are vertical
# metal1 over a strip, from the nfet to the pfet, one per net (net -> strip).
proc driver_strip_x {x index} {
    return [expr {$x + 0.145 + $::pitch * $index}]
}

proc driver_finger_x {x index} {
    return [expr {$x + 0.385 + $::pitch * $index}]
}

proc driver_device_width {fingers} {
    return [expr {$::pitch * $fingers + 0.29}]
}

proc driver_inverter_column {in out pw pnf nw nnf} {
    foreach {side w nf} [list p $pw $pnf n $nw $nnf] {
        set strips {}
        for {set k 0} {$k <= $nf} {incr k} {
            lappend strips [expr {$k % 2 ? $out : "rail"}]
        }
        dict set column $side [list [expr {double($w) / $nf}] $strips [lrepeat $nf $in]]
    }
    dict set column lines [list $in 0 $out 1]
    return $column
}

# A NAND shares one diffusion a side: parallel pfets about the output
# strip, series nfets about their inner node.
proc driver_nand_column {a b out pw nw} {
    dict set column p     [list $pw [list rail $out rail] [list $a $b]]
    dict set column n     [list $nw [list $out - rail]    [list $a $b]]
    dict set column lines [list $a 0 $out 1 $b 2]
    return $column
}

# One side of a column. The diffusion's channel edge is at edge; dir is +1
# for an nfet (rail below, channel above) and -1 for a pfet. Returns the
# end of each line on this side: net -> y.
proc driver_device {side x edge dir device lines {high_vt 0}} {
    lassign $device w strips fingers
    set nf     [llength $fingers]
    set right  [expr {$x + [driver_device_width $nf]}]
    set far    [expr {$edge - $dir * $w}]
    set low    [expr {min($edge, $far)}]
    set high   [expr {max($edge, $far)}]
    set middle [expr {($low + $high) / 2.0}]
    set diff   [expr {$side eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$side eq "n" ? "ndiffc" : "pdiffc"}]
    set rail_y [expr {$::row_y + ($side eq "n" ? 0.5 : $::row_height - 0.5)}]
    set ends [dict create]

    driver_paint $diff $x $low $right $high

    # Gate groups: a poly bar on the channel side, contacted over the
    # strip of the group's line
    set bar0 [expr {$edge + $dir * 0.12}]
    set bar1 [expr {$edge + $dir * 0.50}]
    set cut0 [expr {$edge + $dir * 0.25}]
    set cut1 [expr {$edge + $dir * 0.42}]
    foreach net [lsort -unique $fingers] {
        set pad [driver_strip_x $x [dict get $lines $net]]
        set left  [expr {$pad - 0.165}]
        set right_bar [expr {$pad + 0.165}]
        for {set k 0} {$k < $nf} {incr k} {
            if {[lindex $fingers $k] ne $net} continue
            set fx [driver_finger_x $x $k]
            driver_paint poly [expr {$fx - 0.075}] [expr {min($far - $dir * 0.13, $bar1)}] \
                [expr {$fx + 0.075}] [expr {max($far - $dir * 0.13, $bar1)}]
            if {$high_vt} {
                driver_paint pfethvt [expr {$fx - 0.075}] $low [expr {$fx + 0.075}] $high
            }
            set left      [expr {min($left, $fx - 0.075)}]
            set right_bar [expr {max($right_bar, $fx + 0.075)}]
        }
        driver_paint poly $left [expr {min($bar0, $bar1)}] $right_bar [expr {max($bar0, $bar1)}]
        set y0 [expr {min($cut0, $cut1)}]
        set y1 [expr {max($cut0, $cut1)}]
        driver_paint polycont [expr {$pad - 0.085}] $y0 [expr {$pad + 0.085}] $y1
        driver_paint li       [expr {$pad - 0.165}] $y0 [expr {$pad + 0.165}] $y1
        driver_paint mcon     [expr {$pad - 0.085}] $y0 [expr {$pad + 0.085}] $y1
        dict set ends $net [expr {$cut0 - $dir * 0.06}]
    }

    # Strips: contacts, rail strips on li out to the rail, net strips on a
    # metal1 strap at mid diffusion to their line
    set straps [dict create]
    for {set k 0} {$k <= $nf} {incr k} {
        set sx  [driver_strip_x $x $k]
        set net [lindex $strips $k]
        driver_paint $contact [expr {$sx - 0.085}] [expr {$low + 0.06}] \
            [expr {$sx + 0.085}] [expr {$high - 0.06}]
        if {$net eq "rail"} {
            driver_paint li [expr {$sx - 0.085}] [expr {min($low - 0.02, $rail_y)}] \
                [expr {$sx + 0.085}] [expr {max($high + 0.02, $rail_y)}]
            continue
        }
        driver_paint li [expr {$sx - 0.085}] [expr {$low - 0.02}] \
            [expr {$sx + 0.085}] [expr {$high + 0.02}]
        if {$net eq "-"} continue
        driver_paint mcon [expr {$sx - 0.085}] [expr {$middle - 0.085}] \
            [expr {$sx + 0.085}] [expr {$middle + 0.085}]
        dict lappend straps $net $sx
    }
    dict for {net xs} $straps {
        lappend xs [driver_strip_x $x [dict get $lines $net]]
        driver_paint metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.145}] [expr {$middle - 0.145}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.145}] [expr {$middle + 0.145}]
        dict set ends $net [expr {$middle - $dir * 0.145}]
    }
    return $ends
}

# ----------------------------------------------------------------------------
# Delay resistor and capacitor top plate
# ----------------------------------------------------------------------------
# The kit's generator draws the segments side by side at 0.83 um, each with
# a 2.16 um head at both ends. They are joined at alternate ends, the first
# from wu_n at its bottom and the last to wu_slow at its top. Returns the
# resistor's left and right edges.
proc driver_resistor {x} {
    global row_y mim_top driver_segments driver_segment_length
    set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set p l $driver_segment_length
    dict set p nx $driver_segments
    dict set p guard 0
    set bottom [expr {$row_y + 0.3}]
    box [driver_um $x]um [driver_um $bottom]um [driver_um $x]um [driver_um $bottom]um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 RW {*}$p
    select cell RW
    move to [driver_um $x]um [driver_um $bottom]um
    lassign [lmap value [box values] {expr {$value / 200.0}}] rx0 ry0 rx1 ry1
    select clear
    set head 2.16
    for {set k 0} {$k < $driver_segments - 1} {incr k} {
        set sx [expr {$rx0 + 0.175 + 0.83 * $k}]
        if {$k % 2 == 0} {
            set y0 [expr {$ry1 - $head + 0.05}]
        } else {
            set y0 [expr {$ry0 + 0.025}]
        }
        driver_paint metal1 [expr {$sx - 0.125}] $y0 [expr {$sx + 0.83 + 0.125}] [expr {$y0 + $head - 0.075}]
    }

    # End lines beside the first and last segment
    set first [expr {$rx0 + 0.175}]
    set line  [expr {$rx0 - 0.6}]
    driver_paint metal1 $line [expr {$ry0 + 0.3}] [expr {$first + 0.125}] [expr {$ry0 + 1.0}]
    set track [driver_track_y wu_n]
    driver_paint metal1 [expr {$line - 0.13}] [expr {$ry0 + 0.3}] [expr {$line + 0.13}] [expr {$track + 0.2}]
    driver_tap wu_n $line

    set last [expr {$rx1 - 0.175}]
    set line [expr {$rx1 + 0.6}]
    driver_paint metal1 [expr {$last - 0.125}] [expr {$ry1 - 1.0}] $line [expr {$ry1 - 0.3}]
    set track [driver_track_y wu_slow]
    driver_paint metal1 [expr {$line - 0.13}] [expr {$track - 0.2}] [expr {$line + 0.13}] [expr {$ry1 - 0.3}]
    driver_tap wu_slow $line

    # Capacitor top plate up to the wu_slow track on metal4
    set riser [expr {$line + 0.6}]
    driver_paint metal4 $riser [expr {$mim_top - 0.5}] [expr {$riser + 1.0}] [expr {$track + 0.25}]
    driver_paint via3   [expr {$riser + 0.34}] [expr {$track - 0.16}] [expr {$riser + 0.66}] [expr {$track + 0.16}]
    driver_paint metal3 [expr {$line - 0.3}] [expr {$track - 0.2}] [expr {$riser + 0.7}] [expr {$track + 0.2}]
    driver_paint via2   [expr {$line + 0.26}] [expr {$track - 0.14}] [expr {$line + 0.54}] [expr {$track + 0.14}]
    return [list $rx0 $rx1]
}

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------
proc driver_track_y {net} {
    set index 0
    foreach track $::driver_tracks {
        if {$net in $track} {
            return [expr {$::row_y + $::track_y0 + $::track_pitch * $index}]
        }
        incr index
    }
    error "net $net has no track"
}

# Via from a line onto its track; the track's span grows to take it
proc driver_tap {net x} {
    global track_span
    set y [driver_track_y $net]
    driver_paint via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    dict lappend track_span $net [expr {$x - 0.16}] [expr {$x + 0.16}]
}

set track_span [dict create]
foreach net $driver_left_pins {
    dict lappend track_span $net 0.0
}
foreach net $driver_right_pins {
    dict lappend track_span $net $width
}

# ----------------------------------------------------------------------------
# Capacitor
# ----------------------------------------------------------------------------
load mode_driver -silent
box values 0 0 0 0

# One bottom plate, vss, from the bottom edge up under the row's vss rail
driver_paint metal3 0 0 $width [expr {$row_y + 1.0}]
for {set column 0} {$column < 2} {incr column} {
    for {set row 0} {$row < 2} {incr row} {
        set x [expr {$mim_x + $column * ($mim_unit + $mim_gap)}]
        set y [expr {$mim_y + $row * ($mim_unit + $mim_gap)}]
        driver_paint mimcap $x $y [expr {$x + $mim_unit}] [expr {$y + $mim_unit}]
        driver_paint mimcapcontact [expr {$x + 0.2}] [expr {$y + 0.2}] \
            [expr {$x + $mim_unit - 0.2}] [expr {$y + $mim_unit - 0.2}]
    }
}
set mim_top [expr {$mim_y + 2 * $mim_unit + $mim_gap}]
driver_paint metal4 [expr {$mim_x + 0.1}] [expr {$mim_y + 0.1}] \
    [expr {$mim_x + 2 * $mim_unit + $mim_gap - 0.1}] [expr {$mim_top - 0.1}]

# ----------------------------------------------------------------------------
# Gate row
# ----------------------------------------------------------------------------
set x $first_x
foreach name $driver_order {
    if {$name eq "RW"} {
        # 1.6 um clear of the last pfet, as the nwell stops 1.2 um short of
        # the resistor
        set resistor [driver_resistor [expr {$x + 0.9}]]
        set x [expr {[lindex $resistor 1] + 2.2}]
        continue
    }
    if {[dict exists $driver_nands $name]} {
        set column [driver_nand_column {*}[dict get $driver_nands $name]]
    } else {
        set column [driver_inverter_column {*}[dict get $driver_inverters $name]]
    }
    set lines [dict get $column lines]
    set nends [driver_device n $x [expr {$row_y + $nfet_top}] 1 [dict get $column n] $lines]
    set pends [driver_device p $x [expr {$row_y + $pfet_bottom}] -1 [dict get $column p] $lines \
        [expr {$name in $driver_high_vt}]]
    foreach {net index} $lines {
        set lx [driver_strip_x $x $index]
        set y0 [expr {[dict exists $nends $net] ? [dict get $nends $net] : [driver_track_y $net] - 0.2}]
        set y1 [expr {[dict exists $pends $net] ? [dict get $pends $net] : [driver_track_y $net] + 0.2}]
        driver_paint metal1 [expr {$lx - 0.13}] $y0 [expr {$lx + 0.13}] $y1
        driver_tap $net $lx
    }
    set nf [expr {max([llength [lindex [dict get $column p] 2]], [llength [lindex [dict get $column n] 2]])}]
    set x [expr {$x + [driver_device_width $nf] + $column_gap}]
}
if {$x - $column_gap > $width - $pin_depth - 0.5} {
    error "gate row of [expr {$x - $column_gap}] um overruns the pins"
}

# ----------------------------------------------------------------------------
# Tracks and pins
# ----------------------------------------------------------------------------
set track_index 0
foreach track $driver_tracks {
    set spans {}
    foreach net $track {
        set xs [dict get $track_span $net]
        set x0 [tcl::mathfunc::min {*}$xs]
        set x1 [tcl::mathfunc::max {*}$xs]
        foreach span $spans {
            lassign $span other o0 o1
            if {$x0 < $o1 + 0.2 && $o0 < $x1 + 0.2} {
                error "nets $other and $net overlap on track $track_index"
            }
        }
        lappend spans [list $net $x0 $x1]
        set y [driver_track_y $net]
        driver_paint metal2 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    }
    incr track_index
}

foreach net $driver_left_pins {
    set y [driver_track_y $net]
    driver_paint metal2 0 [expr {$y - 0.5}] $pin_depth [expr {$y + 0.5}]
    label $net c metal2
}
foreach net $driver_right_pins {
    set y [driver_track_y $net]
    driver_paint metal2 [expr {$width - $pin_depth}] [expr {$y - 0.5}] $width [expr {$y + 0.5}]
    label $net c metal2
}

# ----------------------------------------------------------------------------
# Rails, taps and wells
# ----------------------------------------------------------------------------
# The rails stop short of the resistor on both sides; vss joins across on
# the capacitor's bottom plate and vdd on its metal2 and metal3 straps.
lassign $resistor rx0 rx1
set gaps [list 0.0 [expr {$rx0 - 1.2}] [expr {$rx1 + 1.2}] $width]
foreach {x0 x1} $gaps {
    set vss [expr {$row_y + 0.5}]
    set vdd [expr {$row_y + $row_height - 0.5}]
    foreach {y tap tapc} [list $vss psubdiff psubdiffcont $vdd nsubdiff nsubdiffcont] {
        driver_paint $tap    [expr {$x0 + 0.3}] [expr {$y - 0.25}] [expr {$x1 - 0.3}] [expr {$y + 0.25}]
        driver_paint $tapc   [expr {$x0 + 0.5}] [expr {$y - 0.085}] [expr {$x1 - 0.5}] [expr {$y + 0.085}]
        driver_paint li     [expr {$x0 + 0.3}] [expr {$y - 0.17}] [expr {$x1 - 0.3}] [expr {$y + 0.17}]
        driver_paint mcon   [expr {$x0 + 0.5}] [expr {$y - 0.085}] [expr {$x1 - 0.5}] [expr {$y + 0.085}]
        driver_paint metal1 $x0 [expr {$y - 0.5}] $x1 [expr {$y + 0.5}]
        driver_paint via1   [expr {$x0 + 0.3}] [expr {$y - 0.2}] [expr {$x1 - 0.3}] [expr {$y + 0.2}]
    }
    driver_paint nwell $x0 [expr {$row_y + $pfet_bottom - 0.5}] $x1 $height
}

# vss on metal2 down to the plate, vdd on metal2 and the metal3 strap
set vss [expr {$row_y + 0.5}]
set vdd [expr {$row_y + $row_height - 0.5}]
foreach {x0 x1} $gaps {
    driver_paint metal2 $x0 [expr {$vss - 0.5}] $x1 [expr {$vss + 0.5}]
    driver_paint via2   [expr {$x0 + 0.3}] [expr {$vss - 0.2}] [expr {$x1 - 0.3}] [expr {$vss + 0.2}]
}
driver_paint metal2 0 [expr {$vdd - 0.5}] $width $height
driver_paint via2   0.3 [expr {$vdd - 0.2}] [expr {$width - 0.3}] [expr {$vdd + 0.2}]
driver_paint metal3 0 [expr {$height - 3.0}] $width $height
label vdd c metal3
driver_box 0 0 $width 3.0
label vss c metal3

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
puts [format "driver size %.2f x %.2f um" $width $height]
puts [format "driver area %.0f um2" [expr {$width * $height}]]
writeall force
gds write mode_driver.gds
} message]} {
    puts stderr "mode_driver.tcl: $message"
    exit 1
}
quit -noprompt
