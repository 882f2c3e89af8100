package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
package require math::optimize

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
foreach part {equations translinear design} {
    source sizing/$part.tcl
}

proc close_to {a b tolerance} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b))}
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

set inputs [sizing::values_of [sizing::read_inputs sizing/driver.inputs]]
set scratch build/tests/sizing
file mkdir $scratch

# copy of the committed inputs with one line replaced or dropped
proc edited_inputs {name line} {
    global scratch
    set lines {}
    foreach old [split [read_text sizing/driver.inputs] \n] {
        if {[lindex [split [string trim $old]] 0] eq $name} {
            if {$line ne ""} {
                lappend lines $line
            }
        } else {
            lappend lines $old
        }
    }
    set path $scratch/edited.inputs
    write_text $path [join $lines \n]
    return $path
}

# equations (2) to (9)

test nmc-butterworth {(3) gives Q = 1/sqrt 2 and omega_23 = sqrt 2 omega_CL} -body {
    set wcl 1e6
    set caps [sizing::butterworth_nmc 1e-4 2e-4 1e-2 $wcl]
    set biquad [sizing::biquad_nmc 2e-4 1e-2 [dict get $caps cc2] [dict get $caps cl]]
    list [close_to [dict get $biquad q] [expr {1 / sqrt(2)}] 1e-12] \
        [close_to [dict get $biquad w0] [expr {sqrt(2) * $wcl}] 1e-12] \
        [close_to [sizing::q_nmc 2e-4 1e-2 [dict get $caps cc2] [dict get $caps cl]] [expr {1 / sqrt(2)}] 1e-12] \
        [close_to [dict get $caps cc1] 1e-10 1e-12]
} -result {1 1 1 1}

test nmc-q-falls {(7) falls as the square root of the load} -body {
    close_to [expr {[sizing::q_nmc 1e-4 1e-2 1e-9 20e-9] / [sizing::q_nmc 1e-4 1e-2 1e-9 200e-12]}] 10.0 1e-12
} -result 1

test dfcfc-q-rises {(8) rises ten times from 20 nF to 200 pF} -body {
    close_to [expr {[sizing::q_dfcfc 3e-4 1e-2 1e-4 2e-12 200e-12] / [sizing::q_dfcfc 3e-4 1e-2 1e-4 2e-12 20e-9]}] 10.0 1e-12
} -result 1

test dfcfc-butterworth {(5) and (6) give Q = 1/sqrt 2 in (4) and (8)} -body {
    set wcl 2e6
    set terms [sizing::butterworth_dfcfc 1e-4 3e-4 2e-12 $wcl]
    set g3 1e-2
    set cl [expr {$g3 / [dict get $terms g3_over_cl]}]
    set biquad [sizing::biquad_dfcfc 3e-4 $g3 [dict get $terms gmd] 2e-12 $cl]
    list [close_to [dict get $biquad q] [expr {1 / sqrt(2)}] 1e-12] \
        [close_to [sizing::q_dfcfc 3e-4 $g3 [dict get $terms gmd] 2e-12 $cl] [expr {1 / sqrt(2)}] 1e-12] \
        [close_to [dict get $terms gmd] 8e-6 1e-12]
} -result {1 1 1}

test proposed-hand-point {(9) with every element at one is sqrt 2 / 2} -body {
    close_to [sizing::q_proposed 1 1 1 1 1 1] [expr {sqrt(2) / 2}] 1e-12
} -result 1

test proposed-hand-point-si {(9) at 1 nF by hand: sqrt(7e-12 1e-9 3e-4 1e-2) / (1e-4 1e-9 + 1e-2 5e-12)} -body {
    close_to [sizing::q_proposed 3e-4 1e-2 1e-4 2e-12 5e-12 1e-9] [expr {sqrt(2.1e-26) / 1.5e-13}] 1e-12
} -result 1

test proposed-without-cd2 {(9) with no C_D2 is (8)} -body {
    close_to [sizing::q_proposed 3e-4 1e-2 1e-4 2e-12 1e-30 1e-9] [sizing::q_dfcfc 3e-4 1e-2 1e-4 2e-12 1e-9] 1e-9
} -result 1

test analytic-peak {the analytic peak agrees with a numerical maximum of (9)} -body {
    set args {3e-4 1e-2 1.2e-4 2e-12 6e-12}
    set analytic [sizing::q_peak_proposed {*}$args]
    set best [math::optimize::maximum [expr {log(1e-12)}] [expr {log(1e-7)}] \
        [list apply {{args logcl} {sizing::q_proposed {*}$args [expr {exp($logcl)}]}} $args] 1e-9]
    list [close_to [dict get $analytic q] [sizing::q_proposed {*}$args [expr {exp($best)}]] 1e-6] \
        [close_to [dict get $analytic cl] [expr {exp($best)}] 1e-3]
} -result {1 1}

# peak finder and load list

test peak-middle {the greatest value in the middle} -body {
    sizing::peak {1 2 3} {0.5 0.9 0.7}
} -result {2 0.9}

test peak-first {unequal values, greatest first} -body {
    sizing::peak {1 2 3} {0.9 0.5 0.7}
} -result {1 0.9}

test peak-last {the same values in the other order, greatest last} -body {
    sizing::peak {1 2 3} {0.7 0.5 0.9}
} -result {3 0.9}

test peak-empty {an empty list fails} -body {
    sizing::peak {} {}
} -returnCodes error -match glob -result {peak: need*}

test peak-unequal-lengths {lists of different lengths fail} -body {
    sizing::peak {1 2} {1}
} -returnCodes error -match glob -result {peak: need*}

test loads-ends {60 log-spaced loads from 1 pF to 22 nF} -body {
    set loads [sizing::loads 1e-12 22e-9 60]
    set ratios {}
    for {set i 1} {$i < 60} {incr i} {
        lappend ratios [expr {[lindex $loads $i] / [lindex $loads [expr {$i - 1}]]}]
    }
    list [llength $loads] [close_to [lindex $loads 0] 1e-12 1e-12] [close_to [lindex $loads end] 22e-9 1e-12] \
        [close_to [tcl::mathfunc::min {*}$ratios] [tcl::mathfunc::max {*}$ratios] 1e-9]
} -result {60 1 1 1}

test loads-reversed {a range given backwards fails} -body {
    sizing::loads 22e-9 1e-12 60
} -returnCodes error -match glob -result {loads: need*}

# appendix a

test efficiency-no-quiescent {(A.3) with I_Q = 0 is 1/CF} -body {
    list [close_to [sizing::efficiency [expr {sqrt(2)}] 0 0.05] [expr {1 / sqrt(2)}] 1e-12] \
        [close_to [sizing::efficiency 8.9125 0 0.05] [expr {1 / 8.9125}] 1e-12]
} -result {1 1}

test efficiency-hand-point {(A.3) at CF 2 and I_Q/I_P 0.25 is 1/4} -body {
    close_to [sizing::efficiency 2 0.0125 0.05] 0.25 1e-12
} -result 1

test efficiency-from-powers {(A.3) equals (A.2) over (A.1)} -body {
    set cf 3.0
    close_to [expr {[sizing::power_load 0.8 $cf 16] / [sizing::power_average 0.8 $cf 16 300e-6]}] \
        [sizing::efficiency $cf 300e-6 0.05] 1e-12
} -result 1

# design procedure on the committed inputs

test design-holds-bound {the chosen network holds the bound on 60 loads} -body {
    set chosen [sizing::design $inputs]
    set worst 0.0
    foreach cl [sizing::loads 1e-12 22e-9 60] {
        set worst [expr {max($worst, [sizing::q_proposed [dict get $inputs gm2] [dict get $inputs gm3] \
            [dict get $chosen gmd] [dict get $chosen cp3] [dict get $chosen cd2] $cl])}]
    }
    list [expr {$worst <= 1.0}] [close_to $worst [dict get $chosen peak_q] 1e-12] \
        [expr {[dict get $chosen peak_q] <= [dict get $chosen analytic_q] * (1 + 1e-12)}]
} -result {1 1 1}

test design-hand-values {Cc1 and G_mD follow their rules by hand} -body {
    set chosen [sizing::design $inputs]
    dict with inputs {}
    set node [expr {$cp3 + $cp3_other}]
    set cd2 [dict get $chosen cd2]
    list [close_to [dict get $chosen cc1] [expr {0.5 * $gm1 / (2 * 3.141592653589793 * $f_cl)}] 1e-9] \
        [close_to [dict get $chosen gmd] [expr {(1 + $node / $cd2) * $gm2 / (4 * 0.81)}] 1e-9] \
        [close_to [dict get $chosen cd2_drawn] [expr {$cd2 - $cgd_out}] 1e-9] \
        [close_to [expr {1 / ([dict get $chosen rc] * ([dict get $chosen cc1] + [dict get $chosen c2]))}] \
            [expr {2 * 2 * 3.141592653589793 * $f_cl}] 1e-9]
} -result {1 1 1 1}

# the damping current clips G_mD; its limit is set one per cent either side of the bound
proc budget_for_peak {peak} {
    global inputs
    dict with inputs {}
    set node [expr {$cp3 + $cp3_other}]
    set gmd [expr {(1 + $node / $cd2_max) * $gm2 / (4 * $peak * $peak)}]
    return [expr {$gmd * $damping_overdrive / 4}]
}

test design-just-past-bound {a damping budget that leaves the peak 1 % over the bound fails} -body {
    sizing::design [dict replace $inputs damping_current [budget_for_peak 1.01]]
} -returnCodes error -match glob -result {sizing: the Q bound 1 cannot be met*}

test design-just-inside-bound {the same budget 1 % inside the bound gives values} -body {
    set chosen [sizing::design [dict replace $inputs damping_current [budget_for_peak 0.99]]]
    expr {[dict get $chosen peak_q] <= 1.0}
} -result 1

test design-bandwidth-past {a closed-loop target just above the 45-degree frequency fails} -body {
    set w45 [dict get [sizing::design $inputs] w45]
    sizing::design [dict replace $inputs f_cl [expr {$w45 / (2 * 3.141592653589793) * 1.001}]]
} -returnCodes error -match glob -result {sizing: the closed-loop target*}

test design-bandwidth-inside {the same target just below it gives values} -body {
    set w45 [dict get [sizing::design $inputs] w45]
    dict exists [sizing::design [dict replace $inputs f_cl [expr {$w45 / (2 * 3.141592653589793) * 0.999}]]] cc1
} -result 1

test design-rb-past {an R_B just under 10/G_mD fails} -body {
    set gmd [dict get [sizing::design $inputs] gmd]
    sizing::design [dict replace $inputs r_b [expr {9.99 / $gmd}]]
} -returnCodes error -match glob -result {sizing: R_B of*}

test design-rb-inside {an R_B just over 10/G_mD gives values} -body {
    set gmd [dict get [sizing::design $inputs] gmd]
    dict exists [sizing::design [dict replace $inputs r_b [expr {10.01 / $gmd}]]] cc1
} -result 1

test design-no-room {a C_D2 range that closes fails} -body {
    sizing::design [dict replace $inputs cd2_max 0.4e-12]
} -returnCodes error -match glob -result {sizing: no room for C_D2*}

# the knee: the chosen C_D2 is within 5 % of the fastest, and the grid step below it is not
test design-knee {the smallest C_D2 near the fastest biquad at 22 nF is chosen} -body {
    set chosen [sizing::design $inputs]
    dict with inputs {}
    set node [expr {$cp3 + $cp3_other}]
    set low [expr {max($cd2_min, $cgd_out)}]
    set speeds {}
    for {set i 0} {$i <= 400} {incr i} {
        set cd2 [expr {$low * exp($i * log($cd2_max / $low) / 400)}]
        set gmd [expr {(1 + $node / $cd2) * $gm2 / (4 * $q_design * $q_design)}]
        set w0 [expr {sqrt($gm2 * $gm3 / (($node + $cd2) * $cl_max))}]
        lappend speeds $cd2 [sizing::lag45 $w0 [sizing::q_proposed $gm2 $gm3 $gmd $node $cd2 $cl_max]]
    }
    set best [tcl::mathfunc::max {*}[dict values $speeds]]
    set below {}
    dict for {cd2 speed} $speeds {
        if {$cd2 < [dict get $chosen cd2] * (1 - 1e-9)} {
            set below $speed
        }
    }
    list [expr {[dict get $chosen w45] >= 0.95 * $best}] [expr {$below < 0.95 * $best}] \
        [expr {[dict get $chosen w45] < $best}]
} -result {1 1 1}

# input file

test inputs-missing-file {a missing input file fails} -body {
    sizing::read_inputs tests/cases/no_such.inputs
} -returnCodes error -match glob -result {sizing inputs: cannot read*}

test inputs-garbled-line {a garbled line fails with its number} -body {
    sizing::read_inputs tests/cases/sizing_garbled.inputs
} -returnCodes error -match glob -result {*sizing_garbled.inputs:3: expected name, value, unit and source}

test inputs-not-a-number {a value that is not a number fails} -body {
    sizing::read_inputs [edited_inputs gm1 {gm1 4.7e-5x S {somewhere}}]
} -returnCodes error -match glob -result {*'4.7e-5x' is not a number}

test inputs-wrong-unit {a value in the wrong unit fails} -body {
    sizing::read_inputs [edited_inputs cp3 {cp3 2e-12 pF {somewhere}}]
} -returnCodes error -match glob -result {*'cp3' is in F, not 'pF'}

test inputs-missing-name {a missing input fails} -body {
    sizing::read_inputs [edited_inputs gm3 {}]
} -returnCodes error -match glob -result {*'gm3' is missing}

test inputs-no-source {an input without its source fails} -body {
    sizing::read_inputs [edited_inputs gm2 {gm2 3e-4 S {}}]
} -returnCodes error -match glob -result {*'gm2' has no source}

test inputs-twice {an input given twice fails} -body {
    set path [edited_inputs gm2 "gm2 3e-4 S {here}\ngm2 3e-4 S {again}"]
    sizing::read_inputs $path
} -returnCodes error -match glob -result {*'gm2' is given twice}

test run-garbled-inputs {make sizing stops on a garbled input file} -body {
    list [catch {exec tclsh sizing/run.tcl tests/cases/sizing_garbled.inputs $scratch/garbled 2>@1} output] \
        [file exists $scratch/garbled/values.tcl]
} -result {1 0}

# device model and the class-AB loops

# a specific current far above every loop current holds the model in weak inversion
set weak {vt 0.7 n 1.3 is 1000.0}
set plan {iq 300e-6 n1 140 n2 240 ifloat 10e-6 n3 2 n4 4}

test model-inverse {current and voltage of the model are inverse} -body {
    set model {vt 0.9 n 2.1 is 4e-5}
    list [close_to [sizing::model_current $model [sizing::model_voltage $model 2e-6]] 2e-6 1e-9] \
        [close_to [sizing::model_current $model [sizing::model_voltage $model 1e-9]] 1e-9 1e-9]
} -result {1 1}

test fault-weak-inversion {in weak inversion a copy at 1/k raises I_Q (k + 1)/2 times} -body {
    list [format %.3f [dict get [sizing::bias_fault $weak $weak $plan 16] rise]] \
        [format %.3f [dict get [sizing::bias_fault $weak $weak $plan 4] rise]]
} -result {8.500 2.500}

test fault-none {a copy at full width leaves I_Q alone} -body {
    format %.6f [dict get [sizing::bias_fault $weak $weak $plan 1] rise]
} -result 1.000000

test fault-wider-copy {a wider copy lowers I_Q} -body {
    expr {[dict get [sizing::bias_fault $weak $weak $plan 0.25] rise] < 1.0}
} -result 1

test fault-plan-missing {a plan without the floating current fails} -body {
    sizing::bias_fault $weak $weak [dict remove $plan ifloat] 16
} -returnCodes error -result {bias_fault: the plan has no ifloat}

test model-fit-recovers {the fit recovers a known model from its own curve} -body {
    set known {vt 0.9 n 2.0 is 4e-5}
    set points {}
    for {set v 0.3} {$v < 1.65} {set v [expr {$v + 0.01}]} {
        lappend points $v [sizing::model_current $known $v]
    }
    set fit [sizing::model_fit $points 1e-9 3e-5]
    list [close_to [dict get $fit vt] 0.9 1e-3] [close_to [dict get $fit n] 2.0 1e-3] \
        [close_to [dict get $fit is] 4e-5 1e-2]
} -result {1 1 1}

test model-fit-garbled {a garbled point fails} -body {
    sizing::model_fit {0.5 1e-6 0.6 x} 1e-9 3e-5
} -returnCodes error -match glob -result {model_fit: garbled point*}

test model-fit-few-points {too few points in the window fail} -body {
    sizing::model_fit {0.5 1e-6 0.6 2e-6} 1e-9 3e-5
} -returnCodes error -match glob -result {model_fit: 2 points*}

# characterisation against the committed inputs

set characterised [catch {exec tclsh sizing/characterise.tcl $scratch/devices 2>@1} printed]

test characterise-runs {the characterisation runs} -body {
    set characterised
} -result 0

test characterise-agrees {every finger and EKV line of the inputs agrees with a new run within 0.5 %} -body {
    set off {}
    foreach line [split $printed \n] {
        lassign $line name value
        if {![dict exists $inputs $name] || ![close_to $value [dict get $inputs $name] 5e-3]} {
            lappend off $name
        }
    }
    list [llength [split [string trim $printed] \n]] $off
} -result {8 {}}

test characterise-gm-slope {M1's gm agrees with its current times the log slope of its transfer curve} -body {
    set points {}
    foreach line [lrange [split [read_text $scratch/devices/nhv_sweep.dat] \n] 1 end] {
        if {[llength $line] == 2} {
            lappend points {*}$line
        }
    }
    set log [read_text $scratch/devices/log]
    regexp {finger_n id = (\S+) vgs = (\S+) gm = (\S+)} $log -> id vgs gm
    foreach {v i} $points {
        if {$v <= $vgs} {
            set below [list $v $i]
        } elseif {![info exists above]} {
            set above [list $v $i]
        }
    }
    set slope [expr {log([lindex $above 1] / [lindex $below 1]) / ([lindex $above 0] - [lindex $below 0])}]
    close_to [expr {$id * $slope}] $gm 0.05
} -result 1

test characterise-overlap {M1's drain capacitance is near its overlap capacitance, 0.275 fF/um over 5 um} -body {
    set log [read_text $scratch/devices/log]
    regexp {finger_n cgg = (\S+) cgd = (\S+)} $log -> cgg cgd
    close_to $cgd [expr {2.754679e-10 * 5e-6}] 0.2
} -result 1

# schematic against the committed inputs

set schematic_status [catch {exec tclsh sizing/schematic.tcl -corner tt -out $scratch/schematic 2>@1} schematic_printed]
set measured [dict create]
foreach line [split $schematic_printed \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
        dict set measured $name $value
    }
}

proc finger_caps {type} {
    global scratch
    regexp "finger_$type cgg = (\\S+) cgd = (\\S+)" [read_text $scratch/devices/log] -> cgg cgd
    return [list $cgg $cgd]
}

test schematic-runs {the schematic values run at tt} -body {
    set schematic_status
} -result 0

test schematic-agrees {every small-signal line of the inputs agrees with a new schematic run at tt within 0.5 %} -body {
    set held {}
    set off {}
    dict for {name value} $measured {
        if {[dict exists $inputs $name]} {
            lappend held $name
            if {![close_to $value [dict get $inputs $name] 5e-3]} {
                lappend off $name
            }
        }
    }
    list [lsort $held] $off
} -result {{cgd_out cp3 gm1 gm2 gm3 iq} {}}

# each side carries half the 4 uA tail, and n from 1.2 to 2 bounds gm/I_D = 1/(n U_T)
test schematic-gm1-by-hand {G_m1 lies between I/(2 U_T) and I/(1.2 U_T) at 2 uA a side} -body {
    set ut [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set gm1 [dict get $measured gm1]
    list [expr {$gm1 > 2e-6 / (2 * $ut)}] [expr {$gm1 < 2e-6 / (1.2 * $ut)}]
} -result {1 1}

test schematic-cp3-fingers {C_p3 is 140 and 240 times Cgg less Cgd of the fingers of sizing/devices.sp, within 5 %} -body {
    lassign [finger_caps n] cgg_n cgd_n
    lassign [finger_caps p] cgg_p cgd_p
    close_to [dict get $measured cp3] [expr {140 * ($cgg_n - $cgd_n) + 240 * ($cgg_p - $cgd_p)}] 0.05
} -result 1

test schematic-cgd-fingers {Cgd of M1 and M2 is 140 and 240 times the Cgd of the fingers of sizing/devices.sp, within 5 %} -body {
    lassign [finger_caps n] cgg_n cgd_n
    lassign [finger_caps p] cgg_p cgd_p
    close_to [dict get $measured cgd_out] [expr {140 * $cgd_n + 240 * $cgd_p}] 0.05
} -result 1

# document against the generator

test doc-tables {doc/sizing.rst holds the tables that make sizing prints} -body {
    exec tclsh sizing/run.tcl sizing/driver.inputs $scratch/run
    set doc [read_text doc/sizing.rst]
    set missing {}
    foreach line [split [read_text $scratch/run/tables.rst] \n] {
        if {[string trim $line] ne "" && [string first $line $doc] < 0} {
            lappend missing $line
        }
    }
    set missing
} -result {}

cleanupTests
