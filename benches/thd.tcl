package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] loop.tcl]

namespace eval thd {
    variable frequency 1000.0
    variable harmonics 20

    # A step may differ from the mean by this fraction, and the span from a whole cycle count by
    # this fraction of a cycle. The record must end within this fraction of the fundamental's
    # amplitude of where it starts, which is about 0.16 % of frequency at a zero crossing, and the
    # fundamental must hold this share of the power of the harmonics.
    variable step_tolerance 1e-3
    variable cycle_tolerance 1e-4
    variable repeat_tolerance 0.01
    variable least_share 0.5

    variable columns {time v(out) sink source float}
    variable rest_columns {sink source float}
}

# uniform record of whole cycles, as columns without the repeated last point
proc thd::record {path} {
    variable columns
    variable frequency
    variable step_tolerance
    variable cycle_tolerance
    set rows [loop::read_table $path $columns]
    set name [file tail $path]

    set count [expr {[llength $rows] - 1}]
    set first [lindex $rows 0 0]
    set span [expr {[lindex $rows end 0] - $first}]
    set step [expr {$span / $count}]
    for {set index 1} {$index <= $count} {incr index} {
        set actual [expr {[lindex $rows $index 0] - [lindex $rows $index-1 0]}]
        if {abs($actual - $step) > $step_tolerance * $step} {
            error "$name line [expr {$index + 2}]: step of $actual s against a mean of $step s, so the record is not uniform"
        }
    }

    set cycles [expr {$span * $frequency}]
    set whole [expr {round($cycles)}]
    if {$whole < 1 || abs($cycles - $whole) > $cycle_tolerance} {
        error "$name spans [format %.6g $cycles] cycles of [format %g $frequency] Hz, not a whole number"
    }

    set record [dict create step $step cycles $whole last [lrange [lindex $rows end] 1 end]]
    foreach column [lrange $columns 1 end] {
        dict set record $column {}
    }
    foreach row [lrange $rows 0 end-1] {
        foreach column [lrange $columns 1 end] value [lrange $row 1 end] {
            dict lappend record $column $value
        }
    }
    return $record
}

# currents of the output devices and floating pair at rest, one row
proc thd::rest {path} {
    variable rest_columns
    set name [file tail $path]
    if {![file readable $path]} {
        error "no data file $name"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] != 2} {
        error "$name holds [llength $lines] lines, not a header and one row"
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $rest_columns} {
        error "$name has the columns {$header}, not {$rest_columns}"
    }
    set fields [regexp -all -inline {\S+} [lindex $lines 1]]
    if {[llength $fields] != [llength $rest_columns]} {
        error "$name: [llength $fields] values, not [llength $rest_columns]"
    }
    set rest {}
    foreach column $rest_columns field $fields {
        if {![regexp $loop::number $field] || [catch {expr {double($field)}} value] || $value <= 0 || $value > 1} {
            error "$name: '$field' is not a current between 0 and 1 A"
        }
        dict set rest $column $value
    }
    return $rest
}

# amplitude of each harmonic, 1 to the last, over the whole cycles of the record
proc thd::spectrum {values cycles last} {
    set pi [expr {acos(-1)}]
    set count [llength $values]
    set amplitudes {}
    for {set order 1} {$order <= $last} {incr order} {
        set angle [expr {2 * $pi * $order * $cycles / $count}]
        set real 0.0
        set imaginary 0.0
        set index 0
        foreach value $values {
            set real [expr {$real + $value * cos($angle * $index)}]
            set imaginary [expr {$imaginary - $value * sin($angle * $index)}]
            incr index
        }
        lappend amplitudes [expr {2 * hypot($real, $imaginary) / $count}]
    }
    return $amplitudes
}

proc thd::decibels {ratio} {
    if {$ratio <= 0} {
        return -400.0
    }
    return [expr {20 * log10($ratio)}]
}

proc thd::least {values} {
    return [tcl::mathfunc::min {*}$values]
}

proc thd::greatest {values} {
    return [tcl::mathfunc::max {*}$values]
}

# figures of one run folder, in the order they are printed
proc thd::measure {folder} {
    variable frequency
    variable harmonics
    variable repeat_tolerance
    variable least_share
    set record [record [file join $folder thd.txt]]
    set rest [rest [file join $folder rest.txt]]
    set output [dict get $record v(out)]

    set amplitudes [spectrum $output [dict get $record cycles] $harmonics]
    set fundamental [lindex $amplitudes 0]
    set power 0.0
    foreach amplitude $amplitudes {
        set power [expr {$power + $amplitude ** 2}]
    }
    if {$power <= 0 || $fundamental ** 2 < $least_share * $power} {
        error [format "the %g Hz fundamental holds %.3g of the output's harmonic power, so the output is not at %g Hz" \
            $frequency [expr {$power > 0 ? $fundamental ** 2 / $power : 0}] $frequency]
    }
    set gap [expr {abs([lindex [dict get $record last] 0] - [lindex $output 0])}]
    if {$gap > $repeat_tolerance * $fundamental} {
        error [format "the output ends %.3g V from where it starts, %.3g of its amplitude, so it is not periodic in the record" \
            $gap [expr {$gap / $fundamental}]]
    }

    set sum 0.0
    foreach amplitude [lrange $amplitudes 1 end] {
        set sum [expr {$sum + $amplitude ** 2}]
    }
    set order 4
    for {set index 4} {$index <= $harmonics} {incr index} {
        if {[lindex $amplitudes $index-1] > [lindex $amplitudes $order-1]} {
            set order $index
        }
    }

    # The inactive device is the output device with the lesser share of its own rest current.
    set shares {}
    foreach sink [dict get $record sink] source [dict get $record source] {
        lappend shares [expr {min($sink / [dict get $rest sink], $source / [dict get $rest source])}]
    }

    set figures [dict create]
    dict set figures thd_db [format %.2f [expr {10 * log10(max($sum, 1e-80) / $fundamental ** 2)}]]
    dict set figures h2_db [format %.2f [decibels [expr {[lindex $amplitudes 1] / $fundamental}]]]
    dict set figures h3_db [format %.2f [decibels [expr {[lindex $amplitudes 2] / $fundamental}]]]
    dict set figures hmax_db [format %.2f [decibels [expr {[lindex $amplitudes $order-1] / $fundamental}]]]
    dict set figures hmax_order $order
    dict set figures fundamental_vpp [format %.4f [expr {2 * $fundamental}]]
    dict set figures float_rest_ua [format %.2f [expr {[dict get $rest float] * 1e6}]]
    dict set figures float_least_ua [format %.2f [expr {[least [dict get $record float]] * 1e6}]]
    dict set figures float_greatest_ua [format %.2f [expr {[greatest [dict get $record float]] * 1e6}]]
    dict set figures inactive_least [format %.3f [least $shares]]
    dict set figures sink_peak_ma [format %.2f [expr {[greatest [dict get $record sink]] * 1e3}]]
    dict set figures harmonics_db [lmap amplitude [lrange $amplitudes 1 end] {
        format %.1f [decibels [expr {$amplitude / $fundamental}]]
    }]
    return $figures
}

# The short form against the long form, and two hand checks of the short form at a gain of -1:
# the fundamental at OUT is vpp, and at the negative peak M1 sinks the load and feedback currents
# plus what is left in M2, which is under a milliampere.
proc thd::check_forms {short long vpp limit} {
    set difference [expr {[dict get $long thd_db] - [dict get $short thd_db]}]
    set amplitude [dict get $short fundamental_vpp]
    set load [expr {($vpp / 2 / 16.0 + $vpp / 2 / 10e3) * 1e3}]
    set sink [dict get $short sink_peak_ma]
    if {abs($difference) > $limit} {
        error [format "the short form's THD differs from the long form's by %.2f dB, more than %g dB" $difference $limit]
    }
    if {abs($amplitude / $vpp - 1) > 0.01} {
        error "the fundamental is $amplitude Vpp, not within 1 % of the $vpp Vpp of a gain of -1"
    }
    if {$sink < $load || $sink > $load + 1.0} {
        error [format "the peak sink current is %s mA, not within 1 mA above the %.2f mA of the load and R_f" $sink $load]
    }
    return [list [format "long less short: %.2f dB (limit %g dB)" $difference $limit] \
        [format "fundamental %s Vpp against %s Vpp, peak sink current %s mA against %.2f mA for the load and R_f" \
            $amplitude $vpp $sink $load]]
}

# run as signoff's post script, or on a run folder; sourced elsewhere for its procedures
if {[info script] ne $::argv0} {
    return
}
if {[llength $argv] == 1} {
    set folder [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    puts stderr "thd: no run folder given and SIGNOFF_DIR is not set"
    exit 1
}
if {[catch {thd::measure $folder} figures]} {
    puts stderr "thd: $figures"
    exit 1
}
puts "harmonics h2 to h$thd::harmonics in dB of the fundamental: [dict get $figures harmonics_db]"
dict unset figures harmonics_db
dict for {name value} $figures {
    puts "$name = $value"
}
