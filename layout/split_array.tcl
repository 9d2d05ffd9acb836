# ============================================================================
# split_array.tcl  common-centroid split arrays of both sides
# ============================================================================

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

# unit capacitor side in um (16 fF at 2.68)
set unit 2.68

set output_dir  build/layout
set cell_name   split_array

# unit footprint on metal3, with the bottom-plate contact on its east side
set unit_width  [expr {$unit + 1.86}]
set unit_height [expr {$unit + 0.4}]

# capm.11 keeps unrelated metal3 1.34 um from a capm edge
set row_gap       1.2
set row_pitch     [expr {$unit_height + $row_gap}]
set track_pitch   0.7
set channel       [expr {0.6 + 9 * $track_pitch + 0.3}]
set centre_gap    1.5

set lane_pitch    0.75
set lane_top      -8.0
set trim_top      -2.0

# Side and section of each core site, rows from the switch edge. The
# 4-unit sections take the outer columns (P at 0 and 7, N at 1 and 6) and
# the 2-unit sections the ends of the inner columns, one wide and one
# narrow pair a side. The 1-unit sections fill the centre, SCA1 west and
# SCA2 east, each with its P and N unit in one column above its switch.
# SCA2 is the mirror image of SCA1.
set site_table {
    {p0 n0 p2  n2  n10 p10 n8 p8}
    {p1 n1 n3  p3  p11 n11 n9 p9}
    {p0 n0 p4  n5  n13 p12 n8 p8}
    {p1 n1 n4  p5  p13 n12 n9 p9}
    {p9 n9 p6  n7  n15 p14 n1 p1}
    {p8 n8 n6  p7  p15 n14 n0 p0}
    {p9 n9 n11 p11 p3  n3  n1 p1}
    {p8 n8 p10 n10 n2  p2  n0 p0}
}

# units in each section
set section_units {4 4 2 2 1 1 1 1 4 4 2 2 1 1 1 1}

# switch pairs from the centre outward, per array
set pair_order {0 5 7 1 4 6 2 3}

# Extra top wiring, in um of metal3, that equalizes the fine weights on the
# extracted array: the lane's own extension for 1- and 2-unit sections, a
# row of its own for 4-unit ones. Calibrated at tt with the ratio bench.
array set trim {
    p,0    85.31  p,1    69.34  p,2    42.81  p,3    49.29
    p,4    44.06  p,5    31.02  p,6    35.10  p,7    33.46
    p,8    60.86  p,9    64.60  p,10   30.38  p,11   46.56
    p,12   43.22  p,13   43.79  p,14   34.34  p,15   32.82
    n,0    65.59  n,1    57.12  n,2    33.35  n,3    16.49
    n,4    22.89  n,5    33.12  n,6    13.92  n,7    23.36
    n,8    57.45  n,9    91.50  n,10   28.93  n,11   12.47
    n,12   22.13  n,13   32.11  n,14    9.78  n,15   22.83
}

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc draw {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    draw $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc tag {name layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    label $name c $layer
}

# contact of a given type centred at x y, with metal around it on both planes
proc contact {type x y {margin 0.06}} {
    array set size  {viali 0.17 via1 0.26 via2 0.28 via3 0.32}
    array set below {viali locali via1 metal1 via2 metal2 via3 metal3}
    array set above {viali metal1 via1 metal2 via2 metal3 via3 metal4}
    set half [expr {$size($type) / 2.0}]
    set outer [expr {$half + $margin}]
    draw $below($type) [expr {$x - $outer}] [expr {$y - $outer}] [expr {$x + $outer}] [expr {$y + $outer}]
    draw $above($type) [expr {$x - $outer}] [expr {$y - $outer}] [expr {$x + $outer}] [expr {$y + $outer}]
    draw $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Diffusion and gate contacts of a generated device, in its own um, read
# back from the cell that the generator wrote.
proc terminals {def} {
    global terminal_cache
    if {[info exists terminal_cache($def)]} {
        return $terminal_cache($def)
    }
    writeall force $def
    set handle [open $def.mag]
    set layer {}
    set strips {}
    set gates {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            continue
        }
        set box [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
        if {$layer in {ndiffc pdiffc}} {
            lappend strips $box
        } elseif {$layer eq "polycont"} {
            lappend gates $box
        }
    }
    close $handle
    set terminal_cache($def) [list [lsort -real -index 0 $strips] [lsort -real -index 0 $gates]]
    return $terminal_cache($def)
}

# Place a kit device with its diffusion centred on x and either its first
# gate contact centred on y (anchor gate) or the top of its diffusion
# contacts on y (anchor top), mirrored when flip is set. Returns its
# diffusion contacts and gate contacts as boxes in the cell.
proc device {name kind x y anchor flip args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    lassign [terminals $def] strips gates
    set ox [expr {$x - ([lindex $strips 0 0] + [lindex $strips end 2]) / 2.0}]
    if {$anchor eq "top"} {
        set oy [expr {$y - [lindex $strips 0 3]}]
    } else {
        set oy [expr {$y - ([lindex $gates 0 1] + [lindex $gates 0 3]) / 2.0}]
    }
    if {$flip} {
        set ox [expr {$x + ([lindex $strips 0 0] + [lindex $strips end 2]) / 2.0}]
        getcell $def child 0 0 parent [grid $ox]um [grid $oy]um h
    } else {
        getcell $def child 0 0 parent [grid $ox]um [grid $oy]um
    }
    identify $name
    select clear
    set placed {}
    foreach group [list $strips $gates] {
        set boxes {}
        foreach b $group {
            lassign $b x1 y1 x2 y2
            if {$flip} {
                lappend boxes [list [expr {$ox - $x2}] [expr {$oy + $y1}] [expr {$ox - $x1}] [expr {$oy + $y2}]]
            } else {
                lappend boxes [list [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]]
            }
        }
        lappend placed [lsort -real -index 0 $boxes]
    }
    return $placed
}

proc centre {b} {
    lassign $b x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# ----------------------------------------------------------------------------
# Array geometry
# ----------------------------------------------------------------------------

# The west half (columns -1 to 3) is drawn with each column's channel on its
# west side, and the east half (4 to 8) is its mirror image, so that SCA2 is
# wired as the mirror of SCA1. Column -1 and 8 and rows -1 and 8 are dummies.

# west half column whose geometry column j takes, mirrored for j > 3
proc home {j} {
    return [expr {$j <= 3 ? $j : 7 - $j}]
}

# x of a point given in the geometry of the home column
proc ax {j x} {
    global array_east
    return [expr {$j > 3 ? $array_east - $x : $x}]
}

# west edge of the metal3 of west half column j
proc column_x {j} {
    global unit_width channel
    return [expr {($j + 1) * ($unit_width + $channel)}]
}

proc row_y {i} {
    global row_pitch
    return [expr {($i + 1) * $row_pitch}]
}

# west edge of channel line q west of west half column j (q = -1 east
# shield, 0 to 7 tracks of rows 0 to 7, 8 west shield)
proc line_x {j q} {
    global track_pitch
    return [expr {[column_x $j] - 0.6 - ($q + 1) * $track_pitch}]
}

# centre of channel line q of column j
proc line_centre {j q} {
    return [ax $j [expr {[line_x [home $j] $q] + 0.15}]]
}

proc unit_centre_y {i} {
    global unit_height
    return [expr {[row_y $i] + $unit_height / 2.0}]
}

# side and section of core site (r, j), or {} for a dummy
proc site {r j} {
    global site_table
    if {$r < 0 || $r > 7 || $j < 0 || $j > 7} {
        return {}
    }
    set entry [lindex $site_table $r $j]
    return [list [string index $entry 0] [string range $entry 1 end]]
}

set top_name {p tp n tn}
set bottom_name {p bp n bn}

set array_east  [expr {2 * ([column_x 3] + $unit_width) + $centre_gap}]
set array_north [expr {[row_y 9] - $row_gap}]
set centre_x    [expr {$array_east / 2.0}]

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

# A cell left from an earlier run would be loaded and drawn over
file mkdir $output_dir
file delete {*}[glob -nocomplain -directory $output_dir *.mag *.gds]
cd $output_dir
load $cell_name

# ----------------------------------------------------------------------------
# Units and dummies
# ----------------------------------------------------------------------------

box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit_proto w $unit l $unit
set unit_def [instance list celldef unit_proto]
select cell unit_proto
set bounds [box values]
set width  [expr {([lindex $bounds 2] - [lindex $bounds 0]) * 0.005}]
set height [expr {([lindex $bounds 3] - [lindex $bounds 1]) * 0.005}]
if {abs($width - $unit_width) > 0.01 || abs($height - $unit_height) > 0.01} {
    error "unit is $width x $height um, expected $unit_width x $unit_height"
}
delete

for {set i -1} {$i <= 8} {incr i} {
    for {set j -1} {$j <= 8} {incr j} {
        set x [ax $j [expr {[column_x [home $j]] + $unit_width / 2.0}]]
        set y [expr {[row_y $i] + $unit_height / 2.0}]
        if {$j > 3} {
            getcell $unit_def child 0 0 parent [grid $x]um [grid $y]um h
        } else {
            getcell $unit_def child 0 0 parent [grid $x]um [grid $y]um
        }
        set owner [site $i $j]
        if {$owner eq {}} {
            identify [format "dummy_%d_%d" [expr {$i + 1}] [expr {$j + 1}]]
        } else {
            lassign $owner side section
            identify [format "c%s%d_%d_%d" $side $section $i $j]
        }
        select clear
    }
}

# ----------------------------------------------------------------------------
# Shields, all on vss
# ----------------------------------------------------------------------------

proc gap_y {g} {
    global row_gap
    return [expr {[row_y $g] - $row_gap / 2.0}]
}

set shield_south [expr {[gap_y -1] - 0.15}]
set shield_north [expr {[gap_y 9] + 0.15}]

# west shield of the channel east of west half column j, or the shield on
# the axis east of column 3
proc next_shield_x {j} {
    global centre_x
    if {$j < 3} {
        return [line_x [expr {$j + 1}] 8]
    }
    return [expr {$centre_x - 0.15}]
}

for {set j -1} {$j <= 8} {incr j} {
    set h [home $j]
    set x [column_x $h]

    # east shield of the channel, opened where a stub crosses
    set y $shield_south
    for {set i -1} {$i <= 8} {incr i} {
        if {[site $i $j] ne {}} {
            set yc [unit_centre_y $i]
            draw metal4 [ax $j [expr {$x - 0.6}]] $y [ax $j [expr {$x - 0.3}]] [expr {$yc - 0.45}]
            set y [expr {$yc + 0.45}]
        }
    }
    draw metal4 [ax $j [expr {$x - 0.6}]] $y [ax $j [expr {$x - 0.3}]] $shield_north

    # Row gaps, from the east shield to the next channel. Over the column
    # the shield fills the gap, so that bottom-plate lines under it see no
    # top plate.
    set east [expr {[next_shield_x $h] + 0.3}]
    for {set g -1} {$g <= 9} {incr g} {
        set y [gap_y $g]
        draw metal4 [ax $j [expr {$x - 0.6}]] [expr {$y - 0.15}] [ax $j $east] [expr {$y + 0.15}]
        set half [expr {$g == -1 || $g == 9 ? 0.15 : 0.695}]
        draw metal4 [ax $j [expr {$x - 0.6}]] [expr {$y - $half}] \
            [ax $j [expr {$x + $unit_width - 0.8}]] [expr {$y + $half}]
    }

    # west shield of the channel east of this column
    set west [next_shield_x $h]
    draw metal4 [ax $j $west] $shield_south [ax $j [expr {$west + 0.3}]] $shield_north
}

draw metal4 -0.6 [expr {[gap_y 9] - 0.15}] [expr {$array_east + 0.6}] $shield_north

# ----------------------------------------------------------------------------
# Dummies on vss, top stubs of the active units
# ----------------------------------------------------------------------------

for {set i -1} {$i <= 8} {incr i} {
    for {set j -1} {$j <= 8} {incr j} {
        set h  [home $j]
        set x  [column_x $h]
        set yc [unit_centre_y $i]
        if {[site $i $j] eq {}} {
            draw metal4 [ax $j [expr {$x - 0.6}]] [expr {$yc - 0.15}] [ax $j [expr {$x + 0.6}]] [expr {$yc + 0.15}]
            draw metal4 [ax $j [expr {$x + $unit_width - 0.5}]] [expr {$yc - 0.15}] \
                [ax $j [expr {[next_shield_x $h] + 0.3}]] [expr {$yc + 0.15}]
        } else {
            draw metal4 [ax $j [line_x $h $i]] [expr {$yc - 0.15}] [ax $j [expr {$x + 0.6}]] [expr {$yc + 0.15}]
        }
    }
}

# ----------------------------------------------------------------------------
# Bottom plates: one metal1 line a unit under its column, north to the pins
# ----------------------------------------------------------------------------

set north_lane_base [expr {$array_north + 1.5}]
set north_lanes {}
foreach side {p n} {
    foreach section {0 1 2 3 8 9 10 11} {
        lappend north_lanes $side,$section
    }
}
set pin_north [expr {$north_lane_base + [llength $north_lanes] * 0.6 + 0.6}]

array set bottom_lines {}
for {set r 0} {$r <= 7} {incr r} {
    for {set j 0} {$j <= 7} {incr j} {
        lassign [site $r $j] side section
        set h [home $j]
        set x  [ax $j [expr {[column_x $h] + 0.465 + $r * 0.5}]]
        set yc [unit_centre_y $r]
        set via_x [ax $j [expr {[column_x $h] + $unit_width - 0.9}]]
        contact via2 $via_x $yc
        draw metal2 $x [expr {$yc - 0.2}] $via_x [expr {$yc + 0.2}]
        contact via1 $x $yc
        lappend bottom_lines($side,$section) $x $yc
    }
}

set lane 0
foreach key $north_lanes {
    set y [expr {$north_lane_base + $lane * 0.6}]
    set xs {}
    foreach {x yc} $bottom_lines($key) {
        lappend xs $x
        draw metal1 [expr {$x - 0.115}] $yc [expr {$x + 0.115}] $y
        contact via1 $x $y
    }
    draw metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.15}]
    incr lane
}

foreach side {p n} {
    for {set section 0} {$section < 16} {incr section} {
        lassign $bottom_lines($side,$section) x yc
        draw metal1 [expr {$x - 0.115}] $yc [expr {$x + 0.115}] $pin_north
        pin [dict get $bottom_name $side]$section metal1 [expr {$x - 0.115}] [expr {$pin_north - 0.4}] \
            [expr {$x + 0.115}] $pin_north
    }
}

# ----------------------------------------------------------------------------
# Switch row geometry
# ----------------------------------------------------------------------------

# The P switches sit in one band and the N switches in a second band below
# it, so that each bus reaches only the eight switches of its own array.
set lane_count    32
set lane_bottom   [expr {$lane_top - ($lane_count - 1) * $lane_pitch}]
set region_top    [expr {$lane_top + 0.5}]
set region_bottom [expr {$lane_bottom - 0.5}]
set stack_y       [expr {$region_bottom - 0.8}]
set band_height   9.0
set cluster_half  5.5

foreach side {p n} offset [list 0 $band_height] {
    set band_top($side)     [expr {$region_bottom - 2.6 - $offset}]
    set npad($side)         [expr {$band_top($side) - 1.0}]
    set bus($side)          [expr {$npad($side) - 2.7}]
    set ptop($side)         [expr {$bus($side) - 1.2}]
    set nwell_top($side)    [expr {$bus($side) - 0.3}]
    set nwell_bottom($side) [expr {$ptop($side) - 3.1}]
    set nfet_top($side)     [expr {$npad($side) - 0.335}]
}
set pin_south [expr {$nwell_bottom(n) - 4.0}]

# Column of switch pair m (0 nearest the centre) of array 1 or 2, and its
# orientation. Columns alternate, so that the N top-plate lines that cross
# the P band lie next to each other and not next to a gate line.
proc switch_x {array m} {
    global centre_x cluster_half
    set offset $cluster_half
    for {set i 0} {$i < $m} {incr i} {
        set offset [expr {$offset + ($i % 2 == 0 ? 2.0 : 3.3)}]
    }
    set turn [expr {$m % 2 == 0 ? 1 : -1}]
    if {$array == 1} {
        return [list [expr {$centre_x - $offset}] $turn]
    }
    return [list [expr {$centre_x + $offset}] [expr {-$turn}]]
}

# ----------------------------------------------------------------------------
# Switch columns
# ----------------------------------------------------------------------------

# stacked vias from metal1 to metal4, or back
proc via_stack {x y {stretch 0}} {
    contact via1 $x $y 0.03
    upper_stack $x $y $stretch
}

# Stacked vias from metal2 to metal4, or back. The metal3 between them is
# stretched up (1), down (-1) or both ways (0) to its minimum area.
proc upper_stack {x y {stretch 0}} {
    contact via2 $x $y 0.045
    set low  [expr {$stretch > 0 ? 0.19 : ($stretch < 0 ? 0.45 : 0.32)}]
    set high [expr {$stretch < 0 ? 0.19 : ($stretch > 0 ? 0.45 : 0.32)}]
    draw metal3 [expr {$x - 0.19}] [expr {$y - $low}] [expr {$x + 0.19}] [expr {$y + $high}]
    contact via3 $x $y 0.03
}

# One switch of a band: nfet above the bus, pfet below. The top-plate line
# comes down at line_x and reaches both sources, the drains go to the bus.
# The strip on the side of the line is the source. Returns the gate
# contacts of the nfet and of the pfet.
proc switch_column {name x side line_x top_from nfet_w pfet_w pfet_nf} {
    global npad ptop bus

    set toward [expr {$line_x < $x ? -1 : 1}]
    set index [expr {$toward > 0 ? 1 : 0}]

    # nfet: source to the line, drain straight down to the bus
    lassign [device n$name nfet_01v8_lvt $x $npad($side) gate 0 w $nfet_w l 0.15 nf 1 guard 0 topc 1 botc 0] \
        strips nfet_gates
    lassign [centre [lindex $strips $index]] sx sy
    if {$top_from eq {}} {
        set top_from [expr {$sy + 0.16}]
    }
    draw metal1 $sx [expr {$sy - 0.16}] [expr {$line_x + 0.16 * $toward}] [expr {$sy + 0.16}]
    contact via1 $line_x $sy 0.03
    lassign [lindex $strips [expr {1 - $index}]] dx1 dy1 dx2 dy2
    set dx [expr {($dx1 + $dx2) / 2.0}]
    draw metal1 [expr {$dx - 0.115}] [expr {$bus($side) - 0.15}] [expr {$dx + 0.115}] $dy1

    # pfet: sources joined over the top, drain up to the bus
    lassign [device p$name pfet_01v8_lvt $x $ptop($side) top 0 w $pfet_w l 0.35 nf $pfet_nf guard 0 topc 0 botc 1] \
        strips pfet_gates
    set bar_y [expr {$ptop($side) + 0.41}]
    if {$pfet_nf == 2} {
        set sources [list [lindex $strips 0] [lindex $strips 2]]
        set drain [lindex $strips 1]
    } else {
        set sources [list [lindex $strips $index]]
        set drain [lindex $strips [expr {1 - $index}]]
    }
    set bar_x1 $line_x
    set bar_x2 $line_x
    foreach source $sources {
        lassign [centre $source] cx cy
        draw metal1 [expr {$cx - 0.115}] $cy [expr {$cx + 0.115}] [expr {$bar_y + 0.16}]
        set bar_x1 [expr {min($bar_x1, $cx)}]
        set bar_x2 [expr {max($bar_x2, $cx)}]
    }
    draw metal1 [expr {$bar_x1 - 0.115}] [expr {$bar_y - 0.16}] [expr {$bar_x2 + 0.115}] [expr {$bar_y + 0.16}]
    contact via1 $line_x $bar_y 0.03
    lassign [centre $drain] dx dy
    set riser_y [expr {$ptop($side) - 0.13}]
    contact via1 $dx $riser_y 0.03
    draw metal2 [expr {$dx - 0.1}] $riser_y [expr {$dx + 0.1}] $bus($side)
    contact via1 $dx $bus($side) 0.03

    draw metal2 [expr {$line_x - 0.15}] $bar_y [expr {$line_x + 0.15}] $top_from
    return [list $nfet_gates $pfet_gates]
}

# Gate contacts of one band joined to a metal4 gate line at gx, through a
# metal1 bar at the height of the contacts. The vias sit dy above the bar,
# clear of the diffusion strips next to the contacts.
proc gate_tap {gates gx {dy 0}} {
    set y [lindex [centre [lindex $gates 0]] 1]
    set xs [list [expr {$gx - 0.16}] [expr {$gx + 0.16}]]
    foreach b $gates {
        lappend xs [lindex $b 0] [lindex $b 2]
    }
    draw metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.08}] [expr {$y - 0.115}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.08}] [expr {$y + 0.115}]
    set via_y [expr {$y + $dy}]
    draw metal1 [expr {$gx - 0.16}] [expr {min($y, $via_y) - 0.115}] [expr {$gx + 0.16}] \
        [expr {max($y, $via_y) + 0.115}]
    via_stack $gx $via_y [expr {$dy > 0 ? -1 : 0}]
    return $via_y
}

# metal4 gate line from the highest tap down to the pin row
proc gate_line {net gx top} {
    global pin_south
    draw metal4 [expr {$gx - 0.15}] $pin_south [expr {$gx + 0.15}] [expr {$top + 0.22}]
    pin $net metal4 [expr {$gx - 0.15}] $pin_south [expr {$gx + 0.15}] [expr {$pin_south + 0.4}]
}

# ----------------------------------------------------------------------------
# South lanes: each unit's track ends at the lane of its section, and the
# section's drop leaves the lane for its switch. A track costs every unit of
# a section and a drop only the section, so the 1-unit lanes lie nearest the
# array and the 4-unit lanes deepest.
# ----------------------------------------------------------------------------

set lane_order {}
foreach group {{4 5 6 7} {2 3} {0 1}} {
    foreach m [lsort -integer [lmap section $group {lsearch $pair_order $section}]] {
        foreach array {1 2} {
            foreach side {p n} {
                lappend lane_order [list $array $m $side]
            }
        }
    }
}

array set units_of {}
for {set r 0} {$r <= 7} {incr r} {
    for {set j 0} {$j <= 7} {incr j} {
        lassign [site $r $j] side section
        lappend units_of($side,$section) [list $r $j]
    }
}

# top-plate line of each side of a switch pair
proc drop_x {array m side} {
    lassign [switch_x $array $m] x sign
    if {$side eq "p"} {
        return [expr {$x - 0.7 * $sign}]
    }
    return [expr {$x + 1.3 * $sign}]
}

# channel shields carried down with their tracks
for {set j 0} {$j <= 7} {incr j} {
    foreach q {-1 8} {
        set x [line_centre $j $q]
        draw metal4 [expr {$x - 0.15}] $region_bottom [expr {$x + 0.15}] $shield_south
    }
}

set lane 0
foreach entry $lane_order {
    lassign $entry array m side
    set section [expr {[lindex $pair_order $m] + ($array == 2 ? 8 : 0)}]
    set y [expr {$lane_top - $lane * $lane_pitch}]
    set x_drop [drop_x $array $m $side]
    set xs [list $x_drop]
    foreach rj $units_of($side,$section) {
        lassign $rj r j
        set tx [line_centre $j $r]
        lappend xs $tx
        draw metal4 [expr {$tx - 0.15}] [expr {$y - 0.22}] [expr {$tx + 0.15}] [expr {[unit_centre_y $r] + 0.15}]
        contact via3 $tx $y
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
    # extra lane outward up to the edge of the array, the rest inward
    set extra [expr {[lindex $section_units $section] < 4 ? $trim($side,$section) : 0}]
    if {$array == 1} {
        set out [expr {min($extra, $x1 - 0.5)}]
        set x1 [expr {$x1 - $out}]
        set x2 [expr {$x2 + $extra - $out}]
    } else {
        set out [expr {min($extra, $array_east - 0.5 - $x2)}]
        set x2 [expr {$x2 + $out}]
        set x1 [expr {$x1 - ($extra - $out)}]
    }
    if {$x1 < 0 || $x2 > $array_east} {
        error "lane of [dict get $top_name $side]$section leaves the array"
    }
    draw metal3 $x1 [expr {$y - 0.22}] $x2 [expr {$y + 0.22}]
    tag [dict get $top_name $side]$section metal3 $x1 [expr {$y - 0.22}] $x2 [expr {$y + 0.22}]
    contact via2 $x_drop $y
    if {$side eq "p"} {
        draw metal2 [expr {$x_drop - 0.15}] $band_top(p) [expr {$x_drop + 0.15}] [expr {$y + 0.2}]
    } else {
        # Over the P band on metal4. Neighbouring lines change layer at
        # different heights, so that a via never faces a via.
        set up [expr {$stack_y - 0.8 * ($m % 2)}]
        set down [expr {$band_top(n) + 0.3 + 0.6 * ($m % 2)}]
        draw metal2 [expr {$x_drop - 0.15}] [expr {$up - 0.2}] [expr {$x_drop + 0.15}] [expr {$y + 0.2}]
        upper_stack $x_drop $up
        draw metal4 [expr {$x_drop - 0.15}] [expr {$down - 0.19}] [expr {$x_drop + 0.15}] [expr {$up + 0.19}]
        upper_stack $x_drop $down
        draw metal2 [expr {$x_drop - 0.15}] $band_top(n) [expr {$x_drop + 0.15}] [expr {$down + 0.2}]
    }
    incr lane
}

# The 4-unit lanes already span the array, so their extra wiring lies in
# rows of its own above the lanes, growing toward the centre from the
# outermost track.
set row 0
foreach side {p n} {
    foreach section {0 1} {
        foreach k [list $section [expr {$section + 8}]] {
            set y [expr {$trim_top - $row * $lane_pitch}]
            incr row
            if {$trim($side,$k) <= 0} {
                continue
            }
            set xs {}
            foreach rj $units_of($side,$k) {
                lappend xs [line_centre [lindex $rj 1] [lindex $rj 0]]
            }
            if {$k < 8} {
                set x0 [tcl::mathfunc::min {*}$xs]
                set x1 [expr {$x0 + $trim($side,$k)}]
            } else {
                set x0 [tcl::mathfunc::max {*}$xs]
                set x1 [expr {$x0 - $trim($side,$k)}]
            }
            contact via3 $x0 $y
            draw metal3 [expr {min($x0, $x1) - 0.25}] [expr {$y - 0.22}] [expr {max($x0, $x1) + 0.25}] \
                [expr {$y + 0.22}]
        }
    }
}

# ----------------------------------------------------------------------------
# Section switches
# ----------------------------------------------------------------------------

foreach array {1 2} {
    for {set m 0} {$m < 8} {incr m} {
        set section [expr {[lindex $pair_order $m] + ($array == 2 ? 8 : 0)}]
        set units [lindex $section_units $section]
        set nfet_w [expr {$units == 4 ? 0.84 : 0.42}]
        set pfet_w [expr {0.42 * $units}]
        lassign [switch_x $array $m] x sign
        set taps {}
        foreach side {p n} {
            lappend taps {*}[switch_column $side$section $x $side [drop_x $array $m $side] \
                $band_top($side) $nfet_w $pfet_w 2]
        }
        lassign $taps nfet_p pfet_p nfet_n pfet_n
        set g_x $x
        set gb_x [expr {$x - 0.65 * $sign}]

        # vss shield between the N top-plate line and the gate lines over
        # the P band
        set shield_x [expr {$x + 0.65 * $sign}]
        draw metal4 [expr {$shield_x - 0.15}] $nwell_bottom(p) [expr {$shield_x + 0.15}] \
            [expr {$npad(p) + 1.12}]
        via_stack $shield_x [expr {$npad(p) + 0.9}] 1
        set top [gate_tap $nfet_p $g_x 0.3]
        gate_tap $nfet_n $g_x 0.3
        gate_line sec_g$section $g_x $top
        set top [gate_tap $pfet_p $gb_x]
        gate_tap $pfet_n $gb_x
        gate_line sec_gb$section $gb_x $top
    }
}

# ----------------------------------------------------------------------------
# Centre: vcm switches, P-N shorts and S
# ----------------------------------------------------------------------------

# nfet with its strip on the stub side (-1 west, 1 east) taken out sideways
# by a stub, the other strip straight down to the bus of its band. Returns
# the stub end and the gate contacts.
proc nfet_column {name x side w stub} {
    global npad bus
    lassign [device n$name nfet_01v8_lvt $x $npad($side) gate 0 w $w l 0.15 nf 1 guard 0 topc 1 botc 0] \
        strips gates
    set index [expr {$stub > 0 ? 1 : 0}]
    lassign [centre [lindex $strips $index]] sx sy
    set end_x [expr {$x + 0.7 * $stub}]
    draw metal1 $sx [expr {$sy - 0.16}] [expr {$end_x + 0.16 * $stub}] [expr {$sy + 0.16}]
    lassign [lindex $strips [expr {1 - $index}]] dx1 dy1 dx2 dy2
    set dx [expr {($dx1 + $dx2) / 2.0}]
    draw metal1 [expr {$dx - 0.115}] [expr {$bus($side) - 0.15}] [expr {$dx + 0.115}] $dy1
    return [list $end_x $sy $gates]
}

set vcm_lines {}
set vcm_gate_lines {}
set short_lines {}
foreach array {1 2} sign {-1 1} {
    # vcm switches of both bands on one vcm line and one gate line
    set x [expr {$centre_x + 2.8 * $sign}]
    set tops {}
    foreach side {p n} {
        lassign [nfet_column vcm_${array}$side $x $side 1.5 $sign] end_x end_y gates
        via_stack $end_x $end_y
        lappend tops [gate_tap $gates $x 0.3]
    }
    draw metal4 [expr {$end_x - 0.15}] [expr {$pin_south + 2.3}] [expr {$end_x + 0.15}] \
        [expr {$npad(p) - 0.335}]
    lappend vcm_lines $end_x
    lappend vcm_gate_lines [list $x [lindex $tops 0]]

    # P-N short, in the P band for X and in the N band for Y, reaching the
    # other band's bus over metal2
    set x [expr {$centre_x + 1.4 * $sign}]
    set side [expr {$array == 1 ? "p" : "n"}]
    set other [expr {$array == 1 ? "n" : "p"}]
    lassign [nfet_column short_$array $x $side 0.42 $sign] end_x end_y gates
    contact via1 $end_x $end_y 0.03
    draw metal2 [expr {$end_x - 0.1}] [expr {min($end_y, $bus($other))}] [expr {$end_x + 0.1}] \
        [expr {max($end_y, $bus($other))}]
    contact via1 $end_x $bus($other) 0.03
    lappend short_lines [list $x [gate_tap $gates $x 0.3]]
}

# Gate lines of one net joined over metal3 above the pin row
proc joined_lines {net lines join_y} {
    global pin_south
    set xs {}
    foreach line $lines {
        lassign $line x top
        draw metal4 [expr {$x - 0.15}] [expr {$join_y - 0.22}] [expr {$x + 0.15}] [expr {$top + 0.22}]
        contact via3 $x $join_y
        lappend xs $x
    }
    draw metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.22}] [expr {$join_y - 0.22}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.22}] [expr {$join_y + 0.22}]
    set x [lindex $xs 0]
    draw metal4 [expr {$x - 0.15}] $pin_south [expr {$x + 0.15}] $join_y
    pin $net metal4 [expr {$x - 0.15}] $pin_south [expr {$x + 0.15}] [expr {$pin_south + 0.4}]
}

joined_lines vcm_g $vcm_gate_lines [expr {$pin_south + 0.9}]
joined_lines short_g $short_lines [expr {$pin_south + 1.7}]
set join_y [expr {$pin_south + 2.5}]
foreach x $vcm_lines {
    contact via3 $x $join_y
}
draw metal3 [expr {[lindex $vcm_lines 0] - 0.22}] [expr {$join_y - 0.22}] \
    [expr {[lindex $vcm_lines 1] + 0.22}] [expr {$join_y + 0.22}]
set x [lindex $vcm_lines 1]
draw metal4 [expr {$x - 0.15}] $pin_south [expr {$x + 0.15}] $join_y
pin vcm metal4 [expr {$x - 0.15}] $pin_south [expr {$x + 0.15}] [expr {$pin_south + 0.4}]

# S between X and Y on each side: the line takes X, the drains take Y
set taps {}
foreach side {p n} {
    set line [expr {$centre_x - 0.7}]
    lappend taps {*}[switch_column s_$side $centre_x $side $line {} 0.84 0.42 2]
    contact via1 $line $bus($side) 0.03
}
lassign $taps nfet_p pfet_p nfet_n pfet_n
set top [gate_tap $nfet_p $centre_x 0.3]
gate_tap $nfet_n $centre_x 0.3
gate_line s_g $centre_x $top
set top [gate_tap $pfet_p [expr {$centre_x - 0.7}]]
gate_tap $pfet_n [expr {$centre_x - 0.7}]
gate_line s_gb [expr {$centre_x - 0.7}] $top
set x_end [expr {$centre_x - 0.54}]
set y_start [expr {$centre_x - 0.16}]

# ----------------------------------------------------------------------------
# Comparator replica on Y, at the east end of both bands
# ----------------------------------------------------------------------------

# vss shields beside the outermost N top-plate lines over the P band
foreach array {1 2} {
    lassign [switch_x $array 7] x sign
    set shield_x [expr {$x + 1.95 * $sign}]
    draw metal4 [expr {$shield_x - 0.15}] $nwell_bottom(p) [expr {$shield_x + 0.15}] [expr {$npad(p) + 1.12}]
    via_stack $shield_x [expr {$npad(p) + 0.9}] 1
}

set rep_x [expr {[lindex [switch_x 2 7] 0] + 3.6}]
set rep_line [expr {$rep_x + 0.7}]
set taps {}
foreach side {p n} {
    lappend taps {*}[switch_column rep_$side $rep_x $side $rep_line {} 0.42 0.84 1]
}
lassign $taps nfet_p pfet_p nfet_n pfet_n
set top [gate_tap $nfet_p $rep_x 0.3]
gate_tap $nfet_n $rep_x 0.3
gate_line rep_g $rep_x $top
set top [gate_tap $pfet_p [expr {$rep_x - 0.7}]]
gate_tap $pfet_n [expr {$rep_x - 0.7}]
gate_line rep_gb [expr {$rep_x - 0.7}] $top
set y_end [expr {$rep_x + 0.16}]

# input pair copies with their drain resets, one in each band
set pair_x   [expr {$rep_x + 2.9}]
set vdd_drop [expr {$pair_x + 1.75}]
set tail_x   [expr {$pair_x + 3.7}]
set rs_x     [expr {$pair_x + 2.3}]

foreach side {p n} {
    lassign [device rep_in_$side pfet_01v8_lvt $pair_x $ptop($side) top 0 w 2.15 l 0.35 nf 4 \
        guard 0 topc 0 botc 1] strips gates
    set bar_y [expr {$ptop($side) + 0.41}]
    foreach index {0 2 4} {
        lassign [centre [lindex $strips $index]] sx sy
        draw metal1 [expr {$sx - 0.115}] $sy [expr {$sx + 0.115}] [expr {$bar_y + 0.16}]
    }
    set s_west [expr {[lindex [centre [lindex $strips 0]] 0] - 0.115}]
    draw metal1 $s_west [expr {$bar_y - 0.16}] [expr {$rs_x + 0.16}] [expr {$bar_y + 0.16}]
    contact via1 $rs_x $bar_y 0.03
    set source_y($side) $bar_y

    # drains up to the reset device
    set drain_y [expr {$bar_y + 0.7}]
    set xs {}
    foreach index {1 3} {
        lassign [centre [lindex $strips $index]] dx dy
        contact via1 $dx [expr {$ptop($side) - 0.13}] 0.03
        draw metal2 [expr {$dx - 0.1}] [expr {$ptop($side) - 0.13}] [expr {$dx + 0.1}] [expr {$drain_y + 0.15}]
        lappend xs $dx
    }
    draw metal2 [expr {[lindex $xs 0] - 0.1}] [expr {$drain_y - 0.15}] \
        [expr {[lindex $xs 1] + 0.1}] [expr {$drain_y + 0.15}]

    # gate from the replica switch line, under the pfets of the replica switch
    lassign [centre [lindex $gates 0]] gx gy
    set xs [list $rep_line]
    foreach b $gates {
        lappend xs [lindex $b 0] [lindex $b 2]
    }
    draw metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$gy - 0.115}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.08}] [expr {$gy + 0.115}]
    draw metal2 [expr {$rep_line - 0.15}] $gy [expr {$rep_line + 0.15}] [expr {$ptop($side) + 0.41}]
    contact via1 $rep_line $gy 0.03

    # drain reset: gate on vdd, source on vss
    lassign [device rep_reset_$side nfet_01v8 $pair_x $nfet_top($side) top 0 w 0.84 l 0.15 nf 1 \
        guard 0 topc 0 botc 1] strips gates
    lassign [centre [lindex $strips 0]] dx dy
    contact via1 $dx $dy 0.03
    draw metal2 [expr {$dx - 0.1}] $drain_y [expr {$dx + 0.1}] $dy
    lassign [centre [lindex $strips 1]] sx sy
    draw metal1 [expr {$sx - 0.115}] $sy [expr {$sx + 0.115}] [expr {$npad($side) + 0.9}]
    lassign [centre [lindex $gates 0]] gx gy
    draw metal1 [expr {$gx - 0.2}] [expr {$gy - 0.115}] [expr {$vdd_drop + 0.16}] [expr {$gy + 0.115}]
    contact via1 $vdd_drop $gy 0.03
    draw metal2 [expr {$vdd_drop - 0.1}] $nwell_bottom($side) [expr {$vdd_drop + 0.1}] $gy
    contact via1 $vdd_drop $nwell_bottom($side) 0.03
}

# common source of the two pair copies and the tail copy
draw metal2 [expr {$rs_x - 0.1}] $source_y(n) [expr {$rs_x + 0.1}] $source_y(p)

# tail copy, held off: gate and source on vdd, drain on the common source
lassign [device rep_tail pfet_01v8 $tail_x $ptop(p) top 0 w 2.0 l 0.15 nf 2 guard 0 topc 0 botc 1] \
    strips gates
set west_s [expr {[lindex [centre [lindex $strips 0]] 0] - 0.115}]
set east_s [expr {[lindex [centre [lindex $strips 2]] 0] + 0.115}]
set region_y1 {}
foreach b $gates {
    lassign $b gx1 gy1 gx2 gy2
    if {$gy1 < $ptop(p)} {
        draw metal1 [expr {$gx1 - 0.06}] $nwell_bottom(p) [expr {$gx2 + 0.06}] [expr {$gy2 + 0.03}]
    } else {
        set region_y1 [expr {$gy1 - 0.03}]
        set region_y2 [expr {$gy2 + 0.03}]
    }
}
if {$region_y1 eq {}} {
    error "tail copy has no gate contact above its diffusion"
}
foreach index {0 2} {
    lassign [centre [lindex $strips $index]] sx sy
    draw metal1 [expr {$sx - 0.115}] $sy [expr {$sx + 0.115}] $region_y2
}
draw metal1 $west_s $region_y1 [expr {$east_s + 0.5}] $region_y2
draw metal1 [expr {$east_s + 0.27}] $nwell_bottom(p) [expr {$east_s + 0.5}] $region_y2
lassign [centre [lindex $strips 1]] dx dy
contact via1 $dx $dy 0.03
set rs_y [expr {$region_y2 + 0.45}]
draw metal2 [expr {$dx - 0.1}] $dy [expr {$dx + 0.1}] [expr {$rs_y + 0.1}]
draw metal2 [expr {$rs_x - 0.1}] [expr {$rs_y - 0.1}] [expr {$dx + 0.1}] [expr {$rs_y + 0.1}]
draw metal2 [expr {$rs_x - 0.1}] $source_y(p) [expr {$rs_x + 0.1}] [expr {$rs_y + 0.1}]

set band_west [expr {[lindex [switch_x 1 7] 0] - 1.2}]
set band_east [expr {$east_s + 1.3}]

# ----------------------------------------------------------------------------
# Buses
# ----------------------------------------------------------------------------

set west_end [expr {[lindex [switch_x 1 7] 0] - 0.4}]
foreach side {p n} {
    draw metal1 $west_end [expr {$bus($side) - 0.15}] $x_end [expr {$bus($side) + 0.15}]
    draw metal1 $y_start [expr {$bus($side) - 0.15}] $y_end [expr {$bus($side) + 0.15}]
    pin x_$side metal1 $west_end [expr {$bus($side) - 0.15}] [expr {$west_end + 0.4}] \
        [expr {$bus($side) + 0.15}]
    tag y_$side metal1 $y_start [expr {$bus($side) - 0.15}] [expr {$y_start + 0.4}] \
        [expr {$bus($side) + 0.15}]
}

# ----------------------------------------------------------------------------
# Taps, supplies and the array shields
# ----------------------------------------------------------------------------

set ring_west [expr {$band_west - 0.8}]
set ring_east [expr {$band_east + 0.8}]
set strap_west [expr {min(-0.6, $ring_west)}]
set strap_east [expr {max($array_east + 0.6, $ring_east)}]

foreach side {p n} {
    set y [expr {$npad($side) + 0.9}]
    box [grid $ring_west]um [grid [expr {$npad($side) - 2.2}]]um [grid $ring_east]um [grid $y]um
    sky130::subconn_guard_draw
    draw viali [expr {$ring_west + 0.4}] [expr {$y - 0.085}] [expr {$ring_east - 0.4}] [expr {$y + 0.085}]
    draw metal1 $strap_west [expr {$y - 0.16}] $strap_east [expr {$y + 0.16}]
    set vss_y($side) $y

    set y $nwell_bottom($side)
    box [grid $ring_west]um [grid $y]um [grid $ring_east]um [grid $nwell_top($side)]um
    sky130::nwell_draw
    draw viali [expr {$ring_west + 0.4}] [expr {$y - 0.085}] [expr {$ring_east - 0.4}] [expr {$y + 0.085}]
    draw metal1 [expr {$ring_west - 0.6}] [expr {$y - 0.16}] $ring_east [expr {$y + 0.16}]
    set vdd_y($side) $y
}

# both bands' straps joined at the west end
draw metal2 [expr {$strap_west + 0.1}] $vss_y(n) [expr {$strap_west + 0.4}] $vss_y(p)
contact via1 [expr {$strap_west + 0.25}] $vss_y(p) 0.03
contact via1 [expr {$strap_west + 0.25}] $vss_y(n) 0.03
set x [expr {$ring_west - 0.45}]
draw metal2 [expr {$x - 0.15}] $vdd_y(n) [expr {$x + 0.15}] $vdd_y(p)
contact via1 $x $vdd_y(p) 0.03
contact via1 $x $vdd_y(n) 0.03
pin vss metal1 $strap_west [expr {$vss_y(p) - 0.16}] [expr {$strap_west + 1.0}] [expr {$vss_y(p) + 0.16}]
pin vdd metal1 [expr {$ring_west - 0.6}] [expr {$vdd_y(p) - 0.16}] [expr {$ring_west + 0.4}] \
    [expr {$vdd_y(p) + 0.16}]

# array shields down to the vss strap at both ends
foreach x [list -0.45 [expr {$array_east + 0.45}]] {
    draw metal4 [expr {$x - 0.15}] [expr {$vss_y(p) - 0.3}] [expr {$x + 0.15}] $shield_south
    contact via3 $x $vss_y(p)
    draw metal3 [expr {$x - 0.3}] [expr {$vss_y(p) - 0.3}] [expr {$x + 0.3}] [expr {$vss_y(p) + 0.3}]
    contact via2 $x $vss_y(p)
    contact via1 $x $vss_y(p)
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

# Magic keeps an empty cell from start-up that writeall would try to name
catch {cellname delete (UNNAMED)}
save $cell_name
writeall force
gds write $cell_name
quit -noprompt
