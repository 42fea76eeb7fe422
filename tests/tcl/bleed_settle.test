# Bias settling tests

package require tcltest
namespace import tcltest::*
source [file normalize sizing/bleed_settle.tcl]

# Report each test as it ends
configure -verbose {start pass error}

# Make windows 0.25 us apart from a list of values
proc windows {values} {
    set list {}
    set start 0.0
    foreach value $values {
        lappend list [list $start $value]
        set start [expr {$start + 0.25e-6}]
    }
    return $list
}

# Options
test option-unknown {an unknown option is refused} -body {
    settle::options {-corner {tt 27}}
} -returnCodes error -result {bleed_settle: unknown option '-corner'}

test option-value {an option with no value is refused} -body {
    settle::options {-stop}
} -returnCodes error -result {bleed_settle: option -stop has no value}

test option-corner {an unknown corner is refused} -body {
    settle::options {-corners {nokit 27}}
} -returnCodes error -result {bleed_settle: unknown corner 'nokit', not one of tt ss ff sf fs}

test option-temp {a temperature past 150 C is refused} -body {
    settle::options {-corners {ss 151}}
} -returnCodes error -result {bleed_settle: a temperature must be a number from -55 to 150, not '151'}

test option-amplitude {a garbled amplitude is refused} -body {
    settle::options {-amplitude 0.5v}
} -returnCodes error -result {bleed_settle: -amplitude must be a number over 0 and at most 5 V, not '0.5v'}

test option-stop {a garbled stop time is refused} -body {
    settle::options {-stop 20x}
} -returnCodes error -result {bleed_settle: -stop must be a number, not '20x'}

test option-short {a run that holds one window is refused} -body {
    settle::options {-stop 0.4u}
} -returnCodes error -result {bleed_settle: -stop must hold two windows, at least 5e-07 s, not '0.4u'}

test option-jobs {more than 6 parallel runs are refused} -body {
    settle::options {-jobs 7}
} -returnCodes error -result {bleed_settle: -jobs must be a whole number from 1 to 6, not '7'}

test option-main {the command line refuses a bad corner and exits non-zero} -body {
    list [catch {exec tclsh sizing/bleed_settle.tcl -corners {nokit 27}} message] $message
} -result {1 {bleed_settle: unknown corner 'nokit', not one of tt ss ff sf fs}}

# Window plan
test plan-windows {windows of 100 cycles end every 0.25 us up to the end} -body {
    set plan [settle::window_plan 20e-6]
    lassign [lindex $plan end] index start end
    list [llength $plan] $index [format %.4f [expr {$start * 1e6}]] [format %.2f [expr {$end * 1e6}]]
} -result {80 79 19.8889 20.00}

# Settle rule
test settle-early {a bias that holds from the third window settles there} -body {
    format %.2f [expr {1e6 * [settle::settled_at [windows {0.5 0.8 1.000 1.002 0.999 1.001}] 0.005 0]}]
} -result 0.50

test settle-late {a bias that comes back late settles at its last return} -body {
    format %.2f [expr {1e6 * [settle::settled_at [windows {1.000 1.000 0.990 1.001 1.000 1.000}] 0.005 0]}]
} -result 0.75

test settle-never {a bias whose last two windows differ is not settled} -body {
    settle::settled_at [windows {0.5 0.8 0.9 0.95 0.98 0.99}] 0.005 0
} -result unsettled

test settle-relative {VOUT is judged within 0.2% of its last window} -body {
    list [format %.2f [expr {1e6 * [settle::settled_at [windows {1.0 2.0 2.003 2.001 2.000}] 0.002 1]}]] \
        [settle::settled_at [windows {1.0 2.0 2.0 2.006 2.000}] 0.002 1]
} -result {0.25 unsettled}

test settle-one {one window is not enough} -body {
    settle::settled_at [windows {1.0}] 0.005 0
} -returnCodes error -result {bleed_settle: settling needs two windows, not 1}

# Reading the output
test read-good {figures and windows are read in order} -body {
    set result [settle::parse_output "figure pin_w 1e-5\nfigure vout_v 1.5\nwindow a 1 2.5e-7 1.2\nwindow a 0 0 1.1" a 2]
    list [format %.3f [dict get $result pin_dbm]] [dict get $result windows]
} -result {-20.000 {a {{0 1.1} {2.5e-7 1.2}}}}

test read-missing {a quantity that ngspice did not print fails} -body {
    settle::parse_output "figure pin_w 1e-5\nfigure vout_v 1.5\nwindow a 0 0 1.1\nwindow a 1 2.5e-7 1.2" {a b} 2
} -returnCodes error -result {bleed_settle: ngspice printed 0 of 2 windows of b}

test read-short {a quantity with a window missing fails} -body {
    settle::parse_output "figure pin_w 1e-5\nfigure vout_v 1.5\nwindow a 0 0 1.1" a 2
} -returnCodes error -result {bleed_settle: ngspice printed 1 of 2 windows of a}

test read-garbled {a garbled window line fails} -body {
    settle::parse_output "figure pin_w 1e-5\nfigure vout_v 1.5\nwindow a 0 0 1.1\nwindow a 1 2.5e-7 nan(x)" a 2
} -returnCodes error -result {bleed_settle: unreadable line 'window a 1 2.5e-7 nan(x)'}

test read-figure {a run with no output power fails} -body {
    settle::parse_output "figure vout_v 1.5\nwindow a 0 0 1.1\nwindow a 1 2.5e-7 1.2" a 2
} -returnCodes error -result {bleed_settle: ngspice printed no pin_w}

# Deck
test deck-nets {the deck watches every rail and gate node of rect3} -body {
    set netlist [file normalize build/tests/bleed_settle/rect3.spice]
    file mkdir [file dirname $netlist]
    set channel [open $netlist w]
    puts $channel [lustretile::netlist::rectifier rect3 [source design/rect3.tcl] dfb]
    close $channel
    set nets {}
    foreach device [smoke::devices [smoke::parse $netlist] rect3 xdut {rfp rfn vout 0}] {
        lappend nets {*}[lindex $device 2]
    }
    set missing {}
    foreach {name upper lower} $settle::quantities {
        foreach net [list $upper $lower] {
            if {$net ne "0" && $net ni $nets} {
                lappend missing $net
            }
        }
    }
    set deck [settle::deck $netlist tt 27 0.5 1e-6]
    list $missing [regexp -all {\nmeas tran m_} $deck] [regexp -all {\necho window } $deck]
} -result {{} 28 28}

test option-sizes {a missing sizes file is refused} -body {
    settle::options {-sizes build/tests/none.tcl}
} -returnCodes error -result {bleed_settle: no sizes file build/tests/none.tcl}

# Totals
set total [expr {$tcltest::numTests(Passed) + $tcltest::numTests(Failed)}]
puts "$tcltest::numTests(Passed) passed, $tcltest::numTests(Failed) failed"
exit [expr {$tcltest::numTests(Failed) > 0 || $total == 0}]
