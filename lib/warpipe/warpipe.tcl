package require Tcl 8.6

namespace eval ::warpipe {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

foreach part {files spec gmid opamp bias filter stage xschem magic} {
    set path [file join [file dirname [info script]] $part.tcl]
    if {[file exists $path]} {
        source $path
    }
}

# the placement of each cell that is laid out
foreach path [lsort [glob -nocomplain -directory [file dirname [info script]] *_layout.tcl]] {
    source $path
}
unset part path

package provide warpipe 0.1
