# Tests of the kit descriptors
source [file join [file dirname [info script]] common.tcl]

test kit-1.1 {both kits on this machine are known} -body {
    xd::kit::names
} -result {sg13g2 sky130}

test kit-1.2 {a kit that is not on this machine fails} -body {
    xd::kit::descriptor nokit
} -returnCodes error -result {unknown kit nokit; kits on this machine: sg13g2, sky130}

test kit-1.3 {each corner names its device-model section} -body {
    list [xd::kit::model_header [xd::kit::descriptor sg13g2] slow_1p08V_125C] \
        [lindex [xd::kit::model_header [xd::kit::descriptor sky130] ss_n40C_1v28] end]
} -result {{.lib cornerMOSlv.lib mos_ss} ss}

test kit-2.1 {the model fingerprint changes when a model file changes} -body {
    set folder [file join [temporaryDirectory] models-[pid]]
    file mkdir [file join $folder inner]
    makeFile "* one" [file join $folder a.lib]
    makeFile "* two" [file join $folder inner b.lib]
    set kit [dict create name case model_tree $folder]
    set before [xd::kit::model_fingerprint $kit]
    array unset xd::kit::fingerprints
    makeFile "* two, longer" [file join $folder inner b.lib]
    set after [xd::kit::model_fingerprint $kit]
    list [llength [split $before \n]] [expr {$before ne $after}]
} -cleanup {
    array unset xd::kit::fingerprints
    file delete -force $folder
} -result {2 1}

test kit-2.2 {a missing model folder fails} -body {
    xd::kit::model_fingerprint [dict create name case model_tree [file join [temporaryDirectory] no-such-models]]
} -returnCodes error -match glob -result {kit case has no device-model folder *}

cleanupTests
