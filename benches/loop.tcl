package require Tcl 8.6
package require math::complexnumbers

namespace eval loop {
    variable number {^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$}

    # least record after the kick, least first-quarter deviation, and the decay limits
    variable settle_span 40e-6
    variable least_deviation 1e-5
    variable decay_ratio 0.5
    variable decay_floor 0.01
}

proc loop::wrap {angle} {
    set angle [expr {fmod($angle, 360.0)}]
    if {$angle > 180} {
        set angle [expr {$angle - 360}]
    } elseif {$angle <= -180} {
        set angle [expr {$angle + 360}]
    }
    return $angle
}

# rows of a file written by wrdata with wr_singlescale and wr_vecnames
proc loop::read_table {path names} {
    variable number
    set name [file tail $path]
    if {![file readable $path]} {
        error "no data file $name"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $names} {
        error "$name has the columns {$header}, not {$names}"
    }
    set rows {}
    set count 1
    foreach line [lrange $lines 1 end] {
        incr count
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$name line $count: [llength $fields] columns, not [llength $names]"
        }
        set row {}
        foreach field $fields {
            if {![regexp $number $field] || [catch {expr {double($field)}} value] || abs($value) > 1e300} {
                error "$name line $count: '$field' is not a finite number"
            }
            lappend row $value
        }
        if {[llength $rows] && [lindex $row 0] <= [lindex $rows end 0]} {
            error "$name line $count: [lindex $names 0] does not increase"
        }
        lappend rows $row
    }
    if {[llength $rows] < 3} {
        error "$name holds [llength $rows] rows"
    }
    return $rows
}

# Tian probe, unit injections
# Under the voltage injection Tv = -v(out)/v(fb), and v(fb) - v(out) = 1 makes v(fb) = 1/(1 + Tv).
# Under the current injection into OUT, Ti = -i(pin)/i(fb). The current into fb is -i(vinj) and the pin
# delivers 1 A less, so -i(vinj) = 1/(1 + Ti). T is the loop gain of the general feedback theorem,
# 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti), which is the return ratio when the loop is unilateral and is
# positive at low frequency when the feedback is negative.
proc loop::loop_gain {folder} {
    set voltage [read_table [file join $folder loop_v.txt] {frequency v(fb) v(fb)}]
    set current [read_table [file join $folder loop_i.txt] {frequency i(vinj) i(vinj)}]
    if {[llength $voltage] != [llength $current]} {
        error "the two injections hold [llength $voltage] and [llength $current] frequencies"
    }
    set frequencies {}
    set gains {}
    foreach rowv $voltage rowi $current {
        lassign $rowv frequency vre vim
        lassign $rowi other ire iim
        if {abs($frequency - $other) > 1e-6 * $frequency} {
            error "the two injections differ in frequency at $frequency Hz"
        }
        set sum [math::complexnumbers::+ [list $vre $vim] [list [expr {-$ire}] [expr {-$iim}]]]
        if {[math::complexnumbers::mod $sum] == 0} {
            error "the two injections sum to zero at $frequency Hz"
        }
        lappend frequencies $frequency
        lappend gains [math::complexnumbers::- [math::complexnumbers::/ {1 0} $sum] {1 0}]
    }
    return [list $frequencies $gains]
}

proc loop::decibels {value} {
    return [expr {20 * log10(max([math::complexnumbers::mod $value], 1e-300))}]
}

proc loop::degrees {value} {
    return [expr {[math::complexnumbers::arg $value] * 180 / acos(-1)}]
}

# every crossing of |T| = 1 as {frequency margin}, margin = 180 - |arg T| at the crossing
# and every crossing of arg T = 180 as {frequency margin}, margin = -20 log10 |T| there
proc loop::crossings {frequencies gains} {
    set unity {}
    set phase {}
    for {set k 0} {$k < [llength $frequencies] - 1} {incr k} {
        set f0 [lindex $frequencies $k]
        set f1 [lindex $frequencies $k+1]
        set g0 [decibels [lindex $gains $k]]
        set g1 [decibels [lindex $gains $k+1]]
        set p0 [degrees [lindex $gains $k]]
        set step [wrap [expr {[degrees [lindex $gains $k+1]] - $p0}]]

        if {($g0 >= 0) != ($g1 >= 0)} {
            set x [expr {$g0 / ($g0 - $g1)}]
            set angle [wrap [expr {$p0 + $x * $step}]]
            lappend unity [list [expr {$f0 * pow($f1 / $f0, $x)}] [expr {180 - abs($angle)}]]
        }

        foreach target {-180 180} {
            if {$step == 0 || ($p0 - $target) * ($p0 + $step - $target) > 0} {
                continue
            }
            set x [expr {($target - $p0) / $step}]
            lappend phase [list [expr {$f0 * pow($f1 / $f0, $x)}] [expr {-($g0 + $x * ($g1 - $g0))}]]
        }
    }
    return [list $unity $phase]
}

# peak of the closed loop over its first point, in dB
# The peak between samples is taken from a parabola in 1/|H|^2 against f^2, which is exact for a
# second-order response.
proc loop::peaking {folder frequencies} {
    set rows [read_table [file join $folder loop_cl.txt] {frequency v(load) v(load)}]
    if {[llength $rows] != [llength $frequencies]} {
        error "loop_cl.txt holds [llength $rows] frequencies and the loop gain [llength $frequencies]"
    }
    foreach row $rows frequency $frequencies {
        if {abs([lindex $row 0] - $frequency) > 1e-6 * $frequency} {
            error "loop_cl.txt differs from the loop gain in frequency at $frequency Hz"
        }
    }
    set first [math::complexnumbers::mod [lrange [lindex $rows 0] 1 2]]
    if {$first == 0} {
        error "the closed loop is zero at [lindex $rows 0 0] Hz"
    }

    set squares {}
    set gains {}
    foreach row $rows {
        lappend squares [expr {[lindex $row 0] ** 2}]
        lappend gains [expr {[math::complexnumbers::mod [lrange $row 1 2]] / $first}]
    }
    set top 0
    for {set k 1} {$k < [llength $gains]} {incr k} {
        if {[lindex $gains $k] > [lindex $gains $top]} {
            set top $k
        }
    }
    if {$top == 0} {
        return 0.0
    }
    set peak [lindex $gains $top]
    if {$top < [llength $gains] - 1 && $peak > 0} {
        set y1 [expr {1 / $peak ** 2}]
        set u0 [expr {[lindex $squares $top-1] - [lindex $squares $top]}]
        set u2 [expr {[lindex $squares $top+1] - [lindex $squares $top]}]
        set s0 [expr {(1 / max([lindex $gains $top-1], 1e-150) ** 2 - $y1) / $u0}]
        set s2 [expr {(1 / max([lindex $gains $top+1], 1e-150) ** 2 - $y1) / $u2}]
        set a [expr {($s0 - $s2) / ($u0 - $u2)}]
        set b [expr {$s0 - $a * $u0}]
        if {$a > 0} {
            set vertex [expr {-$b / (2 * $a)}]
            set least [expr {$y1 - $b * $b / (4 * $a)}]
            if {$vertex >= $u0 && $vertex <= $u2 && $least > 0} {
                set peak [expr {max($peak, 1 / sqrt($least))}]
            }
        }
    }
    return [expr {max(20 * log10($peak), 0.0)}]
}

# The kick decays when the largest deviation of OUT in the last quarter of the record after it is at most
# half that of the second quarter, or at most 1 % of that of the first quarter. The second test covers a
# loop that has settled into the simulator's noise by the second quarter.
proc loop::kick {folder} {
    variable settle_span
    variable decay_ratio
    variable decay_floor
    variable least_deviation
    set rows [read_table [file join $folder loop_kick.txt] {time v(out) v(kick)}]

    set top 0.0
    foreach row $rows {
        set top [expr {max($top, abs([lindex $row 2]))}]
    }
    if {$top == 0} {
        error "loop_kick.txt holds no kick"
    }
    set start 0
    while {abs([lindex $rows $start 2]) <= 0.01 * $top} {
        incr start
    }
    if {$start == 0} {
        error "loop_kick.txt holds no point before the kick"
    }
    lassign [lindex $rows $start-1] begin base
    set end [lindex $rows end 0]
    set span [expr {$end - $begin}]
    if {$span < $settle_span} {
        error "loop_kick.txt ends [format %.3g $span] s after the kick, short of $settle_span s"
    }

    # largest deviation in each quarter
    set peaks {0.0 0.0 0.0 0.0}
    set counts {0 0 0 0}
    foreach row [lrange $rows $start end] {
        lassign $row time value
        set quarter [expr {min(3, int(4 * ($time - $begin) / $span))}]
        lset peaks $quarter [expr {max([lindex $peaks $quarter], abs($value - $base))}]
        lset counts $quarter [expr {[lindex $counts $quarter] + 1}]
    }
    foreach count $counts quarter {first second third last} {
        if {$count < 2} {
            error "loop_kick.txt holds $count points in the $quarter quarter after the kick"
        }
    }
    lassign $peaks first second - last
    if {$first < $least_deviation} {
        error "the kick moved OUT by only [format %.3g $first] V"
    }
    set of_second [expr {$second > 0 ? $last / $second : ($last > 0 ? Inf : 0.0)}]
    set of_first [expr {$last / $first}]
    set decays [expr {$last <= $decay_ratio * $second || $last <= $decay_floor * $first}]
    return [dict create decays $decays of_second $of_second of_first $of_first]
}

proc loop::measure {folder} {
    lassign [loop_gain $folder] frequencies gains

    set low [lindex $gains 0]
    if {[math::complexnumbers::real $low] <= 0} {
        error "the loop gain at [lindex $frequencies 0] Hz is [format %.4g [math::complexnumbers::real $low]]\
            [format %+.4g [math::complexnumbers::imag $low]]j, so the feedback is positive"
    }

    lassign [crossings $frequencies $gains] unity phase
    if {![llength $unity]} {
        error "|T| does not cross 1 between [lindex $frequencies 0] and [lindex $frequencies end] Hz"
    }
    lassign [lindex [lsort -real -index 1 $unity] 0] ugf margin
    set figures [dict create]
    set kick [kick $folder]
    if {[dict get $kick decays]} {
        dict set figures pm_deg [format %.3f $margin]
    } else {
        dict set figures pm_deg 0
    }
    if {[llength $phase]} {
        dict set figures gm_db [format %.3f [lindex [lsort -real -index 1 $phase] 0 1]]
    }
    dict set figures ugf_hz [format %.6g $ugf]
    dict set figures peaking_db [format %.3f [peaking $folder $frequencies]]

    set notes {}
    if {![llength $phase]} {
        lappend notes "no phase crossing up to [lindex $frequencies end] Hz, so gm_db is not given"
    }
    lappend notes [format "kick %s: last quarter at %.3g of the second and %.3g of the first" \
        [expr {[dict get $kick decays] ? "decays" : "does not decay"}] \
        [dict get $kick of_second] [dict get $kick of_first]]
    return [list $figures $notes]
}

# run as signoff's post script; sourced elsewhere for its procedures
if {[info script] ne $::argv0} {
    return
}
if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "loop: SIGNOFF_DIR is not set"
    exit 1
}
if {[catch {loop::measure $env(SIGNOFF_DIR)} result]} {
    puts stderr "loop: $result"
    exit 1
}
lassign $result figures notes
foreach note $notes {
    puts $note
}
dict for {name value} $figures {
    puts "$name = $value"
}
