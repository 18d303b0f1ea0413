# ----------------------------------------------------------------------------
# test_plot.tcl    SVG and PNG plots of small known records
# ----------------------------------------------------------------------------

source [file join $::root scripts plot.tcl]

set plot_cases [file join $::root tests cases plot]
set plot_scratch [file join $::root build tests plot]
file mkdir $plot_scratch

# Well-formed XML by a tag stack: every element closed in order, every
# attribute quoted, every ampersand an entity
proc plot_well_formed {text} {
    if {![string match {<?xml *} $text]} {
        error "no XML declaration"
    }
    set body [regsub {^<\?xml[^>]*\?>} $text ""]
    if {[regexp {&(?!amp;|lt;|gt;|quot;)} $body]} {
        error "bare ampersand"
    }
    set stack {}
    set roots 0
    foreach {tag closing name attributes empty} [regexp -all -inline {<(/?)([A-Za-z]+)([^>]*?)(/?)>} $body] {
        if {[regsub -all {\s+[-A-Za-z0-9:]+="[^"<]*"} $attributes "" rest] >= 0 && [string trim $rest] ne ""} {
            error "unquoted attribute in $tag"
        }
        if {$closing eq "/"} {
            if {[lindex $stack end] ne $name} {
                error "</$name> closes [lindex $stack end]"
            }
            set stack [lrange $stack 0 end-1]
        } elseif {$empty ne "/"} {
            if {[llength $stack] == 0} {
                incr roots
            }
            lappend stack $name
        }
    }
    if {[llength $stack] != 0} {
        error "unclosed [join $stack {, }]"
    }
    if {$roots != 1 || ![string match "<svg*" [string trimleft $body]]} {
        error "not a single svg element"
    }
    set text_only [regsub -all {<[^>]*>} $body ""]
    if {[string first "<" $text_only] >= 0 || [string first ">" $text_only] >= 0} {
        error "bare angle bracket in text"
    }
    return 1
}

proc plot_polyline_points {svg} {
    if {![regexp {<polyline [^>]*points="([^"]*)"} $svg -> points]} {
        error "no polyline"
    }
    return [llength $points]
}

proc plot_bar_count {svg} {
    if {![regexp {<path [^>]*d="([^"]*)"} $svg -> path]} {
        error "no path"
    }
    return [regexp -all {M} $path]
}

# width and height from the IHDR chunk of a PNG file
proc plot_png_size {path} {
    set handle [open $path rb]
    set head [read $handle 24]
    close $handle
    if {[string range $head 0 7] ne "\x89PNG\r\n\x1a\n" || [string range $head 12 15] ne "IHDR"} {
        error "$path is not a PNG"
    }
    binary scan [string range $head 16 23] II width height
    return [list $width $height]
}

# ----------------------------------------------------------------------------
# Scales
# ----------------------------------------------------------------------------

check_equal plot_ticks_codes  {lindex [plot::ticks 0 1023] 1} {0 200 400 600 800 1000}
check_equal plot_ticks_dnl    {lindex [plot::ticks -0.5 0.5] 1} {-0.4 -0.2 0.0 0.2 0.4}
check_equal plot_ticks_dbfs   {lindex [plot::ticks -140 0] 1} {-140 -120 -100 -80 -60 -40 -20 0}
check_equal plot_range_padded {plot::range {0.0 0.5}} {-0.1 0.6000000000000001}

# ----------------------------------------------------------------------------
# SVG
# ----------------------------------------------------------------------------

set line_plot [dict create kind line x {0 1 2 3 4} y {0.0 0.5 0.75 0.875 0.9375} \
                   title "Step & settle <test>" xlabel "Time (us)" ylabel "Residue (V)"]
set line_svg [plot::svg $line_plot]
check_equal plot_line_well_formed {plot_well_formed $line_svg} 1
check_equal plot_line_points      {plot_polyline_points $line_svg} 5
check_equal plot_title_escaped    {regexp -inline {Step &amp; settle &lt;test&gt;} $line_svg} {{Step &amp; settle &lt;test&gt;}}
check_equal plot_size             {regexp -inline {width="640" height="400"} $line_svg} {{width="640" height="400"}}

# the first point sits on the lower left corner of the frame, the last on
# its right edge, and a point above the range is drawn on the top edge
set corner [dict create kind line x {0 10} y {-1 5} xrange {0 10} yrange {-1 1} title t xlabel x ylabel y]
check_equal plot_corner_points {regexp -inline {points="[^"]*"} [plot::svg $corner]} {{points="72.00,344.00 616.00,48.00"}}

set bar_plot [dict create kind bars x {1 2 3 4 5 6 7} y {0.1 -0.2 0.3 -0.4 0.5 -0.6 0.7} \
                  title DNL xlabel Code ylabel "DNL (LSB)"]
set bar_svg [plot::svg $bar_plot]
check_equal plot_bars_well_formed {plot_well_formed $bar_svg} 1
check_equal plot_bars_count       {plot_bar_count $bar_svg} 7

# a negative bar hangs below zero and a positive one rises above it
set signs [dict create kind bars x {1 2} y {-1 1} xrange {0 3} yrange {-1 1} title t xlabel x ylabel y]
regexp {d="([^"]*)"} [plot::svg $signs] -> sign_path
check_equal plot_bar_down {lindex [regexp -all -inline {M[^M]*} $sign_path] 0} {M253.33 196.00V344.00 }
check_equal plot_bar_up   {lindex [regexp -all -inline {M[^M]*} $sign_path] 1} {M434.67 196.00V48.00}

check_error plot_lengths_differ {plot::svg [dict replace $line_plot y {1 2 3}]}
check_error plot_not_a_number   {plot::svg [dict replace $line_plot y {1 2 nan 4 5}]}
check_error plot_unknown_kind   {plot::svg [dict replace $line_plot kind pie]}
check_error plot_empty          {plot::svg [dict replace $line_plot x {} y {}]}
check_error plot_no_title       {plot::svg [dict remove $line_plot title]}

# ----------------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------------

set hits [lreplace [lrepeat 1024 1024] 300 300 1536]
set dnl_plot [plot::dnl_plot $hits]
set dnl_svg [plot::svg $dnl_plot]
check_equal plot_dnl_well_formed {plot_well_formed $dnl_svg} 1
check_equal plot_dnl_bars        {plot_bar_count $dnl_svg} 1022
check_equal plot_dnl_title       {dict get $dnl_plot title} "DNL, worst +0.50 LSB at code 300"

set record {}
for {set n 0} {$n < 1024} {incr n} {
    lappend record [expr {round(511.5 + 456.3 * sin(2.0 * acos(-1.0) * 101 * $n / 1024))}]
}
set spectrum_plot [plot::spectrum_plot $record 10 100e3]
set spectrum_svg [plot::svg $spectrum_plot]
check_equal plot_spectrum_points {plot_polyline_points $spectrum_svg} 512
check_near  plot_spectrum_last   {lindex [dict get $spectrum_plot x] end} 50.0 1e-9
check_near  plot_spectrum_signal {lindex [dict get $spectrum_plot y] 100} -1.0 0.05

lassign [plot::read_table [file join $plot_cases settle.dat] residue] times values
check_equal plot_table_values {set values} {0 0.1 0.18 0.24 0.28 0.3}
check_equal plot_waveform_points {plot_polyline_points [plot::svg [plot::waveform_plot $times $values Settling "Residue (V)"]]} 6
check_error plot_table_column  {plot::read_table [file join $plot_cases settle.dat] output}
check_error plot_table_time    {plot::read_table [file join $plot_cases settle.dat] time}
check_error plot_table_short   {plot::read_table [file join $plot_cases short_row.dat] residue}
check_error plot_table_garbled {plot::read_table [file join $plot_cases garbled.dat] residue}
check_error plot_table_missing {plot::read_table [file join $plot_cases absent.dat] residue}

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

set png [file join $plot_scratch dnl.png]
file delete $png [file rootname $png].svg
plot::write $dnl_plot $png
check_equal plot_png_size  {plot_png_size $png} {640 400}
check_equal plot_png_small {expr {[file size $png] < 60000}} 1
check_equal plot_svg_kept  {plot_well_formed [read [set handle [open [file rootname $png].svg]]][close $handle]} 1
check_error plot_bad_name  {plot::write $dnl_plot [file join $plot_scratch dnl.gif]}
