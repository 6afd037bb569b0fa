package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require warpipe

# single pole: the crossing is the gain-bandwidth product
test opamp-1.1 {unity gain of a dominant pole alone is the GBW} -body {
    set f [::warpipe::opamp::unity 250e6 1e15 1e15 1e15]
    expr {abs($f / 250e6 - 1) < 1e-6}
} -result 1

test opamp-1.2 {unity gain with a second pole at the GBW, by hand} -body {
    # f^2 (1 + f^2/g^2) = g^2  gives  f^2 = g^2 (sqrt(5) - 1) / 2
    set g 200e6
    set expected [expr {$g * sqrt((sqrt(5) - 1) / 2)}]
    set f [::warpipe::opamp::unity $g $g 1e15 1e15]
    expr {abs($f / $expected - 1) < 1e-6}
} -result 1

test opamp-1.3 {a zero on the second pole cancels it} -body {
    set f [::warpipe::opamp::unity 300e6 400e6 400e6 1e15]
    expr {abs($f / 300e6 - 1) < 1e-6}
} -result 1

# resistors: length from ohms and back
test opamp-2.1 {a resistor of 10 kohm in 0p35 is drawn at its length and reads back} -body {
    set r [::warpipe::opamp::resistor rtest res_high_po_0p35 10000]
    list [dict get $r w] [dict get $r l] \
        [expr {abs([::warpipe::opamp::resistance [dict merge $r {model res_high_po_0p35}]] - 10000) < 10}]
} -result {0.35 9.08 1}

test opamp-2.2 {a resistor just above the shortest strip is drawn} -body {
    # 0.52 um of 1p41: 278 + 230 * 0.52 ohm
    dict get [::warpipe::opamp::resistor rzero res_high_po_1p41 397.6] l
} -result 0.52

test opamp-2.3 {a resistor just below the shortest strip is refused, naming its role} -body {
    # 0.50 um of 1p41
    catch {::warpipe::opamp::resistor rzero res_high_po_1p41 393} message options
    list [dict get $options -errorcode] [string match *rzero* $message]
} -result {{WARPIPE SIZE rzero} 1}

test opamp-2.4 {an unknown resistor model fails} -body {
    catch {::warpipe::opamp::resistor rzero res_high_po_9p99 1000}
} -result 1

# MIM side from capacitance, checked against area and edge by hand
test opamp-3.1 {a 0.8 pF MIM comes out 19.8 um square} -body {
    set c [::warpipe::opamp::capacitor 0.8e-12]
    set side [dict get $c w]
    # 2 fF/um2 * s^2 + 0.151 fF/um * 4 s = 0.8 pF  gives  s = 19.849 um, on a 0.1 um grid
    list [expr {abs($side - 19.8) < 1e-9}] [expr {$side == [dict get $c l]}]
} -result {1 1}

test opamp-3.2 {on a 0.02 um grid the same MIM comes out 19.84 um square} -body {
    # s = 19.849 um as above, the nearest 0.02 um step below it
    set c [::warpipe::opamp::capacitor 0.8e-12 0.02]
    expr {abs([dict get $c w] - 19.84) < 1e-9}
} -result 1

test opamp-4.1 {a missing size file fails and names it} -body {
    catch {::warpipe::opamp::load_sizes /nonexistent/stage1.tcl} message options
    list [lindex [dict get $options -errorcode] 1] [string match */nonexistent/stage1.tcl* $message]
} -result {SIZES 1}

# replica cascode bias, by hand
test opamp-5.1 {replica devices scale with the replica current and rr drops the cascode V_DS} -body {
    set load {w 12.0 l 0.25 nf 4 mult 1}
    set cascode {w 24.0 l 0.25 nf 6 mult 1}
    set bias {w 16.0 l 1 nf 4 mult 1}
    # 6 uA of a 60 uA half: a tenth of each width; the sink carries both
    # branches, 12 uA of the 20 uA bias diode; 0.15 V over 6 uA is 25 kohm
    set r [::warpipe::opamp::replica $load $cascode $bias 60e-6 20e-6 6e-6 0.15]
    list [dict get $r replica_load w] [dict get $r replica_load l] \
        [dict get $r replica_cascode w] [dict get $r replica_sink w] [dict get $r replica_sink l] \
        [expr {abs([::warpipe::opamp::resistance [dict get $r rreplica]] - 25000) < 10}]
} -result {1.2 0.25 2.4 9.6 1 1}

test opamp-5.2 {a replica current that needs a resistor below the shortest strip is refused} -body {
    set device {w 12.0 l 0.25 nf 4 mult 1}
    # 0.15 V over 1 mA is 150 ohm, shorter than the contact heads alone
    catch {::warpipe::opamp::replica $device $device $device 60e-6 20e-6 1e-3 0.15} message options
    lindex [dict get $options -errorcode] 2
} -result rreplica

# nulling zero, by hand
test opamp-6.1 {the nulling resistor puts the zero at the asked fraction of p2} -body {
    # fz = 1 / (2 pi cc (rz - 1/gm5)) must come back as 0.7 p2
    set gm5 2e-3
    set cc 0.8e-12
    set rz [::warpipe::opamp::nulling $gm5 300e6 0.7 $cc]
    set fz [expr {1.0 / (2 * 3.141592653589793 * $cc * ($rz - 1.0 / $gm5))}]
    list [expr {abs($fz / 210e6 - 1) < 1e-9}] [expr {abs($rz - 1447.35) < 0.01}]
} -result {1 1}

test opamp-6.2 {a zero above p2 asks for a smaller resistor than one below} -body {
    expr {[::warpipe::opamp::nulling 2e-3 300e6 1.2 0.8e-12] < [::warpipe::opamp::nulling 2e-3 300e6 0.7 0.8e-12]}
} -result 1

# noise model: thermal floor and flicker terms falling from 1 kHz
test opamp-7.1 {the noise density at 1 kHz is the floor plus both flicker terms, and falls by the slopes} -body {
    set model {thermal 1e-17 pair 4e-14 pair_slope 1.0 load 1e-14 load_slope 0.5}
    list [expr {abs([::warpipe::opamp::noise_density $model 1e3] / 5.001e-14 - 1) < 1e-9}] \
        [expr {abs([::warpipe::opamp::noise_density $model 1e5] / (1e-17 + 4e-16 + 1e-15) - 1) < 1e-9}]
} -result {1 1}

test opamp-7.2 {noise power of 1/f and 1/sqrt(f) terms, by hand} -body {
    # 4e-14 * 1e3 * ln(1e4) + 1e-14 * sqrt(1e3) * 2 (sqrt(1e7) - sqrt(1e3)) + 1e-17 (1e7 - 1e3)
    set model {thermal 1e-17 pair 4e-14 pair_slope 1.0 load 1e-14 load_slope 0.5}
    set hand [expr {4e-14 * 1e3 * log(1e4) + 1e-14 * sqrt(1e3) * 2 * (sqrt(1e7) - sqrt(1e3))
        + 1e-17 * (1e7 - 1e3)}]
    expr {abs([::warpipe::opamp::noise_power $model 1e3 1e7] / $hand - 1) < 1e-9}
} -result 1

test opamp-7.3 {flicker referred to the gate falls with the gate area} -body {
    set small [::warpipe::opamp::flicker_at_1khz nfet_01v8 {w 10 l 0.25} 2.0]
    set large [::warpipe::opamp::flicker_at_1khz nfet_01v8 {w 20 l 0.5} 2.0]
    list [expr {abs($small / $large - 4) < 1e-9}] \
        [expr {abs($small / (2 * 5.43e-13 / 2.5) - 1) < 1e-9}]
} -result {1 1}

cleanupTests
