package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts measure.tcl]

set scripts [file join [file dirname [file dirname [file normalize [info script]]]] scripts]
set cases [file join [file dirname [file normalize [info script]]] cases]

proc run_script {name data} {
    set path [makeFile $data $name.dat]
    set status [catch {exec tclsh [file join $::scripts $name.tcl] $path} output]
    return [list $status $output]
}

# line fit
test line-1 {a straight line has no deviation} {
    format %.6f [measure::line_deviation {0 1 2 3} {0.15 0.35 0.55 0.75}]
} 0.000000

test line-2 {one point off by 3 mV in the middle of five} {
    # The fit spreads the 3 mV: the middle point sits 2.4 mV from the line
    format %.4f [measure::line_deviation {0 1 2 3 4} {0 1 2.003 3 4}]
} 0.0024

test line-3 {the larger of two unequal outliers wins in either order} {
    list [format %.5f [measure::line_deviation {0 1 2 3 4 5 6} {0 1.003 2 3 4 5.001 6}]] \
         [format %.5f [measure::line_deviation {0 1 2 3 4 5 6} {0 1.001 2 3 4 5.003 6}]]
} {0.00214 0.00214}

test line-4 {a bow is measured by its size, not its sign} {
    list [format %.5f [measure::line_deviation {0 1 2} {0 1.001 2}]] \
         [format %.5f [measure::line_deviation {0 1 2} {0 0.999 2}]]
} {0.00067 0.00067}

test line-5 {two points are refused} -body {
    measure::line_deviation {0 1} {0 1}
} -returnCodes error -match glob -result {*three points*}

test line-6 {script prints millivolts} {
    run_script linefit "# charge drop\n0 0.15\n0.5 0.386\n1 0.62\n"
} {0 {range0_deviation_mv = 0.6667}}

test line-7 {script fails on a garbled row} -body {
    run_script linefit "0 0.15\n0.5 nan?\n1 0.62\n"
} -match glob -result {1 *not a number*}

test line-8 {script fails on a missing file} -body {
    catch {exec tclsh [file join $scripts linefit.tcl] [file join [temporaryDirectory] absent.dat]} output
} -result 1

test line-9 {script fails on a short row} -body {
    run_script linefit "0 0.15\n0.5\n1 0.62\n"
} -match glob -result {1 *expected 2 columns*}

# gain ratios
proc nominal_rows {scale} {
    # scale: per-range gain factors applied to the nominal slopes
    set rows {}
    foreach range {0 1 2 3} factor $scale {
        set slope [expr {0.5 * pow(0.25, $range) * 0.9375 * $factor}]
        foreach charge {0.2 0.8} {
            lappend rows [list $range [expr {$charge * pow(4, $range)}] [expr {0.15 + $slope * $charge * pow(4, $range)}]]
        }
    }
    return $rows
}

test ratio-1 {nominal shares give no error} {
    lmap error [measure::ratio_errors [nominal_rows {1 1 1 1}]] {format %.4f $error}
} {0.0000 0.0000 0.0000}

test ratio-2 {a range 3 per cent high is plus three, others untouched} {
    lmap error [measure::ratio_errors [nominal_rows {1 1 1.03 1}]] {format %.4f $error}
} {0.0000 3.0000 0.0000}

test ratio-3 {a low range-0 gain moves every ratio up} {
    lmap error [measure::ratio_errors [nominal_rows {0.98 1 1 1}]] {format %.3f $error}
} {2.041 2.041 2.041}

test ratio-4 {a factor of two in range 1 reads as one hundred per cent} {
    format %.1f [lindex [measure::ratio_errors [nominal_rows {1 2 1 1}]] 0]
} 100.0

test ratio-5 {a swapped range reads far off} {
    set rows [nominal_rows {1 1 1 1}]
    # label range 2's points as range 3 and the reverse
    set swapped [lmap row $rows {
        lassign $row range charge drop
        list [dict get {0 0 1 1 2 3 3 2} $range] $charge $drop
    }]
    lmap error [measure::ratio_errors $swapped] {format %.0f $error}
} {0 -75 300}

test ratio-6 {a range with one point is refused} -body {
    measure::ratio_errors [lrange [nominal_rows {1 1 1 1}] 0 end-1]
} -returnCodes error -match glob -result {*two points*}

test ratio-7 {a range outside 0 to 3 is refused} -body {
    measure::ratio_errors [concat [nominal_rows {1 1 1 1}] {{4 1 0.2}}]
} -returnCodes error -match glob -result {*not 0 to 3*}

test ratio-8 {script prints three figures} {
    set text [join [lmap row [nominal_rows {1 1.01 1 0.99}] {join $row " "}] \n]
    run_script ratios $text
} {0 {ratio1_error_pct = 1.0000
ratio2_error_pct = 0.0000
ratio3_error_pct = -1.0000}}

test ratio-9 {script fails on an empty file} -body {
    run_script ratios "# nothing\n"
} -match glob -result {1 *no data*}

# window classification
test window-1 {nominal drops by range} {
    lmap range {0 1 2 3} {format %.5f [measure::nominal_drop $range 0]}
} {0.15000 0.03750 0.00937 0.00234}

test window-2 {seams fall where range 0 reaches 600 mV} {
    list [measure::expected_range 0.0] [measure::expected_range 0.95] \
         [measure::expected_range 0.97] [measure::expected_range 4.7] \
         [measure::expected_range 4.9] [measure::expected_range 20.1] \
         [measure::expected_range 20.3] [measure::expected_range 77]
} {0 0 1 1 2 2 3 3}

test window-3 {a good window has no fault} {
    measure::window_faults 2.0 1 [measure::nominal_drop 1 2.0]
} {}

test window-4 {a wrong range code is a fault} {
    measure::window_faults 2.0 2 [measure::nominal_drop 1 2.0]
} {{range code 2, expected 1}}

test window-5 {the mantissa limit is 20 per cent both ways} {
    set nominal [measure::nominal_drop 0 0]
    list [llength [measure::window_faults 0 0 [expr {$nominal * 1.19}]]] \
         [llength [measure::window_faults 0 0 [expr {$nominal * 1.21}]]] \
         [llength [measure::window_faults 0 0 [expr {$nominal * 0.81}]]] \
         [llength [measure::window_faults 0 0 [expr {$nominal * 0.79}]]]
} {0 1 0 1}

test window-6 {a drop read with the wrong sign is a fault} {
    llength [measure::window_faults 0 0 -0.15]
} 1

test window-7 {script counts bad windows} {
    run_script windows "0 0 0.150\n0 0 0.300\n2.0 1 [measure::nominal_drop 1 2.0]\n50 2 0.4\n"
} {0 {window 1 at 0.000 pC: mantissa drop 300.0 mV, expected 150.0 mV
window 3 at 50.000 pC: range code 2, expected 3
windows_read = 4
bad_windows = 2}}

test window-8 {script fails on a garbled code} -body {
    run_script windows "0 zero 0.150\n"
} -match glob -result {1 *not a number*}

cleanupTests
