source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $testRoot layout combs.tcl]
set cases [file join $testRoot tests cases]

test extract-plates "plate capacitances in both node orders, parallel capacitors summed" -body {
    set result [combs::readExtraction [file join $cases comb_extract_plates.spice]]
    list [format %.4f [dict get $result Cs]] [format %.4f [dict get $result Ca]] [format %.4f [dict get $result Cb]]
} -result {54.9500 2.5000 2.6000}

test extract-units "pF, aF and plain values are read as fF" -body {
    set result [combs::readExtraction [file join $cases comb_extract_picofarad.spice]]
    list [format %.5f [dict get $result Cs]] [format %.5f [dict get $result Ca]] [format %.5f [dict get $result Cb]]
} -result {102.27000 5.35681 5.35681}

test extract-kit-names "plates and substrate named as in the kit's cells" -body {
    set result [combs::readExtraction [file join $cases comb_extract_kit.spice] SUB {C0 C1}]
    list [format %.4f [dict get $result Cs]] [format %.5f [dict get $result Ca]] [format %.5f [dict get $result Cb]]
} -result {10.1752 1.79266 0.49134}

test extract-kit-default-names "the kit's plate names are refused under the default names" -body {
    combs::readExtraction [file join $cases comb_extract_kit.spice]
} -returnCodes error -match glob -result {*not a plate capacitance*}

test extract-missing-plate "a missing plate capacitance fails" -body {
    combs::readExtraction [file join $cases comb_extract_missing_plate.spice]
} -returnCodes error -match glob -result {*no capacitance between b and VSUBS*}

test extract-garbled "a garbled value fails" -body {
    combs::readExtraction [file join $cases comb_extract_garbled.spice]
} -returnCodes error -match glob -result {*unparsed capacitance "53.3.5f"*}

test extract-stray "a capacitor to another node fails" -body {
    combs::readExtraction [file join $cases comb_extract_stray_node.spice]
} -returnCodes error -match glob -result {*not a plate capacitance*}

test extract-no-file "a missing netlist fails" -body {
    combs::readExtraction [file join $cases no_such_netlist.spice]
} -returnCodes error -match glob -result {*no extracted netlist*}

foreach {text value} {2.5f 2.5 3pF 3000.0 1e-15 1.0 47a 0.047} {
    test extract-value-$text "$text in fF" -match relative -body {
        combs::femtofarads $text
    } -result [list $value 1e-12]
}

foreach text {abc 1e 2.5x {} 1.2.3f} {
    test extract-value-garbled-[string map {. _} $text] "\"$text\" is refused" -body {
        combs::femtofarads $text
    } -returnCodes error -match glob -result {*unparsed capacitance*}
}

cleanupTests
