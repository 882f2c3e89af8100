package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source benches/distortion.tcl
set scratch [file join $root build distortion tests]
file delete -force $scratch
file mkdir $scratch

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

# the study with a stand-in signoff that prints output and exits with status
proc study {name output status} {
    global scratch env
    set folder [file join $scratch $name]
    write_text [file join $folder bin signoff] "#!/bin/sh\ncat '[file join $folder output.txt]'\nexit $status\n"
    file attributes [file join $folder bin signoff] -permissions 0755
    write_text [file join $folder output.txt] $output
    set path $env(PATH)
    set env(PATH) [file join $folder bin]:$path
    set code [catch {exec tclsh benches/distortion.tcl -benches quiescent -out [file join $folder out] 2>@1} printed]
    set env(PATH) $path
    regsub {\n?child process exited abnormally$} $printed {} printed
    return [list $code $printed]
}

# sample output of signoff sim, one file for each bench

test parse-thd {the three thd runs come back with every figure} -body {
    set runs [study::runs thd [read_text tests/cases/distortion_thd.txt]]
    list [dict keys $runs] [dict size [dict get $runs {tt vpp=1.4}]] \
        [dict get $runs {ss_hot vpp=1.4} thd_db] [dict get $runs {ff_cold vpp=1.4} hmax_order] \
        [dict get $runs {tt vpp=1.4} inactive_least]
} -result {{{tt vpp=1.4} {ss_hot vpp=1.4} {ff_cold vpp=1.4}} 11 -37.9 19 0.193}

test parse-loop {all 48 loop runs come back, exponents included, and the row lines are skipped} -body {
    set runs [study::runs loop [read_text tests/cases/distortion_loop.txt]]
    list [dict size $runs] [dict get $runs {tt cload=1p lchoke=0 rload=16} pm_deg] \
        [expr {[dict get $runs {tt cload=1p lchoke=0 rload=10k} ugf_hz] == 133890}] \
        [dict get $runs {ff_cold cload=22n lchoke=470n rload=10k} peaking_db] \
        [llength [lsearch -all -not [dict keys $runs] {*cload=*}]]
} -result {48 82.193 1 2.602 0}

test parse-quiescent {a run without parameters is keyed by its corner} -body {
    set runs [study::runs quiescent [read_text tests/cases/distortion_quiescent.txt]]
    list [dict keys $runs] [dict get $runs tt power_mw] [dict get $runs ss_hot swing_neg_v]
} -result {{tt ss_hot ff_cold} 1.6643 -1.0954}

test parse-none {a figure that signoff prints as none fails} -body {
    study::runs thd "thd tt vpp=1.4: thd_db=none, h2_db=-71.2\nNot a sign-off.\n"
} -returnCodes error -result {thd tt vpp=1.4: no figures in 'thd_db=none, h2_db=-71.2'}

test parse-garbled {a figure with two points fails} -body {
    study::runs loop "loop tt cload=1n lchoke=0 rload=16: pm_deg=82.0.26, ugf_hz=97775\n"
} -returnCodes error -result {loop tt cload=1n lchoke=0 rload=16: no figures in 'pm_deg=82.0.26, ugf_hz=97775'}

test parse-failed-run {a run that failed fails, though the other runs parse} -body {
    set output [read_text tests/cases/distortion_thd.txt]
    append output "thd ss_hot vpp=1.6: the post of bench thd exited with 1: thd: the output's fundamental\
        is at 1002.28 Hz, not 1000 Hz; see build/signoff/hpdrv.sim.thd/spec/thd/ss_hot_vpp_1.6/post.log\n"
    study::runs thd $output
} -returnCodes error -match glob -result {thd ss_hot vpp=1.6: no figures in 'the post of bench thd exited with 1*'}

test parse-other-bench {output that holds only loop runs has no thd run} -body {
    study::runs thd [read_text tests/cases/distortion_loop.txt]
} -returnCodes error -result {no thd run in the output}

test parse-empty {empty output has no run} -body {
    study::runs quiescent ""
} -returnCodes error -result {no quiescent run in the output}

test parse-two-runs {two runs with unequal figures are both kept, in either order} -body {
    set first "thd tt vpp=1.4: thd_db=-85.79, h2_db=-98.1"
    set second "thd ss_hot vpp=1.4: thd_db=-80.02, h2_db=-91.4"
    lmap output [list "$first\n$second\n" "$second\n$first\n"] {
        set runs [study::runs thd $output]
        list [dict get $runs {tt vpp=1.4}] [dict get $runs {ss_hot vpp=1.4}]
    }
} -result {{{thd_db -85.79 h2_db -98.1} {thd_db -80.02 h2_db -91.4}} {{thd_db -85.79 h2_db -98.1} {thd_db -80.02 h2_db -91.4}}}

# the script around the parser, with a stand-in signoff

test study-missed-row {a non-zero exit with the closing line of signoff sim is accepted} -body {
    study missed_row [read_text tests/cases/distortion_quiescent.txt] 1
} -result {0 {design committed
quiescent power (mW)  1.6643   1.5657   1.6957  }}

test study-crashed {a non-zero exit without the closing line fails} -body {
    lassign [study crashed "Traceback (most recent call last):\n" 1] code printed
    list $code [string match "distortion: signoff sim signoff/hpdrv.toml quiescent failed: Traceback*" $printed]
} -result {1 1}

test study-garbled {a garbled run stops the study with the run named} -body {
    study garbled "quiescent tt: power_mw=1.66.4\nNot a sign-off.\n" 0
} -result {1 {distortion: signoff sim signoff/hpdrv.toml quiescent: quiescent tt: no figures in 'power_mw=1.66.4'}}

# integrator f_u/(j f), f_u = 100 kHz, 100 points a decade from 1 Hz to 1 GHz

set unity 1e5
set frequencies {}
set gains {}
for {set k 0} {$k <= 900} {incr k} {
    set f [expr {pow(10, $k / 100.0)}]
    lappend frequencies $f
    lappend gains [list 0.0 [expr {-$unity / $f}]]
}

foreach {case target} {2k 2e3 10k 1e4 sample-537 537 between-sample 1.23456e6} {
    if {[string match sample-* $case]} {
        set target [lindex $frequencies [string range $case 7 end]]
    }
    test gain-$case "|T| at $target Hz is f_u/f within 0.1 %" -body {
        set gain [study::gain_at $frequencies $gains $target]
        list [close_to [math::complexnumbers::mod $gain] [expr {$unity / $target}] [expr {1e-3 * $unity / $target}]] \
            [lindex $gain 0]
    } -result {1 0.0}
}

test gain-log {between two points a decade apart either side the gain is the mean of theirs} -body {
    study::gain_at {1e3 1e5} {{1 -2} {3 -6}} 1e4
} -result {2.0 -4.0}

test gain-first {a target on the first point gives its gain} -body {
    study::gain_at $frequencies $gains [lindex $frequencies 0]
} -result {0.0 -100000.0}

test gain-last {a target on the last point gives its gain} -body {
    study::gain_at $frequencies $gains [lindex $frequencies end]
} -result [list 0.0 [expr {-$unity / [lindex $frequencies end]}]]

test gain-below {a target below the first point fails} -body {
    study::gain_at $frequencies $gains 0.999
} -returnCodes error -result {no loop gain at 0.999 Hz, the data runs from 1.0 to 1000000000.0 Hz}

test gain-above {a target above the last point fails} -body {
    study::gain_at $frequencies $gains 1.001e9
} -returnCodes error -result {no loop gain at 1.001e9 Hz, the data runs from 1.0 to 1000000000.0 Hz}

test gain-unequal {a gain list shorter than the frequencies fails} -body {
    study::gain_at $frequencies [lrange $gains 1 end] 1e3
} -returnCodes error -result {901 frequencies against 900 gains}

# output stage alone

test own-nine {at T = 9 the output stage lies 20 dB above the closed loop} -body {
    close_to [study::own_level -62.3 {9 0}] -42.3 1e-12
} -result 1

test own-hand {at T = 3 + 4j, |1 + T| = sqrt(32) adds 15.051 dB} -body {
    format %.3f [study::own_level 0 {3 4}]
} -result 15.051

test own-zero {at T = -1 the level has no bound and fails} -body {
    study::own_level -60 {-1 0}
} -returnCodes error -result {1 + T is zero, so the output stage's own level has no bound}

test own-near-zero {at |1 + T| = 1e-9 the level is finite} -body {
    close_to [study::own_level -60 {-1 1e-9}] -240 1e-9
} -result 1

cleanupTests
