# ============================================================================
# kit_cells.tcl  standard cells copied from the kit's library
# ============================================================================

# A command bench gets only the project's cells, so the buffers around them
# are copied from the kit's cell library.
namespace eval kit {}

proc kit::cells {library names} {
    set file [open $library]
    set text [read $file]
    close $file
    set cells {}
    foreach name $names {
        if {![regexp "(?w)^\\.subckt $name .*?^\\.ends" $text cell]} {
            error "cell $name not found in $library"
        }
        lappend cells $cell
    }
    return [join $cells \n]
}
