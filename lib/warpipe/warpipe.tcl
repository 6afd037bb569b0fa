package require Tcl 8.6

namespace eval ::warpipe {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

foreach part {files spec gmid opamp bias xschem magic} {
    set path [file join [file dirname [info script]] $part.tcl]
    if {[file exists $path]} {
        source $path
    }
}
unset part path

package provide warpipe 0.1
