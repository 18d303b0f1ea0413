# ----------------------------------------------------------------------------
# bench_log.tcl    Command-line wrapper shared by the bench post scripts
# ----------------------------------------------------------------------------

# Reads the bench log named on the command line, or run.log in SIGNOFF_DIR,
# and prints what the report command makes of it. Any error exits non-zero,
# so a run whose figures cannot be read fails.
proc bench_log_main {name report} {
    if {[llength $::argv] == 1} {
        set path [lindex $::argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) run.log]
    } else {
        puts stderr "usage: $name.tcl RUN.LOG"
        exit 2
    }
    if {[catch {
        set handle [open $path]
        set text [read $handle]
        close $handle
        puts [{*}$report $text]
    } message]} {
        puts stderr "$name: $message"
        exit 1
    }
}
