package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source sizing/equations.tcl
source sizing/design.tcl
source sizing/fit.tcl
set scratch [file join $root build tests polefit]
file delete -force $scratch
file mkdir $scratch
set pi [expr {acos(-1)}]
set env(OMP_NUM_THREADS) 1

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

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance * abs($b)}
}

# response of a rational function in s, ascending real coefficients, written as wrdata writes it
proc response_file {name numerator denominator {start 1.0} {stop 1e9} {decades 9}} {
    global scratch pi
    set lines [list " frequency       v(out)          v(out)         "]
    set count [expr {100 * $decades + 1}]
    for {set i 0} {$i < $count} {incr i} {
        set frequency [expr {$i == $count - 1 ? $stop : $start * pow(10.0, $i / 100.0)}]
        set w [expr {2 * $pi * $frequency}]
        lassign [fit::evaluate $numerator [list $w]] nr ni
        lassign [fit::evaluate $denominator [list $w]] dr di
        set m [expr {$dr * $dr + $di * $di}]
        lappend lines [format " %.8e %.8e %.8e" $frequency [expr {($nr * $dr + $ni * $di) / $m}] \
            [expr {($ni * $dr - $nr * $di) / $m}]]
    }
    set path [file join $scratch $name.txt]
    write_text $path [join $lines \n]\n
    return $path
}

# product of polynomials, ascending coefficients
proc times {a b} {
    set result [lrepeat [expr {[llength $a] + [llength $b] - 1}] 0.0]
    set i 0
    foreach x $a {
        set j 0
        foreach y $b {
            lset result [expr {$i + $j}] [expr {[lindex $result $i+$j] + $x * $y}]
            incr j
        }
        incr i
    }
    return $result
}

# poles of a fit as {re im} in rad/s, sorted by magnitude then by imaginary part
proc sorted {poles} {
    lsort -command {apply {{a b} {
        set ma [expr {hypot([lindex $a 0], [lindex $a 1])}]
        set mb [expr {hypot([lindex $b 0], [lindex $b 1])}]
        if {abs($ma - $mb) > 1e-6 * $mb} {
            return [expr {$ma < $mb ? -1 : 1}]
        }
        return [expr {[lindex $a 1] < [lindex $b 1] ? -1 : 1}]
    }}} $poles
}

# largest distance of found poles from known ones over their magnitude
proc pole_error {found known} {
    set found [sorted $found]
    set known [sorted $known]
    if {[llength $found] != [llength $known]} {
        return "[llength $found] poles, not [llength $known]"
    }
    set worst 0.0
    foreach a $found b $known {
        set distance [expr {hypot([lindex $a 0] - [lindex $b 0], [lindex $a 1] - [lindex $b 1])}]
        set worst [expr {max($worst, $distance / hypot([lindex $b 0], [lindex $b 1]))}]
    }
    return $worst
}

proc pair {frequency q {inside 1}} {
    set magnitude [expr {2 * acos(-1) * $frequency}]
    set re [expr {-$magnitude / (2 * $q)}]
    return [dict create re $re im [expr {sqrt($magnitude ** 2 - $re ** 2)}] frequency $frequency q $q rhp 0 inside $inside]
}

# stand-in with known poles and a zero

set wp [expr {2 * $pi * 80e3}]
set wr [expr {2 * $pi * 2e6}]
set w0 [expr {2 * $pi * 5e6}]
set wz [expr {2 * $pi * 300e6}]
set known_den [times [times [list 1.0 [expr {1 / $wp}]] [list 1.0 [expr {1 / $wr}]]] \
    [list 1.0 [expr {1 / ($w0 * 1.2)}] [expr {1 / ($w0 * $w0)}]]]
set known_num [list -1.0 [expr {-1 / $wz}]]
set known_poles [list [list [expr {-$wp}] 0.0] [list [expr {-$wr}] 0.0] \
    [list [expr {-$w0 / 2.4}] [expr {$w0 * sqrt(1 - 1 / 5.76)}]] \
    [list [expr {-$w0 / 2.4}] [expr {-$w0 * sqrt(1 - 1 / 5.76)}]]]
set standin [fit::read_response [response_file standin $known_num $known_den] 1.0 1e9 901]

test fit-known-poles {a fourth-order stand-in with a zero is recovered within 1 %} -body {
    set fitted [fit::choose $standin]
    list [dict get $fitted order] [expr {[pole_error [dict get $fitted poles] $known_poles] < 0.01}]
} -result {4 1}

test fit-known-pair {the dominant pair of the stand-in is 5 MHz with a Q of 1.2} -body {
    set pair [fit::dominant [fit::describe [dict get [fit::choose $standin] poles] 1e9]]
    list [near [dict get $pair frequency] 5e6 0.01] [near [dict get $pair q] 1.2 0.01]
} -result {1 1}

test fit-order-rule {order 3 leaves more than 0.01 % of residual on the stand-in, order 4 none} -body {
    list [expr {[dict get [fit::levy $standin 3] rms] > 1e-4}] [expr {[dict get [fit::levy $standin 4] rms] < 1e-6}]
} -result {1 1}

# a circuit with known poles: third-order butterworth ladder at 1 MHz, 1 kohm ends

test fit-ladder {the ladder's poles from ngspice lie within 1 % of -1 and -0.5 +/- j0.866 times 1 MHz} -body {
    set folder [file join $scratch ladder]
    file mkdir $folder
    file copy -force tests/cases/butterworth_ladder.sp $folder
    exec sh -c "cd '$folder' && ngspice -b butterworth_ladder.sp > log 2>&1"
    set response [fit::read_response [file join $folder ladder.txt] 1e3 1e9 601]
    set fitted [fit::choose $response]
    set w [expr {2 * $pi * 1e6}]
    set known [list [list [expr {-$w}] 0.0] [list [expr {-0.5 * $w}] [expr {0.866025 * $w}]] \
        [list [expr {-0.5 * $w}] [expr {-0.866025 * $w}]]]
    set pair [fit::dominant [fit::describe [dict get $fitted poles] 1e9]]
    list [dict get $fitted order] [expr {[pole_error [dict get $fitted poles] $known] < 0.01}] \
        [near [dict get $pair q] 1.0 0.01]
} -result {3 1 1}

# the right-half-plane case of the design review

test fit-rhp {0.3 / (s (1 - 0.5 s + s^2)) closed at unity is flagged with its pair at 0.376 +/- j1.024} -body {
    set w [expr {2 * $pi * 1e5}]
    set denominator [list 0.3 [expr {1 / $w}] [expr {-0.5 / $w ** 2}] [expr {1 / $w ** 3}]]
    set response [fit::read_response [response_file rhp {0.3} $denominator] 1.0 1e9 901]
    set fitted [fit::choose $response]
    set unstable [fit::unstable [fit::describe [dict get $fitted poles] 1e9]]
    set upper [lindex [lsort -real -decreasing -index 1 [lmap pole $unstable {list [dict get $pole re] [dict get $pole im]}]] 0]
    list [llength $unstable] [near [expr {[lindex $upper 0] / $w}] 0.376 0.01] [near [expr {abs([lindex $upper 1]) / $w}] 1.024 0.01]
} -result {2 1 1}

test fit-rhp-beyond {a right-half-plane pole beyond the band is not flagged as unstable} -body {
    set poles [fit::describe [list [list [expr {2 * $pi * 5e9}] 0.0] [list [expr {-2 * $pi * 1e5}] 0.0]] 1e9]
    list [llength [fit::unstable $poles]] [dict get [lindex $poles 0] rhp] [dict get [lindex $poles 0] inside]
} -result {0 1 0}

# roots and the closed model

test roots-known {(x - 1)(x + 2)(x^2 + x + 1) has its four roots} -body {
    set roots [fit::roots [times [times {-1 1} {2 1}] {1 1 1}]]
    pole_error $roots [list {1 0} {-2 0} [list -0.5 [expr {sqrt(0.75)}]] [list -0.5 [expr {-sqrt(0.75)}]]]
} -match regexp -result {^[0-9.e-]+$}

test roots-known-close {the roots are within 1e-9} -body {
    set roots [fit::roots [times [times {-1 1} {2 1}] {1 1 1}]]
    expr {[pole_error $roots [list {1 0} {-2 0} [list -0.5 [expr {sqrt(0.75)}]] [list -0.5 [expr {-sqrt(0.75)}]]]] < 1e-9}
} -result 1

test closed-loop-hand {the closed model with unit elements is 1 + 3x + 3x^2 + 4x^3 + 2x^4, and 1 6 12 32 32 at scale 2} -body {
    list [sizing::closed_loop 1 1 1 1 1 1 1 1 1 1 1 1] [sizing::closed_loop 1 1 1 1 1 1 1 1 1 1 1 2]
} -result {{1.0 3.0 3.0 4.0 2.0} {1.0 6.0 12.0 32.0 32.0}}

test closed-loop-far {a loop far below the biquad leaves the pair of (9) within 2 %} -body {
    # g1 1e-9 puts the integrator at 1.6 Hz against a biquad near 3 MHz
    set polynomial [sizing::closed_loop 1e-9 0.5 3e-4 1e-2 1e-4 2e-12 6e-12 1e-9 1e-9 1 1e-30 1e6]
    set poles [fit::describe [lmap root [fit::roots $polynomial] {lmap part $root {expr {$part * 1e6}}}] Inf]
    set pair [fit::dominant $poles]
    near [dict get $pair q] [sizing::q_proposed 3e-4 1e-2 1e-4 2e-12 6e-12 1e-9] 0.02
} -result 1

# verdict against the factor of 1.5

foreach {name fitted miss} [list inside-above 1.49 0 past-above 1.51 1 \
        inside-below [expr {1 / 1.49}] 0 past-below [expr {1 / 1.51}] 1] {
    test judge-$name "fitted Q [format %.4f $fitted] against 1.0" -body {
        dict get [fit::judge 1.0 $fitted] miss
    } -result $miss
}

test judge-scaled {1.51 times 0.8 against 0.8 is a miss, 1.49 times is not} -body {
    list [dict get [fit::judge 0.8 [expr {0.8 * 1.51}]] miss] [dict get [fit::judge 0.8 [expr {0.8 * 1.49}]] miss]
} -result {1 0}

test judge-no-pair {no fitted pair agrees with an overdamped prediction only} -body {
    list [dict get [fit::judge 0.4 ""] miss] [dict get [fit::judge 0.6 ""] miss]
} -result {0 1}

test judge-garbled {a predicted Q that is not a number fails} -body {
    fit::judge nan 1.0
} -returnCodes error -match glob -result {predicted Q*}

test judge-negative {a fitted Q that is not positive fails} -body {
    fit::judge 1.0 -0.2
} -returnCodes error -match glob -result {fitted Q*}

# picks of the worst row and the dominant pair, in both orders

test worst-low-first {the ratio furthest from 1 is picked, 0.5 before 1.2} -body {
    dict get [fit::worst [list {ratio 0.5 name a} {ratio 1.2 name b}]] name
} -result a

test worst-low-last {the same ratios in the other order} -body {
    dict get [fit::worst [list {ratio 1.2 name b} {ratio 0.5 name a}]] name
} -result a

test worst-high {2.1 lies further from 1 than 0.5, in both orders} -body {
    list [dict get [fit::worst [list {ratio 2.1 name a} {ratio 0.5 name b}]] name] \
        [dict get [fit::worst [list {ratio 0.5 name b} {ratio 2.1 name a}]] name]
} -result {a a}

test worst-none {rows without a ratio give no worst} -body {
    fit::worst [list {ratio "" name a}]
} -result {}

test dominant-first {the pair of least magnitude is picked, 1 MHz before 3 MHz} -body {
    dict get [fit::dominant [list [pair 1e6 0.8] [pair 3e6 2.0]]] frequency
} -result 1e6

test dominant-last {the same pairs in the other order} -body {
    dict get [fit::dominant [list [pair 3e6 2.0] [pair 1e6 0.8]]] frequency
} -result 1e6

test dominant-inside {a pair beyond the band is passed over} -body {
    dict get [fit::dominant [list [pair 1e6 0.8 0] [pair 3e6 2.0]]] frequency
} -result 3e6

test dominant-none {real poles alone give no pair} -body {
    fit::dominant [fit::describe {{-1e5 0.0} {-1e6 0.0}} 1e9]
} -result {}

# response files

set good [response_file good {-1.0} [list 1.0 [expr {1 / (2 * $pi * 1e5)}]]]
set lines [split [string trim [read_text $good]] \n]

test read-good {a whole sweep reads} -body {
    llength [lindex [fit::read_response $good 1.0 1e9 901] 0]
} -result 901

test read-missing {a missing file fails} -body {
    fit::read_response [file join $scratch none.txt] 1.0 1e9 901
} -returnCodes error -match glob -result {no response file*}

test read-empty {an empty file fails} -body {
    write_text [file join $scratch empty.txt] ""
    fit::read_response [file join $scratch empty.txt] 1.0 1e9 901
} -returnCodes error -result {empty.txt is empty}

test read-truncated {a file cut short fails} -body {
    write_text [file join $scratch short.txt] [join [lrange $lines 0 500] \n]\n
    fit::read_response [file join $scratch short.txt] 1.0 1e9 901
} -returnCodes error -result {short.txt holds 500 frequencies, not 901}

test read-cut-line {a file cut inside a line fails} -body {
    set cut [lreplace $lines end end [string range [lindex $lines end] 0 20]]
    write_text [file join $scratch cut.txt] [join $cut \n]\n
    fit::read_response [file join $scratch cut.txt] 1.0 1e9 901
} -returnCodes error -result {cut.txt line 902: 2 columns, not 3}

test read-garbled {a value that is not a number fails} -body {
    set garbled [lreplace $lines 10 10 [string map {e- x-} [lindex $lines 10]]]
    write_text [file join $scratch garbled.txt] [join $garbled \n]\n
    fit::read_response [file join $scratch garbled.txt] 1.0 1e9 901
} -returnCodes error -match glob -result {garbled.txt line 11: '*' is not a finite number}

test read-header {a file with other columns fails} -body {
    write_text [file join $scratch header.txt] [join [lreplace $lines 0 0 "time v(out)"] \n]\n
    fit::read_response [file join $scratch header.txt] 1.0 1e9 901
} -returnCodes error -match glob -result {header.txt has the columns*}

test read-band {a sweep of another band fails} -body {
    fit::read_response $good 10.0 1e9 901
} -returnCodes error -match glob -result {good.txt runs from 1.0 to 1000000000.0 Hz, not 10.0 to 1e9 Hz}

test read-order {a frequency that does not rise fails} -body {
    set swapped [lreplace $lines 5 6 [lindex $lines 6] [lindex $lines 5]]
    write_text [file join $scratch order.txt] [join $swapped \n]\n
    fit::read_response [file join $scratch order.txt] 1.0 1e9 901
} -returnCodes error -match glob -result {order.txt line 7: the frequency * does not rise}

test choose-none {a response that no order fits within the bound fails} -body {
    expr {srand(7)}
    set noise [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        lappend noise [format " %s %.6e %.6e" [lindex $line 0] [expr {rand() - 0.5}] [expr {rand() - 0.5}]]
    }
    write_text [file join $scratch noise.txt] [join $noise \n]\n
    fit::choose [fit::read_response [file join $scratch noise.txt] 1.0 1e9 901]
} -returnCodes error -match glob -result {no order from 2 to 12 fits within 0.0001 of the first magnitude*}

# causes of a miss

set base [dict create load 10e3 predicted 0.8 crossing 130e3 stage_gain 94 model_real {85e3 1.9e6} \
    pair [pair 2.6e6 1.3] model [pair 2.8e6 1.0]]

test cause-headphone {a 16 ohm load is put down to equation (9), with the pair below the crossing} -body {
    fit::cause [dict merge $base [dict create load 16.0 stage_gain 0.15 pair [pair 18e3 0.54]]]
} -result {Equation (9) has no load resistor and does not describe the 16 ohm load, where the output stage gain G_m3 R_L is only 0.15; the fitted pair at 18 kHz lies below the unity crossing at 130 kHz.}

test cause-moved {a pair that the closed model holds within 1.49 is put down to closing the loop} -body {
    fit::cause [dict merge $base [dict create pair [pair 2.6e6 1.49]]]
} -match glob -result {Closing the loop moves the biquad*Q 1.000 at 2.8 MHz, within a factor of 1.5 of the fit.}

test cause-not-found {a pair 1.51 times the closed model's is not put down to it} -body {
    fit::cause [dict merge $base [dict create pair [pair 2.6e6 1.51]]]
} -match glob -result {Neither equation (9) (Q 0.800) nor * (Q 1.510 at 2.6 MHz); the cause is not found.}

test cause-joined {an overdamped biquad with no real pole under the pair joins the closed-loop pole} -body {
    fit::cause [dict merge $base [dict create predicted 0.25 model_real {1e6 2.5e6} pair [pair 160e3 0.55] model [pair 155e3 0.58]]]
} -match glob -result {The biquad of equation (9) is overdamped (Q 0.250), and closing the loop joins its lower pole with the closed-loop pole*}

test cause-turned {an overdamped biquad above a real closed-loop pole turns into a pair} -body {
    fit::cause [dict merge $base [dict create predicted 0.48 model_real {90e3 2.3e6} pair [pair 1.1e6 0.82] model [pair 1.12e6 0.72]]]
} -match glob -result {*closing the loop turns its two real poles into a pair*}

test cause-no-pair {a predicted pair that the fit lacks is named} -body {
    fit::cause [dict merge $base [dict create predicted 0.7 pair ""]]
} -result {Equation (9) predicts a pair of Q 0.700, but the fit finds no complex pair in the band.}

# the fit against the matrix poles, 5 % either way

foreach {name scale within} {inside-above 1.049 1 past-above 1.051 0 inside-below 0.951 1 past-below 0.949 0} {
    test agree-magnitude-$name "a pair $scale times the other's magnitude" -body {
        dict get [fit::agree [pair [expr {$scale * 6e6}] 1.17] [pair 6e6 1.17] 0.05] within
    } -result $within
    test agree-q-$name "a pair $scale times the other's Q" -body {
        dict get [fit::agree [pair 6e6 [expr {$scale * 1.17}]] [pair 6e6 1.17] 0.05] within
    } -result $within
}

test agree-sense {the differences are of the first pair against the second} -body {
    set found [fit::agree [pair 6.3e6 1.0] [pair 6e6 1.25] 0.05]
    list [format %.3f [dict get $found magnitude]] [format %.3f [dict get $found q]]
} -result {0.050 -0.200}

test agree-missing {a missing pair fails} -body {
    fit::agree "" [pair 6e6 1.17] 0.05
} -returnCodes error -result {a pair to compare is missing}

test poles-read {a pole list gains the conjugate of each complex pole} -body {
    write_text [file join $scratch poles.out] "pole = -5.2e5 0\npole = -1.6e7 3.4e7\nac_error = 1e-5\n"
    fit::read_poles [file join $scratch poles.out]
} -result {{-520000.0 0.0} {-16000000.0 34000000.0} {-16000000.0 -34000000.0}}

test poles-missing {a missing pole list fails} -body {
    fit::read_poles [file join $scratch none.out]
} -returnCodes error -match glob -result {no pole list*}

test poles-empty {a pole list without poles fails} -body {
    write_text [file join $scratch nopoles.out] "ac_error = 1e-5\n"
    fit::read_poles [file join $scratch nopoles.out]
} -returnCodes error -result {nopoles.out lists no pole}

test poles-garbled {a garbled pole fails} -body {
    write_text [file join $scratch garbled.out] "pole = -5.2e5 x\n"
    fit::read_poles [file join $scratch garbled.out]
} -returnCodes error -result {garbled.out: pole '-5.2e5 x' is not a pair of numbers}

# the document section

set doc_text "Title\n\n.. begin pole fit\nold line\n.. end pole fit\n\nAfter\n"

test splice-write {the section between the markers is replaced} -body {
    fit::splice $doc_text "new line\n" 1
} -result "Title\n\n.. begin pole fit\n\nnew line\n\n.. end pole fit\n\nAfter\n"

test splice-held {a document that holds the section passes} -body {
    fit::splice [fit::splice $doc_text "new line\n" 1] "new line\n" 0
} -result "Title\n\n.. begin pole fit\n\nnew line\n\n.. end pole fit\n\nAfter\n"

test splice-stale {a document with another section fails and names the line} -body {
    fit::splice $doc_text "new line\n" 0
} -returnCodes error -result "the pole-fit section differs at its line 1:\n  held: old line\n  new:  new line"

test splice-no-markers {a document without the markers fails} -body {
    fit::splice "Title\n" "new line\n" 0
} -returnCodes error -result {no '.. begin pole fit' and '.. end pole fit' lines}

# the runner's own errors, before any simulation

test runner-option {an unknown option fails} -body {
    list [catch {exec tclsh sizing/polefit.tcl -nooption 1 2>@1} output] [lindex [split $output \n] 0]
} -result {1 {polefit: unknown option -nooption (known: -out, -inputs, -doc, -write)}}

test runner-kit {a machine without PDK_ROOT fails} -body {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
    set status [catch {exec tclsh sizing/polefit.tcl -out [file join $scratch runner] 2>@1} output]
    set env(PDK_ROOT) $saved
    list $status [lindex [split $output \n] 0]
} -result {1 {polefit: PDK_ROOT is not set}}

test runner-inputs {a garbled sizing input fails} -body {
    list [catch {exec tclsh sizing/polefit.tcl -inputs tests/cases/sizing_garbled.inputs -out [file join $scratch runner] 2>@1} output] \
        [string match "polefit: sizing inputs: *" $output]
} -result {1 1}

cleanupTests
