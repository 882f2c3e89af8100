# Runs sizing/devices.sp at tt, 27 C and prints the finger counts and the EKV fit
# lines of sizing/driver.inputs. The small-signal lines come from the schematic
# (sizing/schematic.tcl). Usage: tclsh sizing/characterise.tcl ?run-folder?

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing translinear.tcl]
source [file join $root sizing ngspice.tcl]

proc fail {message} {
    puts stderr "characterise: $message"
    exit 1
}

set folder [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build sizing devices]}]
if {[catch {sizing::kit} kit]} {
    fail $kit
}

# run folder
file delete -force $folder
file mkdir $folder
file copy [file join $kit spinit] [file join $folder .spiceinit]
file copy [file join $root sizing devices.sp] [file join $folder devices.sp]
set handle [open [file join $folder corner.lib] w]
puts $handle ".lib [file join $kit sky130.lib.spice] tt"
close $handle

if {[catch {sizing::ngspice $folder devices.sp} log]} {
    fail $log
}

# printed totals
set figures [dict create]
foreach line [split $log \n] {
    if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
        dict set figures $name $value
    }
}
foreach name {fingers_m1 fingers_m2} {
    if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
        fail "ngspice printed no number for $name"
    }
}

# device model of each thick-oxide finger
foreach type {nhv phv} {
    set path [file join $folder ${type}_sweep.dat]
    if {![file readable $path]} {
        fail "ngspice wrote no $path"
    }
    set handle [open $path]
    gets $handle
    set points {}
    while {[gets $handle line] >= 0} {
        if {[llength $line] != 2} {
            fail "$path: garbled line '$line'"
        }
        lassign $line v i
        lappend points [expr {abs($v)}] $i
    }
    close $handle
    set model($type) [sizing::model_fit $points 1e-9 3e-5]
}

set where "ngspice at tt, 27 C (sizing/devices.sp)"
set lines [list \
    [list fingers_m1 [dict get $figures fingers_m1] 1 "M1 as 700 um of 5/0.5 fingers, as simulated"] \
    [list fingers_m2 [dict get $figures fingers_m2] 1 "M2 as 1200 um of 5/0.5 fingers, as simulated"]]
foreach type {nhv phv} device {nfet_g5v0d10v5 pfet_g5v0d10v5} {
    set fit [format "EKV fit to one %s 5/0.5 finger at 1.65 V drain, 1 nA to 30 uA, rms error of ln I %.3f, %s" \
        $device [dict get $model($type) rms] $where]
    lappend lines [list ${type}_vt [dict get $model($type) vt] V $fit]
    lappend lines [list ${type}_n [dict get $model($type) n] 1 $fit]
    lappend lines [list ${type}_is [dict get $model($type) is] A $fit]
}
foreach line $lines {
    lassign $line name value unit source
    puts [format "%-16s %-12.5g %-4s {%s}" $name $value $unit $source]
}
