# ============================================================================
# ratio_measure.tcl  extracted section weights of the split arrays
# ============================================================================

namespace eval ratio {
    variable frequency 1e6
    variable vcm       0.5
    variable units     {4 4 2 2 1 1 1 1 4 4 2 2 1 1 1 1}
    variable buses     {p {x_p y_p} n {x_n y_n}}
    variable tops      {p tp n tn}
    variable bottoms   {p bp n bn}
}

proc ratio::top_nets {} {
    variable tops
    set nets {}
    foreach side {p n} {
        for {set k 0} {$k < 16} {incr k} {
            lappend nets [dict get $tops $side]$k
        }
    }
    return $nets
}

proc ratio::bottom_nets {} {
    variable bottoms
    set nets {}
    foreach side {p n} {
        for {set k 0} {$k < 16} {incr k} {
            lappend nets [dict get $bottoms $side]$k
        }
    }
    return $nets
}

proc ratio::gate_nets {} {
    set nets {}
    for {set k 0} {$k < 16} {incr k} {
        lappend nets sec_g$k sec_gb$k
    }
    return [concat $nets {s_g s_gb short_g vcm_g rep_g rep_gb}]
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

# The split_array subcircuit of a netlist with the inner nets added to its
# ports, since ngspice cannot drive a node inside a subcircuit. Returns the
# new text and the port list. A net missing from the body is an error.
proc ratio::expose {text nets} {
    set lines [split [string map {"\r" ""} $text] \n]
    set start -1
    for {set i 0} {$i < [llength $lines]} {incr i} {
        if {[regexp -nocase {^\s*\.subckt\s+split_array\s} "[lindex $lines $i] "]} {
            set start $i
            break
        }
    }
    if {$start < 0} {
        error "no split_array subcircuit in the netlist"
    }
    set header [lindex $lines $start]
    set last $start
    while {[regexp {^\s*\+} [lindex $lines [expr {$last + 1}]]]} {
        incr last
        append header " " [string range [string trimleft [lindex $lines $last]] 1 end]
    }
    set ports [lrange [regexp -all -inline {\S+} $header] 2 end]
    set ports [lsearch -all -inline -not -glob $ports *=*]

    set body {}
    for {set i [expr {$last + 1}]} {$i < [llength $lines]} {incr i} {
        if {[regexp -nocase {^\s*\.ends} [lindex $lines $i]]} {
            break
        }
        lappend body [lindex $lines $i]
    }
    if {$i == [llength $lines]} {
        error "split_array subcircuit has no .ends"
    }
    set body_text [string tolower [join $body \n]]
    foreach net $nets {
        if {[lsearch -exact $ports $net] >= 0} {
            continue
        }
        if {![regexp "(^|\\s)[string tolower $net](\\s|$)" $body_text]} {
            error "net $net is not in split_array"
        }
        lappend ports $net
    }
    set exposed [concat [lrange $lines 0 [expr {$start - 1}]] \
        [list ".subckt split_array [join $ports]"] [lrange $lines [expr {$last + 1}] end]]
    return [list [join $exposed \n] $ports]
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

# DC level of each port in the fine phase (every section isolated, S closed,
# replica off) or the coarse phase (every section on its bus, S closed,
# replica on Y). Top nets are driven in the fine phase only.
proc ratio::level {port phase vdd} {
    variable vcm
    set on [expr {$phase eq "coarse"}]
    switch -regexp -- $port {
        {^(tp|tn)[0-9]+$}        { return [expr {$phase eq "fine" ? $vcm : {}}] }
        {^(bp|bn)[0-9]+$}        { return 0 }
        {^(x_p|x_n|y_p|y_n|vcm)$} { return $vcm }
        {^sec_g[0-9]+$}          { return [expr {$on ? $vdd : 0}] }
        {^sec_gb[0-9]+$}         { return [expr {$on ? 0 : $vdd}] }
        {^s_g$}                  { return $vdd }
        {^s_gb$}                 { return 0 }
        {^(short_g|vcm_g)$}      { return 0 }
        {^rep_g$}                { return [expr {$on ? $vdd : 0}] }
        {^rep_gb$}               { return [expr {$on ? 0 : $vdd}] }
        {^vdd$}                  { return $vdd }
        {^vss$}                  { return 0 }
    }
    error "port $port of split_array has no level"
}

proc ratio::deck {header netlist ports phase vdd} {
    variable frequency
    variable buses
    set lines [list "* split array section weights, $phase phase" \
        ".include \"$header\"" ".include \"$netlist\""]
    set nodes {}
    foreach port $ports {
        set level [level $port $phase $vdd]
        if {$level eq {}} {
            lappend nodes float_$port
        } else {
            lappend lines "v$port $port 0 dc $level ac 0"
            lappend nodes $port
        }
    }
    lappend lines "xarray [join $nodes] split_array"

    set scale "1e15 / (2 * pi * $frequency)"
    lappend lines ".control" "set num_threads=1"
    if {$phase eq "fine"} {
        set targets [concat [bottom_nets] [gate_nets]]
        foreach net [top_nets] {
            lappend lines "alter @v$net\[acmag\] = 1" "ac lin 1 $frequency $frequency" \
                "let weight = -imag(i(v$net)) * $scale" "echo \"RESULT fine $net \$&weight\""
            foreach target $targets {
                lappend lines "let coupling = imag(i(v$target)) * $scale" \
                    "echo \"RESULT couple $net $target \$&coupling\""
            }
            lappend lines "alter @v$net\[acmag\] = 0" "destroy all"
        }
    } else {
        foreach net [bottom_nets] {
            set side [expr {[string index $net 1] eq "p" ? "p" : "n"}]
            lassign [dict get $buses $side] bus_x bus_y
            lappend lines "alter @v$net\[acmag\] = 1" "ac lin 1 $frequency $frequency" \
                "let weight = imag(i(v$bus_x) + i(v$bus_y)) * $scale" \
                "echo \"RESULT coarse $net \$&weight\"" \
                "alter @v$net\[acmag\] = 0" "destroy all"
        }

        # whole top node of each side, both buses driven
        dict for {side pair} $buses {
            lassign $pair bus_x bus_y
            lappend lines "alter @v$bus_x\[acmag\] = 1" "alter @v$bus_y\[acmag\] = 1" \
                "ac lin 1 $frequency $frequency" \
                "let total = -imag(i(v$bus_x) + i(v$bus_y)) * $scale" \
                "echo \"RESULT top $side \$&total\"" \
                "alter @v$bus_x\[acmag\] = 0" "alter @v$bus_y\[acmag\] = 0" "destroy all"
        }
    }
    lappend lines "echo \"RESULT end $phase\"" ".endc" ".end"
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Run and read
# ----------------------------------------------------------------------------

# ngspice writes its notes to stderr unbuffered and its echoes to stdout
# buffered, so one file for both can split a RESULT line. The two streams
# go to their own files, and the text read is stdout followed by stderr.
proc ratio::simulate {deck folder name} {
    set path [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set notes [file join $folder $name.err]
    set file [open $path w]
    puts $file $deck
    close $file
    if {[catch {exec ngspice -b $path > $log 2> $notes} message]} {
        error "ngspice failed on $path: $message"
    }
    set text {}
    foreach path [list $log $notes] {
        set file [open $path]
        append text [read $file] \n
        close $file
    }
    return $text
}

# RESULT lines of the two logs, as a dict of weights and couplings in fF.
# An ngspice error, a garbled or repeated line, a missing end marker or a
# missing net is an error.
proc ratio::parse {text} {
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR|error:|Fatal)|simulation\(s\) aborted|no such vector|not found} $line]} {
            error "ngspice reported: [string trim $line]"
        }
    }
    set results [dict create]
    set ends {}
    foreach line [split $text \n] {
        if {![regexp {^RESULT\M(.*)$} $line -> rest]} {
            continue
        }
        set words [regexp -all -inline {\S+} $rest]
        set kind [lindex $words 0]
        switch -- $kind {
            end {
                if {[llength $words] != 2} {
                    error "garbled line: $line"
                }
                lappend ends [lindex $words 1]
                continue
            }
            fine - coarse - top {
                if {[llength $words] != 3} {
                    error "garbled line: $line"
                }
                lassign $words kind net value
                set key [list $kind $net]
            }
            couple {
                if {[llength $words] != 4} {
                    error "garbled line: $line"
                }
                lassign $words kind net target value
                set key [list $kind $net $target]
            }
            default {
                error "garbled line: $line"
            }
        }
        if {![string is double -strict $value]} {
            error "not a number: $line"
        }
        if {[dict exists $results $key]} {
            error "given twice: $line"
        }
        dict set results $key $value
    }
    foreach phase {fine coarse} {
        if {$phase ni $ends} {
            error "the $phase run did not reach its end"
        }
    }
    foreach net [top_nets] {
        if {![dict exists $results [list fine $net]]} {
            error "no fine weight of $net"
        }
    }
    foreach net [bottom_nets] {
        if {![dict exists $results [list coarse $net]]} {
            error "no coarse weight of $net"
        }
    }
    foreach side {p n} {
        if {![dict exists $results [list top $side]]} {
            error "no coarse-phase top node of side $side"
        }
    }
    return $results
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# Relative error in percent of every section's weight against its multiple
# of the mean unit, the mean taken over the 64 units of both sides.
proc ratio::errors {weights} {
    variable units
    set total 0.0
    set count 0
    dict for {key weight} $weights {
        if {$weight <= 0} {
            error "weight of $key is not positive: $weight"
        }
        set total [expr {$total + $weight}]
        incr count [lindex $units [lindex $key 1]]
    }
    if {$count != 64} {
        error "weights cover $count units, not 64"
    }
    set mean [expr {$total / $count}]
    set result [dict create]
    dict for {key weight} $weights {
        set nominal [expr {[lindex $units [lindex $key 1]] * $mean}]
        dict set result $key [expr {100.0 * ($weight / $nominal - 1)}]
    }
    return [list $mean $result]
}

# largest magnitude in a dict of errors, with its key
proc ratio::worst {errors} {
    set worst_key {}
    set worst 0.0
    dict for {key value} $errors {
        if {$worst_key eq {} || abs($value) > abs($worst)} {
            set worst $value
            set worst_key $key
        }
    }
    return [list $worst_key $worst]
}

# Coarse-phase attenuation of each side, the sum of its coarse weights over
# its whole top node. Returns the side that attenuates most, its top node in
# fF and its attenuation.
proc ratio::attenuation {results} {
    variable bottoms
    set worst {}
    foreach side {p n} {
        set weights 0.0
        for {set k 0} {$k < 16} {incr k} {
            set weights [expr {$weights + [dict get $results [list coarse [dict get $bottoms $side]$k]]}]
        }
        set top [dict get $results [list top $side]]
        if {$top <= 0} {
            error "top node of side $side is not positive: $top"
        }
        set ratio [expr {$weights / $top}]
        if {$worst eq {} || $ratio < [lindex $worst 2]} {
            set worst [list $side $top $ratio]
        }
    }
    return $worst
}

proc ratio::figures {results} {
    variable tops
    variable bottoms

    foreach kind {fine coarse} names [list $tops $bottoms] {
        set weights [dict create]
        foreach side {p n} {
            for {set k 0} {$k < 16} {incr k} {
                set net [dict get $names $side]$k
                dict set weights [list $side $k] [dict get $results [list $kind $net]]
            }
        }
        lassign [errors $weights] mean($kind) error($kind)
        lassign [worst $error($kind)] worst_key($kind) worst($kind)
    }
    if {abs($worst(fine)) >= abs($worst(coarse))} {
        set kind fine
    } else {
        set kind coarse
    }
    lassign $worst_key($kind) side section
    set section_name [dict get [expr {$kind eq "fine" ? $tops : $bottoms}] $side]$section

    # The own bottom plate is the section's capacitor and the own switch
    # gates are its own charge injection, every other bottom plate and gate
    # line switches while the top node is isolated.
    set own {}
    set other {}
    dict for {key value} $results {
        lassign $key what net target
        if {$what ne "couple"} {
            continue
        }
        set k [string range $net 2 end]
        set side [expr {[string index $net 1] eq "p" ? "p" : "n"}]
        if {$target eq "[dict get $bottoms $side]$k"} {
            continue
        }
        if {$target in [list sec_g$k sec_gb$k]} {
            lappend own [list $value $net $target]
        } else {
            lappend other [list $value $net $target]
        }
    }
    if {[llength $other] == 0} {
        error "no coupling was measured"
    }
    lassign [lindex [lsort -real -decreasing -index 0 [lmap entry $other {
        lreplace $entry 0 0 [expr {abs([lindex $entry 0])}]}]] 0] coupling coupling_net coupling_target
    set own_max 0.0
    foreach entry $own {
        set own_max [expr {max($own_max, abs([lindex $entry 0]))}]
    }

    lassign [attenuation $results] top_side top_total top_ratio

    return [dict create \
        section_error_pct  [format %.4f [expr {abs($worst($kind))}]] \
        fine_error_pct     [format %.4f [expr {abs($worst(fine))}]] \
        coarse_error_pct   [format %.4f [expr {abs($worst(coarse))}]] \
        fine_unit_ff       [format %.4f $mean(fine)] \
        coarse_unit_ff     [format %.4f $mean(coarse)] \
        coarse_top_ff      [format %.2f $top_total] \
        coarse_attenuation [format %.4f $top_ratio] \
        coupling_max_af    [format %.2f [expr {1000.0 * $coupling}]] \
        own_gate_max_af    [format %.2f [expr {1000.0 * $own_max}]] \
        worst_section      "$section_name $kind [format %+.4f $worst($kind)] %" \
        worst_coupling     "$coupling_net to $coupling_target"]
}

# Section errors of one kind, for the table of a run
proc ratio::table {results} {
    variable tops
    variable bottoms
    set rows {}
    foreach kind {fine coarse} names [list $tops $bottoms] {
        set weights [dict create]
        foreach side {p n} {
            for {set k 0} {$k < 16} {incr k} {
                dict set weights [list $side $k] \
                    [dict get $results [list $kind [dict get $names $side]$k]]
            }
        }
        lassign [errors $weights] mean errors($kind)
    }
    foreach side {p n} {
        for {set k 0} {$k < 16} {incr k} {
            lappend rows [format "%-5s %8.4f %8.4f" [dict get $tops $side]$k \
                [dict get $errors(fine) [list $side $k]] [dict get $errors(coarse) [list $side $k]]]
        }
    }
    return $rows
}

proc ratio::run {header netlist_path folder vdd} {
    set file [open $netlist_path]
    set text [read $file]
    close $file
    lassign [expose $text [concat [top_nets] {y_p y_n}]] exposed ports
    set exposed_path [file join $folder split_array_exposed.spice]
    set file [open $exposed_path w]
    puts $file $exposed
    close $file

    set log {}
    foreach phase {fine coarse} {
        append log [simulate [deck $header $exposed_path $ports $phase $vdd] $folder ratio_$phase] \n
    }
    set results [parse $log]
    set file [open [file join $folder sections.txt] w]
    puts $file [format "%-5s %8s %8s" section "fine %" "coarse %"]
    puts $file [join [table $results] \n]
    close $file
    return [figures $results]
}
