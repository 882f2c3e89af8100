namespace eval goad::pattern {

    # "ABBA/BAAB", "Bx2 A Bx2" or "A B x4": rows split on '/'; WORDxN, or WORD followed by
    # the word xN, stands for N copies of WORD
    proc parse {text} {
        if {[string trim $text] eq ""} {
            error "goad: empty pattern"
        }
        set rows {}
        foreach part [split $text /] {
            set row {}
            set last ""
            foreach word [split [string trim $part]] {
                if {$word eq ""} {
                    continue
                }
                if {[regexp {^x([0-9]+)$} $word -> digits]} {
                    if {$last eq ""} {
                        error "goad: pattern '$text' repeats nothing with '$word'"
                    }
                    scan $digits %d count
                    if {$count < 1} {
                        error "goad: pattern '$text' repeats '$last' zero times"
                    }
                    set row [lrange $row 0 end-[string length $last]]
                    for {set i 0} {$i < $count} {incr i} {
                        lappend row {*}[split $last ""]
                    }
                    set last ""
                    continue
                }
                if {[regexp {^([A-Z]+)x([0-9]+)$} $word -> letters digits]} {
                    # decimal, so a leading zero does not read as octal
                    scan $digits %d count
                    if {$count < 1} {
                        error "goad: pattern '$text' repeats '$letters' zero times"
                    }
                } elseif {[regexp {^[A-Z]+$} $word]} {
                    set letters $word
                    set count 1
                } else {
                    error "goad: pattern '$text' has a garbled word '$word'"
                }
                for {set i 0} {$i < $count} {incr i} {
                    lappend row {*}[split $letters ""]
                }
                set last [expr {$count == 1 ? $letters : ""}]
            }
            if {![llength $row]} {
                error "goad: pattern '$text' has an empty row"
            }
            lappend rows $row
        }
        set width [llength [lindex $rows 0]]
        foreach row $rows {
            if {[llength $row] != $width} {
                error "goad: rows of pattern '$text' differ in length"
            }
        }
        return $rows
    }

    # {letter {count xsum ysum}} with finger centres at column + 1/2 and row + 1/2
    proc census {rows} {
        set found [dict create]
        set y 0
        foreach row $rows {
            set x 0
            foreach letter $row {
                if {![dict exists $found $letter]} {
                    dict set found $letter {0 0.0 0.0}
                }
                lassign [dict get $found $letter] count xsum ysum
                dict set found $letter [list [incr count] [expr {$xsum + $x + 0.5}] [expr {$ysum + $y + 0.5}]]
                incr x
            }
            incr y
        }
        return $found
    }

    proc count {rows letter} {
        set found [census $rows]
        if {![dict exists $found $letter]} {
            return 0
        }
        return [lindex [dict get $found $letter] 0]
    }

    # centroid in finger pitches and row pitches
    proc centroid {rows letter} {
        set found [census $rows]
        if {![dict exists $found $letter]} {
            error "goad: device $letter is not in the pattern"
        }
        lassign [dict get $found $letter] count xsum ysum
        return [list [expr {$xsum / $count}] [expr {$ysum / $count}]]
    }

    # the devices must be exactly A and B, with one centroid; a pair also needs equal counts
    proc check {text kind} {
        set rows [parse $text]
        set letters [lsort [dict keys [census $rows]]]
        if {$letters ne {A B}} {
            error "goad: pattern '$text' must hold exactly the devices A and B, not [join $letters {, }]"
        }
        set countA [count $rows A]
        set countB [count $rows B]
        switch -- $kind {
            pair {
                if {$countA != $countB} {
                    error "goad: unbalanced pattern '$text': $countA A and $countB B"
                }
            }
            mirror {
                if {$countB % $countA != 0} {
                    error "goad: unbalanced pattern '$text': $countB B is no whole multiple of $countA A"
                }
            }
            default {
                error "goad: no pattern kind '$kind'"
            }
        }
        lassign [centroid $rows A] xA yA
        lassign [centroid $rows B] xB yB
        if {abs($xA - $xB) > 1e-9 || abs($yA - $yB) > 1e-9} {
            error "goad: unbalanced pattern '$text': centroid of A at ($xA, $yA) and of B at ($xB, $yB)"
        }
        return $rows
    }
}
