# excess-delay package index
package ifneeded xd 0.1 [list source [file join $dir xd.tcl]]
