#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# plot.tcl    Line and bar plots for the datasheet, SVG and PNG
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] spectrum.tcl]
source [file join [file dirname [file normalize [info script]]] density.tcl]

namespace eval plot {
    variable width      640
    variable height     400
    variable left       72
    variable right      24
    variable top        48
    variable bottom     56
    variable font       "DejaVu Sans"
    variable font_size  12
    variable colour     "#1f4e9a"
    variable grid       "#d8d8d8"
}

# ----------------------------------------------------------------------------
# Scales
# ----------------------------------------------------------------------------

# Step of 1, 2 or 5 times a power of ten giving about count intervals
proc plot::step {low high {count 7}} {
    set span [expr {double($high) - $low}]
    if {$span <= 0} {
        error "empty range $low to $high"
    }
    set raw [expr {$span / $count}]
    set decade [expr {10.0 ** floor(log10($raw))}]
    foreach factor {1 2 5 10} {
        if {$factor * $decade >= $raw} {
            return [expr {$factor * $decade}]
        }
    }
}

# Range with 5 % to spare, widened outward to whole steps; a flat record
# gets one unit either side
proc plot::range {values} {
    if {[llength $values] == 0} {
        error "nothing to plot"
    }
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$high == $low} {
        set low [expr {$low - 1.0}]
        set high [expr {$high + 1.0}]
    }
    set spare [expr {0.05 * ($high - $low)}]
    set low [expr {$low - $spare}]
    set high [expr {$high + $spare}]
    set step [step $low $high]
    return [list [expr {floor($low / $step) * $step}] [expr {ceil($high / $step) * $step}]]
}

proc plot::ticks {low high} {
    set step [step $low $high]
    set ticks {}
    set first [expr {ceil($low / $step - 1e-9)}]
    set last [expr {floor($high / $step + 1e-9)}]
    for {set index $first} {$index <= $last} {set index [expr {$index + 1}]} {
        lappend ticks [expr {$index * $step}]
    }
    set decimals [expr {max(0, -int(floor(log10($step) + 1e-9)))}]
    set labels {}
    foreach tick $ticks {
        set label [format "%.${decimals}f" $tick]
        if {[regexp {^-0(\.0*)?$} $label]} {
            set label [string range $label 1 end]
        }
        lappend labels $label
    }
    return [list $ticks $labels]
}

# ----------------------------------------------------------------------------
# SVG
# ----------------------------------------------------------------------------

# Every stroke states its opacity and no text is rotated, because ImageMagick's
# own SVG renderer starts with a stroke opacity of 0 and turns rotated text
# the wrong way. The y label therefore sits above the axis.

proc plot::escape {text} {
    return [string map {& &amp; < &lt; > &gt; \" &quot;} $text]
}

proc plot::text {x y content {anchor middle} {extra ""}} {
    variable font
    variable font_size
    return [format {<text x="%.1f" y="%.1f" font-family="%s" font-size="%d" text-anchor="%s"%s>%s</text>} \
                $x $y $font $font_size $anchor $extra [escape $content]]
}

# A plot is a dict: kind (line or bars), x and y (equal lists), title,
# xlabel, ylabel, and optional xrange and yrange. Points outside yrange are
# drawn on its edge. Bars rise from zero, or from the edge nearer zero.
proc plot::svg {plot} {
    variable width
    variable height
    variable left
    variable right
    variable top
    variable bottom
    variable colour
    variable grid

    foreach key {kind x y title xlabel ylabel} {
        if {![dict exists $plot $key]} {
            error "plot has no $key"
        }
    }
    set kind [dict get $plot kind]
    if {$kind ni {line bars}} {
        error "unknown plot kind $kind"
    }
    set xs [dict get $plot x]
    set ys [dict get $plot y]
    if {[llength $xs] != [llength $ys]} {
        error "[llength $xs] x values against [llength $ys] y values"
    }
    foreach value [concat $xs $ys] {
        if {![regexp $::spectrum::number_pattern $value]} {
            error "not a number in the plot: $value"
        }
    }
    set xrange [expr {[dict exists $plot xrange] ? [dict get $plot xrange] : [range $xs]}]
    set yrange [expr {[dict exists $plot yrange] ? [dict get $plot yrange] : [range $ys]}]
    lassign $xrange x_low x_high
    lassign $yrange y_low y_high
    if {$x_high <= $x_low || $y_high <= $y_low} {
        error "empty plot range"
    }

    # frame
    set plot_left   $left
    set plot_right  [expr {$width - $right}]
    set plot_top    $top
    set plot_bottom [expr {$height - $bottom}]
    set x_scale [expr {double($plot_right - $plot_left) / ($x_high - $x_low)}]
    set y_scale [expr {double($plot_bottom - $plot_top) / ($y_high - $y_low)}]

    set out {}
    lappend out {<?xml version="1.0" encoding="UTF-8"?>}
    lappend out [format {<svg xmlns="http://www.w3.org/2000/svg" width="%d" height="%d" viewBox="0 0 %d %d">} \
                     $width $height $width $height]
    lappend out [format {<rect x="0" y="0" width="%d" height="%d" fill="white"/>} $width $height]

    # grid and ticks
    lassign [ticks $x_low $x_high] x_ticks x_labels
    foreach tick $x_ticks label $x_labels {
        set x [expr {round($plot_left + ($tick - $x_low) * $x_scale) + 0.5}]
        lappend out [format {<line x1="%.1f" y1="%.1f" x2="%.1f" y2="%.1f" stroke="%s" stroke-width="1" stroke-opacity="1"/>} \
                         $x $plot_top $x $plot_bottom $grid]
        lappend out [format {<line x1="%.1f" y1="%.1f" x2="%.1f" y2="%.1f" stroke="black" stroke-width="1" stroke-opacity="1"/>} \
                         $x $plot_bottom $x [expr {$plot_bottom + 5}]]
        lappend out [text $x [expr {$plot_bottom + 19}] $label]
    }
    lassign [ticks $y_low $y_high] y_ticks y_labels
    foreach tick $y_ticks label $y_labels {
        set y [expr {round($plot_bottom - ($tick - $y_low) * $y_scale) + 0.5}]
        lappend out [format {<line x1="%.1f" y1="%.1f" x2="%.1f" y2="%.1f" stroke="%s" stroke-width="1" stroke-opacity="1"/>} \
                         $plot_left $y $plot_right $y $grid]
        lappend out [format {<line x1="%.1f" y1="%.1f" x2="%.1f" y2="%.1f" stroke="black" stroke-width="1" stroke-opacity="1"/>} \
                         [expr {$plot_left - 5}] $y $plot_left $y]
        lappend out [text [expr {$plot_left - 8}] [expr {$y + 4}] $label end]
    }

    # data
    set points {}
    foreach x $xs y $ys {
        set y [expr {min($y_high, max($y_low, $y))}]
        lappend points [format "%.2f,%.2f" \
                            [expr {$plot_left + ($x - $x_low) * $x_scale}] \
                            [expr {$plot_bottom - ($y - $y_low) * $y_scale}]]
    }
    if {$kind eq "line"} {
        lappend out [format {<polyline fill="none" stroke="%s" stroke-width="1.2" stroke-opacity="1" points="%s"/>} \
                         $colour [join $points " "]]
    } else {
        set base [expr {min($y_high, max($y_low, 0.0))}]
        set base_y [expr {$plot_bottom - ($base - $y_low) * $y_scale}]
        set pitch [expr {[llength $xs] > 1 ? ($plot_right - $plot_left) / double([llength $xs]) : 10.0}]
        set bar_width [expr {max(1.0, 0.7 * $pitch)}]
        set segments {}
        foreach point $points {
            lassign [split $point ,] x y
            lappend segments [format "M%s %.2fV%s" $x $base_y $y]
        }
        lappend out [format {<path fill="none" stroke="%s" stroke-width="%.2f" stroke-opacity="1" d="%s"/>} \
                         $colour $bar_width [join $segments " "]]
    }

    # axes and labels
    lappend out [format {<rect x="%.1f" y="%.1f" width="%.1f" height="%.1f" fill="none" stroke="black" stroke-width="1" stroke-opacity="1"/>} \
                     $plot_left $plot_top [expr {$plot_right - $plot_left}] [expr {$plot_bottom - $plot_top}]]
    lappend out [text [expr {($plot_left + $plot_right) / 2.0}] 20 [dict get $plot title] middle { font-weight="bold"}]
    lappend out [text [expr {($plot_left + $plot_right) / 2.0}] [expr {$height - 12}] [dict get $plot xlabel]]
    lappend out [text 8 [expr {$plot_top - 10}] [dict get $plot ylabel] start]
    lappend out {</svg>}
    return [join $out \n]
}

# Writes NAME.svg and, when the name ends in .png, the picture through
# ImageMagick beside it
proc plot::write {plot path} {
    set root [file rootname $path]
    set svg_path $root.svg
    set handle [open $svg_path w]
    puts $handle [svg $plot]
    close $handle
    if {[file extension $path] eq ".png"} {
        if {[auto_execok convert] eq ""} {
            error "ImageMagick convert is not on the path"
        }
        exec convert -background white -density 96 $svg_path -strip -colors 64 PNG8:$path
    } elseif {[file extension $path] ne ".svg"} {
        error "plot name must end in .svg or .png: $path"
    }
    return $svg_path
}

# ----------------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------------

proc plot::dnl_plot {hits {minimum ""}} {
    set figures [density::analyse $hits $minimum]
    set dnl [dict get $figures dnl]
    set codes {}
    for {set code 1} {$code <= [llength $dnl]} {incr code} {
        lappend codes $code
    }
    set worst [expr {abs([dict get $figures dnl_worst])}]
    set limit [expr {ceil(max(0.5, 1.1 * $worst) * 4.0) / 4.0}]
    return [dict create kind bars x $codes y $dnl \
                xrange [list 0 [expr {[llength $dnl] + 1}]] yrange [list -$limit $limit] \
                title [format "DNL, worst %+.2f LSB at code %d" [dict get $figures dnl_worst] \
                           [dict get $figures dnl_worst_code]] \
                xlabel "Code" ylabel "DNL (LSB)"]
}

# Bins 1 to N/2 against frequency in kHz for a sample rate in Hz
proc plot::spectrum_plot {values bits rate} {
    set figures [spectrum::analyse $values $bits]
    set levels [spectrum::dbfs $values $bits]
    set count [llength $values]
    set frequencies {}
    set shown {}
    for {set k 1} {$k < [llength $levels]} {incr k} {
        lappend frequencies [expr {$k * $rate / $count / 1e3}]
        lappend shown [lindex $levels $k]
    }
    return [dict create kind line x $frequencies y $shown \
                xrange [list 0 [expr {$rate / 2e3}]] yrange {-140 0} \
                title [format "Spectrum, %d points, SNDR %.1f dB, SFDR %.1f dB" $count \
                           [dict get $figures sndr_db] [dict get $figures sfdr_db]] \
                xlabel "Frequency (kHz)" ylabel "Power (dBFS)"]
}

# One column of a wrdata table with a header and a single time scale
proc plot::read_table {path column} {
    set handle [open $path]
    set header [gets $handle]
    set names [regexp -all -inline {\S+} $header]
    set index [lsearch -exact $names $column]
    if {$index < 1} {
        close $handle
        error "no column $column after the time in $path: $header"
    }
    set times {}
    set values {}
    set row 1
    while {[gets $handle line] >= 0} {
        incr row
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            close $handle
            error "garbled row $row in $path"
        }
        set time [lindex $fields 0]
        set value [lindex $fields $index]
        foreach number [list $time $value] {
            if {![regexp $::spectrum::number_pattern $number]} {
                close $handle
                error "not a number in row $row of $path: $number"
            }
        }
        lappend times $time
        lappend values $value
    }
    close $handle
    if {[llength $times] < 2} {
        error "no data in $path"
    }
    return [list $times $values]
}

# Time in us; values are plotted as they are, in the unit given
proc plot::waveform_plot {times values title ylabel} {
    set micro {}
    foreach time $times {
        lappend micro [expr {$time * 1e6}]
    }
    return [dict create kind line x $micro y $values \
                xrange [list [lindex $micro 0] [lindex $micro end]] \
                title $title xlabel "Time (us)" ylabel $ylabel]
}

# usage: plot.tcl dnl CODES OUT ?BITS?
#        plot.tcl spectrum CODES OUT ?BITS? ?RATE_HZ?
#        plot.tcl waveform TABLE COLUMN OUT ?TITLE?
# OUT ends in .svg, or in .png for both files
if {[info script] eq $::argv0} {
    set usage "usage: plot.tcl dnl CODES OUT ?BITS? | spectrum CODES OUT ?BITS? ?RATE_HZ? | waveform TABLE COLUMN OUT ?TITLE?"
    lassign $argv kind
    set count [llength $argv]
    if {!(($kind eq "dnl" && $count in {3 4})
          || ($kind eq "spectrum" && $count in {3 4 5})
          || ($kind eq "waveform" && $count in {4 5}))} {
        puts stderr $usage
        exit 2
    }
    if {[catch {
        switch -- $kind {
            dnl {
                lassign $argv kind codes out bits
                if {$bits eq ""} {
                    set bits 10
                }
                set plot [plot::dnl_plot [density::histogram [density::read_codes $codes] $bits]]
            }
            spectrum {
                lassign $argv kind codes out bits rate
                if {$bits eq ""} {
                    set bits 10
                }
                if {$rate eq ""} {
                    set rate 100e3
                }
                set plot [plot::spectrum_plot [spectrum::read_record $codes] $bits $rate]
            }
            waveform {
                lassign $argv kind table column out title
                if {$title eq ""} {
                    set title $column
                }
                lassign [plot::read_table $table $column] times values
                set plot [plot::waveform_plot $times $values $title "$column (V)"]
            }
        }
        plot::write $plot $out
        puts "plot = $out"
    } message]} {
        puts stderr "plot: $message"
        exit 1
    }
}
