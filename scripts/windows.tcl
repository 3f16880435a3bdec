# Channel windows against the nominal shares; rows: charge_pc code drop_v.
# An optional count names how many empty windows must open the file: the
# bench reads from the first clock fall with cal_done high, so those rows
# are the windows handed out first after calibration.
source [file join [file dirname [info script]] measure.tcl]

if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh windows.tcl DATA ?LEADING_EMPTY?"
    exit 2
}
set leading 0
if {[llength $argv] == 2} {
    set leading [lindex $argv 1]
    if {![string is integer -strict $leading] || $leading < 0} {
        puts stderr "windows: leading empty count '$leading' is not a count"
        exit 2
    }
}
if {[catch {
    set rows [measure::read_table [lindex $argv 0] 3]
    if {[llength $rows] < $leading} {
        error "[llength $rows] windows read, fewer than the $leading empty ones that must open the file"
    }
    foreach row [lrange $rows 0 [expr {$leading - 1}]] {
        if {[lindex $row 0] != 0} {
            error "the first $leading windows must be empty, one carries [lindex $row 0] pC"
        }
    }
    set bad 0
    set index 0
    foreach row $rows {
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
