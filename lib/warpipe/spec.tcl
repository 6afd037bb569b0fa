namespace eval ::warpipe::spec {
    variable kits {sky130A}

    # accepted values, bounds inclusive
    variable ranges {
        f_clk_mhz            double     20      200
        bandwidth_mhz        double      1       40
        osr                  double      2       16
        full_scale_vppd      double      0.5      1.4
        flash_bits           integer     2        5
        interstage_gain      integer     2       16
        vdd                  double      1.7      1.9
        vdd_min              double      1.5      1.8
        vdd_max              double      1.8      2.0
        temp_min             double    -55       27
        temp_max             double     27      150
        vcm                  double      0.7      1.1
        vrefp                double      1.1      1.6
        vrefn                double      0.2      0.7
        ibias_ua             double      5      100
        source_ohm           double      0      200
        load_pf              double      0.05     5
        lattice_r_ohm        double    100     2000
        input_r_ohm          double   1000    20000
        opamp_gain_db        double     40       90
        opamp_pm_deg         double     45       80
        opamp_cm_pm_deg      double     30       80
        opamp_swing_v        double      0.1      0.45
        opamp_supply_ma      double      0.1      2
    }

    # Numbers are matched here rather than with string is double, which
    # accepts 010 (octal 8 in expr), NaN, Inf and, without -strict, "".
    variable patterns {
        double  {^[-+]?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][-+]?[0-9]+)?$}
        integer {^[-+]?(0|[1-9][0-9]*)$}
    }

    variable tolerance 1e-9

    # keys that the sizing now derives, refused by name
    variable outputs {
        filter_f0_mhz       {the Butterworth f0 follows from bandwidth_mhz}
        filter_q            {the Butterworth Q is fixed at 0.707}
        opamp_ugf_mhz       {the op-amp's unity-gain frequency follows from the residue filter}
        opamp_feedback_kohm {the op-amp's load resistance follows from the residue filter}
        opamp_load_pf       {the op-amp's load capacitance follows from the residue filter}
    }
}

proc ::warpipe::spec::default_path {} {
    return [file join $::warpipe::root spec stage1.spec]
}

proc ::warpipe::spec::build_dir {} {
    if {[info exists ::env(WARPIPE_BUILD)] && $::env(WARPIPE_BUILD) ne ""} {
        return [file normalize $::env(WARPIPE_BUILD)]
    }
    return [file join $::warpipe::root build]
}

proc ::warpipe::spec::keys {} {
    variable ranges
    set keys {kit}
    foreach {key kind least greatest} $ranges {
        lappend keys $key
    }
    return $keys
}

proc ::warpipe::spec::read {path} {
    variable ranges

    set pairs [load $path]
    set known [keys]
    set spec [dict create]
    variable outputs
    foreach {key value} $pairs {
        if {[dict exists $outputs $key]} {
            fail $path $key "an output of the sizing, not a specification key ([dict get $outputs $key])"
        }
        if {$key ni $known} {
            fail $path $key "unknown key"
        }
        if {[dict exists $spec $key]} {
            fail $path $key "given twice"
        }
        dict set spec $key $value
    }
    foreach key $known {
        if {![dict exists $spec $key]} {
            fail $path $key "missing"
        }
    }

    check_kit $path [dict get $spec kit]
    foreach {key kind least greatest} $ranges {
        dict set spec $key [number $path $key $kind [dict get $spec $key] $least $greatest]
    }
    check_consistency $path $spec
    return $spec
}

proc ::warpipe::spec::fail {path key text} {
    return -code error -errorcode [list WARPIPE SPEC $key] "$path: key '$key': $text"
}

proc ::warpipe::spec::fail_file {path text} {
    return -code error -errorcode [list WARPIPE SPEC FILE] "$path: $text"
}

proc ::warpipe::spec::load {path} {
    if {![file isfile $path]} {
        fail_file $path "no such file"
    }
    try {
        set text [::warpipe::files::read $path]
    } on error {message} {
        fail_file $path "cannot be read ($message)"
    }

    # comment lines
    set lines {}
    foreach line [split $text \n] {
        if {![string match #* [string trimleft $line]]} {
            lappend lines $line
        }
    }
    set body [join $lines \n]

    if {![string is list $body]} {
        fail_file $path "not a Tcl dict (unbalanced braces or quotes)"
    }
    if {[llength $body] % 2 != 0} {
        fail_file $path "not a Tcl dict (odd number of words)"
    }
    return $body
}

proc ::warpipe::spec::check_kit {path kit} {
    variable kits
    if {$kit ni $kits} {
        fail $path kit "'$kit' is not supported (supported: [join $kits {, }])"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail $path kit "PDK_ROOT is not set"
    }
    set directory [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory $directory]} {
        fail $path kit "no directory $directory under PDK_ROOT"
    }
}

proc ::warpipe::spec::number {path key kind text least greatest} {
    variable patterns
    if {![regexp [dict get $patterns $kind] $text]} {
        if {$kind eq "integer"} {
            fail $path $key "'$text' is not a decimal integer"
        }
        fail $path $key "'$text' is not a decimal number"
    }

    # An exponent such as 1e999 scans to Inf and is caught by the range.
    scan $text [expr {$kind eq "integer" ? "%d" : "%g"}] value
    if {$value < $least || $value > $greatest} {
        fail $path $key "$text is outside the range $least to $greatest"
    }
    return $value
}

proc ::warpipe::spec::agree {a b} {
    variable tolerance
    return [expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b))}]
}

proc ::warpipe::spec::check_consistency {path spec} {
    dict with spec {}

    set expected [expr {$f_clk_mhz / (2.0 * $bandwidth_mhz)}]
    if {![agree $osr $expected]} {
        fail $path osr "$osr differs from f_clk_mhz / (2 bandwidth_mhz) = $expected"
    }

    set expected [expr {2 ** ($flash_bits - 1)}]
    if {$interstage_gain != $expected} {
        fail $path interstage_gain "$interstage_gain differs from 2^(flash_bits - 1) = $expected"
    }

    if {$vdd < $vdd_min || $vdd > $vdd_max} {
        fail $path vdd "$vdd is outside vdd_min $vdd_min to vdd_max $vdd_max"
    }
    if {$temp_min >= $temp_max} {
        fail $path temp_min "$temp_min is not below temp_max $temp_max"
    }

    set span [expr {$vrefp - $vrefn}]
    if {![agree $span $full_scale_vppd]} {
        fail $path vrefp "vrefp - vrefn = $span differs from full_scale_vppd $full_scale_vppd"
    }
    set middle [expr {($vrefp + $vrefn) / 2.0}]
    if {![agree $vcm $middle]} {
        fail $path vcm "$vcm differs from (vrefp + vrefn) / 2 = $middle"
    }
}
