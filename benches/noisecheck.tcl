# make noisecheck: tclsh benches/noisecheck.tcl ?-out FOLDER? ?-cells FILE? ?-resistor-limit FRACTION? ?-total-limit FRACTION?
# Runs the noise deck at tt, holds R_in and R_f against 4kTR and the total against the driver's
# own input noise from a unity-gain follower, times the noise gain of 2, and holds one kit
# resistor with the deck's body generator against 4kTR.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing ngspice.tcl]
source [file join $root benches noise.tcl]

proc fail {message} {
    puts stderr "noisecheck: $message"
    exit 1
}

if {[catch {sizing::options [dict create -out [file join $root build noisecheck] \
        -cells [file join $root cells hpdrv.spice] -resistor-limit 0.02 -total-limit 0.05 -body-limit 0.01] $argv} options]} {
    fail $options
}
if {[catch {sizing::kit} kit]} {
    fail $kit
}

# the bench's lines that the follower replaces
set bench "rin in inn 10k\nrf out inn 10k\nrload out 0 16\nxdut 0 inn out ibias vdda vssa vddh vssh hpdrv\n"
set follower "rload out 0 16\nxdut in out out ibias vdda vssa vddh vssh hpdrv\n"

# the deck with the models, corner and netlist put after its title line
proc compose {form target} {
    global root kit bench follower
    set deck [expr {$form eq "body" ? "bodynoise.sp" : "noise.sp"}]
    set handle [open [file join $root benches $deck]]
    set title [gets $handle]
    set body [read $handle]
    close $handle
    if {$form ne "body" && [string first $bench $body] < 0} {
        error "benches/noise.sp has no lines {$bench}"
    }
    if {$form eq "follower"} {
        set body [string map [list $bench $follower] $body]
    }
    set handle [open $target w]
    puts $handle $title
    puts $handle ".lib [file join $kit sky130.lib.spice] tt"
    puts $handle ".include cells.spice"
    puts $handle ".temp 27"
    puts $handle ".param vdd=0.9 vddh=1.65"
    puts -nonewline $handle $body
    close $handle
}

set out [dict get $options -out]
set env(OMP_NUM_THREADS) 1
set runs {}
foreach form {bench follower body} {
    set folder [file join $out $form]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $kit spinit] [file join $folder .spiceinit]
    if {[catch {
        file copy [dict get $options -cells] [file join $folder cells.spice]
        compose $form [file join $folder noise.sp]
    } message]} {
        fail $message
    }
    lappend runs $form [open "|sh -c {cd '$folder' && exec ngspice -b noise.sp > log 2>&1}" r]
}
foreach {form pipe} $runs {
    if {[catch {close $pipe} message]} {
        fail "the $form deck failed ($message), see [file join $out $form log]"
    }
}

# the lone resistor's figures
if {[catch {
    set handle [open [file join $out body log]]
    set log [read $handle]
    close $handle
    set body [dict create]
    foreach name {resistance_ohm bare_v2 with_v2} {
        if {![regexp "\n$name = (\\S+)" $log -> value] || ![string is double -strict $value]} {
            error "no $name in the log"
        }
        dict set body $name $value
    }
} message]} {
    fail "the resistor deck: $message"
}

# bench figures, then the follower's input-referred density over the band
if {[catch {noise::measure [file join $out bench]} figures]} {
    fail "the bench: $figures"
}
if {[catch {
    noise::check_bodies [noise::devices [noise::totals [file join $out follower noise_total.txt]]]
    set input {}
    foreach row [loop::read_table [file join $out follower noise_density.txt] $noise::density_columns] {
        lappend input [list [lindex $row 0] [lindex $row 2]]
    }
    noise::integrate $input
} amplifier]} {
    fail "the follower: $amplifier"
}

set lines {}
if {[catch {
    set output {}
    foreach row [loop::read_table [file join $out bench noise_density.txt] $noise::density_columns] {
        lappend output [lrange $row 0 1]
    }
    lappend lines [noise::check_integral [noise::integrate $output] [dict get $figures total] 0.005]
    lappend lines [noise::check_body [dict get $body bare_v2] [dict get $body with_v2] \
        [dict get $body resistance_ohm] 300.15 2000.0 [dict get $options -body-limit]]
    lappend lines [noise::check_resistors [dict get $figures vn_rin_rf_uv] 300.15 20.0 20e3 \
        [dict get $options -resistor-limit]]
    lappend lines [noise::check_total [dict get $figures vn_uv] $amplifier [dict get $figures vn_rin_rf_uv] \
        [dict get $options -total-limit]]
} message]} {
    fail $message
}
puts [format "driver input noise from the follower: %.3f uV rms over the band" [expr {sqrt($amplifier) * 1e6}]]
puts [join $lines \n]
