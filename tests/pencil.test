package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set scratch [file join $root build tests pencil]
file delete -force $scratch
file mkdir $scratch
set pi [expr {acos(-1)}]
set env(OMP_NUM_THREADS) 1
set env(OPENBLAS_NUM_THREADS) 1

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

regexp -line {^limit = (\S+)$} [read_text sizing/pencil.py] -> limit

# ngspice in its own folder, with stdout and stderr in one log
proc run_deck {folder deck} {
    if {[catch {exec sh -c "cd '$folder' && ngspice -b '$deck' > log 2>&1"}]} {
        error "ngspice failed on $deck, see $folder/log"
    }
}

# the script on one log and sweep, as status, poles, ac error and message
proc pencil {log ac top} {
    global scratch
    set status [catch {exec python3 sizing/pencil.py $log $ac $top 2> [file join $scratch stderr]} output]
    set poles {}
    set error ""
    foreach line [split $output \n] {
        if {[regexp {^pole = (\S+) (\S+)$} $line -> re im]} {
            lappend poles [list $re $im]
        }
        regexp {^ac_error = (\S+)$} $line -> error
    }
    set message [string trim [read_text [file join $scratch stderr]]]
    return [dict create status $status poles $poles error $error message $message]
}

# a refused run exits non-zero, lists no pole and gives a message matching the pattern
proc refused {result pattern} {
    list [dict get $result status] [llength [dict get $result poles]] [regexp $pattern [dict get $result message]]
}

proc near {pole expected tolerance} {
    lassign $pole re im
    lassign $expected hand_re hand_im
    expr {hypot($re - $hand_re, $im - $hand_im) <= $tolerance * hypot($hand_re, $hand_im)}
}

# the rlc case runs once for every test that reads it
set rlc ""
proc rlc {} {
    global rlc scratch root
    if {$rlc eq ""} {
        set folder [file join $scratch rlc]
        file mkdir $folder
        file copy -force [file join $root tests cases pencil_rlc.sp] $folder
        run_deck $folder pencil_rlc.sp
        set rlc $folder
    }
    return $rlc
}

proc rlc_lines {} {
    split [read_text [file join [rlc] log]] \n
}

# a copy of the rlc log with other lines, run against the rlc sweep
proc variant {name lines {top 1e9}} {
    global scratch
    set path [file join $scratch $name.log]
    write_text $path [join $lines \n]
    pencil $path [file join [rlc] pencil_ac.txt] $top
}

# the line index where each matrix dump starts
proc dump_starts {lines} {
    set starts {}
    set last ""
    set index 0
    foreach line $lines {
        if {[regexp {Row:\s*\d+\s+Col:\s*(\d+)} $line -> column]} {
            if {$last eq "" || $column < $last} {
                lappend starts $index
            }
            set last $column
        }
        incr index
    }
    return $starts
}

proc dump_ends {lines} {
    set ends {}
    foreach start [dump_starts $lines] {
        set index $start
        while {[regexp {Row:} [lindex $lines $index+1]]} {
            incr index
        }
        lappend ends $index
    }
    return $ends
}

# the index of one entry in the second dump
proc entry_index {lines row column} {
    set start [lindex [dump_starts $lines] 1]
    set index [lsearch -regexp -start $start $lines "Row:\\s*$row\\s+Col:\\s*$column\\s"]
    if {$index < 0} {
        error "no entry $row, $column in the second dump"
    }
    return $index
}

proc set_value {lines index value} {
    regsub {Value:\s*\S+$} [lindex $lines $index] "Value: $value" line
    lreplace $lines $index $index $line
}

proc table_index {lines name} {
    lsearch -regexp $lines "^$name\\s+\\S+$"
}

# hand values from the deck
set deck [read_text tests/cases/pencil_rlc.sp]
foreach {name pattern} {r1 {^r1 in mid (\S+)$} l1 {^l1 mid out (\S+)$} c1 {^c1 out 0 (\S+)$}
        r2 {^r2 in low (\S+)$} c2 {^c2 low 0 (\S+)$}} {
    regexp -line $pattern $deck -> hand($name)
}
set alpha [expr {$hand(r1) / (2 * $hand(l1))}]
set pair [list [expr {-$alpha}] [expr {sqrt(1 / ($hand(l1) * $hand(c1)) - $alpha ** 2)}]]
set real [list [expr {-1 / ($hand(r2) * $hand(c2))}] 0]
set pair_hz [expr {hypot(-$alpha, [lindex $pair 1]) / (2 * $pi)}]

# poles of the rlc case

test rlc-poles {the rc pole and the rlc pair come out within 0.1 % of their hand values} -body {
    set result [pencil [file join [rlc] log] [file join [rlc] pencil_ac.txt] 1e9]
    set poles [dict get $result poles]
    list [dict get $result status] [llength $poles] [near [lindex $poles 0] $real 1e-3] [near [lindex $poles 1] $pair 1e-3]
} -result {0 2 1 1}

test rlc-ac-error {the rlc pencil meets the ac sweep well inside the limit} -body {
    set result [pencil [file join [rlc] log] [file join [rlc] pencil_ac.txt] 1e9]
    expr {[dict get $result error] < $limit / 100}
} -result 1

test top-inside {a pair 0.1 % under TOP_HZ is listed} -body {
    set result [pencil [file join [rlc] log] [file join [rlc] pencil_ac.txt] [expr {$pair_hz * 1.001}]]
    list [dict get $result status] [llength [dict get $result poles]]
} -result {0 2}

test top-outside {a pair 0.1 % over TOP_HZ is left out} -body {
    set result [pencil [file join [rlc] log] [file join [rlc] pencil_ac.txt] [expr {$pair_hz * 0.999}]]
    list [dict get $result status] [llength [dict get $result poles]]
} -result {0 1}

# the ac limit

proc scaled_sweep {name factor} {
    global scratch
    set lines [split [string trimright [read_text [file join [rlc] pencil_ac.txt]] \n] \n]
    set text [lindex $lines 0]\n
    foreach line [lrange $lines 1 end] {
        lassign $line frequency re im
        append text [format " %.9e %.9e %.9e\n" $frequency [expr {$re * $factor}] [expr {$im * $factor}]]
    }
    set path [file join $scratch $name]
    write_text $path $text
    return $path
}

test ac-limit-outside {a sweep scaled by 1 + 1.1 times the limit fails} -body {
    set result [pencil [file join [rlc] log] [scaled_sweep over.txt [expr {1 + 1.1 * $limit}]] 1e9]
    refused $result {misses the ac sweep by 1\.09\de-03}
} -result {1 0 1}

test ac-limit-inside {a sweep scaled by 1 + 0.9 times the limit passes} -body {
    set result [pencil [file join [rlc] log] [scaled_sweep under.txt [expr {1 + 0.9 * $limit}]] 1e9]
    set error [dict get $result error]
    list [dict get $result status] [llength [dict get $result poles]] [expr {$error > 0.85 * $limit && $error < $limit}]
} -result {0 2 1}

# missing and garbled input

test missing-log {a missing log fails} -body {
    refused [pencil [file join $scratch none.log] [file join [rlc] pencil_ac.txt] 1e9] {cannot read .*none\.log}
} -result {1 0 1}

test missing-sweep {a missing ac file fails} -body {
    refused [pencil [file join [rlc] log] [file join $scratch none.txt] 1e9] {cannot read .*none\.txt}
} -result {1 0 1}

test cut-first-dump {a log cut after the first dump fails} -body {
    set lines [rlc_lines]
    refused [variant cut [lrange $lines 0 [lindex [dump_ends $lines] 0]]] {found 1 matrix dumps, expected 2}
} -result {1 0 1}

test three-dumps {a log with a third dump fails} -body {
    set lines [rlc_lines]
    lassign [dump_starts $lines] first second
    lassign [dump_ends $lines] - end
    refused [variant three [concat $lines [lrange $lines $second $end]]] {found 3 matrix dumps, expected 2}
} -result {1 0 1}

test garbled-value {a garbled matrix value fails} -body {
    set lines [rlc_lines]
    refused [variant garbled [set_value $lines [entry_index $lines 3 3] 1388x888.9]] {line \d+: '1388x888.9' is not a number}
} -result {1 0 1}

test nan-value {a matrix value of nan fails} -body {
    set lines [rlc_lines]
    refused [variant nan [set_value $lines [entry_index $lines 3 3] nan]] {line \d+: 'nan' is not a finite number}
} -result {1 0 1}

test garbled-entry {a matrix entry without its column fails} -body {
    set lines [rlc_lines]
    set index [entry_index $lines 3 3]
    refused [variant entry [lreplace $lines $index $index "Row: 3\tValue: 13888888.9"]] {line \d+: garbled matrix entry}
} -result {1 0 1}

test row-zero {a matrix entry in row 0 fails} -body {
    set lines [rlc_lines]
    set index [entry_index $lines 3 3]
    refused [variant row_zero [lreplace $lines $index $index "Row: 0\tCol: 3\tValue: 13888888.9"]] {line \d+: row and column count from 1}
} -result {1 0 1}

test dump-entries {a second dump with an entry left out fails} -body {
    set lines [rlc_lines]
    set index [entry_index $lines 3 3]
    refused [variant entries [lreplace $lines $index $index]] {dumps hold different entries}
} -result {1 0 1}

foreach name {nag in out} {
    test no-$name "a log without node $name fails" -body {
        set lines [rlc_lines]
        set index [table_index $lines $name]
        refused [variant no_$name [lreplace $lines $index $index]] "node $name is not in the node table"
    } -result {1 0 1}
}

test no-table {a log without the node table fails} -body {
    set lines [rlc_lines]
    set index [lsearch -regexp $lines {^Node\s+Voltage$}]
    refused [variant no_table [lreplace $lines $index $index]] {holds no node table}
} -result {1 0 1}

test long-table {a node table longer than the matrix fails} -body {
    set lines [rlc_lines]
    set index [table_index $lines in]
    set extra [lmap number {1 2 3 4 5 6 7 8} {list extra$number 0}]
    refused [variant long_table [linsert $lines $index {*}$extra]] {node table is longer than the 7 x 7 matrix}
} -result {1 0 1}

test twice-in-table {a node named twice in the table fails} -body {
    set lines [rlc_lines]
    set index [table_index $lines low]
    refused [variant twice [linsert $lines $index "mid 0"]] {garbled node table line 'mid 0'}
} -result {1 0 1}

test probe-swapped {a table with nag and low swapped fails} -body {
    set lines [rlc_lines]
    set low [table_index $lines low]
    set nag [table_index $lines nag]
    set lines [lreplace $lines $low $low "nag 0"]
    refused [variant swapped [lreplace $lines $nag $nag "low 0"]] {node nag is not the isolated 1 ohm probe}
} -result {1 0 1}

test ag0-zero {a transient dump equal to the op dump fails on ag0} -body {
    set lines [rlc_lines]
    lassign [dump_starts $lines] first second
    lassign [dump_ends $lines] end
    set copy [lrange $lines $first $end]
    refused [variant ag0 [concat [lrange $lines 0 [expr {$second - 1}]] $copy]] {ag0 is 0, not positive}
} -result {1 0 1}

test no-source {a log where no source holds node in fails} -body {
    set lines [rlc_lines]
    foreach start [dump_starts $lines] {
        set index [lsearch -regexp -start $start $lines {Row:\s*7\s+Col:\s*1\s}]
        set lines [set_value $lines $index 2]
    }
    refused [variant no_source $lines] {0 source rows hold node in}
} -result {1 0 1}

# node low floats in the conductance matrix but keeps its capacitance
test floating-node {a conductance matrix with a floating node fails after the ac check} -body {
    set lines [rlc_lines]
    set end [lindex [dump_ends $lines] 0]
    foreach {row column} {1 4 4 1 4 4} {
        set index [lsearch -regexp $lines "Row:\\s*$row\\s+Col:\\s*$column\\s"]
        if {$index > $end} {
            error "no entry $row, $column in the first dump"
        }
        set lines [set_value $lines $index 0]
    }
    refused [variant floating $lines] {conductance matrix is singular}
} -result {1 0 1}

test singular-pencil {a node with neither conductance nor capacitance fails the ac check} -body {
    set lines [rlc_lines]
    foreach start [dump_starts $lines] {
        foreach {row column} {1 4 4 1 4 4} {
            set lines [set_value $lines [lsearch -regexp -start $start $lines "Row:\\s*$row\\s+Col:\\s*$column\\s"] 0]
        }
    }
    refused [variant singular $lines] {pencil is singular at 1 Hz}
} -result {1 0 1}

test sweep-garbled {an ac row with two numbers fails} -body {
    set path [file join $scratch garbled.txt]
    set lines [split [read_text [file join [rlc] pencil_ac.txt]] \n]
    write_text $path [join [lreplace $lines 20 20 " 1.0e+00 1.0e+00"] \n]
    refused [pencil [file join [rlc] log] $path 1e9] {garbled.txt line 21: expected frequency, real and imaginary part}
} -result {1 0 1}

test sweep-frequency {an ac row at 0 Hz fails} -body {
    set path [file join $scratch zero_hz.txt]
    set lines [split [read_text [file join [rlc] pencil_ac.txt]] \n]
    write_text $path [join [lreplace $lines 1 1 " 0.0e+00 1.0e+00 0.0e+00"] \n]
    refused [pencil [file join [rlc] log] $path 1e9] {zero_hz.txt: a frequency is not positive}
} -result {1 0 1}

test sweep-empty {an ac file with its header only fails} -body {
    set path [file join $scratch empty.txt]
    write_text $path [lindex [split [read_text [file join [rlc] pencil_ac.txt]] \n] 0]\n
    refused [pencil [file join [rlc] log] $path 1e9] {holds no sweep points}
} -result {1 0 1}

test top-garbled {a TOP_HZ that is not a number fails} -body {
    refused [pencil [file join [rlc] log] [file join [rlc] pencil_ac.txt] 1e9x] {TOP_HZ: '1e9x' is not a number}
} -result {1 0 1}

test top-zero {a TOP_HZ of 0 fails} -body {
    refused [pencil [file join [rlc] log] [file join [rlc] pencil_ac.txt] 0] {TOP_HZ is 0, not positive}
} -result {1 0 1}

test arguments {a run without TOP_HZ fails} -body {
    list [catch {exec python3 sizing/pencil.py [file join [rlc] log] [file join [rlc] pencil_ac.txt] 2>@1} output] \
        [regexp {usage: python3 sizing/pencil.py LOG AC_FILE TOP_HZ} $output]
} -result {1 1}

# make polefit runs benches/pencil.sp on the driver and holds its pair to the fit

cleanupTests
