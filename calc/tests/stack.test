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
# Magic's extraction of the met2 combs of 24 and 48 fingers (W = S = G =
# 0.14 um, L = 15 um, bus 0.28 um), from make combs, in fF
foreach {count Cs plate} {24 39.586 1.866 48 80.877 3.164} {
    set geometry [list N $count W 0.14 S 0.14 L 15.0 G 0.14 bus 0.28 layer met2]
    test stack-magic-Cs-N$count "Cs of the $count-finger comb within 10% of Magic" -match relative -body {
        dict get [fingercap::stack $geometry] Cs
    } -result [list $Cs 0.10]
    test stack-magic-plate-N$count "plate to substrate of the $count-finger comb within 10% of Magic" -match relative -body {
        dict get [fingercap::stack $geometry] C1
    } -result [list $plate 0.10]
}

# TWO LAYERS
set single {N 28 W 0.14 S 0.14 L 6.92 G 0.14 bus 0.32}

test stack-between "met1 top to met2 bottom is all K 4.5" -match relative -body {
    fingercap::verticalPermittivity 2.0061 1.7361
} -result {4.5 1e-12}

test stack-two-layers "two layers are both combs plus each upper finger over a lower one" -match relative -body {
    set lower [fingercap::stack [dict replace $single layer met1]]
    set upper [fingercap::stack [dict replace $single layer met2]]
    set both [fingercap::stack [dict replace $single layer {met1 met2}]]
    expr {[dict get $both Cs] - [dict get $lower Cs] - [dict get $upper Cs]}
} -result [list [expr {28 * 8.8541878128e-3 * 4.5 * 0.14 * 6.92 / 0.27}] 1e-9]

test stack-two-layers-plates "two layers see the substrate through the lower comb" -body {
    set lower [fingercap::stack [dict replace $single layer met1]]
    set both [fingercap::stack [dict replace $single layer {met1 met2}]]
    expr {[dict get $both C1] == [dict get $lower C1]}
} -result 1

test stack-two-layers-resistance "two layers conduct in parallel" -match relative -body {
    set lower [fingercap::stack [dict replace $single layer met1]]
    set both [fingercap::stack [dict replace $single layer {met1 met2}]]
    expr {[dict get $lower R] / [dict get $both R]}
} -result {2.0 1e-12}

test stack-rail "a side rail at each end of the top layer, over the finger and its end gap" -match relative -body {
    set plain [fingercap::stack [dict replace $single layer {met1 met2}]]
    set railed [fingercap::stack [dict replace $single layer {met1 met2} rail 0.17]]
    expr {[dict get $railed Cs] - [dict get $plain Cs]}
} -result [list [expr {2.0 * 8.8541878128e-3 * [fingercap::lateralPermittivity met2 0.17]
    * ([fingercap::modulusRatio [expr {0.14 / 0.31}]] + 0.36 / 0.17) * 7.06}] 1e-9]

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
    apart {N 32 W 0.14 S 0.14 L 15 layer {met1 met3}} {*two layers must be adjacent metals*}
    reversed {N 32 W 0.14 S 0.14 L 15 layer {met2 met1}} {*two layers must be adjacent metals*}
    three-layers {N 32 W 0.14 S 0.14 L 15 layer {met1 met2 met3}} {*one metal or two adjacent ones*}
    unknown-upper {N 32 W 0.14 S 0.14 L 15 layer {met1 met9}} {*layer must be one of*}
    garbled-rail {N 32 W 0.14 S 0.14 L 15 layer met2 rail 0,17} {*dimension rail is not a positive number*}
} {
    test stack-refuses-$name "stack mode fails on $name" -body {
        fingercap::stack $geometry
    } -returnCodes error -match glob -result $pattern
}

cleanupTests
