# CI sample of the wire models inside sta
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require xd

# Give n3 of the client's ladder a figure by every model
# Run inside sta after xd::load_kit, as the client does. Any error or a
# node without a figure fails the sample.
set failed 0
set folder [file join $xd::home build nets wire_sample]
foreach kit {sky130 sg13g2} {
    puts "xd: wire sample: the 4-section ladder at the $kit lowest-supply corner"
    if {[catch {
        xd::load_kit $kit -corner lowest_vdd
        xd::net ladder -sections 4 -r 2k -c 40f -dir $folder
    } message]} {
        puts "xd: wire sample: $kit failed: $message"
        set failed 1
        continue
    }
    foreach model {elmore gamma3 gamma3_ramp ratio krylov arnoldi} {
        if {[catch {xd::wire_delay n3 -model $model} result]} {
            puts "xd: wire sample: $kit $model failed: $result"
            set failed 1
        } elseif {![dict get $result figure]} {
            puts "xd: wire sample: $kit $model gave no figure at n3"
            set failed 1
        }
    }
}
puts "xd: wire sample [expr {$failed ? "FAILED" : "passed"}]"
exit $failed
