source [file join [file dirname [file normalize [info script]]] common.tcl]

test ellipk-symmetric "K(k)/K(k') is 1 at k = 1/sqrt(2)" -match relative -body {
    fingercap::modulusRatio [expr {1.0 / sqrt(2.0)}]
} -result {1.0 1e-12}

test ellipk-zero "K(0) is pi/2" -match relative -body {
    fingercap::ellipk 0.0
} -result [list [expr {acos(-1.0) / 2.0}] 1e-14]

# Tabulated K at modular angles of 30 and 80 degrees
test ellipk-half "K(0.5)" -match relative -body {
    fingercap::ellipk 0.5
} -result {1.685750354812596 1e-12}

test ellipk-steep "K(sin 80 deg)" -match relative -body {
    fingercap::ellipk [expr {sin(80.0 * acos(-1.0) / 180.0)}]
} -result {3.153385251887839 1e-12}

test ellipk-reciprocal "K(k)/K(k') inverts when k and k' swap" -match relative -body {
    expr {[fingercap::modulusRatio 0.3] * [fingercap::modulusRatio [expr {sqrt(1.0 - 0.09)}]]}
} -result {1.0 1e-12}

test ellipk-one "k = 1 is refused" -body {
    fingercap::ellipk 1.0
} -returnCodes error -match glob -result {*modulus must be in*}

test ellipk-garbled "a garbled modulus is refused" -body {
    fingercap::ellipk 0.5x
} -returnCodes error -match glob -result {*modulus must be in*}

cleanupTests
