namespace eval sizing {}

# runs one deck in its folder with one thread, keeps the log beside it, and fails on an error
proc sizing::ngspice {folder deck} {
    set ::env(OMP_NUM_THREADS) 1
    set failed [catch {exec sh -c "cd '$folder' && ngspice -b '$deck'" 2>@1} log]
    set handle [open [file join $folder log] w]
    puts $handle $log
    close $handle
    if {$failed} {
        error "ngspice failed, see [file join $folder log]"
    }
    return $log
}

# folder of the kit's combined models, once ngspice and the models are found
proc sizing::kit {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    if {![file readable [file join $kit sky130.lib.spice]]} {
        error "no sky130A combined models under $::env(PDK_ROOT)"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    return $kit
}

# option pairs of a script laid over its defaults
proc sizing::options {defaults arguments} {
    if {[llength $arguments] % 2} {
        error "options come in pairs: $arguments"
    }
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            error "unknown option $key (known: [join [dict keys $defaults] {, }])"
        }
        dict set defaults $key $value
    }
    return $defaults
}
