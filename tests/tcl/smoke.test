# Smoke run tests

package require tcltest
namespace import tcltest::*
source [file normalize sizing/smoke.tcl]

set fixture [file normalize tests/cases/smoke_fixture.spice]
set work [file normalize build/tests/smoke]
file delete -force $work
file mkdir $work

# Report each test as it ends
configure -verbose {start pass error}

# Write a small netlist into the work folder
proc netlist {name text} {
    set path [file join $::work $name.spice]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

# Compare a value with an expected one within a relative tolerance
proc close_to {value expected relative} {
    if {abs($value - $expected) <= $relative * abs($expected)} {
        return ok
    }
    return "$value against $expected"
}

# Options
test option-unknown {an unknown option is refused} -body {
    smoke::run {-amp 1}
} -returnCodes error -result {smoke: unknown option '-amp'}

test option-value {an option with no value is refused} -body {
    smoke::run {-amplitude}
} -returnCodes error -result {smoke: option -amplitude has no value}

test option-garbled {a garbled amplitude is refused} -body {
    smoke::run {-amplitude 1.1x}
} -returnCodes error -result {smoke: -amplitude must be a number, not '1.1x'}

test option-zero {an amplitude of 0 is refused} -body {
    smoke::run {-amplitude 0}
} -returnCodes error -result {smoke: -amplitude must be over 0, not '0'}

test option-suffix {SPICE suffixes are read} -body {
    lmap value {100k 1meg 2u 20p} {format %g [smoke::number -value $value]}
} -result {100000 1e+06 2e-06 2e-11}

test option-corner {an unknown corner is refused} -body {
    smoke::run {-corner nokit}
} -returnCodes error -result {smoke: unknown corner 'nokit', not one of tt ss ff sf fs}

test option-temp {a temperature past 150 C is refused} -body {
    smoke::run {-temp 151}
} -returnCodes error -result {smoke: -temp must be a number from -55 to 150, not '151'}

test option-window {a window that does not fit twice is refused} -body {
    smoke::run [list -netlist $fixture -cell fixture -stop 100n -cycles 46]
} -returnCodes error -result {smoke: 46 cycles do not fit twice in 1e-07 s}

test option-cycles {a fraction of a cycle count is refused} -body {
    smoke::run {-cycles 2.5}
} -returnCodes error -result {smoke: -cycles must be a whole number of at least 1, not '2.5'}

# Netlists
test netlist-missing {a missing netlist is refused} -body {
    smoke::run [list -netlist [file join $work none.spice]]
} -returnCodes error -match glob -result {smoke: no netlist *none.spice}

test netlist-open {a subcircuit with no end is refused} -body {
    smoke::parse [netlist open ".subckt open A B\nXC1 A B sky130_fd_pr__cap_mim_m3_1 W=5 L=5"]
} -returnCodes error -match glob -result {smoke: subcircuit open in * has no .ends}

test netlist-model {an instance with no model is refused} -body {
    smoke::parse [netlist bare ".subckt bare A B\nXC1 A\n.ends bare"]
} -returnCodes error -result {smoke: instance line with no model: 'XC1 A'}

test netlist-cell {a cell that the netlist lacks is refused} -body {
    smoke::run [list -netlist $fixture -cell nokit]
} -returnCodes error -match glob -result {smoke: no subcircuit nokit in *}

test netlist-ports {a cell with other ports is refused} -body {
    smoke::run [list -netlist $fixture -cell inner]
} -returnCodes error -result {smoke: inner has ports 'A B', not 'RFP RFN VOUT VSS'}

test netlist-call {a call with the wrong pin count is refused} -body {
    set path [netlist call ".subckt leaf A B\nXC1 A B sky130_fd_pr__cap_mim_m3_1 W=5 L=5\n.ends leaf\n.subckt top RFP RFN VOUT VSS\nX1 RFP leaf\n.ends top"]
    smoke::devices [smoke::parse $path] top xdut {rfp rfn vout 0}
} -returnCodes error -result {smoke: leaf has 2 ports, called with 1}

test netlist-names {inner nets take the names that ngspice gives them} -body {
    smoke::devices [smoke::parse $fixture] nested xdut {rfp rfn vout 0}
} -result {{xdut.x1.xc1 sky130_fd_pr__cap_mim_m3_1 {rfp xdut.x1.mid} {W=5 L=5}} {xdut.x1.xc2 sky130_fd_pr__cap_mim_m3_1 {xdut.x1.mid xdut.top} {W=5 L=5}} {xdut.x2.xc1 sky130_fd_pr__cap_mim_m3_1 {xdut.top xdut.x2.mid} {W=5 L=5}} {xdut.x2.xc2 sky130_fd_pr__cap_mim_m3_1 {xdut.x2.mid 0} {W=5 L=5}}}

# Pairs and their peaks
set twopairs [dict create vcap {{a b} xc1 {c d} xc2}]

test peak-order {the larger peak and the larger settled peak win in either order} -body {
    set first [smoke::figures "figure pin_w 1e-3\nfigure vout_v 1\nfigure vout_half_v 1\npair vcap xc1 a b 2.0 1.5\npair vcap xc2 c d 3.0 0.5" $twopairs 1e5]
    set second [smoke::figures "figure pin_w 1e-3\nfigure vout_v 1\nfigure vout_half_v 1\npair vcap xc2 c d 3.0 0.5\npair vcap xc1 a b 2.0 1.5" $twopairs 1e5]
    list [dict get $first vcap] [dict get $second vcap] [dict get $first settled_vcap] [dict get $second settled_vcap]
} -result {{3.0 xc2 c d} {3.0 xc2 c d} {1.5 xc1 a b} {1.5 xc1 a b}}

test peak-missing {a pair that ngspice did not print fails} -body {
    smoke::figures "figure pin_w 1e-3\nfigure vout_v 1\nfigure vout_half_v 1\npair vcap xc1 a b 2.0 1.5" $twopairs 1e5
} -returnCodes error -result {smoke: ngspice printed 1 of 2 vcap pairs}

test peak-garbled {a pair with no number fails} -body {
    smoke::figures "figure pin_w 1e-3\nfigure vout_v 1\nfigure vout_half_v 1\npair vcap xc1 a b\npair vcap xc2 c d 3.0 0.5" $twopairs 1e5
} -returnCodes error -result {smoke: unreadable line 'pair vcap xc1 a b'}

test figure-missing {a run with no output power fails} -body {
    smoke::figures "figure pin_w 1e-3\nfigure vout_half_v 1\npair vcap xc1 a b 2.0 1.5\npair vcap xc2 c d 3.0 0.5" $twopairs 1e5
} -returnCodes error -result {smoke: ngspice printed no vout_v}

test figure-sign {power flowing out of the pins fails} -body {
    smoke::figures "figure pin_w -1e-3\nfigure vout_v 1\nfigure vout_half_v 1\npair vcap xc1 a b 2.0 1.5\npair vcap xc2 c d 3.0 0.5" $twopairs 1e5
} -returnCodes error -result {smoke: the power into the pins is not positive: -1e-3 W}

test figure-pce {PCE is VOUT squared over the load and PIN} -body {
    set result [smoke::figures "figure pin_w 1e-3\nfigure vout_v 2\nfigure vout_half_v 2\npair vcap xc1 a b 2.0 1.5\npair vcap xc2 c d 3.0 0.5" $twopairs 1e5]
    list [format %.3f [dict get $result pce_pct]] [format %.3f [dict get $result pin_dbm]]
} -result {4.000 0.000}

test pairs-none {a netlist with no transistor fails} -body {
    smoke::pairs {{xdut.xc1 sky130_fd_pr__cap_mim_m3_1 {a b}}}
} -returnCodes error -result {smoke: the netlist has no pair to watch for vgs}

# Hand calculation in ngspice
# At 1 V a pin the 2 kOhm resistor takes 1 mW, and VOUT is held at 1 V
# into 100 kOhm, so PCE is 1%.  A factor of 2 or a swapped sign in the
# power would show here.
test hand-fixture {a resistor across the pins reads its hand values} -body {
    set result [smoke::run [list -netlist $fixture -cell fixture -amplitude 1 \
        -stop 40n -cycles 10 -dir [file join $work fixture]]]
    list [close_to [dict get $result pin_w] 1e-3 0.005] \
        [close_to [dict get $result pce_pct] 1.0 0.005] \
        [close_to [lindex [dict get $result vcap] 0] 1.0 0.005] \
        [close_to [lindex [dict get $result vgs] 0] 2.0 0.005] \
        [close_to [lindex [dict get $result vds] 0] 1.0 0.005] \
        [close_to [lindex [dict get $result settled_vgs] 0] 2.0 0.005]
} -result {ok ok ok ok ok ok}

# Rectifier schematic
# A short run proves that the schematic simulates and that every
# watched net exists in ngspice.
test rect3-short {the rect3 schematic simulates and rectifies} -body {
    set result [smoke::run [list -netlist build/spice/rect3.spice -cell rect3 \
        -amplitude 1.1 -stop 40n -cycles 10 -dir [file join $work rect3]]]
    list [expr {[dict get $result vout_v] > 0.5}] [expr {[dict get $result pce_pct] > 0}]
} -result {1 1}

# Totals
set total [expr {$tcltest::numTests(Passed) + $tcltest::numTests(Failed)}]
puts "$tcltest::numTests(Passed) passed, $tcltest::numTests(Failed) failed"
exit [expr {$tcltest::numTests(Failed) > 0 || $total == 0}]
