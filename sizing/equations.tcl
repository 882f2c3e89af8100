package require math::constants

namespace eval sizing {
    math::constants::constants pi
}

# nmc biquad, equation (2)
proc sizing::biquad_nmc {g2 g3 cc2 cl} {
    set w0 [expr {sqrt($g3 / $cl * $g2 / $cc2)}]
    set loss [expr {$g3 / $cl}]
    return [dict create w0 $w0 loss $loss q [expr {$w0 / $loss}]]
}

# third-order butterworth conditions of nmc, equation (3), solved for the capacitors
proc sizing::butterworth_nmc {g1 g2 g3 wcl} {
    return [dict create cc1 [expr {$g1 / $wcl}] cc2 [expr {$g2 / $wcl}] \
        cl [expr {$g3 / (2.0 * $wcl)}]]
}

# dfcfc biquad, equation (4)
proc sizing::biquad_dfcfc {g2 g3 gmd cp3 cl} {
    set w0 [expr {sqrt($g3 / $cl * $g2 / $cp3)}]
    set loss [expr {$gmd / $cp3}]
    return [dict create w0 $w0 loss $loss q [expr {$w0 / $loss}]]
}

# butterworth conditions of dfcfc, equations (5) and (6)
proc sizing::butterworth_dfcfc {g1 g2 cp3 wcl} {
    return [dict create cc1 [expr {$g1 / $wcl}] gmd [expr {2.0 * $wcl * $cp3}] \
        g3_over_cl [expr {2.0 * $wcl * $wcl * $cp3 / $g2}]]
}

# biquad q against the load, equations (7), (8) and (9)
proc sizing::q_nmc {g2 g3 cc2 cl} {
    return [expr {sqrt($g2 / $cc2 * $cl / $g3)}]
}

proc sizing::q_dfcfc {g2 g3 gmd cp3 cl} {
    return [expr {sqrt($cp3 * $g2 * $g3 / $cl) / $gmd}]
}

proc sizing::q_proposed {g2 g3 gmd cp3 cd2 cl} {
    return [expr {sqrt(($cd2 + $cp3) * $cl * $g2 * $g3) / ($gmd * $cl + $g3 * $cd2)}]
}

# the greatest q of (9) over every load, and the load where it lies
proc sizing::q_peak_proposed {g2 g3 gmd cp3 cd2} {
    return [dict create q [expr {0.5 * sqrt((1.0 + $cp3 / $cd2) * $g2 / $gmd)}] \
        cl [expr {$g3 * $cd2 / $gmd}]]
}

proc sizing::loads {low high count} {
    if {$count < 2 || $low <= 0 || $high <= $low} {
        error "loads: need 0 < low < high and two or more points"
    }
    set step [expr {log($high / $low) / ($count - 1)}]
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result [expr {$i == $count - 1 ? $high : $low * exp($i * $step)}]
    }
    return $result
}

# greatest y and its x; the first of equal values is kept
proc sizing::peak {xs ys} {
    if {[llength $xs] == 0 || [llength $xs] != [llength $ys]} {
        error "peak: need equal, non-empty lists"
    }
    set best 0
    for {set i 1} {$i < [llength $ys]} {incr i} {
        if {[lindex $ys $i] > [lindex $ys $best]} {
            set best $i
        }
    }
    return [list [lindex $xs $best] [lindex $ys $best]]
}

# appendix a, equations (a.1) to (a.3)
proc sizing::power_average {vp cf r iq} {
    return [expr {$vp * $vp / ($cf * $r) + 2.0 * $vp * $iq}]
}

proc sizing::power_load {vp cf r} {
    return [expr {$vp * $vp / ($cf * $cf * $r)}]
}

proc sizing::efficiency {cf iq ip} {
    return [expr {1.0 / ($cf * (1.0 + 2.0 * $cf * $iq / $ip))}]
}

# Closed-loop characteristic polynomial of the model at the feedback factor beta: the integrator
# g1 into Cc1 in series with R_c || C2, ahead of the biquad of (9). Coefficients are ascending
# in s / scale.
proc sizing::closed_loop {g1 beta g2 g3 gmd cp3 cd2 cl cc1 rc c2 scale} {
    set a1 [expr {($gmd * $cl + $g3 * $cd2) / ($g2 * $g3)}]
    set a2 [expr {($cd2 + $cp3) * $cl / ($g2 * $g3)}]
    set t2 [expr {$rc * $c2}]
    set coefficients [list [expr {$beta * $g1}] \
        [expr {$cc1 + $beta * $g1 * $rc * ($cc1 + $c2)}] \
        [expr {$cc1 * ($a1 + $t2)}] \
        [expr {$cc1 * ($a2 + $a1 * $t2)}] \
        [expr {$cc1 * $a2 * $t2}]]
    set result {}
    set power 1.0
    foreach coefficient $coefficients {
        lappend result [expr {$coefficient * $power / ($beta * $g1)}]
        set power [expr {$power * $scale}]
    }
    return $result
}
