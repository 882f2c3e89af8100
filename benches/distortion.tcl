# make distortion: tclsh benches/distortion.tcl ?-patch FILE? ?-name NAME? ?-benches LIST? ?-sweep 0|1? ?-out FOLDER?
# Runs the thd, loop and quiescent benches through signoff sim on a copy of the project, with the
# driver schematic patched when a patch is given, and prints the figures of the distortion study.
# With -sweep 1 it also runs THD against amplitude at tt and ss_hot.

package require Tcl 8.6
package require math::complexnumbers

namespace eval study {
    variable number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
}

# run lines of one bench in the output of signoff sim, as a dict from the run's words to its figures
proc study::runs {bench output} {
    variable number
    set runs [dict create]
    foreach line [split $output \n] {
        if {![regexp "^$bench (\[^:\]+): (.*)\$" $line -> words figures]} {
            continue
        }
        set values [dict create]
        foreach pair [split $figures ,] {
            if {![regexp "^\\s*(\\w+)=($number)\\s*\$" $pair -> name value]} {
                error "$bench $words: no figures in '$figures'"
            }
            dict set values $name $value
        }
        dict set runs $words $values
    }
    if {![dict size $runs]} {
        error "no $bench run in the output"
    }
    return $runs
}

# complex loop gain at target, linear in log frequency between the two neighbouring points
proc study::gain_at {frequencies gains target} {
    if {[llength $frequencies] != [llength $gains] || ![llength $frequencies]} {
        error "[llength $frequencies] frequencies against [llength $gains] gains"
    }
    set first [lindex $frequencies 0]
    set last [lindex $frequencies end]
    if {$target < $first || $target > $last} {
        error "no loop gain at $target Hz, the data runs from $first to $last Hz"
    }
    set index [lsearch -bisect -real $frequencies $target]
    if {$index == [llength $frequencies] - 1} {
        return [lindex $gains end]
    }
    set low [lindex $frequencies $index]
    set high [lindex $frequencies $index+1]
    set share [expr {log($target / $low) / log($high / $low)}]
    return [lmap a [lindex $gains $index] b [lindex $gains $index+1] {expr {$a + $share * ($b - $a)}}]
}

# level of a harmonic of the output stage alone, from the closed-loop level and the loop gain there
proc study::own_level {closed gain} {
    set return [math::complexnumbers::mod [math::complexnumbers::+ {1 0} $gain]]
    if {$return == 0} {
        error "1 + T is zero, so the output stage's own level has no bound"
    }
    return [expr {$closed + 20 * log10($return)}]
}

# run by make distortion; sourced by the tests for its procedures
if {[info script] ne $::argv0} {
    return
}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing ngspice.tcl]
source [file join $root benches loop.tcl]

proc fail {message} {
    puts stderr "distortion: $message"
    exit 1
}

if {[catch {sizing::options [dict create -patch "" -name committed -benches {thd loop quiescent} -sweep 0 \
        -out [file join $root build distortion]] $argv} options]} {
    fail $options
}
set amplitudes {0.2 0.4 0.6 0.8 1.0 1.2 1.4 1.6}
set sweep_corners {tt ss_hot}

# copy of the project with the schematic patched
set project [file join [dict get $options -out] [dict get $options -name]]
file delete -force $project
file mkdir [file join $project cells]
foreach folder {benches signoff sizing} {
    file copy [file join $root $folder] [file join $project $folder]
}
file copy [file join $root cells hpdrv.spice] [file join $project cells hpdrv.spice]
set patch [dict get $options -patch]
if {$patch ne ""} {
    if {[catch {exec patch -d $project -p1 --no-backup-if-mismatch -F 0 -i [file normalize $patch] 2>@1} message]} {
        fail "patch $patch does not apply: $message"
    }
}

# lines of signoff sim, as a dict from the run's words to its figures
proc simulate {project bench arguments} {
    set command [list signoff sim signoff/hpdrv.toml $bench {*}$arguments]
    # signoff sim exits non-zero when a row is missed, which a design attempt may well do
    if {[catch {exec sh -c "cd '$project' && [join $command] 2>&1"} output] && ![regexp -line {^Not a sign-off\.} $output]} {
        fail "[join $command] failed: [string range $output end-2000 end]"
    }
    regsub {\nchild process exited abnormally$} $output {} output
    if {[catch {study::runs $bench $output} runs]} {
        fail "[join $command]: $runs"
    }
    return $runs
}

proc figure {runs words name} {
    if {![dict exists $runs $words $name]} {
        fail "no $name for '$words'"
    }
    return [dict get $runs $words $name]
}

set corners {tt ss_hot ff_cold}
set benches [dict get $options -benches]
set results [dict create]
foreach bench $benches {
    dict set results $bench [simulate $project $bench {}]
}
puts "design [dict get $options -name][expr {$patch eq "" ? "" : " ($patch)"}]"

if {"thd" in $benches} {
    set runs [dict get $results thd]
    puts "THD h2 to h20 (dB)    tt       ss_hot   ff_cold"
    foreach vpp {1.4 1.6} {
        puts [format "  %s Vpp           %s" $vpp [join [lmap corner $corners {format %-8s [figure $runs "$corner vpp=$vpp" thd_db]}] " "]]
    }
    puts "floating pair at 1.6 Vpp (uA), least / rest / greatest, and the inactive device's least share"
    foreach corner $corners {
        set words "$corner vpp=1.6"
        puts [format "  %-8s %s / %s / %s, %s" $corner [figure $runs $words float_least_ua] \
            [figure $runs $words float_rest_ua] [figure $runs $words float_greatest_ua] [figure $runs $words inactive_least]]
    }
}

if {"loop" in $benches} {
    set runs [dict get $results loop]
    puts "least phase margin (deg) by load"
    foreach load {1p 200p 1n 22n} {
        set least ""
        dict for {words values} $runs {
            if {[regexp "cload=$load " $words] && ($least eq "" || [dict get $values pm_deg] < $least)} {
                set least [dict get $values pm_deg]
                set where $words
            }
        }
        if {$least eq ""} {
            fail "no loop run at $load"
        }
        puts [format "  %-5s %s at %s" $load $least $where]
    }
}

if {"quiescent" in $benches} {
    set runs [dict get $results quiescent]
    puts "quiescent power (mW)  [join [lmap corner $corners {format %-8s [figure $runs $corner power_mw]}] " "]"
}

# each harmonic at tt and ss_hot against the 16 ohm loop gain at its frequency
if {"thd" in $benches && "loop" in $benches} {
    foreach corner $sweep_corners {
        set log [file join $project build signoff hpdrv.sim.thd spec thd ${corner}_vpp_1.4 post.log]
        set folder [file join $project build signoff hpdrv.sim.loop spec loop ${corner}_cload_1n_lchoke_0_rload_16]
        if {[catch {
            set handle [open $log]
            set text [read $handle]
            close $handle
            if {![regexp -line {^harmonics h2 to h20 in dB of the fundamental: (.*)$} $text -> closed]} {
                error "no harmonic list in $log"
            }
            lassign [loop::loop_gain $folder] frequencies gains
        } message]} {
            fail $message
        }
        puts "$corner, 1.4 Vpp: harmonic, closed loop, |T| into 16 ohm and 1 nF, output stage alone (dB)"
        set order 2
        foreach level $closed {
            if {[catch {
                set gain [study::gain_at $frequencies $gains [expr {$order * 1000.0}]]
                set own [study::own_level $level $gain]
            } message]} {
                fail "$corner h$order: $message"
            }
            puts [format "  h%-3d %7.1f %7.1f %7.1f" $order $level \
                [expr {20 * log10([math::complexnumbers::mod $gain])}] $own]
            incr order
        }
    }
}

if {[dict get $options -sweep]} {
    puts "THD h2 to h20 (dB) against amplitude"
    foreach corner $sweep_corners {
        set runs [simulate $project thd [list --corner $corner --at vpp=[join $amplitudes ,]]]
        puts [format "  %-8s %s" $corner [join [lmap vpp $amplitudes {
            format "%s Vpp %s" $vpp [figure $runs "$corner vpp=$vpp" thd_db]}] ", "]]
    }
}
