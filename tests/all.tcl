# runs every tests/*.test in tclsh and every tests/*.mtest inside Magic, each in its own process
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root

set misses {}
if {[file exists [file join $here misses]]} {
    set channel [open [file join $here misses]]
    foreach line [split [read $channel] \n] {
        if {[regexp {^(\S+)\s+(.+)$} [string trim $line] -> name reason]} {
            dict set misses $name $reason
        }
    }
    close $channel
}

set magic [list magic -dnull -noconsole -rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] [file join $here magic_run.tcl]]
set passed 0
set missed {}
set broken {}
foreach file [lsort [glob -nocomplain -directory $here *.test *.mtest]] {
    set name [file tail $file]
    if {[file extension $file] eq ".mtest"} {
        set env(GOAD_TEST) $file
        set command $magic
    } else {
        set command [list tclsh $file]
    }
    # a non-zero exit is judged by the summary and the failures that the output names
    catch {exec {*}$command < /dev/null 2>@1} output
    set log [file join $root build tests $name.log]
    file mkdir [file dirname $log]
    set channel [open $log w]
    puts $channel $output
    close $channel
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken "$name: no tcltest summary (see $log)"
        continue
    }
    if {$skip > 0} {
        lappend broken "$name: $skip tests skipped (see $log)"
    }
    incr passed $pass
    foreach {- test} [regexp -all -inline {==== (\S+) FAILED} $output] {
        if {[dict exists $misses $test]} {
            lappend missed "$test: [dict get $misses $test]"
        } else {
            lappend broken "$name: $test failed (see $log)"
        }
    }
    if {$fail != [regexp -all {==== \S+ FAILED} $output]} {
        lappend broken "$name: tcltest counted $fail failures but named another number"
    }
}

foreach line $missed {
    puts "miss: $line"
}
foreach line $broken {
    puts "FAIL: $line"
}
puts "[llength $missed] listed misses"
puts "$passed passed, [llength $broken] failed"
exit [expr {[llength $broken] ? 1 : 0}]
