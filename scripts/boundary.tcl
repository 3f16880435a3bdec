# Charge held by two windows around a boundary, against the pulse; rows: window range drop_v
source [file join [file dirname [info script]] measure.tcl]

namespace eval boundary {
    # Window layout of the boundary bench: even windows are bank A.
    # Empty windows give the pedestals, single windows the gains.
    variable empty {A 2 B 1}
    variable reference {0 {A 4 B 3} 1 {A 18 B 19}}
    # name, range, the two windows, pulse charge as a multiple of q0 or q1
    variable cases {
        straddle_ab 0 {6 7} 2
        straddle_ba 0 {9 10} 2
        early_a 0 {12 13} 1
        early_b 0 {15 16} 1
        straddle_ab_range1 1 {20 21} 2
    }
}

proc boundary::bank {window} {
    return [expr {$window % 2 == 0 ? "A" : "B"}]
}

proc boundary::drops {rows} {
    set drops [dict create]
    foreach row $rows {
        lassign $row window range drop
        if {$window != int($window) || $range != int($range)} {
            error "window '$window' or range '$range' is not a whole number"
        }
        dict set drops [expr {int($window)}],[expr {int($range)}] $drop
    }
    return $drops
}

proc boundary::drop {drops window range} {
    if {![dict exists $drops $window,$range]} {
        error "no reading of window $window on range $range"
    }
    return [dict get $drops $window,$range]
}

# Relative error of the charge that the two windows of each case hold,
# against the pulse, as {name error} pairs in percent
proc boundary::errors {rows q0 q1} {
    variable empty
    variable reference
    variable cases
    if {$q0 <= 0 || $q1 <= 0} {
        error "pulse charges must be positive"
    }
    set drops [drops $rows]
    set charge [dict create 0 $q0 1 $q1]
    foreach range {0 1} {
        foreach bank {A B} {
            set pedestal($bank,$range) [drop $drops [dict get $empty $bank] $range]
            set window [dict get $reference $range $bank]
            set gain($bank,$range) [expr {([drop $drops $window $range] - $pedestal($bank,$range)) / [dict get $charge $range]}]
            if {$gain($bank,$range) <= 0} {
                error "bank $bank has no gain on range $range"
            }
        }
    }
    set result {}
    foreach {name range windows multiple} $cases {
        set held 0.0
        foreach window $windows {
            set bank [bank $window]
            set held [expr {$held + ([drop $drops $window $range] - $pedestal($bank,$range)) / $gain($bank,$range)}]
        }
        set pulse [expr {$multiple * [dict get $charge $range]}]
        lappend result $name [expr {100.0 * ($held / $pulse - 1.0)}]
    }
    return $result
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh boundary.tcl DATA Q0_PC Q1_PC"
        exit 2
    }
    if {[catch {
        lassign $argv path q0 q1
        set result [boundary::errors [measure::read_table $path 3] $q0 $q1]
    } message]} {
        puts stderr "boundary: $message"
        exit 1
    }
    foreach {name error} $result {
        puts [format "%s: %.4f percent of the pulse" $name $error]
        puts [format "charge_error_pct = %.4f" $error]
    }
}
