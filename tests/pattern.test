package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require goad

# centroids in the descriptions are worked out by hand in finger and row pitches,
# with finger centres at column + 0.5 and row + 0.5

# parse
test pattern-1.1 {two rows} -body {
    goad::pattern::parse ABBA/BAAB
} -result {{A B B A} {B A A B}}

test pattern-1.2 {repeated words} -body {
    goad::pattern::parse "Bx2 A Bx2"
} -result {{B B A B B}}

test pattern-1.3 {one row of six} -body {
    goad::pattern::parse BABBAB
} -result {{B A B B A B}}

test pattern-1.4 {blanks around the row break} -body {
    goad::pattern::parse "ABBA / BAAB"
} -result {{A B B A} {B A A B}}

test pattern-1.5 {a repeat of a whole word} -body {
    goad::pattern::parse ABx2
} -result {{A B A B}}

test pattern-1.6 {a two-digit repeat} -body {
    llength [lindex [goad::pattern::parse Ax10] 0]
} -result 10

test pattern-1.8 {a lone xN word repeats the word before it} -body {
    goad::pattern::parse "A B x4"
} -result {{A B B B B}}

test pattern-1.9 {a lone xN word repeats a whole word} -body {
    goad::pattern::parse "AB x2"
} -result {{A B A B}}

test pattern-1.10 {a lone xN word with nothing before it} -body {
    goad::pattern::parse "x4 A"
} -returnCodes error -result {goad: pattern 'x4 A' repeats nothing with 'x4'}

test pattern-1.11 {a lone xN word after a repeated word} -body {
    goad::pattern::parse "Ax2 x2"
} -returnCodes error -result {goad: pattern 'Ax2 x2' repeats nothing with 'x2'}

test pattern-1.7 {a repeat with a leading zero is ten or refused, never eight} -body {
    if {[catch {goad::pattern::parse Ax010} result]} {
        string match "goad: *" $result
    } else {
        expr {[llength [lindex $result 0]] == 10}
    }
} -result 1

# garbled patterns
test pattern-2.1 {lower case} -body {
    goad::pattern::parse abba
} -returnCodes error -result {goad: pattern 'abba' has a garbled word 'abba'}

test pattern-2.2 {a digit inside a word} -body {
    goad::pattern::parse AB2
} -returnCodes error -result {goad: pattern 'AB2' has a garbled word 'AB2'}

test pattern-2.3 {a repeat without a count} -body {
    goad::pattern::parse "A Bx"
} -returnCodes error -result {goad: pattern 'A Bx' has a garbled word 'Bx'}

test pattern-2.4 {zero repeats} -body {
    goad::pattern::parse Ax0
} -returnCodes error -result {goad: pattern 'Ax0' repeats 'A' zero times}

test pattern-2.5 {empty text} -body {
    goad::pattern::parse ""
} -returnCodes error -result {goad: empty pattern}

test pattern-2.6 {blank text} -body {
    goad::pattern::parse "   "
} -returnCodes error -result {goad: empty pattern}

test pattern-2.7 {rows of unequal length} -body {
    goad::pattern::parse AB/ABB
} -returnCodes error -result {goad: rows of pattern 'AB/ABB' differ in length}

test pattern-2.8 {an empty row between two} -body {
    goad::pattern::parse AB//BA
} -returnCodes error -result {goad: pattern 'AB//BA' has an empty row}

test pattern-2.9 {a trailing row break} -body {
    goad::pattern::parse AB/
} -returnCodes error -result {goad: pattern 'AB/' has an empty row}

test pattern-2.10 {punctuation between letters} -body {
    goad::pattern::parse A-B
} -returnCodes error -result {goad: pattern 'A-B' has a garbled word 'A-B'}

# census, count and centroid
test pattern-3.1 {census of one row} -body {
    goad::pattern::census [goad::pattern::parse AB]
} -result {A {1 0.5 0.5} B {1 1.5 0.5}}

test pattern-3.2 {count of A in two rows} -body {
    goad::pattern::count [goad::pattern::parse ABBA/BAAB] A
} -result 4

test pattern-3.3 {count of an absent letter} -body {
    goad::pattern::count [goad::pattern::parse ABBA] C
} -result 0

test pattern-3.4 {centroid of A in BABBAB is (1.5 + 4.5) / 2} -body {
    goad::pattern::centroid [goad::pattern::parse BABBAB] A
} -result {3.0 0.5}

test pattern-3.5 {centroid of A in ABBA/BAAB} -body {
    goad::pattern::centroid [goad::pattern::parse ABBA/BAAB] A
} -result {2.0 1.0}

test pattern-3.6 {centroid of an absent letter} -body {
    goad::pattern::centroid [goad::pattern::parse ABBA] C
} -returnCodes error -result {goad: device C is not in the pattern}

# pair: equal counts and one centroid
test pattern-4.1 {ABBA: A and B both at x 2.0} -body {
    goad::pattern::check ABBA pair
} -result {{A B B A}}

test pattern-4.2 {ABBA/BAAB: A and B both at (2.0, 1.0)} -body {
    goad::pattern::check ABBA/BAAB pair
} -result {{A B B A} {B A A B}}

test pattern-4.3 {AB/BA: A and B both at (1.0, 1.0)} -body {
    goad::pattern::check AB/BA pair
} -result {{A B} {B A}}

test pattern-4.4 {ABBB: one A against three B} -body {
    goad::pattern::check ABBB pair
} -returnCodes error -result {goad: unbalanced pattern 'ABBB': 1 A and 3 B}

test pattern-4.5 {ABBAB: one B past ABBA} -body {
    goad::pattern::check ABBAB pair
} -returnCodes error -result {goad: unbalanced pattern 'ABBAB': 2 A and 3 B}

test pattern-4.6 {ABAB: A at x 1.5, B at x 2.5} -body {
    goad::pattern::check ABAB pair
} -returnCodes error -result {goad: unbalanced pattern 'ABAB': centroid of A at (1.5, 0.5) and of B at (2.5, 0.5)}

test pattern-4.7 {AABB/AABB is unbalanced: A at x 1.0, B at x 3.0} -body {
    goad::pattern::check AABB/AABB pair
} -returnCodes error -result {goad: unbalanced pattern 'AABB/AABB': centroid of A at (1.0, 1.0) and of B at (3.0, 1.0)}

test pattern-4.8 {AABB: A left of B} -body {
    goad::pattern::check AABB pair
} -returnCodes error -result {goad: unbalanced pattern 'AABB': centroid of A at (1.0, 0.5) and of B at (3.0, 0.5)}

test pattern-4.9 {BBAA: B left of A} -body {
    goad::pattern::check BBAA pair
} -returnCodes error -result {goad: unbalanced pattern 'BBAA': centroid of A at (3.0, 0.5) and of B at (1.0, 0.5)}

test pattern-4.10 {AAAA/BBBB: A row above the B row} -body {
    goad::pattern::check AAAA/BBBB pair
} -returnCodes error -result {goad: unbalanced pattern 'AAAA/BBBB': centroid of A at (2.0, 0.5) and of B at (2.0, 1.5)}

test pattern-4.11 {BBBB/AAAA: B row above the A row} -body {
    goad::pattern::check BBBB/AAAA pair
} -returnCodes error -result {goad: unbalanced pattern 'BBBB/AAAA': centroid of A at (2.0, 1.5) and of B at (2.0, 0.5)}

# mirror: a whole ratio of B to A and one centroid
test pattern-5.1 {BABBAB: 1 to 2, both at x 3.0} -body {
    goad::pattern::check BABBAB mirror
} -result {{B A B B A B}}

test pattern-5.2 {Bx2 A Bx2: 1 to 4, both at x 2.5} -body {
    goad::pattern::check "Bx2 A Bx2" mirror
} -result {{B B A B B}}

test pattern-5.3 {ABBA: 1 to 1} -body {
    goad::pattern::check ABBA mirror
} -result {{A B B A}}

test pattern-5.4 {ABBBA: 2 to 3 is no whole ratio, although both sit at x 2.5} -body {
    goad::pattern::check ABBBA mirror
} -returnCodes error -result {goad: unbalanced pattern 'ABBBA': 3 B is no whole multiple of 2 A}

test pattern-5.5 {BABBBAB: one B past BABBAB} -body {
    goad::pattern::check BABBBAB mirror
} -returnCodes error -result {goad: unbalanced pattern 'BABBBAB': 5 B is no whole multiple of 2 A}

test pattern-5.6 {AB BBB: 1 to 4, A at x 0.5 left of B at x 3.0} -body {
    goad::pattern::check "AB BBB" mirror
} -returnCodes error -result {goad: unbalanced pattern 'AB BBB': centroid of A at (0.5, 0.5) and of B at (3.0, 0.5)}

test pattern-5.7 {BBBA: 1 to 3, A at x 3.5 right of B at x 1.5} -body {
    goad::pattern::check BBBA mirror
} -returnCodes error -result {goad: unbalanced pattern 'BBBA': centroid of A at (3.5, 0.5) and of B at (1.5, 0.5)}

test pattern-5.8 {ABBB: 1 to 3, A at x 0.5 left of B at x 2.5} -body {
    goad::pattern::check ABBB mirror
} -returnCodes error -result {goad: unbalanced pattern 'ABBB': centroid of A at (0.5, 0.5) and of B at (2.5, 0.5)}

# devices other than exactly A and B
test pattern-6.1 {three devices in a pair} -body {
    goad::pattern::check ABCCBA pair
} -returnCodes error -result {goad: pattern 'ABCCBA' must hold exactly the devices A and B, not A, B, C}

test pattern-6.2 {three devices in a mirror} -body {
    goad::pattern::check ABCCBA mirror
} -returnCodes error -result {goad: pattern 'ABCCBA' must hold exactly the devices A and B, not A, B, C}

test pattern-6.3 {A alone} -body {
    goad::pattern::check AAAA mirror
} -returnCodes error -result {goad: pattern 'AAAA' must hold exactly the devices A and B, not A}

test pattern-6.4 {B and C without A} -body {
    goad::pattern::check BCCB pair
} -returnCodes error -result {goad: pattern 'BCCB' must hold exactly the devices A and B, not B, C}

test pattern-6.5 {an unknown pattern kind} -body {
    goad::pattern::check ABBA ladder
} -returnCodes error -result {goad: no pattern kind 'ladder'}

test pattern-6.6 {a garbled pattern fails the check too} -body {
    goad::pattern::check AB/ABB pair
} -returnCodes error -result {goad: rows of pattern 'AB/ABB' differ in length}

cleanupTests
