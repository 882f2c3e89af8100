package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source benches/thd.tcl
set scratch [file join $root build thd tests]
file delete -force $scratch
file mkdir $scratch
set pi [expr {acos(-1)}]
set env(OMP_NUM_THREADS) 1

proc close_to {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc fresh {name} {
    global scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# the post script on one folder, as status, output, errors and figures
proc post {folder} {
    global scratch
    set errors [file join $scratch post.err]
    set status 0
    if {[catch {exec tclsh benches/thd.tcl $folder 2> $errors} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "thd.tcl did not run: $output"
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [dict create status $status output $output errors [read_text $errors] figures $figures]
}

# exit status, figures printed, and whether stderr gives the message
proc refused {result pattern} {
    list [dict get $result status] [dict size [dict get $result figures]] \
        [regexp "^thd: .*$pattern" [dict get $result errors]]
}

# synthetic records

set start 0.5e-3
set samples 4000
set amplitude 0.75
set rest_values {4e-3 6e-3 25e-6}

proc header {names} {
    set fields {}
    foreach name $names {
        lappend fields [format %-15s $name]
    }
    return " [join $fields { }]\n"
}

proc line {values} {
    set fields {}
    foreach value $values {
        lappend fields [format %15.8e $value]
    }
    return " [join $fields { }]\n"
}

# a fundamental of the test amplitude at frequency, with harmonics given as order, level in dB and phase
proc harmonics {levels {frequency 1000.0}} {
    global amplitude
    set parts [list [list $frequency $amplitude 0.0]]
    foreach {order level phase} $levels {
        lappend parts [list [expr {$order * $frequency}] [expr {$amplitude * pow(10, $level / 20.0)}] $phase]
    }
    return $parts
}

# sum of sines timed from the start of the record, on the small offset that the bench shows
proc tone {parts t} {
    global pi start
    set value 4e-3
    foreach part $parts {
        lassign $part frequency size phase
        set value [expr {$value + $size * sin(2 * $pi * $frequency * ($t - $start) + $phase)}]
    }
    return $value
}

proc steady {index count} {
    global rest_values
    return $rest_values
}

# Each device carries its rest current, and up to ten times more on its half of the cycle. The float
# pair moves by 10 %. A dip sets one column at one index.
proc swing {dips index count} {
    global pi rest_values
    lassign $rest_values sink_rest source_rest float_rest
    set angle [expr {2 * $pi * $index / $count}]
    set sink [expr {$sink_rest * (1 + 10 * max(0, sin($angle)))}]
    set source [expr {$source_rest * (1 + 10 * max(0, -sin($angle)))}]
    set float [expr {$float_rest * (1 + 0.1 * sin(2 * $angle))}]
    foreach {at column value} $dips {
        if {$index == $at} {
            set $column $value
        }
    }
    list $sink $source $float
}

# thd.txt and rest.txt. Options: cycles, span in s, parts of the output, currents as a command given
# the index and the step count, rest values, and nudge {index fraction} to move one time by a fraction of a step.
proc record {name args} {
    global start samples rest_values
    set options [dict merge [dict create cycles 1 parts [harmonics {}] currents steady rest $rest_values nudge {}] $args]
    set cycles [dict get $options cycles]
    set count [expr {$cycles * $samples}]
    set span [expr {[dict exists $options span] ? [dict get $options span] : $cycles * 1e-3}]
    set step [expr {$span / $count}]
    set folder [fresh $name]

    set times {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend times [expr {$start + $index * $step}]
    }
    if {[llength [dict get $options nudge]]} {
        lassign [dict get $options nudge] index fraction
        lset times $index [expr {[lindex $times $index] + $fraction * $step}]
    }

    set text [header {time v(out) sink source float}]
    set index 0
    foreach t $times {
        set currents [{*}[dict get $options currents] [expr {$index % $count}] $count]
        append text [line [list $t [tone [dict get $options parts] $t] {*}$currents]]
        incr index
    }
    write_text [file join $folder thd.txt] $text
    write_text [file join $folder rest.txt] "sink source float\n[join [dict get $options rest] { }]\n"
    return $folder
}

# total of the harmonic levels in dB
proc hand_thd {levels} {
    set sum 0.0
    foreach {order level phase} $levels {
        set sum [expr {$sum + pow(10, $level / 10.0)}]
    }
    expr {10 * log10($sum)}
}

# orders whose level is more than 0.1 dB off, or above -140 dB where there is no harmonic
proc level_misses {figures levels} {
    set wanted [dict create]
    foreach {order level phase} $levels {
        dict set wanted $order $level
    }
    set misses {}
    set order 2
    foreach found [dict get $figures harmonics_db] {
        if {[dict exists $wanted $order] ? ![close_to $found [dict get $wanted $order] 0.1] : $found > -140} {
            lappend misses "h$order $found"
        }
        incr order
    }
    return $misses
}

proc summary {figures levels} {
    list [level_misses $figures $levels] [dict get $figures h2_db] [dict get $figures h3_db] \
        [dict get $figures hmax_db] [dict get $figures hmax_order] \
        [close_to [dict get $figures thd_db] [hand_thd $levels] 0.01] [dict get $figures fundamental_vpp]
}

# known harmonics

set known {2 -60 0.4 3 -70 1.1 7 -80 2.0 13 -75 0.7 19 -72 2.9}
set swapped {2 -60 0.4 3 -70 1.1 7 -80 2.0 13 -72 0.7 19 -75 2.9}

test harmonics-known {five harmonics up to h19 are recovered with the hand total} -body {
    set figures [thd::measure [record known parts [harmonics $known]]]
    list {*}[summary $figures $known] [format %.2f [hand_thd $known]]
} -result {{} -60.00 -70.00 -72.00 19 1 1.5000 -59.19}

test harmonics-swapped {with h13 above h19 the largest upper harmonic is h13} -body {
    summary [thd::measure [record swapped parts [harmonics $swapped]]] $swapped
} -result {{} -60.00 -70.00 -72.00 13 1 1.5000}

test harmonics-two-cycles {a record of two cycles gives the same figures} -body {
    summary [thd::measure [record two_cycles cycles 2 parts [harmonics $known]]] $known
} -result {{} -60.00 -70.00 -72.00 19 1 1.5000}

test harmonics-four-cycles {a record of four cycles gives the same figures} -body {
    summary [thd::measure [record four_cycles cycles 4 parts [harmonics $swapped]]] $swapped
} -result {{} -60.00 -70.00 -72.00 13 1 1.5000}

test harmonics-printed {the script prints the figures and the harmonic list} -body {
    set result [post [record printed parts [harmonics $known]]]
    list [dict get $result status] [dict get $result figures thd_db] [dict get $result figures hmax_order] \
        [regexp {harmonics h2 to h20 in dB of the fundamental: -60.0 -70.0 } [dict get $result output]] \
        [dict size [dict get $result figures]]
} -result {0 -59.19 19 1 11}

# swing currents
# rest currents 4 mA, 6 mA and 25 uA; the sink peaks at 11 times its rest current a quarter into the cycle

set first 0
set last [expr {$samples - 1}]

proc swing_figures {dips} {
    set folder [record swing_[incr ::swing_count] currents [list swing $dips]]
    set figures [thd::measure $folder]
    lmap name {float_rest_ua float_least_ua float_greatest_ua inactive_least sink_peak_ma} {
        dict get $figures $name
    }
}

test swing-plain {without dips the float pair spans 10 % and each device rests at its rest current} -body {
    swing_figures {}
} -result {25.00 22.50 27.50 1.000 44.00}

test swing-float-least-first {a float dip on the first point and a peak on the last one are found} -body {
    swing_figures [list $first float 12.5e-6 $last float 31.25e-6]
} -result {25.00 12.50 31.25 1.000 44.00}

test swing-float-least-last {a float peak on the first point and a dip on the last one are found} -body {
    swing_figures [list $first float 31.25e-6 $last float 12.5e-6]
} -result {25.00 12.50 31.25 1.000 44.00}

test swing-inactive-source-last {the source at 0.2 of its rest current late in the cycle sets inactive_least} -body {
    swing_figures [list $first sink 1.4e-3 $last source 1.2e-3]
} -result {25.00 22.50 27.50 0.200 44.00}

test swing-inactive-sink-last {the sink at 0.2 of its rest current late in the cycle sets inactive_least} -body {
    swing_figures [list $first source 2.1e-3 $last sink 0.8e-3]
} -result {25.00 22.50 27.50 0.200 44.00}

test swing-sink-peak {a sink peak of 52.5 mA in mid-cycle is the sink peak} -body {
    swing_figures [list 2500 sink 52.5e-3]
} -result {25.00 22.50 27.50 1.000 52.50}

# limits

# A sine a little off the grid leaks about a thousandth of its amplitude, hence the loose check.
proc read_as_sine {folder} {
    close_to [dict get [thd::measure $folder] fundamental_vpp] 1.5 0.005
}

test limit-step-inside {a step 0.09 % off the mean is read} -body {
    read_as_sine [record step_inside nudge {1000 0.0009}]
} -result 1

test limit-step-outside {a step 0.11 % off the mean fails} -body {
    set result [post [record step_outside nudge {1000 0.0011}]]
    refused $result {thd.txt line 1002: step .* not uniform}
} -result {1 0 1}

test limit-cycle-inside-long {a span of 1.00009 cycles is read} -body {
    read_as_sine [record cycle_inside_long span 1.00009e-3]
} -result 1

test limit-cycle-inside-short {a span of 0.99991 cycles is read} -body {
    read_as_sine [record cycle_inside_short span 0.99991e-3]
} -result 1

test limit-cycle-outside-long {a span of 1.00011 cycles fails} -body {
    refused [post [record cycle_outside_long span 1.00011e-3]] {spans 1.00011 cycles .* not a whole number}
} -result {1 0 1}

test limit-cycle-outside-short {a span of 0.99989 cycles fails} -body {
    refused [post [record cycle_outside_short span 0.99989e-3]] {spans 0.99989 cycles .* not a whole number}
} -result {1 0 1}

test limit-cycle-half {a span of two and a half cycles fails} -body {
    refused [post [record cycle_half span 2.5e-3 cycles 2]] {spans 2.5 cycles}
} -result {1 0 1}

# The limit on the gap is 1 % of the amplitude, a sine asin(0.01) / 2 pi = 0.159 % off 1 kHz.
foreach {case frequency} {high 1001.55 low 998.45} {
    test limit-repeat-inside-$case "a sine at $frequency Hz is read" -body {
        read_as_sine [record repeat_inside_$case parts [harmonics {} $frequency]]
    } -result 1
}

foreach {case frequency} {high 1001.65 low 998.35} {
    test limit-repeat-outside-$case "a sine at $frequency Hz fails" -body {
        refused [post [record repeat_outside_$case parts [harmonics {} $frequency]]] {0.0104 of its amplitude, so it is not periodic}
    } -result {1 0 1}
}

test limit-repeat-far {a sine at 1.1 kHz fails} -body {
    refused [post [record repeat_far parts [harmonics {} 1100]]] {not periodic}
} -result {1 0 1}

test limit-share-inside {a second harmonic at 0.98 of the fundamental is read} -body {
    dict get [thd::measure [record share_inside parts [harmonics [list 2 [expr {20 * log10(0.98)}] 0.3]]]] h2_db
} -result -0.18

test limit-share-outside {a second harmonic at 1.02 of the fundamental fails} -body {
    refused [post [record share_outside parts [harmonics [list 2 [expr {20 * log10(1.02)}] 0.3]]]] \
        {holds 0.49 of the output's harmonic power}
} -result {1 0 1}

test limit-share-flat {a flat output fails} -body {
    refused [post [record flat parts {}]] {so the output is not at 1000 Hz}
} -result {1 0 1}

test limit-share-octave {a 2 kHz sine fails} -body {
    refused [post [record octave parts [harmonics {} 2000]]] {not at 1000 Hz}
} -result {1 0 1}

# unreadable input

test unreadable-missing {a missing thd.txt fails} -body {
    set folder [record missing]
    file delete [file join $folder thd.txt]
    refused [post $folder] {no data file thd.txt}
} -result {1 0 1}

test unreadable-empty {an empty thd.txt fails} -body {
    set folder [record empty]
    write_text [file join $folder thd.txt] ""
    refused [post $folder] {thd.txt has the columns \{\}}
} -result {1 0 1}

test unreadable-header-only {a thd.txt cut after its header fails} -body {
    set folder [record header_only]
    write_text [file join $folder thd.txt] [header {time v(out) sink source float}]
    refused [post $folder] {thd.txt holds 0 rows}
} -result {1 0 1}

foreach {case text} {
    word " 7.50000000e-04  abc  4.0e-03  6.0e-03  2.5e-05"
    exponent " 7.50000000e-04  7.5e-0.1  4.0e-03  6.0e-03  2.5e-05"
    nan " 7.50000000e-04  nan  4.0e-03  6.0e-03  2.5e-05"
    short " 7.50000000e-04  7.5e-01  4.0e-03  6.0e-03"
    blank ""
} {
    test unreadable-garbled-$case "a garbled line ($case) in thd.txt fails" -body {
        set folder [record garbled_$case]
        set path [file join $folder thd.txt]
        set lines [split [read_text $path] \n]
        lset lines 1001 $text
        write_text $path [join $lines \n]
        refused [post $folder] {thd.txt line 1002}
    } -result {1 0 1}
}

test unreadable-cut-columns {a thd.txt cut off in its last line fails} -body {
    set folder [record cut_columns]
    set path [file join $folder thd.txt]
    set text [read_text $path]
    write_text $path [string range $text 0 end-40]
    refused [post $folder] {thd.txt line 4002: 3 columns}
} -result {1 0 1}

test unreadable-cut-number {a thd.txt cut off in its last number fails} -body {
    set folder [record cut_number]
    set path [file join $folder thd.txt]
    set text [read_text $path]
    write_text $path [string range $text 0 end-3]
    refused [post $folder] {thd.txt line 4002: '2.50000000e-' is not a finite number}
} -result {1 0 1}

test unreadable-cut-row {a thd.txt without its repeated end point fails} -body {
    set folder [record cut_row]
    set path [file join $folder thd.txt]
    set lines [split [string trim [read_text $path]] \n]
    write_text $path [join [lrange $lines 0 end-1] \n]
    refused [post $folder] {spans 0.99975 cycles}
} -result {1 0 1}

foreach {case names} {
    missing {time v(out) sink source}
    order {time v(out) source sink float}
    other {time v(in) sink source float}
} {
    test unreadable-header-$case "a thd.txt with the columns {$names} fails" -body {
        set folder [record header_$case]
        set path [file join $folder thd.txt]
        set lines [split [read_text $path] \n]
        lset lines 0 [string trimright [header $names]]
        write_text $path [join $lines \n]
        refused [post $folder] {thd.txt has the columns}
    } -result {1 0 1}
}

test unreadable-time-order {a time that does not increase fails} -body {
    set folder [record time_order nudge {2000 -1.5}]
    refused [post $folder] {thd.txt line 2002: time does not increase}
} -result {1 0 1}

test unreadable-rest-missing {a missing rest.txt fails} -body {
    set folder [record rest_missing]
    file delete [file join $folder rest.txt]
    refused [post $folder] {no data file rest.txt}
} -result {1 0 1}

foreach {case description text pattern} {
    word "a word" "sink source float\n4e-3 abc 25e-6\n" {'abc' is not a current}
    negative "a negative current" "sink source float\n4e-3 -6e-3 25e-6\n" {'-6e-3' is not a current between 0 and 1 A}
    zero "a zero current" "sink source float\n4e-3 6e-3 0\n" {'0' is not a current}
    short "two values" "sink source float\n4e-3 6e-3\n" {2 values, not 3}
    header "other columns" "sink float source\n4e-3 6e-3 25e-6\n" {rest.txt has the columns}
    empty "nothing" "" {rest.txt holds 0 lines}
    rows "two rows" "sink source float\n4e-3 6e-3 25e-6\n4e-3 6e-3 25e-6\n" {rest.txt holds 3 lines}
} {
    test unreadable-rest-$case "a rest.txt with $description fails" -body {
        set folder [record rest_$case]
        write_text [file join $folder rest.txt] $text
        refused [post $folder] $pattern
    } -result {1 0 1}
}

test rest-ngspice-form {a rest.txt as ngspice's echo writes it, with a capital exponent, is read} -body {
    set folder [record rest_echo]
    write_text [file join $folder rest.txt] "sink source float\n0.004 0.006 2.5E-05\n"
    dict get [thd::measure $folder] float_rest_ua
} -result 25.00

test unreadable-no-folder {the script without a folder or SIGNOFF_DIR fails} -body {
    unset -nocomplain env(SIGNOFF_DIR)
    list [catch {exec tclsh benches/thd.tcl 2>@1} output] [regexp {^thd: no run folder given} $output]
} -result {1 1}

# ngspice's fourier on the same waveform

# table of the fourier command in an ngspice log, as order {magnitude}, and its THD in %
proc fourier_table {path} {
    set text [read_text $path]
    if {![regexp {Fourier analysis for v\(out\):\s+No. Harmonics: (\d+), THD: (\S+) %} $text -> count thd]} {
        error "no fourier table in $path"
    }
    set table [dict create]
    foreach line [split [lindex [regexp -inline {Fourier analysis.*} $text] 0] \n] {
        if {[regexp {^\s*(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> order frequency magnitude]} {
            dict set table $order $magnitude
        }
    }
    if {[dict size $table] != $count + 0} {
        error "fourier table of $path holds [dict size $table] rows, not $count"
    }
    return [dict create table $table thd $thd]
}

set deck_levels {2 7e-4 3 3.5e-4 4 1.4e-4 5 2.1e-4 6 1e-4 7 2.8e-4 8 7e-5 9 1.2e-4 10 3e-4 17 1.5e-4}

test ngspice-fourier {h1 to h10 and the total agree with ngspice's fourier and the source within 0.1 dB} -body {
    set folder [fresh ngspice]
    file copy tests/cases/thd_harmonics.sp $folder
    if {[catch {exec sh -c "cd '$folder' && ngspice -b thd_harmonics.sp > run.log 2>&1"}]} {
        error "ngspice failed, see $folder/run.log"
    }
    set fourier [fourier_table [file join $folder run.log]]
    set record [thd::record [file join $folder thd.txt]]
    set amplitudes [thd::spectrum [dict get $record v(out)] [dict get $record cycles] 20]

    set misses {}
    for {set order 1} {$order <= 10} {incr order} {
        set found [lindex $amplitudes $order-1]
        set other [dict get $fourier table $order]
        set known [expr {$order == 1 ? 0.7 : [dict get $deck_levels $order]}]
        if {![close_to [expr {20 * log10($found / $other)}] 0 0.1] || ![close_to [expr {20 * log10($found / $known)}] 0 0.1]} {
            lappend misses "h$order $found $other $known"
        }
    }
    set figures [thd::measure $folder]
    list $misses [dict get $fourier table 17] [dict get $figures hmax_order] \
        [close_to [dict get $figures thd_db] [expr {20 * log10([dict get $fourier thd] / 100)}] 0.1] \
        [close_to [dict get $figures h2_db] -60 0.1] [dict get $figures fundamental_vpp]
} -match glob -result {{} 0.00014998* 10 1 1 1.4000}

# short form against long form, and the hand checks at 1.4 Vpp (43.82 mA for 16 ohm and R_f)

proc forms {difference amplitude sink} {
    set short [dict create thd_db -80.00 fundamental_vpp $amplitude sink_peak_ma $sink]
    set long [dict create thd_db [expr {-80.00 + $difference}]]
    if {[catch {thd::check_forms $short $long 1.4 1.0} result]} {
        return [list error $result]
    }
    return [list ok [lindex $result 0]]
}

test forms-within {forms 0.99 dB apart either way pass} -body {
    list [lindex [forms 0.99 1.4 44.0] 0] [lindex [forms -0.99 1.4 44.0] 0]
} -result {ok ok}

test forms-apart {forms 1.01 dB apart either way fail} -body {
    list [forms 1.01 1.4 44.0] [lindex [forms -1.01 1.4 44.0] 0]
} -match glob -result {{error {the short form's THD differs from the long form's by 1.01 dB*}} error}

test forms-amplitude {the fundamental 0.9 % off passes and 1.1 % off fails, both ways} -body {
    list [lindex [forms 0 1.4126 44.0] 0] [lindex [forms 0 1.3874 44.0] 0] \
        [lindex [forms 0 1.4154 44.0] 0] [lindex [forms 0 1.3846 44.0] 0]
} -result {ok ok error error}

test forms-sink {the peak sink current from the load current up to 1 mA above it} -body {
    list [lindex [forms 0 1.4 43.83] 0] [lindex [forms 0 1.4 44.81] 0] \
        [lindex [forms 0 1.4 43.81] 0] [lindex [forms 0 1.4 44.83] 0] [lindex [forms 0 1.4 21.9] 0]
} -result {ok ok error error error}

test forms-missing {a form without its figures fails} -body {
    catch {thd::check_forms [dict create thd_db -80] [dict create thd_db -80] 1.4 1.0}
} -result 1

cleanupTests
