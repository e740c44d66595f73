source [file join [file dirname [file normalize [info script]]] common.tcl]

# STACK DATA
test stack-lateral-met2 "met2 gap: two 0.030 um liners of K 3.5 in series with K 4.2" -match relative -body {
    fingercap::lateralPermittivity met2 0.14
} -result [list [expr {0.14 / (0.06 / 3.5 + 0.08 / 4.2)}] 1e-12]

test stack-lateral-met3 "met3 gap is all NILD5" -match relative -body {
    fingercap::lateralPermittivity met3 0.3
} -result {4.1 1e-12}

test stack-vertical-met2 "oxide column under met2" -match relative -body {
    fingercap::verticalPermittivity 2.0061
} -result [list [expr {2.0061 / (0.9361 / 3.9 + 0.075 / 7.3 + 0.365 / 4.05 + 0.63 / 4.5)}] 1e-12]

test stack-vertical-oxide "column within the field oxide is K 3.9" -match relative -body {
    fingercap::verticalPermittivity 0.5
} -result {3.9 1e-12}

# AGAINST MAGIC
# Magic's extraction of the met2 combs of 16 and 32 fingers (W = S = G =
# 0.14 um, L = 15 um, bus 0.28 um), from make combs, in fF
foreach {count Cs plate} {16 25.823 1.434 32 53.350 2.299} {
    set geometry [list N $count W 0.14 S 0.14 L 15.0 G 0.14 bus 0.28 layer met2]
    test stack-magic-Cs-N$count "Cs of the $count-finger comb within 10% of Magic" -match relative -body {
        dict get [fingercap::stack $geometry] Cs
    } -result [list $Cs 0.10]
    test stack-magic-plate-N$count "plate to substrate of the $count-finger comb within 10% of Magic" -match relative -body {
        dict get [fingercap::stack $geometry] C1
    } -result [list $plate 0.10]
}

# PLATES
test stack-even "even N gives equal C1 and C2" -body {
    set result [fingercap::stack {N 32 W 0.14 S 0.14 L 15 layer met2}]
    expr {[dict get $result C1] == [dict get $result C2]}
} -result 1

test stack-odd "odd N gives unequal C1 and C2, in the ratio of the finger counts" -match relative -body {
    set result [fingercap::stack {N 31 W 0.14 S 0.14 L 15 layer met2}]
    expr {[dict get $result C1] / [dict get $result C2]}
} -result {1.0666666666666667 1e-12}

test stack-defaults "G defaults to S and bus to 2W" -body {
    expr {[fingercap::stack {N 8 W 0.14 S 0.14 L 10 layer met2}]
        eq [fingercap::stack {N 8 W 0.14 S 0.14 L 10 G 0.14 bus 0.28 layer met2}]}
} -result 1

test stack-resistance "eq. 14 with the met2 sheet resistance" -match relative -body {
    dict get [fingercap::stack {N 32 W 0.14 S 0.14 L 15 layer met2}] R
} -result [list [expr {4.0 / 3.0 * 15 * 0.125 / (32 * 0.14)}] 1e-12]

test stack-higher "a higher layer has less capacitance to the substrate per area" -body {
    set low [fingercap::stack {N 16 W 0.3 S 0.3 L 15 layer met2}]
    set high [fingercap::stack {N 16 W 0.3 S 0.3 L 15 layer met4}]
    expr {[dict get $high C1] < [dict get $low C1]}
} -result 1

# DIMENSION CHECKS
foreach {name geometry pattern} {
    missing-layer {N 32 W 0.14 S 0.14 L 15} {*dimension layer is missing*}
    unknown-layer {N 32 W 0.14 S 0.14 L 15 layer met9} {*layer must be one of*}
    missing-L {N 32 W 0.14 S 0.14 layer met2} {*dimension L is missing*}
    garbled-W {N 32 W 0.14.1 S 0.14 L 15 layer met2} {*dimension W is not a positive number*}
    zero-G {N 32 W 0.14 S 0.14 L 15 G 0 layer met2} {*dimension G is not a positive number*}
    text-bus {N 32 W 0.14 S 0.14 L 15 bus wide layer met2} {*dimension bus is not a positive number*}
    text-N {N many W 0.14 S 0.14 L 15 layer met2} {*N must be an integer of 2 or more*}
    misspelt {N 32 W 0.14 S 0.14 length 15 layer met2} {*unknown dimension "length"*}
} {
    test stack-refuses-$name "stack mode fails on $name" -body {
        fingercap::stack $geometry
    } -returnCodes error -match glob -result $pattern
}

cleanupTests
