# ============================================================================
# test_kit_cells.tcl  cells copied from a cell library
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts kit_cells.tcl]

set library [makeFile {* stand-in library
.subckt cell_a a y
r1 a y 1k
.ends
.subckt cell_b a y
r1 a y 2k
.ends
} library.spice]

test cells-one {one cell is copied with its end line} -body {
    kit::cells $library {cell_b}
} -result ".subckt cell_b a y\nr1 a y 2k\n.ends"

test cells-order {cells come in the order asked} -body {
    regexp -all -inline {\.subckt \S+} [kit::cells $library {cell_b cell_a}]
} -result {{.subckt cell_b} {.subckt cell_a}}

test cells-missing {a cell not in the library fails} -body {
    kit::cells $library {cell_a cell_c}
} -returnCodes error -match glob -result {cell cell_c not found*}

test cells-prefix {a name that only starts another cell's name is not taken for it} -body {
    kit::cells $library {cell}
} -returnCodes error -match glob -result {cell cell not found*}

test cells-no-file {a missing library fails} -body {
    kit::cells [file join [temporaryDirectory] none.spice] {cell_a}
} -returnCodes error -match glob -result *

test cells-kit {the kit's buffer is found in its own library} -body {
    set path [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    string match ".subckt sky130_fd_sc_hd__buf_2 *" [kit::cells $path {sky130_fd_sc_hd__buf_2}]
} -result 1

cleanupTests
