namespace eval sizing {
    # every input with its unit; the file must give each exactly once
    variable units {
        gm1 S gm2 S gm3 S cp3 F cgd_out F
        nhv_vt V nhv_n 1 nhv_is A phv_vt V phv_n 1 phv_is A
        cp3_other F
        f_cl Hz beta 1 q_bound 1 q_design 1
        cl_min F cl_max F cl_points 1
        cd2_min F cd2_max F cd2_knee 1
        damping_current A damping_overdrive V
        r_b Ohm blocking_ratio 1 zero_ratio 1 pole_ratio 1
        iq A fingers_m1 1 fingers_m2 1 i_float A fingers_m3 1 fingers_m4 1 copy_fault 1
        vddh V r_load Ohm peak_current A crest_music_db dB
    }
}

proc sizing::read_inputs {path} {
    variable units
    if {![file readable $path]} {
        error "sizing inputs: cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set inputs [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count != 4} {
            error "sizing inputs: $path:$number: expected name, value, unit and source"
        }
        lassign $line name value unit source
        if {![dict exists $units $name]} {
            error "sizing inputs: $path:$number: unknown input '$name'"
        }
        if {[dict exists $inputs $name]} {
            error "sizing inputs: $path:$number: '$name' is given twice"
        }
        if {![string is double -strict $value] || [string match -nocase *inf* $value] \
                || [string match -nocase *nan* $value]} {
            error "sizing inputs: $path:$number: '$value' is not a number"
        }
        if {$unit ne [dict get $units $name]} {
            error "sizing inputs: $path:$number: '$name' is in [dict get $units $name], not '$unit'"
        }
        if {[string trim $source] eq ""} {
            error "sizing inputs: $path:$number: '$name' has no source"
        }
        dict set inputs $name [dict create value [expr {double($value)}] source $source]
    }
    foreach name [dict keys $units] {
        if {![dict exists $inputs $name]} {
            error "sizing inputs: $path: '$name' is missing"
        }
    }
    return $inputs
}

# plain name-to-value dictionary of the inputs
proc sizing::values_of {inputs} {
    set result [dict create]
    dict for {name entry} $inputs {
        dict set result $name [dict get $entry value]
    }
    return $result
}

# frequency at which the biquad lags by 45 degrees
proc sizing::lag45 {w0 q} {
    return [expr {$w0 * (sqrt(1.0 / ($q * $q) + 4.0) - 1.0 / $q) / 2.0}]
}

proc sizing::biquad_lag {w0 q w} {
    set r [expr {$w / $w0}]
    return [expr {atan2($r / $q, 1.0 - $r * $r) * 180.0 / $::sizing::pi}]
}

# Chooses C_D2, G_mD and Cc1. For each C_D2 the least G_mD that holds the
# analytic peak of (9) at q_design is taken, clipped to what the damping
# current allows. Among the C_D2 that keep the swept peak at or below
# q_bound, the smallest whose 45-degree frequency at the largest load lies
# within cd2_knee of the best is chosen, because a larger one buys little
# speed for its area.
proc sizing::design {values} {
    variable pi
    dict with values {}
    set wcl [expr {2.0 * $pi * $f_cl}]
    set node [expr {$cp3 + $cp3_other}]
    set loads [loads $cl_min $cl_max [expr {int($cl_points)}]]
    set gmd_max [expr {2.0 * 2.0 * $damping_current / $damping_overdrive}]

    set low [expr {max($cd2_min, $cgd_out)}]
    if {$low >= $cd2_max} {
        error "sizing: no room for C_D2 between [eng $low F] and [eng $cd2_max F]"
    }
    set steps 400
    set candidates {}
    set least_peak {}
    for {set i 0} {$i <= $steps} {incr i} {
        set cd2 [expr {$low * exp($i * log($cd2_max / $low) / $steps)}]
        set gmd [expr {min((1.0 + $node / $cd2) * $gm2 / (4.0 * $q_design * $q_design), $gmd_max)}]
        set qs {}
        foreach cl $loads {
            lappend qs [q_proposed $gm2 $gm3 $gmd $node $cd2 $cl]
        }
        lassign [peak $loads $qs] peak_cl peak_q
        if {$least_peak eq "" || $peak_q < [lindex $least_peak 1]} {
            set least_peak [list $cd2 $peak_q $peak_cl]
        }
        if {$peak_q > $q_bound} {
            continue
        }
        set w0 [expr {sqrt($gm2 * $gm3 / (($node + $cd2) * $cl_max))}]
        set qmax [q_proposed $gm2 $gm3 $gmd $node $cd2 $cl_max]
        lappend candidates [list $cd2 $gmd [lag45 $w0 $qmax] $peak_q $peak_cl]
    }
    if {[llength $candidates] == 0} {
        lassign $least_peak cd2 peak_q peak_cl
        error [format "sizing: the Q bound %.3g cannot be met, least swept peak %.4g at C_L = %s (C_D2 = %s, G_mD at most %s)" \
            $q_bound $peak_q [eng $peak_cl F] [eng $cd2 F] [eng $gmd_max S]]
    }
    set best 0.0
    foreach candidate $candidates {
        set best [expr {max($best, [lindex $candidate 2])}]
    }
    foreach candidate $candidates {
        if {[lindex $candidate 2] >= (1.0 - $cd2_knee) * $best} {
            lassign $candidate cd2 gmd w45 peak_q peak_cl
            break
        }
    }
    if {$wcl > $w45} {
        error [format "sizing: the closed-loop target %s lies above %s, where the damped biquad at %s already lags 45 degrees" \
            [eng $f_cl Hz] [eng [expr {$w45 / (2.0 * $pi)}] Hz] [eng $cl_max F]]
    }

    # integrator, damping bias network, lhp zero
    set cc1 [expr {$beta * $gm1 / $wcl}]
    set cd [expr {$blocking_ratio / ($r_b * $wcl)}]
    if {$gmd * $r_b < 10.0} {
        error [format "sizing: R_B of %s is not large against 1/G_mD (%s)" [eng $r_b Ohm] [eng [expr {1.0 / $gmd}] Ohm]]
    }
    set c2 [expr {$cc1 * $zero_ratio / ($pole_ratio - $zero_ratio)}]
    set rc [expr {1.0 / ($pole_ratio * $wcl * $c2)}]

    # phase at the largest load, biquad alone and with the zero and its pole
    set w0 [expr {sqrt($gm2 * $gm3 / (($node + $cd2) * $cl_max))}]
    set qmax [q_proposed $gm2 $gm3 $gmd $node $cd2 $cl_max]
    set lag [biquad_lag $w0 $qmax $wcl]
    set lead [expr {(atan(1.0 / $zero_ratio) - atan(1.0 / $pole_ratio)) * 180.0 / $pi}]

    set analytic [q_peak_proposed $gm2 $gm3 $gmd $node $cd2]
    return [dict create cc1 $cc1 gmd $gmd cd2 $cd2 cd2_drawn [expr {$cd2 - $cgd_out}] \
        cd $cd r_b $r_b rc $rc c2 $c2 cp3 $node \
        damping_bias [expr {$gmd / 2.0 * $damping_overdrive / 2.0}] \
        w_cl $wcl w45 $w45 lag $lag lead $lead \
        peak_q $peak_q peak_cl $peak_cl \
        analytic_q [dict get $analytic q] analytic_cl [dict get $analytic cl] \
        loads $loads]
}

# value with an engineering prefix
proc sizing::eng {value unit} {
    if {$value == 0} {
        return "0 $unit"
    }
    foreach {scale prefix} {1e9 G 1e6 M 1e3 k 1 {} 1e-3 m 1e-6 u 1e-9 n 1e-12 p 1e-15 f} {
        if {abs($value) >= $scale * 0.9995} {
            return [format "%.3g %s%s" [expr {$value / $scale}] $prefix $unit]
        }
    }
    return [format "%.3g %s" $value $unit]
}

# simple table of restructured text
proc sizing::table {header rows} {
    set widths [lmap cell $header {string length $cell}]
    foreach row $rows {
        set i 0
        foreach cell $row {
            lset widths $i [expr {max([lindex $widths $i], [string length $cell])}]
            incr i
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    foreach row [linsert $rows 0 $header] {
        lappend lines [string trimright [join [lmap cell $row width $widths {format "%-*s" $width $cell}] "  "]]
        if {$row eq $header} {
            lappend lines $rule
        }
    }
    lappend lines $rule
    return [join $lines \n]
}
