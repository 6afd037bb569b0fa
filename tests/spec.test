package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require warpipe

set cases [file join $root tests cases spec]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] warpipe-spec-[pid]]
file mkdir $scratch

# helpers

proc outcome {path} {
    try {
        ::warpipe::spec::read $path
    } trap {WARPIPE SPEC} {message options} {
        return [list [dict get $options -errorcode] $message]
    }
    return pass
}

# Returns ok when reading path stops on key with a message that names the
# file, the key and every one of the given fragments.
proc refused {path key args} {
    set result [outcome $path]
    if {$result eq "pass"} {
        return "read passed"
    }
    lassign $result code message
    if {$code ne [list WARPIPE SPEC $key]} {
        return "errorcode $code, message $message"
    }
    if {$key eq "FILE"} {
        set prefix "$path: "
    } else {
        set prefix "$path: key '$key': "
    }
    if {[string first $prefix $message] != 0} {
        return "message $message"
    }
    foreach fragment $args {
        if {[string first $fragment $message] < 0} {
            return "no '$fragment' in message $message"
        }
    }
    return ok
}

proc write_spec {path overrides} {
    set spec [::warpipe::spec::load [::warpipe::spec::default_path]]
    foreach {key value} $overrides {
        dict set spec $key $value
    }
    set text ""
    dict for {key value} $spec {
        append text [list $key $value] \n
    }
    ::warpipe::files::write_all [list $path $text]
}

proc saved_env {name} {
    if {[info exists ::env($name)]} {
        return [list $::env($name)]
    }
    return {}
}

proc restore_env {name saved} {
    if {[llength $saved]} {
        set ::env($name) [lindex $saved 0]
    } else {
        unset -nocomplain ::env($name)
    }
}

# override table

set table [dict create]
foreach line [split [::warpipe::files::read [file join $cases overrides.cases]] \n] {
    if {[string trim $line] eq "" || [string match #* [string trimleft $line]]} {
        continue
    }
    lassign $line name expect overrides phrase
    dict set table $name [list $expect $overrides $phrase]
}

# default

test spec-default-1 {the default specification reads with every key converted once} -body {
    set spec [::warpipe::spec::read [::warpipe::spec::default_path]]
    list [dict keys $spec] [dict get $spec kit] [dict get $spec f_clk_mhz] \
        [dict get $spec osr] [dict get $spec flash_bits] [dict get $spec interstage_gain] \
        [dict get $spec temp_min] [dict get $spec input_r_ohm]
} -result [list [::warpipe::spec::keys] sky130A 80.0 4.0 4 8 -40.0 4000.0]

test spec-default-2 {the default path is spec/stage1.spec under the root} -body {
    ::warpipe::spec::default_path
} -result [file join $root spec stage1.spec]

test spec-default-3 {every default value lies strictly inside its range} -body {
    set spec [::warpipe::spec::read [::warpipe::spec::default_path]]
    set on_bound {}
    foreach {key kind least greatest} $::warpipe::spec::ranges {
        set value [dict get $spec $key]
        if {$value <= $least || $value >= $greatest} {
            lappend on_bound $key
        }
    }
    set on_bound
} -result {}

test spec-default-4 {a comment line with an unbalanced brace is ignored} -body {
    outcome [file join $cases comment_brace.spec]
} -result pass

# file structure

test spec-file-1 {a missing file is refused naming the file} -body {
    refused [file join $scratch absent.spec] FILE "no such file"
} -result ok

test spec-file-2 {an unbalanced brace is refused naming the file} -body {
    refused [file join $cases unbalanced_brace.spec] FILE "not a Tcl dict"
} -result ok

test spec-file-3 {an unbalanced quote is refused naming the file} -body {
    refused [file join $cases unbalanced_quote.spec] FILE "not a Tcl dict"
} -result ok

test spec-file-4 {an odd number of words is refused naming the file} -body {
    refused [file join $cases odd_count.spec] FILE "odd number"
} -result ok

test spec-file-5 {an unknown key is refused} -body {
    refused [file join $cases unknown_key.spec] opamp_gbw_mhz "unknown key"
} -result ok

test spec-file-6 {a missing key is refused} -body {
    refused [file join $cases missing_key.spec] vrefn "missing"
} -result ok

test spec-file-7 {a key given twice is refused} -body {
    refused [file join $cases duplicate_key.spec] temp_min "given twice"
} -result ok

# kit and PDK_ROOT

test spec-kit-1 {PDK_ROOT unset is refused naming kit and PDK_ROOT} -setup {
    set saved [saved_env PDK_ROOT]
    unset -nocomplain ::env(PDK_ROOT)
} -body {
    refused [::warpipe::spec::default_path] kit PDK_ROOT
} -cleanup {
    restore_env PDK_ROOT $saved
} -result ok

test spec-kit-2 {an empty PDK_ROOT is refused naming kit and PDK_ROOT} -setup {
    set saved [saved_env PDK_ROOT]
    set ::env(PDK_ROOT) ""
} -body {
    refused [::warpipe::spec::default_path] kit PDK_ROOT
} -cleanup {
    restore_env PDK_ROOT $saved
} -result ok

test spec-kit-3 {a supported kit without its directory under PDK_ROOT is refused} -setup {
    set saved [saved_env PDK_ROOT]
    set ::env(PDK_ROOT) [file join $scratch empty_pdk_root]
    file mkdir $::env(PDK_ROOT)
} -body {
    refused [::warpipe::spec::default_path] kit sky130A
} -cleanup {
    restore_env PDK_ROOT $saved
} -result ok

test spec-kit-4 {an unsupported kit is refused even when its directory exists} -setup {
    set saved [saved_env PDK_ROOT]
    set ::env(PDK_ROOT) [file join $scratch nokit_pdk_root]
    file mkdir [file join $::env(PDK_ROOT) sky130A] [file join $::env(PDK_ROOT) nokit]
    set path [file join $scratch nokit.spec]
    write_spec $path {kit nokit}
} -body {
    refused $path kit nokit "not supported"
} -cleanup {
    restore_env PDK_ROOT $saved
} -result ok

# overrides, one test a case

foreach name [dict keys $table] {
    lassign [dict get $table $name] expect overrides phrase
    set path [file join $scratch $name.spec]
    write_spec $path $overrides
    if {$expect eq "pass"} {
        test spec-case-$name "$overrides reads" -body [list outcome $path] -result pass
        continue
    }

    # a range case must also name the value and the range
    set fragments {}
    if {$phrase ne ""} {
        lappend fragments $phrase
    }
    if {[regexp {\.(below|above)$} $name]} {
        foreach {key kind least greatest} $::warpipe::spec::ranges {
            if {$key eq $expect} {
                lappend fragments [dict get $overrides $key] "range $least to $greatest"
            }
        }
    }
    test spec-case-$name "$overrides is refused naming $expect" \
        -body [list refused $path $expect {*}$fragments] -result ok
}

test spec-bounds-1 {every range bound has a case just past it and one just inside it} -body {
    set problems {}
    foreach {key kind least greatest} $::warpipe::spec::ranges {
        set reach [expr {$kind eq "integer" ? 1 : 0.01 * ($greatest - $least)}]
        foreach {suffix want} [list below $key low pass above $key high pass] {
            set name $key.$suffix
            if {![dict exists $table $name]} {
                lappend problems "$name has no case"
                continue
            }
            lassign [dict get $table $name] expect overrides
            set value [dict get $overrides $key]
            switch -- $suffix {
                below {set gap [expr {$least - $value}]}
                low   {set gap [expr {$value - $least}]}
                above {set gap [expr {$value - $greatest}]}
                high  {set gap [expr {$greatest - $value}]}
            }
            set past [expr {$want ne "pass"}]
            if {$expect ne $want || $gap > $reach || ($past && $gap <= 0) || (!$past && $gap < 0)} {
                lappend problems "$name: $value expecting $expect"
            }
        }
    }
    set problems
} -result {}

# build folder

test spec-build-1 {the build folder follows WARPIPE_BUILD} -setup {
    set saved [saved_env WARPIPE_BUILD]
    set ::env(WARPIPE_BUILD) [file join $scratch build]
} -body {
    ::warpipe::spec::build_dir
} -cleanup {
    restore_env WARPIPE_BUILD $saved
} -result [file join $scratch build]

test spec-build-2 {without WARPIPE_BUILD the build folder is build under the root} -setup {
    set saved [saved_env WARPIPE_BUILD]
    unset -nocomplain ::env(WARPIPE_BUILD)
} -body {
    ::warpipe::spec::build_dir
} -cleanup {
    restore_env WARPIPE_BUILD $saved
} -result [file join $root build]

# command line

test spec-command-1 {warpipe size stops on a bad specification, names the key and keeps the old outputs} -setup {
    set saved [saved_env WARPIPE_BUILD]
    set build [file join $scratch command_build]
    set outputs [list \
        [file join $build size stage1.tcl] "set previous_sizes 1\n" \
        [file join $build size predictions.json] "{}\n"]
    ::warpipe::files::write_all $outputs
    foreach {path text} $outputs {
        file mtime $path 1000000000
    }
    set ::env(WARPIPE_BUILD) $build
} -body {
    set status [catch {
        exec [info nameofexecutable] [file join $root bin warpipe] size \
            [file join $cases inconsistent_osr.spec] 2>@1
    } output options]
    set code 0
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set code [lindex $code 2]
        }
    }
    set kept {}
    foreach {path text} $outputs {
        lappend kept [expr {[::warpipe::files::read $path] eq $text && [file mtime $path] == 1000000000}]
    }
    list $code [string match "warpipe: *key 'osr'*" $output] $kept \
        [lsort [glob -nocomplain -tails -directory [file join $build size] *]]
} -cleanup {
    restore_env WARPIPE_BUILD $saved
} -result {1 1 {1 1} {predictions.json stage1.tcl}}

file delete -force $scratch
cleanupTests
