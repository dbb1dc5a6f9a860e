# CI sample of the cell fit playback
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require xd

# Fit and play back each sample arc
# Run inside sta, which reads each kit's Liberty as xd::load_kit does for
# the client. Any error or failed point fails the sample.
set failed 0
foreach {kit cell arc} {
    sky130 sky130_fd_sc_hd__a2111oi_1 {D1 Y rise}
    sg13g2 sg13g2_a221oi_1 {A1 Y fall}
} {
    puts "xd: playback sample: $cell $arc at the $kit lowest-supply corner"
    if {[catch {
        xd::load_kit $kit -corner lowest_vdd
        set result [xd::cell_fit $cell -arc $arc -home_slew 2 -playback]
    } message]} {
        puts "xd: playback sample: $cell $arc failed: $message"
        set failed 1
        continue
    }
    set misses [llength [dict get $result playback failed]]
    if {$misses} {
        puts "xd: playback sample: $cell $arc has $misses failed points"
        set failed 1
    }
}
puts "xd: playback sample [expr {$failed ? "FAILED" : "passed"}]"
exit $failed
