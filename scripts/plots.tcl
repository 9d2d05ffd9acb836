# ============================================================================
# plots.tcl  datasheet plots from bench runs, drawn by gnuplot
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root scripts model_measure.tcl]
source [file join $root scripts plot_measure.tcl]

set work        build/plots
set output      doc/plots
set config      signoff/sar8.toml
set corners     {tt ss_cold ss_hot ff_cold ff_hot}
set samples     10
set trim_corner ss_cold
set trim_temp   -40

# one conversion of 12 clock periods of the model, 10.4 ns each
set conversion_s [expr {12 * 10.4e-9}]

# full-scale sine in codes
set full_scale 128

file mkdir $work $output

proc write_data {name rows} {
    set handle [open [file join $::work $name] w]
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
}

proc commit {} {
    set hash [exec git rev-parse --short HEAD]
    if {[exec git status --porcelain -- . ":!$::output"] ne ""} {
        append hash " with uncommitted changes"
    }
    return $hash
}

# One signoff sim run into its own folder. Its exit status is kept for the
# caption, and every figure is then read from the run folder, so a run
# that did not finish fails there.
proc simulate {name bench arguments} {
    set folder [file join $::work $name]
    set command [list signoff sim $::config $bench {*}$arguments --out $folder]
    puts "plots: $command"
    set status 0
    if {[catch {exec {*}$command >& $folder.log}]} {
        lassign $::errorCode kind pid code
        if {$kind ne "CHILDSTATUS"} {
            error "signoff sim $bench did not run: $::errorCode"
        }
        set status $code
    }
    set text [plots::read_file $folder.log]
    if {[catch {plots::netlists_line $text} netlists]} {
        error "signoff sim $bench: $netlists, see $folder.log"
    }
    set rows [lsearch -all -inline -regexp [split $text \n] {^row }]
    return [dict create folder $folder status $status rows $rows netlists $netlists \
        command "signoff sim $::config $bench [join $arguments]"]
}

set revision [commit]
set runs [dict create]

# ----------------------------------------------------------------------------
# Model at tt
# ----------------------------------------------------------------------------

set run [simulate model model {--corner tt -j 1}]
dict set runs model $run
set folder [file join [dict get $run folder] spec model tt]
set params [file join $folder sar8_model.params]
set printed [plots::figures [plots::read_file [file join $folder command.log]] {sndr_db dnl_lsb inl_lsb missing_codes}]

# The tone and the edges are run again on the bench's parameter file, with
# the bench's seed, and must give the figures the bench printed.
set codes [model::tone $params]
set sndr [format %.3f [model::sndr $codes $model::periods]]
set linearity [model::linearity [model::edges $params]]
set dnl_worst [format %.4f [dict get $linearity dnl_lsb]]
set inl_worst [format %.4f [dict get $linearity inl_lsb]]
foreach {name mine} [list sndr_db $sndr dnl_lsb $dnl_worst inl_lsb $inl_worst \
        missing_codes [dict get $linearity missing_codes]] {
    if {$mine != [dict get $printed $name]} {
        error "$name reads $mine here and [dict get $printed $name] in the model bench"
    }
}

proc write_codes {name values} {
    set rows {}
    set code 1
    foreach value $values {
        lappend rows [list $code [format %.5f $value]]
        incr code
    }
    write_data $name $rows
}

write_codes dnl.dat [dict get $linearity dnl]

# INL at each edge, given at the code above the edge
write_codes inl.dat [dict get $linearity inl]

set bin_mhz [expr {1e-6 / ($model::points * $conversion_s)}]
set rows {}
foreach item [plots::spectrum $codes $full_scale] {
    lassign $item bin level
    lappend rows [list [format %.5f [expr {$bin * $bin_mhz}]] [format %.2f $level]]
}
write_data spectrum.dat $rows
set tone_mhz [format %.3f [expr {$model::periods * $bin_mhz}]]
set nyquist_mhz [format %.4f [expr {$model::points / 2 * $bin_mhz}]]

# ----------------------------------------------------------------------------
# Comparator decision time at every corner
# ----------------------------------------------------------------------------

set rows {}
set index 0
foreach corner $corners {
    set run [simulate comparator_$corner comparator [list --corner $corner -j 1]]
    dict set runs comparator_$corner $run
    set log [file join [dict get $run folder] spec comparator $corner run.log]
    set figures [plots::figures [plots::read_file $log] {decision_positive_ns decision_negative_ns decision_ns}]
    dict set runs comparator_$corner source \
        [plots::netlist [file join [dict get $run folder] spec values.csv] comparator_decision]
    lappend rows [list $index $corner {*}[dict values $figures]]
    incr index
}
write_data decision.dat $rows
set worst_row [plots::largest $rows 4]
set decision_corner [lindex $worst_row 1]
set decision_worst [lindex $worst_row 4]
set decision_source [lsort -unique [lmap corner $corners {dict get $runs comparator_$corner source}]]
if {[llength $decision_source] != 1} {
    error "the comparator runs used netlists of different kinds: $decision_source"
}

# ----------------------------------------------------------------------------
# Offset before and after trim
# ----------------------------------------------------------------------------

set run [simulate trim trim [list --corner $trim_corner --at temp=$trim_temp --samples $samples -j 2]]
dict set runs trim $run
set offsets [plots::offsets [file join [dict get $run folder] spec trim]]
if {[llength $offsets] != $samples} {
    error "[llength $offsets] samples in the trim run instead of $samples"
}
write_data offsets.dat $offsets
set offset_source [plots::netlist [file join [dict get $run folder] spec values.csv] trim_offset]
set before_worst [format %.3f [expr {abs([lindex [plots::largest $offsets 1] 1])}]]
set after_worst [format %.3f [expr {abs([lindex [plots::largest $offsets 2] 2])}]]

# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

proc plot {name title xlabel ylabel command body} {
    return [join [list \
        "set output '$::output/$name.png'" \
        "reset" \
        "set grid" \
        "set title \"$title\"" \
        "set xlabel \"$xlabel\"" \
        "set ylabel \"$ylabel\"" \
        "set label 1 \"$command, commit $::revision\" at screen 0.01,0.025 font ',7'" \
        "set bmargin 4.5" \
        {*}$body] \n]
}

set model_command    [dict get $runs model command]
set trim_command     [dict get $runs trim command]
set decision_command "signoff sim $config comparator --corner NAME -j 1"
set blue             "linecolor rgb '#1f4e9a'"
set red              "linecolor rgb '#b03020'"

set script [list "set terminal pngcairo size 640,400 font 'DejaVu Sans,9' noenhanced"]
lappend script [plot dnl "DNL, model at tt, worst [format %.3f $dnl_worst] LSB" \
    Code "DNL (LSB)" $model_command [list \
    "set xrange \[0:255\]" \
    "plot '$work/dnl.dat' using 1:2 with impulses $blue notitle"]]
lappend script [plot inl "INL, model at tt, worst [format %.3f $inl_worst] LSB" \
    Code "INL (LSB)" $model_command [list \
    "set xrange \[0:255\]" \
    "plot '$work/inl.dat' using 1:2 with lines $blue notitle"]]
lappend script [plot spectrum "Spectrum, model at tt, -1 dBFS at $tone_mhz MHz, SNDR [format %.2f $sndr] dB" \
    "Frequency (MHz)" "Power (dBFS)" $model_command [list \
    "set xrange \[0:$nyquist_mhz\]" \
    "set yrange \[-120:5\]" \
    "plot '$work/spectrum.dat' using 1:2 with lines $blue notitle"]]
lappend script [plot offset "Comparator offset, schematic, $samples samples at $trim_corner, $trim_temp C" \
    Sample "Input offset (mV)" $trim_command [list \
    "set xrange \[0.5:$samples.5\]" \
    "set xtics 1" \
    "set offsets 0, 0, graph 0.15, 0" \
    "set key top center horizontal" \
    "plot '$work/offsets.dat' using 1:2 with points pointtype 7 $red title 'before trim (code 16)',\
        '' using 1:3 with points pointtype 5 $blue title 'after trim'"]]
lappend script [plot decision "Comparator decision time, schematic, 1 mV input" \
    Corner "Decision time (ns)" $decision_command [list \
    "set xrange \[-0.5:[expr {[llength $corners] - 0.5}]\]" \
    "set yrange \[0:*\]" \
    "set offsets 0, 0, graph 0.15, 0" \
    "set key top center horizontal" \
    "plot '$work/decision.dat' using 1:3:xtic(2) with points pointtype 7 $blue title '+1 mV',\
        '' using 1:4 with points pointtype 5 $red title '-1 mV'"]]

# old pictures go first, so that a plot gnuplot failed to draw is missed
foreach name {dnl inl spectrum offset decision} {
    file delete [file join $output $name.png]
}
set handle [open [file join $work plots.gp] w]
puts $handle [join $script \n]
close $handle
exec gnuplot [file join $work plots.gp]

foreach name {dnl inl spectrum offset decision} {
    set path [file join $output $name.png]
    if {![file exists $path] || [file size $path] == 0} {
        error "gnuplot wrote no $path"
    }
    if {[file size $path] > 100000} {
        error "$path is [file size $path] bytes, above 100 kB"
    }
}

# ----------------------------------------------------------------------------
# Captions
# ----------------------------------------------------------------------------

proc run_row {name corner} {
    set run [dict get $::runs $name]
    set status [expr {[dict get $run status] == 0 ? "0" : "[dict get $run status], see the rows below"}]
    return "| $name | `[dict get $run command]` | $corner | [dict get $run netlists] | $status |"
}

set lines {}
lappend lines "# Datasheet plots" ""
lappend lines "This file is generated by `scripts/plots.tcl` (`make plots`) and must not be edited by hand.\
    Every plot was made from `signoff sim` runs on commit $revision, whose run folders are kept under `$work/`.\
    The model plots use the real-number model with the parameter file that the model bench wrote from its block\
    runs at tt, on the extracted split array and the schematics of the other cells. The tone and the edges were\
    run again on that file and gave the figures that the bench printed. The layout picture\
    `doc/split_array_layout.png` is made by `make layout-plot` and not by this script."
lappend lines "" "## 1 Plots" ""
lappend lines "The plots are listed in the following table."  ""
lappend lines "| File | Curve | Corner | Source | Run | Figures |" "|---|---|---|---|---|---|"
lappend lines "| `dnl.png` | DNL of every inner code, without noise | tt | model | model |\
    worst $dnl_worst LSB, [dict get $linearity missing_codes] missing codes |"
lappend lines "| `inl.png` | INL at every code edge, without noise | tt | model | model | worst $inl_worst LSB |"
lappend lines "| `spectrum.png` | spectrum of a -1 dBFS tone at $tone_mhz MHz, $model::points-point coherent record,\
    noise on | tt | model | model | SNDR $sndr dB |"
lappend lines "| `offset.png` | comparator offset of each mismatch sample at code 16 and at its trim code, trimmed at\
    1.8 V and 27 C | $trim_corner at $trim_temp C | $offset_source | trim |\
    worst $before_worst mV before and $after_worst mV after trim |"
lappend lines "| `decision.png` | comparator decision time for 1 mV of either sign | [join $corners {, }] |\
    $decision_source | comparator_* | worst $decision_worst ns at $decision_corner |"
lappend lines "" "## 2 Runs" ""
lappend lines "The runs are listed in the following table, with the cells that signoff reports on their schematics\
    and the exit status of `signoff sim`." ""
lappend lines "| Run | Command | Corner | Netlists | Exit status |" "|---|---|---|---|---|"
lappend lines [run_row model tt]
foreach corner $corners {
    lappend lines [run_row comparator_$corner $corner]
}
lappend lines [run_row trim "$trim_corner at $trim_temp C, samples 1 to $samples"]
lappend lines "" "The offsets were run at $trim_corner and $trim_temp C alone, and not at 85 C. No plot comes from\
    the transistor-level converter (the adc bench), which was not run."
lappend lines "" "## 3 Rows" "" "The rows that `signoff sim` printed for each run are listed below." "" "```"
dict for {name run} $runs {
    foreach row [dict get $run rows] {
        lappend lines "$name: $row"
    }
}
lappend lines "```"

set handle [open [file join $output README.md] w]
puts $handle [join $lines \n]
close $handle
puts "plots: [join [glob -directory $output *.png] { }] and $output/README.md"
