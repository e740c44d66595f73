namespace eval ::fingercap {
    namespace export ellipk modulusRatio paper stack corrected lateralPermittivity verticalPermittivity
    variable pi [expr {acos(-1.0)}]
    variable epsilon0 8.8541878128e-3   ;# fF/um

    # SKY130 STACK
    # bottom and thickness: sky130A.tech extract section, "height" lines (um).
    # ild and liner: SkyWater SKY130 PDK documentation, metal stack figure
    # (NILD3 K=4.5 around met1, NILD4 K=4.2 around met2, NILD5 K=4.1 around
    # met3, NILD6 K=4.0 around met4, conformal NILD3_C and NILD4_C K=3.5,
    # 0.030 um thick, on the met1 and met2 sidewalls).
    # sheet: sky130A.tech extract section, "resist" lines (mohm/sq there, ohm/sq here).
    variable layers {
        met1 {bottom 1.3761 thickness 0.36  ild 4.5 liner 3.5 linerThickness 0.030 sheet 0.125}
        met2 {bottom 2.0061 thickness 0.36  ild 4.2 liner 3.5 linerThickness 0.030 sheet 0.125}
        met3 {bottom 2.7861 thickness 0.845 ild 4.1 liner 4.1 linerThickness 0.0   sheet 0.047}
        met4 {bottom 4.0211 thickness 0.845 ild 4.0 liner 4.0 linerThickness 0.0   sheet 0.047}
    }

    # Dielectric column above the substrate, as {top permittivity}. Heights
    # are from the same two sources: field oxide and PSG (K=3.9) up to the
    # bottom of li, the LINT nitride (K=7.3, 0.075 um), NILD2 (K=4.05) up to
    # met1, then each metal level's own ILD up to the next metal.
    variable column {
        {0.9361 3.9}
        {1.0111 7.3}
        {1.3761 4.05}
        {2.0061 4.5}
        {2.7861 4.2}
        {4.0211 4.1}
        {5.3711 4.0}
    }
}

# ELLIPTIC INTEGRALS

proc fingercap::ellipk {k} {
    variable pi
    if {![string is double -strict $k] || $k < 0.0 || $k >= 1.0} {
        error "fingercap: elliptic modulus must be in \[0, 1): $k"
    }
    set a 1.0
    set b [expr {sqrt(1.0 - $k * $k)}]
    while {abs($a - $b) > 1e-15 * $a} {
        set mean [expr {($a + $b) / 2.0}]
        set b [expr {sqrt($a * $b)}]
        set a $mean
    }
    return [expr {$pi / (2.0 * $a)}]
}

# K(k)/K(k'), with k' = sqrt(1 - k^2)
proc fingercap::modulusRatio {k} {
    set complement [expr {sqrt(1.0 - $k * $k)}]
    return [expr {[ellipk $k] / [ellipk $complement]}]
}

# DIMENSION CHECKS

proc fingercap::Positive {geometry key} {
    if {![dict exists $geometry $key]} {
        error "fingercap: dimension $key is missing"
    }
    set value [dict get $geometry $key]
    if {![string is double -strict $value] || !($value > 0.0) || $value > 1e12} {
        error "fingercap: dimension $key is not a positive number: \"$value\""
    }
    return [expr {double($value)}]
}

proc fingercap::FingerCount {geometry} {
    if {![dict exists $geometry N]} {
        error "fingercap: dimension N is missing"
    }
    set count [dict get $geometry N]
    if {![string is integer -strict $count] || $count < 2} {
        error "fingercap: finger count N must be an integer of 2 or more: \"$count\""
    }
    return [expr {int($count)}]
}

proc fingercap::Known {geometry allowed} {
    if {[catch {dict size $geometry}]} {
        error "fingercap: geometry is not a key-value list: \"$geometry\""
    }
    foreach key [dict keys $geometry] {
        if {$key ni $allowed} {
            error "fingercap: unknown dimension \"$key\" (expected [join $allowed {, }])"
        }
    }
}

# PAPER MODE
# The lumped-element CPW interdigital capacitor model (Int. J. RF and
# Microwave CAE 15, 2005), section II, eqs. 1 to 19. Lengths in um, results
# in fF and ohm. Sg and Rs are optional: without them C1, C2 and R are left
# out of the result.

proc fingercap::paper {geometry} {
    variable pi
    variable epsilon0
    Known $geometry {N W S G L t h er Sg Rs}
    set count [FingerCount $geometry]
    foreach key {W S G L t h er} {
        set $key [Positive $geometry $key]
    }
    if {$er < 1.0} {
        error "fingercap: dimension er must be 1 or more: \"$er\""
    }

    # eq. 1, strip thickness
    set Weff [expr {$W + $t / $pi * (1.0 + log(4.0 * $pi * $W / $t))}]

    # eqs. 3 to 7, three-finger section
    set a [expr {$pi / (4.0 * $h)}]
    set k1 [expr {$Weff / ($Weff + 2.0 * $S)
        * sqrt((1.0 - pow(($Weff + 2.0 * $S) / (3.0 * $Weff + 2.0 * $S), 2))
               / (1.0 - pow($Weff / (3.0 * $Weff + 2.0 * $S), 2)))}]
    set inner [expr {sinh($a * $Weff)}]
    set middle [expr {sinh($a * ($Weff + 2.0 * $S))}]
    set outer [expr {sinh($a * (3.0 * $Weff + 2.0 * $S))}]
    set k2 [expr {$inner / $middle
        * sqrt(($outer * $outer - $middle * $middle) / ($outer * $outer - $inner * $inner))}]
    set q1 [expr {[modulusRatio $k2] / [modulusRatio $k1]}]
    set epsilon3 [expr {1.0 + $q1 * ($er - 1.0) / 2.0}]
    set C3 [expr {4.0 * $epsilon0 * $epsilon3 * [modulusRatio $k1] * $L}]

    # eqs. 8 to 12, periodic section
    set k3 [expr {$Weff / ($Weff + $S)}]
    set sinhW [expr {sinh($a * $Weff)}]
    set sinhWS [expr {sinh($a * ($Weff + $S))}]
    set coshW [expr {cosh($a * $Weff)}]
    set coshWS [expr {cosh($a * ($Weff + $S))}]
    set k4 [expr {$sinhW / $sinhWS
        * sqrt(($coshWS * $coshWS + $sinhWS * $sinhWS) / ($coshW * $coshW + $sinhWS * $sinhWS))}]
    set qN [expr {[modulusRatio $k4] / [modulusRatio $k3]}]
    set epsilonN [expr {1.0 + $qN * ($er - 1.0) / 2.0}]
    set CN [expr {($count - 3) * $epsilon0 * $epsilonN * [modulusRatio $k3] * $L}]

    # open ends
    # The paper takes the CPW open end from Beilenhoff's length extension,
    # (W + 2S)/4, and names a narrow-slot expression for G/(W + 2S) < 0.2
    # without printing it. The length extension is used for every G, so a
    # narrow end gap reads a few percent low (Table V, CAP1 and CAP2).
    set Cend [expr {$count * ($W + 2.0 * $S) / 4.0 * [CpwCapacitance $W $S $h $er]}]

    # eq. 2, or eq. 13 for two fingers
    if {$count == 2} {
        set C3 0.0
        set CN 0.0
        set Cs [expr {$Cend + $L * [CpsCapacitance $Weff $S $h $er]}]
    } elseif {$count == 3} {
        set CN 0.0
        set Cs [expr {$C3 + $Cend}]
    } else {
        set Cs [expr {$C3 + $CN + $Cend}]
    }
    set result [dict create Cs $Cs C3 $C3 CN $CN Cend $Cend Weff $Weff]

    # eq. 14
    if {[dict exists $geometry Rs]} {
        set Rs [Positive $geometry Rs]
        dict set result R [expr {4.0 / 3.0 * $L * $Rs / ($count * $W)}]
    }

    # eqs. 15 to 19, shunts to the coplanar grounds
    if {[dict exists $geometry Sg]} {
        set Sg [Positive $geometry Sg]
        set k5 [expr {sqrt($Sg / ($W + $Sg))}]
        set k6 [expr {sqrt((exp($pi * $W / $h) - 1.0) / (exp($pi * ($W + $Sg) / $h) - 1.0))}]
        set perLength [expr {2.0 * $epsilon0 / [modulusRatio $k5]
            + $epsilon0 * ($er - 1.0) * [modulusRatio $k6]}]
        if {$count % 2} {
            set C1 [expr {2.0 * $perLength * ($L + $G)}]
            set C2 [expr {$C1 / 2.0}]
        } else {
            set C1 [expr {$perLength * ($L + $G)}]
            set C2 $C1
        }
        dict set result C1 $C1
        dict set result C2 $C2
    }
    return $result
}

# CPW on a substrate of height h, per um
proc fingercap::CpwCapacitance {W S h er} {
    variable pi
    variable epsilon0
    set k [expr {$W / ($W + 2.0 * $S)}]
    set kh [expr {sinh($pi * $W / (4.0 * $h)) / sinh($pi * ($W + 2.0 * $S) / (4.0 * $h))}]
    set q [expr {[modulusRatio $kh] / [modulusRatio $k]}]
    set epsilonEff [expr {1.0 + $q * ($er - 1.0) / 2.0}]
    return [expr {4.0 * $epsilon0 * $epsilonEff * [modulusRatio $k]}]
}

# coplanar strips, the dual of the CPW, per um
proc fingercap::CpsCapacitance {W S h er} {
    variable pi
    variable epsilon0
    set k [expr {$S / ($S + 2.0 * $W)}]
    set kh [expr {sinh($pi * $S / (4.0 * $h)) / sinh($pi * ($S + 2.0 * $W) / (4.0 * $h))}]
    return [expr {$epsilon0 / [modulusRatio $k] + $epsilon0 * ($er - 1.0) / 2.0 / [modulusRatio $kh]}]
}

# STACK MODE
# The paper's conformal terms for fingers buried in the back-end oxide of
# SKY130, with a parallel-plate sidewall term for the finger thickness and
# the plates' capacitance to the substrate below. Lengths in um, results in
# fF and ohm. G is the end gap (default S) and bus the width of each plate's
# bus (default 2W). The layer is one metal or two adjacent ones
# ({met1 met2}). On two layers the comb is drawn on both, and each upper
# finger lies over a lower finger of the other plate, as in the kit's m1m2
# finger cells. Those cells also have a side rail of the other plate beside
# each outer finger of the top layer, and rail gives its gap (no rail by
# default).

proc fingercap::stack {geometry} {
    variable epsilon0
    variable layers
    Known $geometry {N W S L G bus layer rail}
    set count [FingerCount $geometry]
    foreach key {W S L} {
        set $key [Positive $geometry $key]
    }
    set G [expr {[dict exists $geometry G] ? [Positive $geometry G] : $S}]
    set bus [expr {[dict exists $geometry bus] ? [Positive $geometry bus] : 2.0 * $W}]
    set levels [Levels $geometry]

    # each layer on its own
    set C3 0.0
    set CN 0.0
    set Cend 0.0
    set conductance 0.0
    foreach layer $levels {
        set lateral [lateralPermittivity $layer $S]
        set t [dict get $layers $layer thickness]
        lassign [Lateral $count $W $S $L $G $t $lateral] layerC3 layerCN layerEnd
        set C3 [expr {$C3 + $layerC3}]
        set CN [expr {$CN + $layerCN}]
        set Cend [expr {$Cend + $layerEnd}]
        set conductance [expr {$conductance + 1.0 / [dict get $layers $layer sheet]}]
    }

    # side rails on the top layer, over the whole finger length
    set Crail 0.0
    if {[dict exists $geometry rail]} {
        set gap [Positive $geometry rail]
        set top [lindex $levels end]
        set lateral [lateralPermittivity $top $gap]
        set t [dict get $layers $top thickness]
        set perLength [expr {$epsilon0 * $lateral * ([modulusRatio [expr {$W / ($W + $gap)}]] + $t / $gap)}]
        set Crail [expr {2.0 * $perLength * ($L + $G)}]
    }

    # upper fingers over the other plate's lower fingers
    # Only the overlap counts, because the lower neighbours of an upper
    # finger belong to its own plate.
    set Cv 0.0
    if {[llength $levels] == 2} {
        lassign $levels lower upper
        set floor [expr {[dict get $layers $lower bottom] + [dict get $layers $lower thickness]}]
        set ceiling [dict get $layers $upper bottom]
        set between [verticalPermittivity $ceiling $floor]
        set Cv [expr {$count * $epsilon0 * $between * $W * $L / ($ceiling - $floor)}]
    }
    set Cs [expr {$C3 + $CN + $Cend + $Crail + $Cv}]

    # plates to substrate
    # The finger pitch is far below the height over the substrate, so the
    # substrate sees the comb as one plate, on the lowest layer. Its area and
    # edge capacitance are shared between the plates in proportion to their
    # fingers.
    set lowest [lindex $levels 0]
    set H [dict get $layers $lowest bottom]
    set t [dict get $layers $lowest thickness]
    set vertical [verticalPermittivity $H]
    set width [expr {$count * $W + ($count - 1) * $S}]
    set height [expr {$L + 2.0 * $G + 2.0 * $bus}]
    set area [expr {$width * $height}]
    set edge [expr {$epsilon0 * $vertical * 1.40 * pow($t / $H, 0.222)}]   ;# Sakurai and Tamaru, per edge
    set ground [expr {$epsilon0 * $vertical * $area / $H + $edge * 2.0 * ($width + $height)}]
    set fingersA [expr {($count + 1) / 2}]
    set C1 [expr {$ground * $fingersA / $count}]
    set C2 [expr {$ground * ($count - $fingersA) / $count}]

    # eq. 14 with the sheet resistance of the layers in parallel
    set R [expr {4.0 / 3.0 * $L / ($conductance * $count * $W)}]

    return [dict create Cs $Cs C3 $C3 CN $CN Cend $Cend Crail $Crail Cv $Cv C1 $C1 C2 $C2 R $R \
        width $width height $height area $area \
        lateralPermittivity [lateralPermittivity [lindex $levels end] $S] verticalPermittivity $vertical]
}

# One metal or two adjacent ones, lowest first
proc fingercap::Levels {geometry} {
    variable layers
    if {![dict exists $geometry layer]} {
        error "fingercap: dimension layer is missing"
    }
    set levels [dict get $geometry layer]
    if {[catch {llength $levels}] || [llength $levels] < 1 || [llength $levels] > 2} {
        error "fingercap: layer must be one metal or two adjacent ones: \"$levels\""
    }
    foreach layer $levels {
        if {![dict exists $layers $layer]} {
            error "fingercap: layer must be one of [join [dict keys $layers] {, }]: \"$layer\""
        }
    }
    if {[llength $levels] == 2} {
        set names [dict keys $layers]
        if {[lsearch -exact $names [lindex $levels 1]] != [lsearch -exact $names [lindex $levels 0]] + 1} {
            error "fingercap: two layers must be adjacent metals, lowest first: \"$levels\""
        }
    }
    return $levels
}

# Finger-to-finger terms of one layer: C3, CN and the open ends
proc fingercap::Lateral {count W S L G t lateral} {
    variable epsilon0
    set k1 [expr {$W / ($W + 2.0 * $S)
        * sqrt((1.0 - pow(($W + 2.0 * $S) / (3.0 * $W + 2.0 * $S), 2))
               / (1.0 - pow($W / (3.0 * $W + 2.0 * $S), 2)))}]
    set k3 [expr {$W / ($W + $S)}]
    set sidewall [expr {$epsilon0 * $lateral * $t / $S}]
    if {$count == 2} {
        set perLength [expr {$epsilon0 * $lateral / [modulusRatio [expr {$S / ($S + 2.0 * $W)}]] + $sidewall}]
        set C3 [expr {$perLength * $L}]
        set CN 0.0
    } else {
        set C3 [expr {(4.0 * $epsilon0 * $lateral * [modulusRatio $k1] + 2.0 * $sidewall) * $L}]
        set CN [expr {($count - 3) * ($epsilon0 * $lateral * [modulusRatio $k3] + $sidewall) * $L}]
    }

    # open ends, each tip facing the other plate's bus across G
    set cpw [expr {4.0 * $epsilon0 * $lateral * [modulusRatio [expr {$W / ($W + 2.0 * $S)}]]}]
    set tip [expr {$epsilon0 * $lateral * $t * $W / $G}]
    set Cend [expr {$count * (($W + 2.0 * $S) / 4.0 * $cpw + $tip)}]
    return [list $C3 $CN $Cend]
}

# SILICON CORRECTION
# Stack mode, like Magic, reads the coupling of minimum-pitch fingers well
# above the kit's measured models of its own m1m2 finger cells. Cs is scaled
# by the mean ratio of the kit's typical model to stack mode over the two
# plain combs among those cells (layout/combs.tcl prints the comparison).
# The plates are left as stack mode gives them.
namespace eval fingercap {
    variable silicon 0.71
}

proc fingercap::corrected {geometry} {
    variable silicon
    set result [stack $geometry]
    foreach key {Cs C3 CN Cend Crail Cv} {
        dict set result $key [expr {$silicon * [dict get $result $key]}]
    }
    return $result
}

# Liners on both sidewalls in series with the ILD across the gap
proc fingercap::lateralPermittivity {layer gap} {
    variable layers
    dict with layers $layer {}
    set liners [expr {2.0 * $linerThickness}]
    if {$liners >= $gap} {
        return $liner
    }
    return [expr {$gap / ($liners / $liner + ($gap - $liners) / $ild)}]
}

# Series combination of the column between two heights
proc fingercap::verticalPermittivity {height {floor 0.0}} {
    variable column
    set base 0.0
    set sum 0.0
    foreach level $column {
        lassign $level top permittivity
        set top [expr {min($top, $height)}]
        set bottom [expr {max($base, $floor)}]
        if {$top > $bottom} {
            set sum [expr {$sum + ($top - $bottom) / $permittivity}]
        }
        set base [expr {max($base, $top)}]
    }
    return [expr {($height - $floor) / $sum}]
}
