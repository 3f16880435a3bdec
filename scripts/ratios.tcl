# Gain ratio errors of ranges 1 to 3, worse bank; rows: range bank charge_pc drop_v
source [file join [file dirname [info script]] measure.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh ratios.tcl DATA"
    exit 2
}
if {[catch {
    set errors [measure::ratio_errors [measure::read_table [lindex $argv 0] 4]]
} message]} {
    puts stderr "ratios: $message"
    exit 1
}
foreach range {1 2 3} error $errors {
    puts [format "ratio%d_error_pct = %.4f" $range $error]
}
