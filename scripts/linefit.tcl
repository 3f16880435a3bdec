# Range-0 deviation from its best-fit line; rows: charge_pc drop_v
source [file join [file dirname [info script]] measure.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh linefit.tcl DATA"
    exit 2
}
if {[catch {
    set xs {}; set ys {}
    foreach row [measure::read_table [lindex $argv 0] 2] {
        lappend xs [lindex $row 0]
        lappend ys [lindex $row 1]
    }
    set deviation [measure::line_deviation $xs $ys]
} message]} {
    puts stderr "linefit: $message"
    exit 1
}
puts [format "range0_deviation_mv = %.4f" [expr {1e3 * $deviation}]]
