namespace eval goad::kit {
    variable name ""
    variable bins
    array set bins {}

    # margin: leaf edge to diffusion, and the n-well enclosure it must cover
    variable flavours {
        nfet_01v8 {
            model nshort_model polarity n oxide thin
            diffusion ndiff contact ndc well "" tap psd tapcontact psc
            margin 0.20 device sky130_fd_pr__nfet_01v8
        }
        pfet_01v8 {
            model pshort_model polarity p oxide thin
            diffusion pdiff contact pdc well nwell tap nsd tapcontact nsc
            margin 0.20 device sky130_fd_pr__pfet_01v8
        }
        nfet_g5v0d10v5 {
            model nhv_model polarity n oxide thick
            diffusion mvndiff contact mvndc well "" tap mvpsd tapcontact mvpsc
            margin 0.35 device sky130_fd_pr__nfet_g5v0d10v5
        }
        pfet_g5v0d10v5 {
            model phv_model polarity p oxide thick
            diffusion mvpdiff contact mvpdc well nwell tap mvnsd tapcontact mvnsc
            margin 0.35 device sky130_fd_pr__pfet_g5v0d10v5
        }
    }

    proc known {} {
        set found {}
        if {[info exists ::env(PDK_ROOT)]} {
            foreach path [glob -nocomplain -directory $::env(PDK_ROOT) -type d *] {
                if {[file isdirectory [file join $path libs.tech]]} {
                    lappend found [file tail $path]
                }
            }
        }
        return [lsort $found]
    }

    proc use {kit} {
        variable name
        variable bins
        if {$kit ne "sky130A"} {
            if {$kit in [known]} {
                error "goad: kit '$kit' is on this machine, but the library draws only sky130A"
            }
            error "goad: kit '$kit' is not on this machine (kits here: [join [known] {, }])"
        }
        if {$kit ni [known]} {
            error "goad: kit '$kit' is not on this machine (PDK_ROOT is [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : {unset}}])"
        }
        set models [file join $::env(PDK_ROOT) $kit libs.tech combined continuous models_fet.spice]
        if {![file readable $models]} {
            error "goad: kit '$kit' has no model file $models"
        }
        set found [read_bins $models]
        array unset bins
        array set bins $found
        set name $kit
        return $kit
    }

    proc current {} {
        variable name
        if {$name eq ""} {
            error "goad: no kit chosen; call goad::kit::use first"
        }
        return $name
    }

    # bins as {lmin lmax wmin wmax} in um, one list for each model family
    proc read_bins {path} {
        variable flavours
        array set bins {}
        set wanted {}
        dict for {flavour facts} $flavours {
            lappend wanted [dict get $facts model]
        }
        set channel [open $path]
        set family ""
        set limits {}
        while {[gets $channel line] >= 0} {
            if {[regexp {^\.model\s+(\w+)\.\d+\s} $line -> model]} {
                set family [expr {$model in $wanted ? $model : ""}]
                set limits {}
                continue
            }
            if {$family eq ""} {
                continue
            }
            if {![string match +* $line]} {
                set family ""
                continue
            }
            foreach {- key value} [regexp -all -inline {(lmin|lmax|wmin|wmax)\s*=\s*([0-9.eE+-]+)} $line] {
                dict set limits $key $value
            }
            if {[dict size $limits] == 4} {
                lappend bins($family) [list \
                    [expr {[dict get $limits lmin] * 1e6}] [expr {[dict get $limits lmax] * 1e6}] \
                    [expr {[dict get $limits wmin] * 1e6}] [expr {[dict get $limits wmax] * 1e6}]]
                set family ""
            }
        }
        close $channel
        foreach model $wanted {
            if {![info exists bins($model)]} {
                error "goad: no model bins for $model in $path"
            }
        }
        return [array get bins]
    }

    proc flavour {flavour} {
        variable flavours
        current
        if {![dict exists $flavours $flavour]} {
            error "goad: unknown device flavour '$flavour' (known: [join [dict keys $flavours] {, }])"
        }
        return [dict get $flavours $flavour]
    }

    # W and L in um of one finger; a bin must hold both
    proc check_size {flavour w l} {
        variable bins
        set facts [flavour $flavour]
        # no leading zero, which Tcl would read as octal
        set decimal {^-?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[1-9][0-9]*)?$}
        if {![regexp $decimal $w] || ![regexp $decimal $l]} {
            error "goad: W and L of $flavour must be numbers, not '$w' and '$l'"
        }
        goad::rules::units $w
        goad::rules::units $l
        set slack 1e-6
        foreach bin $bins([dict get $facts model]) {
            lassign $bin lmin lmax wmin wmax
            if {$l >= $lmin - $slack && $l <= $lmax + $slack && $w >= $wmin - $slack && $w <= $wmax + $slack} {
                return
            }
        }
        error "goad: W = $w um and L = $l um of $flavour lie in no model bin of the kit"
    }
}
