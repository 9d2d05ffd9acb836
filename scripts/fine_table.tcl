# ============================================================================
# fine_table.tcl  fine-phase section selection, searched and checked
# ============================================================================

set weights {4 4 2 2 1 1 1 1}
set steps   4

# ----------------------------------------------------------------------------
# Section sets
# ----------------------------------------------------------------------------

proc mask_weight {mask} {
    global weights
    set sum 0
    for {set k 0} {$k < 8} {incr k} {
        if {$mask & (1 << $k)} {
            incr sum [lindex $weights $k]
        }
    }
    return $sum
}

proc mask_count {mask} {
    set count 0
    for {set k 0} {$k < 8} {incr k} {
        if {$mask & (1 << $k)} {
            incr count
        }
    }
    return $count
}

# Free subsets of the given weight, fewest sections first
proc candidates {used amount} {
    set found {}
    for {set mask 0} {$mask < 256} {incr mask} {
        if {($mask & $used) == 0 && [mask_weight $mask] == $amount} {
            lappend found [list [mask_count $mask] $mask]
        }
    }
    set ordered {}
    foreach entry [lsort -integer -index 0 [lsort -integer -index 1 $found]] {
        lappend ordered [lindex $entry 1]
    }
    return $ordered
}

# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

# One array's view: history holds the earlier moves toward this array (1) or
# away from it (0), and own counts this array's units on the node.
proc solve {step history own used} {
    global steps
    if {$step == 0} {
        set amount 1
    } elseif {[string index $history end] eq "1"} {
        set amount [expr {$own + 1}]
    } else {
        set amount [expr {$own - 1}]
    }

    foreach mask [candidates $used $amount] {
        set table [dict create [list $step $history] $mask]
        if {$step == $steps - 1} {
            return $table
        }
        set complete 1
        foreach move {1 0} {
            set below [solve [expr {$step + 1}] $history$move \
                           [expr {$own + $amount}] [expr {$used | $mask}]]
            if {$below eq "none"} {
                set complete 0
                break
            }
            set table [dict merge $table $below]
        }
        if {$complete} {
            return $table
        }
    }
    return none
}

# ----------------------------------------------------------------------------
# Check over every decision path
# ----------------------------------------------------------------------------

# Walks every value of b4 and b5 to b7 for both arrays, and returns a list of
# faults; an empty list means the table holds for every path.
proc check_table {table} {
    global steps
    set faults {}
    set paths 0

    foreach bound {0 1} {
        for {set path 0} {$path < 8} {incr path} {
            incr paths
            set decisions [list [expr {($path >> 2) & 1}] [expr {($path >> 1) & 1}] [expr {$path & 1}]]
            set history(A) ""
            set history(B) ""
            set used(A) 0
            set used(B) 0
            set units(A) 0
            set units(B) 0
            set low  0.0
            set high 1.0
            set name "b4=$bound b5..b7=[join $decisions {}]"

            for {set step 0} {$step < $steps} {incr step} {
                foreach array {A B} {
                    set key [list $step $history($array)]
                    if {![dict exists $table $key]} {
                        lappend faults "$name step $step array $array: no entry"
                        return [list $paths $faults]
                    }
                    set mask [dict get $table $key]
                    if {$mask & $used($array)} {
                        lappend faults "$name step $step array $array: a joined section again"
                    }
                    set used($array) [expr {$used($array) | $mask}]
                    incr units($array) [mask_weight $mask]
                    if {$step == 0 && ([mask_count $mask] != 1 || [mask_weight $mask] != 1)} {
                        lappend faults "$name step 0 array $array: not one 1-unit section"
                    }
                    if {$units($array) > 15} {
                        lappend faults "$name step $step array $array: $units($array) units"
                    }
                }

                set total [expr {$units(A) + $units(B)}]
                if {$total != (2 << $step)} {
                    lappend faults "$name step $step: node holds $total units"
                }
                set level     [expr {double($units(B)) / $total}]
                set threshold [expr {($low + $high) / 2.0}]
                if {$level != $threshold} {
                    lappend faults "$name step $step: level $level, threshold $threshold"
                }

                if {$step < $steps - 1} {
                    set toward_b [expr {[lindex $decisions $step] == $bound}]
                    if {$toward_b} {
                        set low $threshold
                    } else {
                        set high $threshold
                    }
                    append history(B) $toward_b
                    append history(A) [expr {!$toward_b}]
                }
            }
        }
    }
    return [list $paths $faults]
}

# ----------------------------------------------------------------------------
# Formats
# ----------------------------------------------------------------------------

proc index_bits {key} {
    lassign $key step history
    set step_bits [expr {$step >> 1}][expr {$step & 1}]
    return ${step_bits}_[string range "${history}000" 0 2]
}

proc mask_bits {mask} {
    set bits ""
    for {set k 7} {$k >= 0} {incr k -1} {
        append bits [expr {($mask >> $k) & 1}]
        if {$k == 4} {
            append bits _
        }
    }
    return $bits
}

proc sections_of {mask} {
    global weights
    set names {}
    for {set k 0} {$k < 8} {incr k} {
        if {$mask & (1 << $k)} {
            lappend names "k$k ([lindex $weights $k])"
        }
    }
    if {[llength $names] == 0} {
        return none
    }
    return [join $names " "]
}

proc sorted_keys {table} {
    return [lsort -command {apply {{a b} {string compare [index_bits $a] [index_bits $b]}}} [dict keys $table]]
}

proc read_table {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set table [dict create]
    foreach line [split $text \n] {
        if {[regexp {5'b([01]{2})_([01]{3})\s*:\s*fine_sections\s*=\s*8'b([01]{4})_([01]{4})\s*;} \
                 $line -> step_bits history_bits high low]} {
            scan $step_bits %b step
            set key [list $step [string range $history_bits 0 [expr {$step - 1}]]]
            if {[string range $history_bits $step end] ne [string repeat 0 [expr {3 - $step}]]} {
                error "unused history bits set in: [string trim $line]"
            }
            if {[dict exists $table $key]} {
                error "entry given twice: [string trim $line]"
            }
            dict set table $key [scan $high$low %b]
        }
    }
    if {[dict size $table] == 0} {
        error "no fine_sections table in $file"
    }
    return $table
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

set table [solve 0 "" 0 0]
if {$table eq "none"} {
    puts stderr "fine_table: no selection exists"
    exit 1
}
lassign [check_table $table] paths faults
if {[llength $faults] > 0} {
    puts stderr "fine_table: the searched table fails:\n[join $faults \n]"
    exit 1
}

set mode [lindex $argv 0]
switch -- $mode {
    "" {
        foreach key [sorted_keys $table] {
            puts "            5'b[index_bits $key]: fine_sections = 8'b[mask_bits [dict get $table $key]];"
        }
    }
    list {
        puts [format "%-5s %-8s %s" step history sections]
        foreach key [sorted_keys $table] {
            lassign $key step history
            if {$history eq ""} {
                set history -
            }
            puts [format "%-5d %-8s %s" $step $history [sections_of [dict get $table $key]]]
        }
        puts "checked on $paths decision paths, both arrays"
    }
    check {
        set file [lindex $argv 1]
        if {[catch {read_table $file} held]} {
            puts stderr "fine_table: $held"
            exit 1
        }
        lassign [check_table $held] paths faults
        foreach key [sorted_keys $table] {
            if {![dict exists $held $key]} {
                lappend faults "entry [index_bits $key] missing"
            } elseif {[dict get $held $key] != [dict get $table $key]} {
                lappend faults "entry [index_bits $key] differs from the search"
            }
        }
        if {[dict size $held] != [dict size $table]} {
            lappend faults "[dict size $held] entries against [dict size $table]"
        }
        if {[llength $faults] > 0} {
            puts stderr "fine_table: $file fails:\n[join $faults \n]"
            exit 1
        }
        puts "fine_table: $file matches the search, $paths paths checked"
    }
    default {
        puts stderr "fine_table: unknown mode $mode (none, list or check FILE)"
        exit 1
    }
}
