# Homrex measurement procedures, shared by the bench post-scripts

namespace eval measure {
    # Nominal channel: range k takes (1/2)(1/4)^k of the current, 15/16 of
    # that reaches its 1 pF cap, and the bias brings 0.32 pC a window.
    variable share {0.5 0.125 0.03125 0.0078125}
    variable integrated_fraction 0.9375
    variable cap_pf 1.0
    variable bias_pc 0.32
    variable window_top_v 0.6
    variable tolerance 0.2
}

# Numbers from a whitespace table; '#' starts a comment. Any other word fails.
proc measure::read_table {path columns} {
    if {![file readable $path]} {
        error "no data file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            error "$path line $number: expected $columns columns, got '$line'"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$path line $number: '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] == 0} {
        error "$path holds no data"
    }
    return $rows
}

# Least-squares line through (x, y): returns {slope intercept}
proc measure::fit_line {xs ys} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} {
        error "a line needs at least two points, got $n"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$n * $sxx - $sx * $sx}]
    if {$denominator == 0} {
        error "all points share one abscissa"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / $denominator}]
    set intercept [expr {($sy - $slope * $sx) / $n}]
    return [list $slope $intercept]
}

# Largest distance of any point from the best-fit line, in the units of y
proc measure::line_deviation {xs ys} {
    if {[llength $xs] < 3} {
        error "a best-fit deviation needs at least three points"
    }
    lassign [fit_line $xs $ys] slope intercept
    set worst 0.0
    foreach x $xs y $ys {
        set residual [expr {abs($y - ($slope * $x + $intercept))}]
        if {$residual > $worst} {
            set worst $residual
        }
    }
    return $worst
}

# Gain ratio errors from rows {range bank charge drop}. Each range's slope is
# fitted on each bank alone, so an offset between the banks cannot enter it,
# and each ratio to range 0 is formed within a bank. For each range the bank
# whose error is larger in size is reported, in percent of the nominal 4^-k.
proc measure::ratio_errors {rows} {
    set points [dict create]
    foreach row $rows {
        lassign $row range bank charge drop
        if {$range != int($range) || $range < 0 || $range > 3} {
            error "range '$range' is not 0 to 3"
        }
        if {$bank != int($bank) || $bank < 0 || $bank > 1} {
            error "bank '$bank' is not 0 or 1"
        }
        dict lappend points "[expr {int($range)}] [expr {int($bank)}]" $charge $drop
    }
    foreach bank {0 1} {
        foreach range {0 1 2 3} {
            if {![dict exists $points "$range $bank"]} {
                error "no points for range $range on bank $bank"
            }
            set charges {}; set drops {}
            foreach {charge drop} [dict get $points "$range $bank"] {
                lappend charges $charge
                lappend drops $drop
            }
            set distinct [llength [lsort -unique -real $charges]]
            if {$distinct < 3} {
                error "range $range on bank $bank needs three charges, got $distinct"
            }
            set slope($range,$bank) [lindex [fit_line $charges $drops] 0]
        }
        if {$slope(0,$bank) == 0} {
            error "range 0 has no gain on bank $bank"
        }
    }
    set errors {}
    foreach range {1 2 3} {
        set worst ""
        foreach bank {0 1} {
            set error [expr {100.0 * ($slope($range,$bank) / $slope(0,$bank) * pow(4, $range) - 1.0)}]
            if {$worst eq "" || abs($error) > abs($worst)} {
                set worst $error
            }
        }
        lappend errors $worst
    }
    return $errors
}

# Nominal drop below reset of range k for an anode charge in pC
proc measure::nominal_drop {range charge} {
    variable share
    variable integrated_fraction
    variable cap_pf
    variable bias_pc
    return [expr {($charge + $bias_pc) * [lindex $share $range] * $integrated_fraction / $cap_pf}]
}

# Finest range whose nominal drop stays inside the window
proc measure::expected_range {charge} {
    variable window_top_v
    foreach range {0 1 2} {
        if {[nominal_drop $range $charge] <= $window_top_v} {
            return $range
        }
    }
    return 3
}

# One window {charge code drop}: a list of faults, empty when good
proc measure::window_faults {charge code drop} {
    variable tolerance
    set faults {}
    set range [expected_range $charge]
    if {$code != $range} {
        lappend faults "range code $code, expected $range"
    }
    set nominal [nominal_drop $range $charge]
    if {abs($drop - $nominal) > $tolerance * $nominal} {
        lappend faults [format "mantissa drop %.1f mV, expected %.1f mV" [expr {1e3 * $drop}] [expr {1e3 * $nominal}]]
    }
    return $faults
}
