# ----------------------------------------------------------------------------
# test_crossings.tcl    Crossings table from made-up crossing runs
# ----------------------------------------------------------------------------

source [file join $::root scripts crossings_doc.tcl]

set crossing_folder [file join $::root build tests crossings]
file delete -force $crossing_folder
file mkdir [file join $crossing_folder slow spec] [file join $crossing_folder hot spec]
foreach {corner value} {slow 1.25 hot 3.5} {
    set handle [open [file join $crossing_folder $corner spec table.md] w]
    puts $handle "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
    puts $handle "| Bias start-up time (bias) | at most 10 | $value | us | $corner | $value | $value | met |"
    close $handle
    set handle [open [file join $crossing_folder $corner.log] w]
    puts $handle "timing $corner: decision_1mv_ns=$value"
    puts $handle "Not a sign-off."
    close $handle
}

set text [crossings::document $crossing_folder "run x" {slow hot}]
check_equal crossings_order {expr {[string first "## slow" $text] < [string first "## hot" $text]}} 1
check_equal crossings_figure {regexp {timing hot: decision_1mv_ns=3.5} $text} 1
check_equal crossings_row {regexp {\| 1.25 \| us \| slow} $text} 1

# a corner with no run, a table that is not one, and no figure lines
check_error crossings_missing {crossings::document $crossing_folder "run x" {slow cold}}
set handle [open [file join $crossing_folder hot spec table.md] w]
puts $handle "garbled"
close $handle
check_error crossings_garbled {crossings::document $crossing_folder "run x" {hot}}
set handle [open [file join $crossing_folder slow.log] w]
puts $handle "Not a sign-off."
close $handle
check_error crossings_no_figures {crossings::document $crossing_folder "run x" {slow}}
