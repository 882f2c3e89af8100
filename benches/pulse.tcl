package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] loop.tcl]

namespace eval pulse {
    variable columns {time v(out) v(in)}

    # The deck fixes its maximum step at 20 ns. The slack covers the digits that wrdata writes.
    variable largest_step 20e-9
    variable step_slack 1e-3

    # An input change above this many volts between two points belongs to an edge. Input edges
    # up to small_limit are small steps and from large_limit on large ones, and edges between
    # the two are only held to the checks below.
    variable flat 1e-6
    variable small_limit 0.1
    variable large_limit 0.8

    # Each output step must end within gain_tolerance of minus its input step, and stay within
    # settle_tolerance of the step of its final value over the last settle_share of its window.
    variable gain_tolerance 0.05
    variable settle_tolerance 0.01
    variable settle_share 0.25

    # slew levels, as fractions of the step
    variable low_level 0.2
    variable high_level 0.8
}

# input edges as {begin end change}, row indices of the last point before and the first point after
proc pulse::edges {rows} {
    variable flat
    set edges {}
    set begin -1
    for {set index 1} {$index < [llength $rows]} {incr index} {
        set moves [expr {abs([lindex $rows $index 2] - [lindex $rows $index-1 2]) > $flat}]
        if {$moves && $begin < 0} {
            set begin [expr {$index - 1}]
        } elseif {!$moves && $begin >= 0} {
            set end [expr {$index - 1}]
            set change [expr {[lindex $rows $end 2] - [lindex $rows $begin 2]}]
            if {abs($change) <= $flat} {
                error "v(in) moves at [microseconds [lindex $rows $begin 0]] us and comes back to where it was"
            }
            lappend edges [list $begin $end $change]
            set begin -1
        }
    }
    if {$begin >= 0} {
        error "the record ends during the input edge at [microseconds [lindex $rows $begin 0]] us"
    }
    if {![llength $edges]} {
        error "v(in) holds no edge"
    }
    return $edges
}

proc pulse::microseconds {time} {
    format %.3f [expr {$time * 1e6}]
}

# time at which v(out) first reaches a fraction of the step from its first row, linear between rows
proc pulse::crossing {rows initial step fraction} {
    set previous {}
    foreach row $rows {
        lassign $row time value
        set reached [expr {($value - $initial) / $step}]
        if {$reached >= $fraction} {
            if {![llength $previous]} {
                return $time
            }
            lassign $previous before below
            return [expr {$before + ($time - $before) * ($fraction - $below) / ($reached - $below)}]
        }
        set previous [list $time $reached]
    }
    return {}
}

# one output edge over its window, the rows from the input edge to the next
# The step is minus the input step, which the deck gives exactly, so that an output that stops
# short fails at its crossing and not on a level taken from itself.
proc pulse::edge {rows change} {
    variable gain_tolerance
    variable settle_tolerance
    variable settle_share
    variable low_level
    variable high_level
    set begin [lindex $rows 0 0]
    set initial [lindex $rows 0 1]
    set step [expr {-$change}]
    set size [expr {abs($step)}]
    set sense [expr {$step > 0 ? "rising" : "falling"}]
    set where "the $sense output edge at [microseconds $begin] us"

    set low [crossing $rows $initial $step $low_level]
    if {$low eq ""} {
        error "$where never crosses [expr {round(100 * $low_level)}] % of its [format %.4g $size] V step"
    }
    set high [crossing $rows $initial $step $high_level]
    if {$high eq ""} {
        error "$where never crosses [expr {round(100 * $high_level)}] % of its [format %.4g $size] V step"
    }

    set end [lindex $rows end 0]
    set final [lindex $rows end 1]
    set gain [expr {($final - $initial) / $step}]
    if {abs($gain - 1) > $gain_tolerance} {
        error [format "%s ends at %.4g of its %.4g V step, more than %g %% off" $where $gain $size [expr {100 * $gain_tolerance}]]
    }

    set from [expr {$end - $settle_share * ($end - $begin)}]
    set count 0
    set deviation 0.0
    set settled $begin
    foreach row $rows {
        lassign $row time value
        set off [expr {abs($value - $final) / $size}]
        if {$time >= $from} {
            incr count
            set deviation [expr {max($deviation, $off)}]
        }
        if {$off > $settle_tolerance} {
            set settled $time
        }
    }
    if {$count < 2} {
        error "$where holds $count points in the last [expr {round(100 * $settle_share)}] % of its window"
    }
    if {$deviation > $settle_tolerance} {
        error [format "%s is still %.3g %% of its step off its final value in the last %g us of its window" \
            $where [expr {100 * $deviation}] [expr {($end - $from) * 1e6}]]
    }

    # The last row is the final value, so a monotonic edge gives 0 and never a negative overshoot.
    set peak 0.0
    foreach row $rows {
        set peak [expr {max($peak, ([lindex $row 1] - $final) / $step)}]
    }
    return [dict create sense $sense size $size begin $begin low $low high $high \
        slew [expr {($high_level - $low_level) * $size / ($high - $low) * 1e-6}] \
        overshoot [expr {100 * $peak}] settle [expr {$settled - $begin}] deviation [expr {100 * $deviation}]]
}

# figures of one run folder, and a line for each edge
proc pulse::measure {folder} {
    variable columns
    variable largest_step
    variable step_slack
    variable small_limit
    variable large_limit
    variable low_level
    variable high_level
    variable settle_tolerance
    set path [file join $folder pulse.txt]
    set rows [loop::read_table $path $columns]

    for {set index 1} {$index < [llength $rows]} {incr index} {
        set step [expr {[lindex $rows $index 0] - [lindex $rows $index-1 0]}]
        if {$step > $largest_step * (1 + $step_slack)} {
            error "pulse.txt line [expr {$index + 2}]: step of [format %.4g $step] s, longer than the [format %g $largest_step] s of the deck"
        }
    }

    set edges [edges $rows]
    set found [dict create]
    set notes {}
    foreach edge $edges next [lrange $edges 1 end] {
        lassign $edge begin end change
        set last [expr {[llength $next] ? [lindex $next 0] : [llength $rows] - 1}]
        set result [edge [lrange $rows $begin $last] $change]
        set size [dict get $result size]
        if {$size <= $small_limit} {
            set kind small
        } elseif {$size >= $large_limit} {
            set kind large
        } else {
            set kind move
        }
        set sense [dict get $result sense]
        lappend notes [format "%s %s edge at %s us: %.4g V, %g %% at %s us, %g %% at %s us, within %g %% after %s us, last quarter within %.2f %%" \
            $kind $sense [microseconds [dict get $result begin]] $size \
            [expr {round(100 * $low_level)}] [microseconds [dict get $result low]] \
            [expr {round(100 * $high_level)}] [microseconds [dict get $result high]] \
            [expr {100 * $settle_tolerance}] [format %.2f [expr {[dict get $result settle] * 1e6}]] \
            [dict get $result deviation]]
        if {$kind eq "move"} {
            continue
        }
        if {[dict exists $found $kind $sense]} {
            error "v(in) holds more than one $kind edge that makes the output $sense"
        }
        dict set found $kind $sense $result
    }
    foreach kind {small large} {
        foreach sense {rising falling} {
            if {![dict exists $found $kind $sense]} {
                error "v(in) holds no $kind edge that makes the output $sense"
            }
        }
    }

    set rise [dict get $found large rising slew]
    set fall [dict get $found large falling slew]
    set figures [dict create]
    dict set figures slew_v_per_us [format %.4f [expr {min($rise, $fall)}]]
    dict set figures slew_rise_v_per_us [format %.4f $rise]
    dict set figures slew_fall_v_per_us [format %.4f $fall]

    set rise [dict get $found small rising overshoot]
    set fall [dict get $found small falling overshoot]
    dict set figures overshoot_pct [format %.2f [expr {max($rise, $fall)}]]
    dict set figures overshoot_rise_pct [format %.2f $rise]
    dict set figures overshoot_fall_pct [format %.2f $fall]
    return [list $figures $notes]
}

# Cc1 as the kit's model draws it, the area capacitance over the drawn size grown on each side
# The combined models give cap_mim_m3_1 no perimeter term. The nominal values are taken, which hold at tt.
proc pulse::mim {netlist instance parameters} {
    if {![regexp -line "^$instance\\s+\\S+\\s+\\S+\\s+sky130_fd_pr__cap_mim_m3_1\\s+W=(\\S+)\\s+L=(\\S+)\\s*$" $netlist -> width length]} {
        error "the netlist has no $instance line of the form '$instance A B sky130_fd_pr__cap_mim_m3_1 W=.. L=..'"
    }
    foreach name {ca dw} {
        if {![regexp -line "^\\.param\\s+sw_cap_mim_$name\\s*=\\s*\\{(\\S+?)\\+corner_factor\\*(\\S+?)\\}" $parameters -> nominal corner]} {
            error "the kit's capacitor parameters hold no line '.param sw_cap_mim_$name = {..+corner_factor*..}'"
        }
        foreach value [list $width $length $nominal $corner] {
            if {![regexp $loop::number $value]} {
                error "'$value' in the size of $instance or in sw_cap_mim_$name is not a number"
            }
        }
        if {$corner != 0} {
            error "sw_cap_mim_$name has a corner term of $corner, so these are not the nominal parameters"
        }
        set $name $nominal
    }
    return [expr {$ca * ($width + $dw * 1e6) * ($length + $dw * 1e6)}]
}

# each edge's slew against the tail current over Cc1, as lines for the log
proc pulse::check_slew {figures tail capacitance limit} {
    if {$tail <= 0 || $capacitance <= 0} {
        error "the tail current ($tail A) and Cc1 ($capacitance F) must both be positive"
    }
    set hand [expr {$tail / $capacitance * 1e-6}]
    set lines [list [format "I_tail %.4g uA over Cc1 %.4g pF: %.4f V/us" [expr {$tail * 1e6}] [expr {$capacitance * 1e12}] $hand]]
    foreach sense {rise fall} {
        set measured [dict get $figures slew_${sense}_v_per_us]
        set ratio [expr {$measured / $hand}]
        if {abs($ratio - 1) > $limit} {
            error [format "the %s slews at %s V/us, %.3f of I_tail/Cc1, more than %g %% off" $sense $measured $ratio [expr {100 * $limit}]]
        }
        lappend lines [format "%s: %s V/us, %.3f of I_tail/Cc1 (limit %g %%)" $sense $measured $ratio [expr {100 * $limit}]]
    }
    return $lines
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
    puts stderr "pulse: no run folder given and SIGNOFF_DIR is not set"
    exit 1
}
if {[catch {pulse::measure $folder} result]} {
    puts stderr "pulse: $result"
    exit 1
}
lassign $result figures notes
foreach note $notes {
    puts $note
}
dict for {name value} $figures {
    puts "$name = $value"
}
