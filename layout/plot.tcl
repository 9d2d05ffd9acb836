# ============================================================================
# plot.tcl  picture of the drawn split array
# ============================================================================

set layout_dir build/layout
set cell_name  split_array
set picture    [file normalize doc/split_array_layout.png]
set width      1000

# Groups of Magic types drawn in this order, later ones over earlier ones.
# Magic's pnm plot takes its colours from the display styles, which batch
# mode does not load, so the picture is painted here.
set groups {
    {ndiff ndiffc psubdiff psubdiffcont}              {60 160 60}
    {pdiff pdiffc nsubdiff nsubdiffcont}              {180 150 40}
    {poly polycont nmos pmos nmoslvt pmoslvt}         {200 40 40}
    {metal1 viali}                                    {60 90 220}
    {metal2 via1}                                     {120 190 240}
    {metal3 via2}                                     {240 150 50}
    {mimcap}                                          {110 110 110}
    {metal4 via3 mimcapcontact}                       {150 60 190}
}
set layers [dict create]
set index 0
foreach {types colour} $groups {
    foreach type $types {
        dict set layers $type $index
    }
    incr index
}
set background {255 255 255}

# ----------------------------------------------------------------------------
# Flattened geometry
# ----------------------------------------------------------------------------

cd $layout_dir
load $cell_name
flatten ${cell_name}_plot
load ${cell_name}_plot
save ${cell_name}_plot

set handle [open ${cell_name}_plot.mag]
set text [read $handle]
close $handle
file delete ${cell_name}_plot.mag

array set rects {}
set layer {}
set x_min Inf
set y_min Inf
set x_max -Inf
set y_max -Inf
foreach line [split $text \n] {
    if {[regexp {^<< (\S+) >>} $line -> layer]} {
        continue
    }
    if {![dict exists $layers $layer] ||
        ![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
        continue
    }
    lappend rects([dict get $layers $layer]) [list $x1 $y1 $x2 $y2]
    set x_min [expr {min($x_min, $x1)}]
    set y_min [expr {min($y_min, $y1)}]
    set x_max [expr {max($x_max, $x2)}]
    set y_max [expr {max($y_max, $y2)}]
}
if {![info exists rects([dict get $layers mimcap])]} {
    error "no units in the flattened $cell_name"
}

# ----------------------------------------------------------------------------
# Raster, one binary string a row
# ----------------------------------------------------------------------------

set scale  [expr {($width - 1.0) / ($x_max - $x_min)}]
set height [expr {int(ceil(($y_max - $y_min) * $scale)) + 1}]
set blank  [string repeat [binary format c3 $background] $width]
set rows   [lrepeat $height $blank]

set index 0
foreach {types colour} $groups {
    if {![info exists rects($index)]} {
        incr index
        continue
    }
    set pixel [binary format c3 $colour]
    foreach r $rects($index) {
        lassign $r x1 y1 x2 y2
        set c1 [expr {int(($x1 - $x_min) * $scale)}]
        set c2 [expr {max($c1, int(($x2 - $x_min) * $scale))}]
        set r1 [expr {$height - 1 - int(($y2 - $y_min) * $scale)}]
        set r2 [expr {max($r1, $height - 1 - int(($y1 - $y_min) * $scale))}]
        set run [string repeat $pixel [expr {$c2 - $c1 + 1}]]
        for {set row $r1} {$row <= $r2} {incr row} {
            lset rows $row [string replace [lindex $rows $row] [expr {3 * $c1}] \
                [expr {3 * $c2 + 2}] $run]
        }
    }
    incr index
}

# ----------------------------------------------------------------------------
# PNG
# ----------------------------------------------------------------------------

proc chunk {type data} {
    set body $type$data
    return [binary format I [string length $data]]$body[binary format I [zlib crc32 $body]]
}

set scanlines {}
foreach row $rows {
    append scanlines \x00 $row
}
set handle [open $picture wb]
puts -nonewline $handle "\x89PNG\r\n\x1a\n"
puts -nonewline $handle [chunk IHDR [binary format IIccccc $width $height 8 2 0 0 0]]
puts -nonewline $handle [chunk IDAT [zlib compress $scanlines 9]]
puts -nonewline $handle [chunk IEND {}]
close $handle

puts "wrote $picture, $width x $height"
quit -noprompt
