# ============================================================================
# plot_measure.tcl  curves of the datasheet plots from bench runs
# ============================================================================

package require math::fourier
package require csv
source [file join [file dirname [info script]] trim_search.tcl]
source [file join [file dirname [info script]] model_measure.tcl]

namespace eval plots {}

# ----------------------------------------------------------------------------
# Files of a run
# ----------------------------------------------------------------------------

proc plots::read_file {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# A decimal number, so that nan, inf and hexadecimal are refused
proc plots::is_number {value} {
    return [regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]
}

# Figures that a bench printed as "name = number", in the order of names.
# Every name must be printed exactly once and be a number.
proc plots::figures {text names} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {[dict exists $figures $name]} {
            error "figure $name printed twice"
        }
        if {![is_number $value]} {
            error "figure $name is not a number: '$value'"
        }
        dict set figures $name $value
    }
    set ordered [dict create]
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "figure $name was not printed"
        }
        dict set ordered $name [dict get $figures $name]
    }
    return $ordered
}

# Netlist kind of a row in signoff's values.csv, which must be the same on
# every line of that row.
proc plots::netlist {path row} {
    set kinds {}
    set lines [split [string trim [read_file $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with signoff's header"
    }
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "$path: garbled line '$line'"
        }
        if {[lindex $fields 0] eq $row && [lindex $fields 4] ni $kinds} {
            lappend kinds [lindex $fields 4]
        }
    }
    if {[llength $kinds] == 0} {
        error "no row $row in $path"
    }
    if {[llength $kinds] > 1} {
        error "row $row is judged on netlists of more than one kind: [join $kinds {, }]"
    }
    return [lindex $kinds 0]
}

# The clause of signoff's closing line that names the cells it simulated
# from their schematics
proc plots::netlists_line {text} {
    if {![regexp -line {^Not a sign-off\. (Schematic of [^;]*);} $text -> clause]} {
        error "signoff printed no line naming the schematic cells"
    }
    return $clause
}

# ----------------------------------------------------------------------------
# Offset of each mismatch sample
# ----------------------------------------------------------------------------

# The sample folders of one trim bench run, in sample order. The samples
# must run from 1 without a gap.
proc plots::sample_folders {folder} {
    set numbered {}
    foreach path [glob -nocomplain -type d [file join $folder *_sample_*]] {
        if {[regexp {_sample_(\d+)$} $path -> sample]} {
            lappend numbered [list $sample $path]
        }
    }
    if {[llength $numbered] == 0} {
        error "no sample folders in $folder"
    }
    set folders {}
    set expected 1
    foreach item [lsort -integer -index 0 $numbered] {
        lassign $item sample path
        if {$sample != $expected} {
            error "sample $expected is missing in $folder"
        }
        lappend folders $path
        incr expected
    }
    return $folders
}

# Signed offset in mV before and after trim at the bench's condition. The
# bench prints the pre-trim offset without its sign, so the sign is taken
# from the offset at code 16 in the trim deck's log, which must agree with
# the printed magnitude.
proc plots::sample_offset {folder} {
    set printed [figures [read_file [file join $folder command.log]] {offset_signed_mv pretrim_offset_mv}]
    set results [trim::parse [read_file [file join $folder trim.log]]]
    set before [dict get $results offset_corner_zero]
    if {abs(abs($before) - [dict get $printed pretrim_offset_mv]) > 0.0015} {
        error "offset at code 16 in $folder reads $before mV in the trim log and\
            [dict get $printed pretrim_offset_mv] mV as printed"
    }
    return [list [format %.3f $before] [dict get $printed offset_signed_mv]]
}

# Sample number, offset before and after trim, of every sample of a run
proc plots::offsets {folder} {
    set rows {}
    set sample 1
    foreach path [sample_folders $folder] {
        lappend rows [list $sample {*}[sample_offset $path]]
        incr sample
    }
    return $rows
}

# The row whose field at index is largest in magnitude, the first of equals
proc plots::largest {rows index} {
    if {[llength $rows] == 0} {
        error "no rows to pick from"
    }
    set best ""
    foreach row $rows {
        set value [lindex $row $index]
        if {![is_number $value]} {
            error "field $index of row '$row' is not a number"
        }
        if {$best eq "" || abs($value) > abs([lindex $best $index])} {
            set best $row
        }
    }
    return $best
}

# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

# Power of bins 1 to N/2 of a coherent record in dB against a full-scale
# sine of amplitude full_scale. Each bin holds its share of the record's
# variance, so the Nyquist bin, which has no mirror image, counts once. A
# bin without power is given at floor.
proc plots::spectrum {codes full_scale {floor -200}} {
    set count [llength $codes]
    if {$count < 64 || ($count & ($count - 1)) != 0} {
        error "record of $count points is not a power of two of at least 64"
    }
    if {![is_number $full_scale] || $full_scale <= 0} {
        error "full scale '$full_scale' is not a positive number"
    }
    foreach code $codes {
        if {![is_number $code]} {
            error "code is not a number: '$code'"
        }
    }
    set transform [model::centred_dft $codes]

    set reference [expr {$full_scale * $full_scale / 2.0}]
    set half [expr {$count / 2}]
    set bins {}
    for {set bin 1} {$bin <= $half} {incr bin} {
        lassign [lindex $transform $bin] re im
        set power [expr {($re * $re + $im * $im) / double($count) / $count}]
        if {$bin < $half} {
            set power [expr {2.0 * $power}]
        }
        if {$power > 0} {
            set level [expr {max($floor, 10.0 * log10($power / $reference))}]
        } else {
            set level $floor
        }
        lappend bins [list $bin $level]
    }
    return $bins
}
