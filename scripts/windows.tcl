# Channel windows against the nominal shares; rows: charge_pc code drop_v
source [file join [file dirname [info script]] measure.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh windows.tcl DATA"
    exit 2
}
if {[catch {
    set bad 0
    set index 0
    foreach row [measure::read_table [lindex $argv 0] 3] {
        lassign $row charge code drop
        set faults [measure::window_faults $charge $code $drop]
        if {[llength $faults]} {
            incr bad
            puts [format "window %d at %.3f pC: %s" $index $charge [join $faults ", "]]
        }
        incr index
    }
} message]} {
    puts stderr "windows: $message"
    exit 1
}
puts "windows_read = $index"
puts "bad_windows = $bad"
