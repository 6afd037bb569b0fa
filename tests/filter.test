package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require warpipe

set cases [file normalize [file join [file dirname [info script]] cases filter]]

proc near {a b tolerance} {
    expr {abs($a / $b - 1) < $tolerance}
}

# A Butterworth biquad at 10 MHz with ideal op-amps: R_fb = 36.4 kohm,
# R_2 = R_fb and C_1 = C_2 = 1 / (w0 R_fb), so w0^2 = 1 / (R_fb R_2 C_1 C_2),
# and R_q = Q / (w0 C_1) = Q R_fb.
proc ideal {} {
    set c [expr {1.0 / (2 * 3.141592653589793 * 10e6 * 36400)}]
    dict create a0 1e12 wt 1e18 cin 0.0 rsource 4550.0 rnoisy 4500.0 rfb 36400.0 \
        rdac 9706.67 c1 $c c2 $c r2 36400.0 rq [expr {sqrt(0.5) * 36400}]
}

# biquad equations
test filter-1.1 {the gain at 1 kHz is R_fb over the source's resistance, 8, lagging by f / (f0 Q), by hand} -body {
    set h [::warpipe::filter::solve [ideal] 1e3]
    list [near [lindex $h 0] 8.0 1e-6] [near [lindex $h 1] [expr {-8 * 1e-4 / sqrt(0.5)}] 1e-3]
} -result {1 1}

test filter-1.2 {at f0 the ideal response is -j Q times the DC gain, by hand} -body {
    set h [::warpipe::filter::solve [ideal] 10e6]
    list [expr {abs([lindex $h 0]) < 1e-6}] [near [lindex $h 1] [expr {-8 * sqrt(0.5)}] 1e-6]
} -result {1 1}

test filter-1.3 {the modelled response of the ideal biquad has f0 10 MHz, Q 0.707, f3db at f0, no peaking} -body {
    set r [::warpipe::filter::response [ideal] 10e6]
    list [near [dict get $r gain] 8.0 1e-6] [near [dict get $r f0] 10e6 1e-3] \
        [near [dict get $r q] [expr {sqrt(0.5)}] 1e-3] [near [dict get $r f3db] 10e6 1e-3] \
        [expr {[dict get $r peaking_db] < 1e-6}]
} -result {1 1 1 1 1}

test filter-1.4 {a Q of 1 peaks by 1.25 dB, by hand} -body {
    # |H|^2 max = Q^4 / (Q^2 - 1/4) at Q = 1: 4/3, 1.249 dB
    set circuit [ideal]
    dict set circuit rq 36400.0
    set r [::warpipe::filter::response $circuit 10e6]
    near [dict get $r peaking_db] [expr {10 * log10(4.0 / 3)}] 1e-3
} -result 1

test filter-1.5 {R_2 and R_q from f0 and Q give back the ideal values} -body {
    set circuit [::warpipe::filter::resistors_for [ideal] 10e6 [expr {sqrt(0.5)}]]
    list [near [dict get $circuit r2] 36400 1e-9] [near [dict get $circuit rq] [expr {sqrt(0.5) * 36400}] 1e-9]
} -result {1 1}

test filter-1.6 {current into the first virtual ground leaves through R_fb, by hand} -body {
    # at DC the second integrator holds V1 at zero, so a current i into x1
    # returns through R_fb from the output, which sits at +i R_fb
    set h [::warpipe::filter::solve [ideal] 1.0 0.0 1e-6]
    near [lindex $h 0] [expr {1e-6 * 36400}] 1e-6
} -result 1

test filter-1.7 {current into the second virtual ground reaches the output as -i R_2 R_fb / R_q, by hand} -body {
    # at DC no current flows in C_2, so V1 = -i R_2, and x1 balances V1 / R_q
    # against the output through R_fb
    set h [::warpipe::filter::solve [ideal] 1.0 0.0 0.0 1e-6]
    near [lindex $h 0] [expr {-1e-6 * 36400 * 36400 / (sqrt(0.5) * 36400)}] 1e-6
} -result 1

# predistortion
test filter-2.1 {ideal op-amps leave the design f0 and Q unchanged} -body {
    lassign [::warpipe::filter::predistort [ideal] 10e6 [expr {sqrt(0.5)}]] circuit f0 q
    list [near $f0 10e6 1e-5] [near $q [expr {sqrt(0.5)}] 1e-5]
} -result {1 1}

test filter-2.2 {a finite unity-gain frequency lowers the modelled f0 and raises its Q} -body {
    set circuit [dict merge [ideal] {a0 1000.0 wt 1.885e9 cin 0.16e-12}]
    set r [::warpipe::filter::response $circuit 10e6]
    list [expr {[dict get $r f0] < 10e6}] [expr {[dict get $r q] > sqrt(0.5)}]
} -result {1 1}

test filter-2.3 {predistortion raises the design f0, lowers the design Q and meets both targets} -body {
    set circuit [dict merge [ideal] {a0 1000.0 wt 1.885e9 cin 0.16e-12}]
    lassign [::warpipe::filter::predistort $circuit 10e6 [expr {sqrt(0.5)}]] circuit f0 q
    set r [::warpipe::filter::response $circuit 10e6]
    list [expr {$f0 > 10e6}] [expr {$q < sqrt(0.5)}] [near [dict get $r f0] 10e6 1e-5] \
        [near [dict get $r q] [expr {sqrt(0.5)}] 1e-5]
} -result {1 1 1 1}

test filter-2.4 {op-amps of 5 MHz cannot be predistorted for 10 MHz, and the message says so} -body {
    set circuit [dict merge [ideal] {a0 1000.0 wt 3.14e7}]
    catch {::warpipe::filter::predistort $circuit 10e6 [expr {sqrt(0.5)}]} message options
    list [dict get $options -errorcode] [string match "*cannot be predistorted*" $message]
} -result {{WARPIPE SIZE predistortion} 1}

# unit strips
test filter-3.1 {two strips at 1 % give 0.707 %, so a target of 0.3536 % takes four of 1/2 each} -body {
    # 4 segments of 2 in parallel: sqrt(4 / 8) / 2 = 0.35355
    dict get [::warpipe::filter::compose 2.0 0.01 0.0035356 1e-3] segments
} -result {{4 2}}

test filter-3.2 {just past that target the next composition, 6 segments of 3, is taken} -body {
    dict get [::warpipe::filter::compose 2.0 0.01 0.0035354 1e-3] segments
} -result {{6 3}}

test filter-3.3 {a value just inside the tolerance composes as the whole number} -body {
    # 2 strips for 2.00199 is an error of -0.0994 %
    dict get [::warpipe::filter::compose 2.00199 0.001 1.0 1e-3] segments
} -result {{2 1}}

test filter-3.4 {just past the tolerance 2 strips no longer serve, and no finer segment reaches 2.0021} -body {
    # a remainder of 0.0021 rounds to no strip in groups of up to 12, and
    # 64 / 32 misses by 0.105 %
    ::warpipe::filter::compose 2.0021 0.001 1.0 1e-3
} -result {}

test filter-3.10 {2.1 strips are 2 in series with 10 in parallel, 12 strips} -body {
    # sigma 0.1 % sqrt(2 + 1/1000) / 2.1
    set composition [::warpipe::filter::compose 2.1 0.001 1.0 1e-3]
    list [dict get $composition segments] [dict get $composition strips] \
        [near [dict get $composition sigma] [expr {0.001 * sqrt(2.001) / 2.1}] 1e-9]
} -result {{{2 1} {1 10}} 12 1}

test filter-3.5 {the sigma of a composition is the strip's times sqrt(sum n/k^3) / sum n/k} -body {
    set composition [::warpipe::filter::compose 2.2 0.01 1.0 1e-6]
    set segments [dict get $composition segments]
    set cubes 0.0
    set value 0.0
    foreach segment $segments {
        lassign $segment n k
        set cubes [expr {$cubes + double($n) / $k ** 3}]
        set value [expr {$value + double($n) / $k}]
    }
    list [near $value 2.2 1e-6] [near [dict get $composition sigma] [expr {0.01 * sqrt($cubes) / $value}] 1e-9]
} -result {1 1}

test filter-3.6 {a sigma target that no composition meets returns nothing} -body {
    ::warpipe::filter::compose 2.0 0.01 1e-6 1e-3
} -result {}

test filter-3.7 {one strip's sigma follows the kit's head and body terms, by hand} -body {
    # weff 1.409, leff 22.247; head 345.8312 / 1.5648 = 221.01 ohm at
    # 6.3 % / sqrt(1.5648) = 5.036 %, body 325 * 22.247 / 1.409 = 5131.5 ohm
    # at 2.06 % / sqrt(1.409 * 22.247) = 0.3678 %
    set sigma [::warpipe::filter::strip_sigma [::warpipe::filter::kit_mismatch sky130A] 1.41 22.0]
    near $sigma [expr {hypot(221.01 * 0.05036, 5131.5 * 0.003678) / (221.01 + 5131.5)}] 1e-3
} -result 1

test filter-3.8 {the gain budget split leaves R_fb 0.42 % and each DAC unit 0.81 %} -body {
    set targets [::warpipe::filter::sigma_targets 15]
    list [format %.4f [dict get $targets rfb]] [format %.5f [dict get $targets ru]] [dict get $targets rin]
} -result {0.0042 0.00813 0.0021}

test filter-3.9 {no unit strip in a range too short for the targets is refused} -setup {
    set saved $::warpipe::filter::plan
    dict set ::warpipe::filter::plan longest_unit_um 2.25
} -body {
    set mismatch [::warpipe::filter::kit_mismatch sky130A]
    catch {::warpipe::filter::choose_unit {rin 4000} {rin 2} {rin 1e-5} {rin 1e-3} $mismatch} message options
    list [dict get $options -errorcode] [string match "*no unit strip*" $message]
} -cleanup {
    set ::warpipe::filter::plan $saved
} -result {{WARPIPE SIZE unit} 1}

# kit model
test filter-4.1 {a missing model file is refused naming it} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $cases
} -body {
    catch {::warpipe::filter::kit_mismatch nokit} message options
    list [dict get $options -errorcode] [string match "*no model file*nokit*" $message]
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -result {{WARPIPE SIZE mismatch} 1}

test filter-4.2 {a model file with a garbled number is refused naming the parameter} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $cases
} -body {
    catch {::warpipe::filter::kit_mismatch garbled} message options
    list [dict get $options -errorcode] [string match "*no number for body_mm*" $message]
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -result {{WARPIPE SIZE mismatch} 1}

test filter-4.3 {the kit's combined res_high_po model reads} -body {
    set model [::warpipe::filter::kit_mismatch sky130A]
    lmap key {body_mm head_mm rsheet rhead width_offset length_offset head_width_offset tc1 tc2} {
        dict get $model $key
    }
} -result {2.060e-02 6.300e-02 325.0 345.8312 -0.001 0.247 0.1558 0.514e-3 0.122e-5}

# capacitor and requirements
test filter-5.1 {the first capacitor gives the noise gain it was sized for, by hand} -body {
    set c1 [::warpipe::filter::first_capacitor 10 [expr {sqrt(0.5)}] [expr {2 * 3.141592653589793 * 10e6}] 2627.0]
    # Z_f = R_q / (1 + jQ) with R_q = Q / (w0 C_1)
    set rq [expr {sqrt(0.5) / (2 * 3.141592653589793 * 10e6 * $c1)}]
    set z [::warpipe::filter::cdiv [list $rq 0.0] [list 1.0 [expr {sqrt(0.5)}]]]
    near [::warpipe::filter::cabs [::warpipe::filter::cadd {1.0 0.0} \
        [::warpipe::filter::cdiv $z {2627.0 0.0}]]] 10.0 1e-9
} -result 1

test filter-5.2 {a noise gain below what R_q alone gives is refused} -body {
    catch {::warpipe::filter::first_capacitor 1.0 [expr {sqrt(0.5)}] 6.28e7 2627.0} message options
    dict get $options -errorcode
} -result {WARPIPE SIZE noise_gain}

test filter-5.3 {the op-amp's load is the lesser of R_q || R_2 and R_fb, and the larger capacitance} -body {
    set circuit {rq 20000.0 r2 80000.0 rfb 36400.0 c1 0.4e-12 c2 0.2e-12}
    set requirements [::warpipe::filter::opamp_requirements {load_pf 0.5} $circuit 10e6]
    list [format %.1f [dict get $requirements load_kohm]] [format %.2f [dict get $requirements load_pf]] \
        [format %.0f [dict get $requirements ugf_mhz]]
} -result {16.0 0.70 200}

test filter-5.4 {with R_fb the lesser load and C_1 the larger capacitance, those are taken} -body {
    set circuit {rq 60000.0 r2 80000.0 rfb 30000.0 c1 0.9e-12 c2 0.2e-12}
    set requirements [::warpipe::filter::opamp_requirements {load_pf 0.5} $circuit 10e6]
    list [format %.1f [dict get $requirements load_kohm]] [format %.2f [dict get $requirements load_pf]]
} -result {30.0 0.90}

# noise
test filter-6.1 {the low-frequency input noise density is each resistor's referred to the source, by hand} -body {
    # per side 4kT [R_L + R_in + R_s'^2 (1/R_fb + 1/R_dac + 1/R_q) + R_2 (R_s'/R_q)^2],
    # R_s' = 4550 ohm, both sides
    set circuit [ideal]
    set rq [dict get $circuit rq]
    set per_side [expr {4500 + 4550.0 ** 2 * (1 / 36400.0 + 1 / 9706.67 + 1 / $rq)
        + 36400 * (4550 / $rq) ** 2}]
    near [::warpipe::filter::input_density $circuit 1.0 0.0] \
        [expr {2 * 4 * 1.380649e-23 * 300.15 * $per_side}] 1e-6
} -result 1

test filter-6.2 {an op-amp density appears at the input times the first node's noise gain, by hand} -body {
    # at DC e1 reaches the input as e1 R_s' (1/R_s' + 1/R_fb + 1/R_dac + 1/R_q);
    # the second op-amp's e2 adds e2 R_s' (1 / R_q) (R_2 / R_2), its R_2 term
    set circuit [ideal]
    set rq [dict get $circuit rq]
    set resistors [::warpipe::filter::input_density $circuit 1.0 0.0]
    set density 1e-16
    set total [::warpipe::filter::input_density $circuit 1.0 $density]
    set first [expr {4550 * (1 / 4550.0 + 1 / 36400.0 + 1 / 9706.67 + 1 / $rq)}]
    set second [expr {4550 / $rq}]
    near [expr {$total - $resistors}] [expr {$density * ($first ** 2 + $second ** 2)}] 1e-4
} -result 1

# another specification gives another filter and another op-amp
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] warpipe-filter-[pid]]
file delete -force $scratch
set repository [file normalize [file join [file dirname [info script]] ..]]
set saved_build [expr {[info exists ::env(WARPIPE_BUILD)] ? $::env(WARPIPE_BUILD) : ""}]

proc size_with {name changes} {
    set text [::warpipe::files::read [::warpipe::spec::default_path]]
    foreach {key value} $changes {
        regsub -line "^$key .*$" $text "$key $value" text
    }
    set path [file join $::scratch $name.spec]
    ::warpipe::files::write_all [list $path $text]
    set ::env(WARPIPE_BUILD) [file join $::scratch build]
    exec tclsh [file join $::repository bin warpipe] size $path 2>@1
}

proc printed {output cell key} {
    set section [string range $output [string first "$cell predictions" $output] end]
    regexp -line "^  $key +(\\S+)" $section -> value
    return $value
}

test filter-7.1 {a band of 5 MHz halves the op-amp's unity-gain requirement and puts f3db at 5 MHz} -setup {
    set ::env(WARPIPE_BUILD) [file join $scratch build]
    exec tclsh [file join $repository bin warpipe] tables 2>@1
} -body {
    set output [size_with band5 {bandwidth_mhz 5 osr 8}]
    list [printed $output residue_filter opamp_ugf_mhz] \
        [near [printed $output residue_filter f3db_mhz] 5.0 0.02]
} -result {100 1}

test filter-7.2 {a 3-bit flash and a gain of 4 halve R_fb, so the modelled gain is 4} -body {
    set output [size_with gain4 {flash_bits 3 interstage_gain 4}]
    near [printed $output residue_filter dc_gain] 4.0 0.01
} -result 1

test filter-7.3 {a specification naming the op-amp's unity-gain frequency is refused and replaces nothing} -body {
    set before [file mtime [file join $scratch build size stage1.tcl]]
    set path [file join $scratch named.spec]
    ::warpipe::files::write_all [list $path "[::warpipe::files::read [::warpipe::spec::default_path]]\nopamp_ugf_mhz 200\n"]
    after 1100
    set code [catch {exec tclsh [file join $repository bin warpipe] size $path 2>@1} output]
    list $code [string match "*key 'opamp_ugf_mhz': an output of the sizing*" $output] \
        [expr {[file mtime [file join $scratch build size stage1.tcl]] == $before}]
} -cleanup {
    if {$saved_build eq ""} {
        unset -nocomplain ::env(WARPIPE_BUILD)
    } else {
        set ::env(WARPIPE_BUILD) $saved_build
    }
    file delete -force $scratch
} -result {1 1 1}

cleanupTests
