package require Tcl 8.6
package require tcltest 2.5

set directory [file dirname [file normalize [info script]]]

# A suite without test files has checked nothing, so it fails.
if {[llength [glob -nocomplain -directory $directory *.test]] == 0} {
    puts stderr "no test files in $directory"
    exit 1
}

set temporary [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] warpipe-tests-[pid]]
file mkdir $temporary
tcltest::configure -testdir $directory -tmpdir $temporary {*}$argv

set failed [tcltest::runAllTests]
file delete -force $temporary
exit [expr {$failed ? 1 : 0}]
