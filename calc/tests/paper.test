source [file join [file dirname [file normalize [info script]]] common.tcl]

# TABLE III
# h 600 um, er 12.5, S = W = G = 10 um, t 5 um, L 100 um; Cs by eq. 2 in pF
set tableIII {N 5 0.0331 N 10 0.0658 N 20 0.1313 N 50 0.3276}
foreach {key count reference} $tableIII {
    test paper-table3-N$count "Table III Cs for N = $count within 10%" -match relative -body {
        expr {[dict get [fingercap::paper [list N $count W 10 S 10 G 10 L 100 t 5 h 600 er 12.5]] Cs] / 1000.0}
    } -result [list $reference 0.10]
}

foreach {key count reference} $tableIII {
    set value [expr {[dict get [fingercap::paper [list N $count W 10 S 10 G 10 L 100 t 5 h 600 er 12.5]] Cs] / 1000.0}]
    set deviation [expr {100.0 * ($value / $reference - 1.0)}]
    puts [format "Table III, N = %d: %.4f pF against %.4f pF (%+.2f%%)%s" $count $value $reference $deviation \
        [expr {abs($deviation) > 10.0 ? ", listed miss" : ""}]]
}

# TABLES IV AND V
# Cs by eq. 2 in fF. CAP1 and CAP2 of Table V and CAP1 of Table IV have
# narrow end gaps, where the paper's own open-end expression is not used.
foreach {name geometry reference} {
    table4-cap1 {N 10 W 20 S 4.8 G 4.8 L 254 t 1.5 h 101 er 12.5} 203.3
    table4-cap2 {N 19 W 12 S 4.25 G 4.25 L 340 t 1.5 h 101 er 12.5} 448.1
    table5-cap1 {N 4 W 17 S 3 G 3 L 97 t 3 h 400 er 12.9} 40.4
    table5-cap2 {N 10 W 12 S 2 G 2 L 97 t 3 h 400 er 12.9} 96.4
    table5-cap3 {N 4 W 17 S 3 G 3 L 197 t 3 h 400 er 12.9} 74.8
    table5-cap4 {N 5 W 38 S 25 G 25 L 175 t 5 h 635 er 9.8} 54.8
    table5-cap5 {N 7 W 38 S 25 G 25 L 175 t 5 h 635 er 9.8} 76.5
} {
    test paper-$name "$name Cs within 10%" -match relative -body {
        dict get [fingercap::paper $geometry] Cs
    } -result [list $reference 0.10]
}

# SHUNTS
# Section IV: Sg of 52 um on CAP1 gives C1 = C2 = 9.1 fF, Sg of 125 um on
# CAP4 gives C1 = 27.3 fF.
test paper-shunt-cap1 "even N: C1 for CAP1 with Sg 52 um" -match relative -body {
    dict get [fingercap::paper {N 4 W 17 S 3 G 3 L 97 t 3 h 400 er 12.9 Sg 52}] C1
} -result {9.1 0.02}

test paper-shunt-cap4 "odd N: C1 for CAP4 with Sg 125 um" -match relative -body {
    dict get [fingercap::paper {N 5 W 38 S 25 G 25 L 175 t 5 h 635 er 9.8 Sg 125}] C1
} -result {27.3 0.02}

test paper-odd "odd N gives unequal C1 and C2, C2 = C1/2" -body {
    set result [fingercap::paper {N 5 W 10 S 10 G 10 L 100 t 5 h 600 er 12.5 Sg 50}]
    set C1 [dict get $result C1]
    set C2 [dict get $result C2]
    list [expr {$C1 != $C2}] [expr {abs($C1 - 2.0 * $C2) < 1e-12 * $C1}]
} -result {1 1}

test paper-even "even N gives equal C1 and C2" -body {
    set result [fingercap::paper {N 6 W 10 S 10 G 10 L 100 t 5 h 600 er 12.5 Sg 50}]
    expr {[dict get $result C1] == [dict get $result C2]}
} -result 1

test paper-odd-twice "odd N doubles C1 against the even count" -match relative -body {
    expr {[dict get [fingercap::paper {N 5 W 10 S 10 G 10 L 100 t 5 h 600 er 12.5 Sg 50}] C1]
        / [dict get [fingercap::paper {N 6 W 10 S 10 G 10 L 100 t 5 h 600 er 12.5 Sg 50}] C1]}
} -result {2.0 1e-12}

# OTHER TERMS
test paper-resistance "eq. 14: R = 4/3 L Rs / (N W)" -match relative -body {
    dict get [fingercap::paper {N 5 W 10 S 10 G 10 L 100 t 5 h 600 er 12.5 Rs 0.01}] R
} -result [list [expr {4.0 / 3.0 * 100 * 0.01 / 50.0}] 1e-12]

test paper-two-fingers "eq. 13: two fingers are coplanar strips plus two open ends" -body {
    set result [fingercap::paper {N 2 W 10 S 10 G 10 L 100 t 5 h 600 er 12.5}]
    set Cs [dict get $result Cs]
    set three [dict get [fingercap::paper {N 3 W 10 S 10 G 10 L 100 t 5 h 600 er 12.5}] Cs]
    list [expr {$Cs > [dict get $result Cend]}] [expr {$Cs < $three}]
} -result {1 1}

test paper-length "doubling L doubles Cs less the open ends" -match relative -body {
    set short [fingercap::paper {N 10 W 10 S 10 G 10 L 100 t 5 h 600 er 12.5}]
    set long [fingercap::paper {N 10 W 10 S 10 G 10 L 200 t 5 h 600 er 12.5}]
    expr {[dict get $long Cs] / (2.0 * [dict get $short Cs] - [dict get $short Cend])}
} -result {1.0 1e-12}

# DIMENSION CHECKS
foreach {name geometry pattern} {
    missing-W {N 5 S 10 G 10 L 100 t 5 h 600 er 12.5} {*dimension W is missing*}
    missing-N {W 10 S 10 G 10 L 100 t 5 h 600 er 12.5} {*dimension N is missing*}
    missing-er {N 5 W 10 S 10 G 10 L 100 t 5 h 600} {*dimension er is missing*}
    text-S {N 5 W 10 S ten G 10 L 100 t 5 h 600 er 12.5} {*dimension S is not a positive number*}
    unit-L {N 5 W 10 S 10 G 10 L 100um t 5 h 600 er 12.5} {*dimension L is not a positive number*}
    negative-t {N 5 W 10 S 10 G 10 L 100 t -5 h 600 er 12.5} {*dimension t is not a positive number*}
    zero-h {N 5 W 10 S 10 G 10 L 100 t 5 h 0 er 12.5} {*dimension h is not a positive number*}
    empty-G {N 5 W 10 S 10 G {} L 100 t 5 h 600 er 12.5} {*dimension G is not a positive number*}
    infinite-W {N 5 W Inf S 10 G 10 L 100 t 5 h 600 er 12.5} {*dimension W is not a positive number*}
    notanumber-W {N 5 W NaN S 10 G 10 L 100 t 5 h 600 er 12.5} {*dimension W is not a positive number*}
    low-er {N 5 W 10 S 10 G 10 L 100 t 5 h 600 er 0.5} {*er must be 1 or more*}
    fraction-N {N 4.5 W 10 S 10 G 10 L 100 t 5 h 600 er 12.5} {*N must be an integer of 2 or more*}
    one-N {N 1 W 10 S 10 G 10 L 100 t 5 h 600 er 12.5} {*N must be an integer of 2 or more*}
    garbled-Sg {N 5 W 10 S 10 G 10 L 100 t 5 h 600 er 12.5 Sg 5x} {*dimension Sg is not a positive number*}
    garbled-Rs {N 5 W 10 S 10 G 10 L 100 t 5 h 600 er 12.5 Rs -1} {*dimension Rs is not a positive number*}
    misspelt {N 5 w 10 S 10 G 10 L 100 t 5 h 600 er 12.5} {*unknown dimension "w"*}
    odd-list {N 5 W 10 S} {*not a key-value list*}
} {
    test paper-refuses-$name "paper mode fails on $name" -body {
        fingercap::paper $geometry
    } -returnCodes error -match glob -result $pattern
}

cleanupTests
