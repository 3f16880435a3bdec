package require tcltest 2.5
namespace import tcltest::*
set scripts [file join [file dirname [file dirname [file normalize [info script]]]] scripts]
source [file join $scripts boundary.tcl]

# Synthetic boundary run: pedestal 150 mV on range 0 and 37.5 mV on range 1,
# bank A 0.5 V/pC and bank B 0.55 V/pC on range 0, a quarter of that on range 1.
proc synthetic {{changes {}}} {
    set gain {A 0.5 B 0.55}
    set rows {}
    for {set window 1} {$window <= 22} {incr window} {
        set bank [boundary::bank $window]
        set charge($window) 0.0
    }
    foreach {window q} {3 0.4 4 0.4 6 0.4 7 0.4 9 0.4 10 0.4 12 0.4 15 0.4} {
        set charge($window) $q
    }
    foreach {window q} {18 3.5 19 3.5 20 3.5 21 3.5} {
        set big($window) $q
    }
    foreach {window q} $changes {
        set charge($window) $q
    }
    for {set window 1} {$window <= 22} {incr window} {
        set g [dict get $gain [boundary::bank $window]]
        set q1 [expr {[info exists big($window)] ? $big($window) : $charge($window)}]
        lappend rows [list $window 0 [expr {0.15 + $g * $charge($window)}]]
        lappend rows [list $window 1 [expr {0.0375 + $g / 4.0 * $q1}]]
    }
    return $rows
}

proc rounded {pairs} {
    set out {}
    foreach {name value} $pairs {
        lappend out $name [format %.3f $value]
    }
    return $out
}

test boundary-1 {every case whole gives zero error} {
    rounded [boundary::errors [synthetic] 0.4 3.5]
} {straddle_ab 0.000 straddle_ba 0.000 early_a 0.000 early_b 0.000 straddle_ab_range1 0.000}

test boundary-2 {0.1 pC missing from the A side of a straddle is -12.5%} {
    dict get [rounded [boundary::errors [synthetic {6 0.3}] 0.4 3.5]] straddle_ab
} -12.500

test boundary-3 {each window is scaled by its own bank's gain} {
    # the B window of the second straddle carries extra charge, seen only there
    rounded [boundary::errors [synthetic {9 0.5}] 0.4 3.5]
} {straddle_ab 0.000 straddle_ba 12.500 early_a 0.000 early_b 0.000 straddle_ab_range1 0.000}

test boundary-4 {charge spilled into the next window still counts} {
    dict get [rounded [boundary::errors [synthetic {12 0.3 13 0.1}] 0.4 3.5]] early_a
} 0.000

test boundary-5 {a straddle carrying twice its pulse reads +100%} {
    dict get [rounded [boundary::errors [synthetic {6 0.8 7 0.8}] 0.4 3.5]] straddle_ab
} 100.000

test boundary-6 {a missing window fails} -body {
    set rows {}
    foreach row [synthetic] {
        if {[lindex $row 0] != 21} {
            lappend rows $row
        }
    }
    boundary::errors $rows 0.4 3.5
} -returnCodes error -match glob -result {*window 21*}

test boundary-7 {a reference with no signal fails} -body {
    boundary::errors [synthetic {4 0.0}] 0.4 3.5
} -returnCodes error -match glob -result {*no gain*}

test boundary-8 {the script fails on a garbled file} -body {
    set path [makeFile "1 0 0.15\n1 x 0.2\n" garbled.dat]
    exec tclsh [file join $::scripts boundary.tcl] $path 0.4 3.5
} -returnCodes error -match glob -result {*not a number*}

test boundary-9 {the script prints one figure a case} {
    set path [makeFile [join [synthetic] \n] whole.dat]
    set out [exec tclsh [file join $::scripts boundary.tcl] $path 0.4 3.5]
    llength [regexp -all -inline {charge_error_pct = } $out]
} 5

cleanupTests
