package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts measure.tcl]

set scripts [file join [file dirname [file dirname [file normalize [info script]]]] scripts]
set cases [file join [file dirname [file normalize [info script]]] cases]

proc run_script {name data args} {
    set path [makeFile $data $name.dat]
    set status [catch {exec tclsh [file join $::scripts $name.tcl] $path {*}$args} output]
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
proc bank_rows {scale {offset 0.0}} {
    # scale: a gain factor for each range and bank, as {range bank factor}
    # triples; offset: added to every drop of bank 1
    set factor [dict create]
    foreach {range bank value} $scale {
        dict set factor "$range $bank" $value
    }
    set rows {}
    foreach range {0 1 2 3} {
        foreach charge {0.2 0.48 0.76} {
            foreach bank {1 0} {
                set gain 1.0
                if {[dict exists $factor "$range $bank"]} {
                    set gain [dict get $factor "$range $bank"]
                }
                set slope [expr {0.5 * pow(0.25, $range) * $gain / 1.23}]
                set q [expr {$charge * pow(4, $range)}]
                set drop [expr {0.15 + $slope * $q + ($bank == 1 ? $offset : 0.0)}]
                lappend rows [list $range $bank $q $drop]
            }
        }
    }
    return $rows
}

proc percent {errors {digits 4}} {
    lmap error $errors {format %.${digits}f $error}
}

test ratio-1 {nominal shares give no error} {
    percent [measure::ratio_errors [bank_rows {}]]
} {0.0000 0.0000 0.0000}

test ratio-2 {range 2 three per cent high on both banks is plus three, others untouched} {
    percent [measure::ratio_errors [bank_rows {2 0 1.03 2 1 1.03}]]
} {0.0000 3.0000 0.0000}

test ratio-3 {a low range-0 gain moves every ratio up} {
    percent [measure::ratio_errors [bank_rows {0 0 0.98 0 1 0.98}]] 3
} {2.041 2.041 2.041}

test ratio-4 {a factor of two in range 1 reads as one hundred per cent} {
    format %.1f [lindex [measure::ratio_errors [bank_rows {1 0 2 1 1 2}]] 0]
} 100.0

test ratio-5 {a swapped range reads far off} {
    set swapped [lmap row [bank_rows {}] {
        lassign $row range bank charge drop
        list [dict get {0 0 1 1 2 3 3 2} $range] $bank $charge $drop
    }]
    percent [measure::ratio_errors $swapped] 0
} {0 -75 300}

test ratio-6 {an offset between the banks does not enter the slopes} {
    percent [measure::ratio_errors [bank_rows {} 0.02]]
} {0.0000 0.0000 0.0000}

test ratio-7 {the worse bank wins whichever bank it is} {
    list [percent [measure::ratio_errors [bank_rows {1 0 1.02 1 1 0.97}]] 2] \
         [percent [measure::ratio_errors [bank_rows {1 0 0.97 1 1 1.02}]] 2] \
         [percent [measure::ratio_errors [bank_rows {3 0 1.03 3 1 0.98}]] 2] \
         [percent [measure::ratio_errors [bank_rows {3 0 0.98 3 1 1.03}]] 2]
} {{-3.00 0.00 0.00} {-3.00 0.00 0.00} {0.00 0.00 3.00} {0.00 0.00 3.00}}

test ratio-8 {a range-0 gain error on one bank only is seen on that bank} {
    percent [measure::ratio_errors [bank_rows {0 1 1.05}]] 3
} {-4.762 -4.762 -4.762}

test ratio-9 {a drop read with the wrong sign reads as minus two hundred per cent} {
    set flipped [lmap row [bank_rows {}] {
        lassign $row range bank charge drop
        if {$range == 1 && $bank == 0} {
            set drop [expr {0.3 - $drop}]
        }
        list $range $bank $charge $drop
    }]
    percent [measure::ratio_errors $flipped] 0
} {-200 0 0}

test ratio-10 {two charges on a bank are refused} -body {
    measure::ratio_errors [lrange [bank_rows {}] 0 end-1]
} -returnCodes error -match glob -result {*range 3 on bank 0 needs three charges, got 2*}

test ratio-11 {a missing bank is refused} -body {
    measure::ratio_errors [lmap row [bank_rows {}] {
        if {[lindex $row 1] == 1} continue
        set row
    }]
} -returnCodes error -match glob -result {*no points for range 0 on bank 1*}

test ratio-12 {a range outside 0 to 3 or a third bank is refused} -body {
    list [catch {measure::ratio_errors [concat [bank_rows {}] {{4 0 1 0.2}}]} m1] $m1 \
         [catch {measure::ratio_errors [concat [bank_rows {}] {{1 2 1 0.2}}]} m2] $m2
} -result {1 {range '4' is not 0 to 3} 1 {bank '2' is not 0 or 1}}

test ratio-13 {script reads a gain bench table and prints the worse bank} {
    exec tclsh [file join $scripts ratios.tcl] [file join $cases gain_two_banks.dat]
} {ratio1_error_pct = -2.0000
ratio2_error_pct = 1.5000
ratio3_error_pct = -3.0000}

test ratio-14 {script fails on an empty file} -body {
    run_script ratios "# nothing\n"
} -match glob -result {1 *no data*}

test ratio-15 {script fails on a three-column table} -body {
    run_script ratios "0 0.2 0.24\n0 0.5 0.36\n"
} -match glob -result {1 *expected 4 columns*}

test ratio-16 {script fails on a garbled drop} -body {
    run_script ratios "0 0 0.2 0.24\n0 0 0.5 x0.36\n"
} -match glob -result {1 *not a number*}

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

test window-9 {script takes the leading empty windows as ordinary rows} {
    run_script windows "0 0 0.150\n0 0 -0.181\n2.0 1 [measure::nominal_drop 1 2.0]\n" 2
} {0 {window 1 at 0.000 pC: mantissa drop -181.0 mV, expected 150.0 mV
windows_read = 3
bad_windows = 1}}

test window-10 {script fails when a charged window comes before the leading empty ones end} -body {
    run_script windows "0 0 0.150\n0.5 0 0.386\n0 0 0.150\n0 0 0.150\n" 4
} -match glob -result {1 *first 4 windows must be empty*}

test window-11 {script fails when fewer windows are read than must open the file} -body {
    run_script windows "0 0 0.150\n0 0 0.150\n" 4
} -match glob -result {1 *fewer than the 4 empty*}

cleanupTests
