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

test opamp-4.1 {a missing size file fails and names it} -body {
    catch {::warpipe::opamp::load_sizes /nonexistent/stage1.tcl} message options
    list [lindex [dict get $options -errorcode] 1] [string match */nonexistent/stage1.tcl* $message]
} -result {SIZES 1}

cleanupTests
