# ============================================================================
# crossings.tcl  block benches at crossings beyond the locked corners
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set config   signoff/crossings/crossings.toml
set document doc/crossings.md
set slots    2

# ----------------------------------------------------------------------------
# Crossings and benches
# ----------------------------------------------------------------------------

# name, signoff corner, --at setting, condition
set crossings {
    ss_high_vdd_cold ss_cold         vdd=1.98 "ss, 1.98 V, -40 C, passives high"
    ff_low_vdd_hot   ff_hot          vdd=1.62 "ff, 1.62 V, 85 C, passives low"
    ff_low_vdd_cold  ff_cold         vdd=1.62 "ff, 1.62 V, -40 C, passives low"
    ss_low_rc_cold   ss_low_rc_cold  {}       "ss, 1.62 V, -40 C, passives low"
    ss_low_rc_hot    ss_low_rc_hot   {}       "ss, 1.62 V, 85 C, passives low"
    ff_high_rc_cold  ff_high_rc_cold {}       "ff, 1.98 V, -40 C, passives high"
    ff_high_rc_hot   ff_high_rc_hot  {}       "ff, 1.98 V, 85 C, passives high"
}
set benches {comparator phase sampler fine_node trim_nominal}

# The trim bench draws its 30 mismatch samples at this crossing alone, and
# trim_nominal runs the same search without mismatch at every crossing.
set sampled_crossing ss_low_rc_cold

# ----------------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------------

proc command_of {bench corner settings out} {
    global config
    set command [list signoff sim $config $bench --corner $corner -j 1 --out $out]
    foreach setting $settings {
        lappend command --at $setting
    }
    return $command
}

set jobs {}
foreach {name corner at condition} $crossings {
    # the trim rows sweep both temperatures unless told otherwise
    if {$name eq $sampled_crossing} {
        dict set jobs $name/trim_samples [command_of trim $corner [list {*}$at temp=-40] build/crossings/trim/${name}_samples]
    }
}
foreach {name corner at condition} $crossings {
    foreach bench $benches {
        dict set jobs $name/$bench [command_of $bench $corner $at build/crossings/$bench/$name]
    }
}

# ----------------------------------------------------------------------------
# Runs, two at a time
# ----------------------------------------------------------------------------

set waiting [dict keys $jobs]
set running 0
set output [dict create]
set status [dict create]

proc start_next {} {
    global waiting running slots jobs
    while {$running < $slots && [llength $waiting] > 0} {
        set key [lindex $waiting 0]
        set waiting [lrange $waiting 1 end]
        puts "start $key: [join [dict get $jobs $key]]"
        set pipe [open |[list {*}[dict get $jobs $key] 2>@1] r]
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list collect $pipe $key]
        incr running
    }
    if {$running == 0} {
        set ::finished 1
    }
}

proc collect {pipe key} {
    global output status running
    dict append output $key [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message options]} {
        set code [lindex [dict get $options -errorcode] end]
    } else {
        set code 0
    }
    dict set status $key $code
    puts "done  $key (exit $code)"
    incr running -1
    start_next
}

file mkdir build/crossings
start_next
vwait finished

# ----------------------------------------------------------------------------
# Rows as signoff judged them
# ----------------------------------------------------------------------------

# Each row line reads "row NAME, STATUS: VALUE UNIT (LIMIT) at WHERE".
proc rows_of {text} {
    set rows {}
    foreach line [split $text \n] {
        if {![regexp {^row (\w+), ([^:]+): (.*)$} $line -> name verdict rest]} {
            continue
        }
        set value ""
        set unit ""
        set limit ""
        regexp {^([-+0-9.eE]+)(?: ([^ (]+))? \(([^)]*)\)} $rest -> value unit limit
        regsub { on the schematic$} $verdict {} short
        set source [expr {[string match "*on the schematic*" $verdict] ? "schematic" : "other"}]
        dict set rows $name [dict create verdict $short source $source value $value unit $unit limit $limit text $rest]
    }
    return $rows
}

proc limit_of {row} {
    if {[string match "at *" [dict get $row limit]]} {
        return "[dict get $row limit] [dict get $row unit]"
    }
    return [dict get $row limit]
}

proc cell_of {row} {
    if {[dict get $row value] eq ""} {
        return [dict get $row verdict]
    }
    set text [dict get $row value]
    if {[dict get $row verdict] ne "met"} {
        append text " [dict get $row verdict]"
    }
    if {[dict get $row source] ne "schematic"} {
        append text " ([dict get $row text])"
    }
    return $text
}

set failed {}
set results [dict create]
dict for {key text} $output {
    set rows [rows_of $text]
    dict set results $key $rows
    if {[dict size $rows] == 0} {
        lappend failed $key
    }
}

# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

set commit [string trim [exec git rev-parse --short HEAD]]
set changes [string trim [exec git status --porcelain --untracked-files=no]]
set state [expr {$changes eq "" ? "commit $commit" : "commit $commit with uncommitted changes"}]

set lines {}
lappend lines "# Crossings outside the locked corners" ""
lappend lines "This file is generated by `scripts/crossings.tcl` (`make crossings`) and must not be edited by hand.\
    It holds the comparator, phase, sampler, fine_node and trim benches, run once at the crossings of the specification's\
    ranges of supply, temperature, process and passives that the five locked corners do not hold.\
    The runs used the schematics of $state, and every figure below is judged by signoff against the limit of its own row."
lappend lines "" "## 1 Conditions" ""
lappend lines "The crossings are listed in the following table.\
    Those on a locked corner change only its supply, and the others are corners of `$config`." ""
lappend lines "| Crossing | Condition | Corner | Setting |" "|---|---|---|---|"
foreach {name corner at condition} $crossings {
    lappend lines "| $name | $condition | $corner | [expr {$at eq "" ? "" : "`--at $at`"}] |"
}

lappend lines "" "## 2 Figures" ""
lappend lines "The following tables give each row of each bench at each crossing.\
    A figure that misses its row carries the word missed, and a row that gave no figure says not measured.\
    The bench trim_nominal is the trim search without mismatch, under the crossings configuration's row `trim_offset_nominal`."
set section 0
foreach bench $benches {
    incr section
    set names {}
    set limits [dict create]
    foreach {name corner at condition} $crossings {
        set key $name/$bench
        if {![dict exists $results $key]} {
            continue
        }
        dict for {row fields} [dict get $results $key] {
            if {$row ni $names} {
                lappend names $row
            }
            if {[dict get $fields limit] ne ""} {
                dict set limits $row [limit_of $fields]
            }
        }
    }
    lappend lines "" "### 2.$section $bench" ""
    set header "| Row | Limit |"
    set rule "|---|---|"
    foreach {name corner at condition} $crossings {
        append header " $name |"
        append rule "---|"
    }
    lappend lines $header $rule
    foreach row $names {
        set line "| $row | [expr {[dict exists $limits $row] ? [dict get $limits $row] : ""}] |"
        foreach {name corner at condition} $crossings {
            set key $name/$bench
            if {[dict exists $results $key $row]} {
                append line " [cell_of [dict get $results $key $row]] |"
            } elseif {$key in $failed} {
                append line " no figure |"
            } else {
                append line " |"
            }
        }
        lappend lines $line
    }
    if {[llength $names] == 0} {
        lappend lines "| no row | | [string repeat { no figure |} [expr {[llength $crossings] / 4}]]"
    }
}

lappend lines "" "## 3 Trim with mismatch" ""
lappend lines "The trim bench drew its 30 mismatch samples at $sampled_crossing and -40 C alone, because each sample trims and\
    searches its offset in about 40 s of CPU time. The following table gives its rows there." ""
lappend lines "| Row | Limit | Figure | Verdict |" "|---|---|---|---|"
set key $sampled_crossing/trim_samples
if {[dict exists $results $key] && [dict size [dict get $results $key]] > 0} {
    dict for {row fields} [dict get $results $key] {
        lappend lines "| $row | [limit_of $fields] | [dict get $fields value] [dict get $fields unit] |\
            [dict get $fields verdict] |"
    }
} else {
    lappend lines "| no row | | no figure | |"
}

lappend lines "" "## 4 Commands" ""
lappend lines "Each run was made by the command in the following table, from the project's root. The exit code is signoff's, which\
    is not zero where a row misses." ""
lappend lines "| Run | Command | Exit |" "|---|---|---|"
dict for {key command} $jobs {
    lappend lines "| $key | `[join $command]` | [dict get $status $key] |"
}

set handle [open $document w]
puts $handle [join $lines \n]
close $handle
puts "wrote $document"

if {[llength $failed] > 0} {
    puts "runs that gave no row: [join $failed {, }]"
    exit 1
}
