# make thdcheck: tclsh benches/thdcheck.tcl ?-out FOLDER? ?-vpp VOLTS? ?-cells FILE? ?-limit DB?
# Runs the thd deck as CI runs it and in its long form at tt, side by side, and fails when the
# two THD figures differ by more than the limit.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing ngspice.tcl]
source [file join $root benches thd.tcl]

proc fail {message} {
    puts stderr "thdcheck: $message"
    exit 1
}

if {[catch {sizing::options [dict create -out [file join $root build thdcheck] -vpp 1.4 \
        -cells [file join $root cells hpdrv.spice] -limit 1.0] $argv} options]} {
    fail $options
}
if {[catch {sizing::kit} kit]} {
    fail $kit
}

# the short form's tran line and the long form's: 2 ms to settle, four cycles, 0.1 us, reltol 1e-5
set short "tran 0.25u 1.5m 0.5m 0.25u"
set forms [dict create \
    short [list $short ""] \
    long [list "tran 0.1u 6m 2m 0.1u" "option reltol=1e-5"]]

# the deck with the models, corner and netlist put after its title line
proc compose {form target} {
    global root kit short options
    lassign $form tran option
    set handle [open [file join $root benches thd.sp]]
    set title [gets $handle]
    set body [read $handle]
    close $handle
    if {[string first "\n$short\n" $body] < 0} {
        error "benches/thd.sp has no line '$short'"
    }
    if {$option ne ""} {
        set tran "$option\n$tran"
    }
    set body [string map [list "\n$short\n" "\n$tran\n"] $body]
    set handle [open $target w]
    puts $handle $title
    puts $handle ".lib [file join $kit sky130.lib.spice] tt"
    puts $handle ".include [dict get $options -cells]"
    puts $handle ".temp 27"
    puts $handle ".param vdd=0.9 vddh=1.65 vpp=[dict get $options -vpp]"
    puts $handle ".options klu"
    puts -nonewline $handle $body
    close $handle
}

set out [dict get $options -out]
set env(OMP_NUM_THREADS) 1
set runs {}
dict for {name form} $forms {
    set folder [file join $out $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $kit spinit] [file join $folder .spiceinit]
    if {[catch {compose $form [file join $folder thd.sp]} message]} {
        fail $message
    }
    lappend runs $name [open "|sh -c {cd '$folder' && exec ngspice -b thd.sp > log 2>&1}" r]
}
set figures [dict create]
foreach {name pipe} $runs {
    set folder [file join $out $name]
    if {[catch {close $pipe} message]} {
        fail "the $name form failed ($message), see [file join $folder log]"
    }
    if {[catch {thd::measure $folder} result]} {
        fail "the $name form: $result"
    }
    dict set figures $name $result
}

foreach name {short long} {
    puts [format "%-5s form: thd %s dB, h2 %s dB, h3 %s dB, h%s %s dB" $name \
        [dict get $figures $name thd_db] [dict get $figures $name h2_db] [dict get $figures $name h3_db] \
        [dict get $figures $name hmax_order] [dict get $figures $name hmax_db]]
}
if {[catch {thd::check_forms [dict get $figures short] [dict get $figures long] \
        [dict get $options -vpp] [dict get $options -limit]} lines]} {
    fail $lines
}
puts [join $lines \n]
