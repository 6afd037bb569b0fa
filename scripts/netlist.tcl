#!/usr/bin/env tclsh
lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require warpipe

try {
    ::warpipe::xschem::netlist_command
} trap {WARPIPE} {message} {
    puts stderr "netlist: $message"
    exit 1
}
