package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require goad

# stand-in kit folders of this run
set scratch [file join $root build tests kit-[pid]]
file mkdir $scratch
set kit_root $env(PDK_ROOT)

proc fake_root {name files} {
    global scratch
    set path [file join $scratch $name]
    foreach {file text} $files {
        file mkdir [file dirname [file join $path $file]]
        set channel [open [file join $path $file] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $path
}

proc restore_root {} {
    global kit_root
    set ::env(PDK_ROOT) $kit_root
}

# choosing a kit
test kit-1.1 {a flavour before any kit is chosen} -body {
    goad::kit::flavour nfet_01v8
} -returnCodes error -result {goad: no kit chosen; call goad::kit::use first}

test kit-1.2 {sky130A is chosen} -body {
    list [goad::kit::use sky130A] [goad::kit::current]
} -result {sky130A sky130A}

test kit-1.3 {nokit is not on this machine} -body {
    goad::kit::use nokit
} -returnCodes error -match glob -result {goad: kit 'nokit' is not on this machine *}

test kit-1.4 {after nokit fails the kit stays usable} -body {
    catch {goad::kit::use nokit}
    list [goad::kit::current] [goad::kit::check_size nfet_01v8 0.42 0.15]
} -result {sky130A {}}

test kit-1.5 {sky130A without PDK_ROOT} -body {
    unset env(PDK_ROOT)
    goad::kit::use sky130A
} -cleanup restore_root -returnCodes error -result {goad: kit 'sky130A' is not on this machine (PDK_ROOT is unset)}

test kit-1.6 {a kit on the machine other than sky130A} -body {
    set env(PDK_ROOT) [fake_root other {nokit/libs.tech/readme {kit folder}}]
    goad::kit::use nokit
} -cleanup restore_root -returnCodes error -result {goad: kit 'nokit' is on this machine, but the library draws only sky130A}

test kit-1.7 {sky130A without its model file} -body {
    set env(PDK_ROOT) [fake_root bare {sky130A/libs.tech/readme {kit folder}}]
    goad::kit::use sky130A
} -cleanup restore_root -returnCodes error -match glob -result {goad: kit 'sky130A' has no model file *models_fet.spice}

test kit-1.8 {a model file without bins} -body {
    set env(PDK_ROOT) [fake_root garbled {sky130A/libs.tech/combined/continuous/models_fet.spice "* no models\n.end\n"}]
    goad::kit::use sky130A
} -cleanup restore_root -returnCodes error -match glob -result {goad: no model bins for * in *models_fet.spice}

test kit-1.9 {after a model file without bins the chosen kit stays usable} -setup {
    goad::kit::use sky130A
} -body {
    set env(PDK_ROOT) [fake_root garbled {sky130A/libs.tech/combined/continuous/models_fet.spice "* no models\n.end\n"}]
    catch {goad::kit::use sky130A}
    restore_root
    list [goad::kit::current] [goad::kit::check_size nfet_01v8 0.42 0.15]
} -cleanup {
    restore_root
    goad::kit::use sky130A
} -result {sky130A {}}

# flavours
test kit-2.1 {a known flavour} -body {
    dict get [goad::kit::flavour nfet_g5v0d10v5] device
} -result sky130_fd_pr__nfet_g5v0d10v5

test kit-2.2 {an unknown flavour} -body {
    goad::kit::flavour nfet_none
} -returnCodes error -result {goad: unknown device flavour 'nfet_none' (known: nfet_01v8, pfet_01v8, nfet_g5v0d10v5, pfet_g5v0d10v5)}

test kit-2.3 {an unknown flavour in a size check} -body {
    goad::kit::check_size nfet_none 1 1
} -returnCodes error -match glob -result {goad: unknown device flavour 'nfet_none' *}

# model bins of nfet_01v8
test kit-3.1 {nfet_01v8 least W and L} -body {
    goad::kit::check_size nfet_01v8 0.42 0.15
} -result {}

test kit-3.2 {nfet_01v8 W 5 nm under the least} -body {
    goad::kit::check_size nfet_01v8 0.415 0.15
} -returnCodes error -result {goad: W = 0.415 um and L = 0.15 um of nfet_01v8 lie in no model bin of the kit}

test kit-3.3 {nfet_01v8 L 5 nm under the least} -body {
    goad::kit::check_size nfet_01v8 0.42 0.145
} -returnCodes error -result {goad: W = 0.42 um and L = 0.145 um of nfet_01v8 lie in no model bin of the kit}

test kit-3.4 {nfet_01v8 greatest L} -body {
    goad::kit::check_size nfet_01v8 1 20.2
} -result {}

test kit-3.5 {nfet_01v8 L 5 nm over the greatest} -body {
    goad::kit::check_size nfet_01v8 1 20.205
} -returnCodes error -match glob -result {goad: * lie in no model bin of the kit}

test kit-3.6 {nfet_01v8 greatest W} -body {
    goad::kit::check_size nfet_01v8 1010 1
} -result {}

test kit-3.7 {nfet_01v8 W 5 nm over the greatest} -body {
    goad::kit::check_size nfet_01v8 1010.005 1
} -returnCodes error -match glob -result {goad: * lie in no model bin of the kit}

# model bins of the other flavours
test kit-4.1 {nfet_g5v0d10v5 least L} -body {
    goad::kit::check_size nfet_g5v0d10v5 0.42 0.5
} -result {}

test kit-4.2 {nfet_g5v0d10v5 L 5 nm under the least} -body {
    goad::kit::check_size nfet_g5v0d10v5 0.42 0.495
} -returnCodes error -result {goad: W = 0.42 um and L = 0.495 um of nfet_g5v0d10v5 lie in no model bin of the kit}

test kit-4.3 {nfet_g5v0d10v5 W 5 nm under the least} -body {
    goad::kit::check_size nfet_g5v0d10v5 0.415 0.5
} -returnCodes error -match glob -result {goad: * lie in no model bin of the kit}

test kit-4.4 {nfet_g5v0d10v5 thin-oxide L is refused} -body {
    goad::kit::check_size nfet_g5v0d10v5 1 0.15
} -returnCodes error -match glob -result {goad: * lie in no model bin of the kit}

test kit-4.5 {pfet_01v8 least W and L} -body {
    goad::kit::check_size pfet_01v8 0.42 0.15
} -result {}

test kit-4.6 {pfet_g5v0d10v5 L 5 nm under the least} -body {
    goad::kit::check_size pfet_g5v0d10v5 0.42 0.495
} -returnCodes error -match glob -result {goad: * lie in no model bin of the kit}

# garbled sizes
test kit-5.1 {W off the 5 nm grid} -body {
    goad::kit::check_size nfet_01v8 0.4225 0.15
} -returnCodes error -result {goad: 0.4225 um is off the 0.005 um grid}

test kit-5.2 {L off the 5 nm grid} -body {
    goad::kit::check_size nfet_01v8 1 0.1525
} -returnCodes error -result {goad: 0.1525 um is off the 0.005 um grid}

test kit-5.3 {a W that is no number} -body {
    goad::kit::check_size nfet_01v8 wide 0.15
} -returnCodes error -result {goad: W and L of nfet_01v8 must be numbers, not 'wide' and '0.15'}

test kit-5.4 {an empty L} -body {
    goad::kit::check_size nfet_01v8 1 ""
} -returnCodes error -result {goad: W and L of nfet_01v8 must be numbers, not '1' and ''}

test kit-5.5 {a negative W} -body {
    goad::kit::check_size nfet_01v8 -0.42 0.15
} -returnCodes error -match glob -result {goad: * lie in no model bin of the kit}

test kit-5.6 {an infinite W} -body {
    goad::kit::check_size nfet_01v8 Inf 0.15
} -returnCodes error -match glob -result {goad: *}

test kit-5.7 {a W written in hexadecimal} -body {
    goad::kit::check_size nfet_01v8 0x10 1
} -returnCodes error -match glob -result {goad: *}

file delete -force $scratch
cleanupTests
