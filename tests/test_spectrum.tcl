# ----------------------------------------------------------------------------
# test_spectrum.tcl    SNDR and SFDR of synthetic sine records
# ----------------------------------------------------------------------------

source [file join $::root scripts spectrum.tcl]

set spectrum_cases [file join $::root tests cases spectrum]
set spectrum_scratch [file join $::root build tests spectrum]
file mkdir $spectrum_scratch

# Sine of a given amplitude in codes around 511.5 plus Gaussian noise of rms
# sigma, rounded to 10-bit codes unless quantise is 0. Tones are
# {cycles amplitude} pairs added to the first.
proc spectrum_sine {count cycles amplitude {sigma 0.0} {quantise 1} {tones {}}} {
    set pi [expr {acos(-1.0)}]
    set record {}
    for {set n 0} {$n < $count} {incr n} {
        set value [expr {511.5 + $amplitude * sin(2.0 * $pi * $cycles * $n / $count + 0.3)}]
        foreach {tone_cycles tone_amplitude} $tones {
            set value [expr {$value + $tone_amplitude * sin(2.0 * $pi * $tone_cycles * $n / $count + 1.1)}]
        }
        if {$sigma > 0.0} {
            set value [expr {$value + $sigma * sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * $pi * rand())}]
        }
        if {$quantise} {
            set value [expr {max(0, min(1023, round($value)))}]
        }
        lappend record $value
    }
    return $record
}

proc spectrum_figure {record name} {
    return [dict get [spectrum::analyse $record] $name]
}

# ----------------------------------------------------------------------------
# Transform
# ----------------------------------------------------------------------------

# an impulse at n = 1 gives exp(-2 pi j k / N), so the sign of the
# imaginary part fixes the convention
set impulse [lreplace [lrepeat 64 0.0] 1 1 1.0]
lassign [spectrum::fft $impulse [lrepeat 64 0.0]] impulse_real impulse_imag
check_near spectrum_fft_impulse_real {lindex $impulse_real 1} [expr {cos(2.0 * acos(-1.0) / 64)}] 1e-12
check_near spectrum_fft_impulse_imag {lindex $impulse_imag 1} [expr {-sin(2.0 * acos(-1.0) / 64)}] 1e-12
check_near spectrum_fft_impulse_flat {lindex $impulse_real 40} [expr {cos(2.0 * acos(-1.0) * 40 / 64)}] 1e-12

# a sine of amplitude 100 on bin 5 reads 5000; an alternating 3 reads 9 at N/2
set tone {}
set alternating {}
for {set n 0} {$n < 256} {incr n} {
    lappend tone [expr {7.0 + 100.0 * sin(2.0 * acos(-1.0) * 5 * $n / 256)}]
    lappend alternating [expr {$n % 2 ? -3.0 : 3.0}]
}
check_near spectrum_power_tone    {lindex [spectrum::power $tone] 5} 5000.0 1e-6
check_near spectrum_power_dc_gone {lindex [spectrum::power $tone] 0} 0.0 1e-9
check_near spectrum_power_nyquist {lindex [spectrum::power $alternating] 128} 9.0 1e-9

# ----------------------------------------------------------------------------
# Known answers on 4,096 points
# ----------------------------------------------------------------------------

# ideal 10-bit quantiser, full scale: 6.02 N + 1.76 = 61.96 dB
set full [spectrum_sine 4096 409 511.5]
set figures [spectrum::analyse $full]
check_near  spectrum_ideal_full_sndr {dict get $figures sndr_db} 61.96 0.3
check_near  spectrum_ideal_full_enob {dict get $figures enob_bits} 10.0 0.05
check_equal spectrum_ideal_full_bin  {dict get $figures signal_bin} 409

# -1 dBFS (456.3 codes): 1 dB less
set minus_one [spectrum_sine 4096 409 456.3]
set figures [spectrum::analyse $minus_one]
check_near spectrum_ideal_minus_one_sndr {dict get $figures sndr_db} 60.96 0.3
check_near spectrum_ideal_minus_one_dbfs {dict get $figures signal_dbfs} -1.0 0.02

# Noise of rms sigma before the quantiser adds to its 1/12 LSB^2, so
# SNDR = 10 log10((456.3^2 / 2) / (sigma^2 + 1/12)): 49.83 dB at 1 LSB and
# 54.95 dB at 0.5 LSB. A 4,096-point record estimates the noise within
# about 0.1 dB.
expr {srand(11)}
check_near spectrum_noise_1lsb   {spectrum_figure [spectrum_sine 4096 409 456.3 1.0] sndr_db} 49.83 0.25
expr {srand(12)}
check_near spectrum_noise_half   {spectrum_figure [spectrum_sine 4096 409 456.3 0.5] sndr_db} 54.95 0.25

# Unquantised 400-code sine with harmonics of 0.4 and 0.2 codes and 0.01
# rms of noise: SNDR = 10 log10(80000 / (0.08 + 0.02 + 0.0001)) = 59.03 dB,
# and SFDR is 60.00 dB on whichever harmonic is larger
expr {srand(13)}
set second_larger [spectrum::analyse [spectrum_sine 4096 409 400.0 0.01 0 {818 0.4 1227 0.2}]]
expr {srand(13)}
set third_larger  [spectrum::analyse [spectrum_sine 4096 409 400.0 0.01 0 {818 0.2 1227 0.4}]]
check_near  spectrum_harmonics_sndr       {dict get $second_larger sndr_db} 59.03 0.02
check_near  spectrum_sfdr_second_larger   {dict get $second_larger sfdr_db} 60.0 0.02
check_equal spectrum_spur_second_larger   {dict get $second_larger spur_bin} 818
check_near  spectrum_sfdr_third_larger    {dict get $third_larger sfdr_db} 60.0 0.02
check_equal spectrum_spur_third_larger    {dict get $third_larger spur_bin} 1227

# a tone above Nyquist folds: 3000 cycles appear at bin 1096
check_equal spectrum_folded_bin {spectrum_figure [spectrum_sine 4096 3000 456.3] signal_bin} 1096

# ----------------------------------------------------------------------------
# Leakage bound
# ----------------------------------------------------------------------------

set on_bin [spectrum_figure $minus_one sndr_db]
check_near  spectrum_leakage_small_kept {spectrum_figure [spectrum_sine 4096 409.00003 456.3] sndr_db} $on_bin 0.05
check_error spectrum_leakage_1e-4_bin   {spectrum::analyse [spectrum_sine 4096 409.0001 456.3]}
check_error spectrum_leakage_half_bin   {spectrum::analyse [spectrum_sine 4096 409.5 456.3]}

# ----------------------------------------------------------------------------
# Refused records
# ----------------------------------------------------------------------------

check_error spectrum_not_power_of_two {spectrum::analyse [lrange $minus_one 0 4094]}
check_error spectrum_short_record     {spectrum::analyse [lrange $minus_one 0 31]}
check_error spectrum_empty_record     {spectrum::analyse {}}
check_error spectrum_no_tone          {spectrum::analyse [lrepeat 4096 512]}
check_error spectrum_word             {spectrum::parse "512 530 full 583"}
check_error spectrum_infinity         {spectrum::parse "512 Inf 530"}
check_error spectrum_hexadecimal      {spectrum::parse "512 0x200 530"}
check_error spectrum_garbled_file     {spectrum::measure [file join $spectrum_cases garbled.txt]}
check_error spectrum_nan_file         {spectrum::measure [file join $spectrum_cases nan.txt]}
check_error spectrum_empty_file       {spectrum::measure [file join $spectrum_cases empty.txt]}
check_error spectrum_missing_file     {spectrum::measure [file join $spectrum_cases absent.txt]}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

set spectrum_record [file join $spectrum_scratch sine_minus_one.txt]
set handle [open $spectrum_record w]
puts $handle [join $minus_one \n]
close $handle
set spectrum_script [file join $::root scripts spectrum.tcl]
check_equal spectrum_command_sndr {regexp -inline -line {^sndr_db = .*$} [exec tclsh $spectrum_script $spectrum_record]} \
    [list [format "sndr_db = %.2f" $on_bin]]
check_error spectrum_command_garbled {exec tclsh $spectrum_script [file join $spectrum_cases garbled.txt]}
