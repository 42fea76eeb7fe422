# Loss split tests

package require tcltest
namespace import tcltest::*
source [file normalize sizing/loss_split.tcl]

set work [file normalize build/tests/loss_split]
file delete -force $work
file mkdir $work

# Report each test as it ends
configure -verbose {start pass error}

# Parts of devices
test role-parts {every kit device has its part} -body {
    lmap device {
        {x.xc1 sky130_fd_pr__cap_mim_m3_1 {a b}}
        {x.xr1 sky130_fd_pr__res_xhigh_po_0p35 {a b 0}}
        {x.xd1 sky130_fd_pr__pfet_g5v0d10v5 {g g hi hi}}
        {x.xm1 sky130_fd_pr__nfet_05v0_nvt {a b lo lo}}
        {x.xm2 sky130_fd_pr__pfet_g5v0d10v5 {a g hi hi}}
    } {losses::role $device}
} -result {capacitor bleed diode switch_n switch_p}

test role-limiter {every device of the limiter counts as the limiter} -body {
    lmap device {
        {xdut.xlim.xm1_1 sky130_fd_pr__nfet_g5v0d10v5 {rfp xdut.xlim.g xdut.xlim.x xdut.xlim.x}}
        {xdut.xlim.xmr_1 sky130_fd_pr__nfet_g5v0d10v5 {xdut.xlim.g xdut.xlim.g xdut.xlim.x xdut.xlim.x}}
        {xdut.xlim.xmp1_1 sky130_fd_pr__pfet_g5v0d10v5 {xdut.xlim.c1 xdut.xlim.c1 xdut.hi1 xdut.hi1}}
    } {losses::role $device}
} -result {limiter limiter limiter}

test role-unknown {a device with no part fails} -body {
    losses::role {x.xq1 sky130_fd_pr__pnp_05v5 {c b e}}
} -returnCodes error -result {losses: x.xq1 is a sky130_fd_pr__pnp_05v5, which has no part in the loss split}

# Grouping of printed powers
set good "figure pin_w 1e-3\nfigure vout_v 2\nfigure pout_w 4e-5
device x.xm1 switch_n 3e-4 2e-4 5e-5
device x.xm2 switch_p 1e-4 8e-5 2e-5
device x.xd1 diode 5e-4 0 0
device x.xc1 capacitor 6e-5 0 0"

test figures-terms {switch power splits into conduction, reverse and charge} -body {
    set result [losses::figures $good 4]
    lmap key {conduction reverse charge bias capacitors closure} {format %.3g [dict get $result $key]}
} -result {0.00028 7e-05 5e-05 0.0005 6e-05 0}

test figures-limiter {the limiter's power is a term of its own and closes the sum} -body {
    set text [string map {"figure pin_w 1e-3" "figure pin_w 1.1e-3"} $good]
    set result [losses::figures "$text\ndevice xdut.xlim.xm1_1 limiter 1e-4 0 0" 5]
    lmap key {limiter bias closure} {format %.3g [dict get $result $key]}
} -result {0.0001 0.0005 0}

test figures-count {a device that ngspice did not print fails} -body {
    losses::figures $good 5
} -returnCodes error -result {losses: ngspice printed 4 of 5 devices}

test figures-garbled {a device line with no number fails} -body {
    losses::figures "figure pin_w 1e-3\nfigure vout_v 2\nfigure pout_w 4e-5\ndevice x.xm1 switch_n 3e-4 x 5e-5" 1
} -returnCodes error -result {losses: unreadable line 'device x.xm1 switch_n 3e-4 x 5e-5'}

test figures-short {a device line with a word missing fails} -body {
    losses::figures "figure pin_w 1e-3\nfigure vout_v 2\nfigure pout_w 4e-5\ndevice x.xm1 switch_n 3e-4 5e-5" 1
} -returnCodes error -result {losses: unreadable line 'device x.xm1 switch_n 3e-4 5e-5'}

test figures-missing {a run with no load power fails} -body {
    losses::figures "figure pin_w 1e-3\nfigure vout_v 2\ndevice x.xd1 diode 5e-4 0 0" 1
} -returnCodes error -result {losses: ngspice printed no pout_w}

test figures-sign {power flowing out of the pins fails} -body {
    losses::figures "figure pin_w -1e-3\nfigure vout_v 2\nfigure pout_w 4e-5\ndevice x.xd1 diode 5e-4 0 0" 1
} -returnCodes error -result {losses: the power into the pins is not positive: -1e-3 W}

test option-corner {an unknown corner is refused} -body {
    losses::run {-corner nokit}
} -returnCodes error -result {losses: unknown corner 'nokit', not one of tt ss ff sf fs}

test option-unknown {an unknown option is refused} -body {
    losses::run {-load 1}
} -returnCodes error -result {losses: unknown option '-load'}

# Hand calculation in ngspice
# A factor of 2 or a swapped sign in a pin's power would show here.
test hand-fixture {a resistor across the pins takes its hand power as bias} -body {
    set result [losses::run [list -netlist tests/cases/loss_fixture.spice -cell fixture \
        -amplitude 1 -stop 40n -cycles 10 -dir [file join $work fixture]]]
    set pin [dict get $result pin_w]
    list [expr {abs($pin / 1.991e-6 - 1.0) < 0.01}] \
        [expr {abs([dict get $result bias] / $pin - 1.0) < 0.001}] \
        [expr {abs([dict get $result closure]) < 0.001}]
} -result {1 1 1}

# Totals
set total [expr {$tcltest::numTests(Passed) + $tcltest::numTests(Failed)}]
puts "$tcltest::numTests(Passed) passed, $tcltest::numTests(Failed) failed"
exit [expr {$tcltest::numTests(Failed) > 0 || $total == 0}]
