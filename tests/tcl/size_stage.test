# Stage sizing tests

package require tcltest
namespace import tcltest::*
source [file normalize sizing/size_stage.tcl]

set work [file normalize build/tests/size_stage]
file delete -force $work
file mkdir $work

# Report each test as it ends
configure -verbose {start pass error}

# Write a plan with one key changed
proc plan {name key value} {
    set plan [source sizing/stage_plan.tcl]
    if {$value eq "-"} {
        dict unset plan $key
    } else {
        dict set plan $key $value
    }
    set path [file join $::work $name.tcl]
    set channel [open $path w]
    puts $channel "return [list $plan]"
    close $channel
    return $path
}

# Options
test option-unknown {an unknown option is refused} -body {
    stage::run {-carrier 900e6}
} -returnCodes error -result {size_stage: unknown option '-carrier'}

test option-value {an option with no value is refused} -body {
    stage::run {-rload}
} -returnCodes error -result {size_stage: option -rload has no value}

test option-garbled {a garbled carrier is refused} -body {
    stage::run {-frequency 9e8x}
} -returnCodes error -result {size_stage: -frequency must be a number, not '9e8x'}

test frequency-low {a carrier just under 100 MHz is refused} -body {
    stage::run {-frequency 99.9e6}
} -returnCodes error -result {size_stage: -frequency must be from 100e6 to 2.5e9 Hz, not 99.9e6}

test frequency-high {a carrier just over 2.5 GHz is refused} -body {
    stage::run {-frequency 2.51e9}
} -returnCodes error -result {size_stage: -frequency must be from 100e6 to 2.5e9 Hz, not 2.51e9}

test rload-low {a load just under 1 kOhm is refused} -body {
    stage::run {-rload 999}
} -returnCodes error -result {size_stage: -rload must be from 1e3 to 1e7 ohm, not 999}

test rload-high {a load just over 10 MOhm is refused} -body {
    stage::run {-rload 1.01e7}
} -returnCodes error -result {size_stage: -rload must be from 1e3 to 1e7 ohm, not 1.01e7}

test stages-low {one stage is refused} -body {
    stage::run {-stages 1}
} -returnCodes error -result {size_stage: stage count must be a whole number from 2 to 6, not '1'}

test stages-high {seven stages are refused} -body {
    stage::run {-stages 7}
} -returnCodes error -result {size_stage: stage count must be a whole number from 2 to 6, not '7'}

# Inputs
test plan-missing {a missing plan is refused} -body {
    stage::run [list -plan [file join $work none.tcl]]
} -returnCodes error -match glob -result {size_stage: no file *none.tcl for -plan}

test plan-garbled {a plan that does not read is refused} -body {
    set path [file join $work garbled.tcl]
    set channel [open $path w]
    puts $channel "return \{switch_n \{2 3"
    close $channel
    stage::run [list -plan $path]
} -returnCodes error -match glob -result {size_stage: the plan * does not read: *}

test plan-key {a plan without its loss corners is refused} -body {
    stage::run [list -plan [plan nocorners loss_corners -]]
} -returnCodes error -result {size_stage: the plan has no 'loss_corners'}

test plan-limiter {a limiter with a chain of five diodes is refused} -body {
    stage::run [list -plan [plan limiter limiter {shunt {w 4 l 0.5 nf 4} mirror {w 1 l 0.5 nf 1} chain {w 1 l 4 nf 1} diodes 5}]]
} -returnCodes error -result {size_stage: the chain must hold a whole number of diodes from 1 to 4, not '5'}

test plan-limiter-short {a limiter shunt just under 0.5 um long is refused} -body {
    stage::run [list -plan [plan limiter limiter {shunt {w 4 l 0.495 nf 4} mirror {w 1 l 0.5 nf 1} chain {w 1 l 4 nf 1} diodes 2}]]
} -returnCodes error -result {size_stage: length 0.495 is under the least allowed 0.5}

test plan-narrow {a switch just under 1 um is refused} -body {
    stage::run [list -plan [plan narrow switch_n {0.9 4.0}]]
} -returnCodes error -result {size_stage: switch_n must be from 1.0 to 20.0 um, not 0.9}

test plan-wide {a switch just over 20 um is refused} -body {
    stage::run [list -plan [plan wide switch_p {4.0 20.1}]]
} -returnCodes error -result {size_stage: switch_p must be from 1.0 to 20.0 um, not 20.1}

test plan-bleed {a bleed just over 10 MOhm is refused} -body {
    stage::run [list -plan [plan bleed bleed {1e6 1.01e7}]]
} -returnCodes error -result {size_stage: bleed must be from 1e5 to 1e7 ohm, not 1.01e7}

test plan-empty {a plan with no coupling capacitor is refused} -body {
    stage::run [list -plan [plan empty couple {}]]
} -returnCodes error -result {size_stage: the plan lists no couple}

test plan-corner {a corner that the fits lack is refused} -body {
    stage::run [list -plan [plan nokit stress_corner nokit_27]]
} -returnCodes error -result {size_stage: the device fits hold no corner 'nokit_27'}

test devices-missing {missing device fits are refused} -body {
    stage::run [list -devices [file join $work none.tcl]]
} -returnCodes error -match glob -result {size_stage: no file *none.tcl for -devices}

test corner-name {a corner name that is not one of the five is refused} -body {
    stage::temperature nokit_27
} -returnCodes error -result {size_stage: unknown corner 'nokit_27'}

test corner-cold {a cold corner reads below zero} -body {
    stage::temperature ss_m40
} -result {-40}

# Choices
test least-order {the smaller loss wins in either order} -body {
    list [stage::least {{a 70.0 1} {b 65.0 1}}] [stage::least {{b 65.0 1} {a 70.0 1}}]
} -result {{b 1} {b 1}}

test least-passes {a passing candidate beats a smaller loss that fails} -body {
    list [stage::least {{a 70.0 1} {b 65.0 0}}] [stage::least {{b 65.0 0} {a 70.0 1}}]
} -result {{a 1} {a 1}}

test least-none {with none passing the least loss is taken and marked} -body {
    list [stage::least {{a 70.0 0} {b 65.0 0}}] [stage::least {{b 65.0 0} {a 70.0 0}}]
} -result {{b 0} {b 0}}

test least-garbled {a candidate with no loss figure fails} -body {
    stage::least {{a 70.0 1} {b x 1}}
} -returnCodes error -result {size_stage: candidate b has no loss figure}

test least-empty {no candidate fails} -body {
    stage::least {}
} -returnCodes error -result {size_stage: no candidate to choose from}

# Hand values
test parabola-hand {a parabola through three points peaks where it should} -body {
    lmap value [stage::parabola {{-1 1.746} {0 2.106} {1 1.266}}] {format %.3f $value}
} -result {-0.200 2.130}

test parabola-order {the peak is the same with the points reversed} -body {
    lmap value [stage::parabola {{1 1.266} {0 2.106} {-1 1.746}}] {format %.3f $value}
} -result {-0.200 2.130}

test units-hand {capacitors split into units of about 80 fF} -body {
    lmap value {0.08 0.3 0.8 2.0} {stage::units $value}
} -result {1 4 10 25}

# At 900 MHz into 100 kOhm three 1.5 pF capacitors in series ripple
# 1.11% and three of 2.0 pF 0.83%, so 2.0 pF is the least under 1%.
test hold-hand {the least hold capacitor under 1% ripple is 2 pF} -body {
    list [stage::hold {3.0 1.5 2.0 1.0} 3 900e6 100e3 0.01] [stage::hold {1.0 2.0 1.5 3.0} 3 900e6 100e3 0.01]
} -result {2.0 2.0}

test hold-none {no hold capacitor that keeps the ripple fails} -body {
    stage::hold {1.0 1.5} 3 900e6 100e3 0.01
} -returnCodes error -result {size_stage: no hold capacitor in the plan keeps the ripple under 0.01}

# Device model
test channel-symmetric {swapping drain and source negates the current} -body {
    set params {0.1 1.35 5e-7 0.8 0.04 0.02585}
    set forward [ekv::channel $params 2.0 1.0 0.2]
    set reverse [ekv::channel $params 2.0 0.2 1.0]
    list [expr {$forward > 0}] [format %.6g [expr {$forward + $reverse}]]
} -result {1 0}

test junction-rest {a junction at rest carries no current} -body {
    model::junction 1e-15 1.2 0.02585 0.0
} -result {0.0}

# The model's power from the source must equal its losses and load
test model-closure {the model's source power equals its terms} -body {
    set fits [source sizing/devices.tcl]
    set chain [model::chain [dict get $fits tt_27] {wn 4.0 wp 4.0 wd 1.0 c1 0.8e-12 c3 0.3e-12 r 1e6 stages 3} 27]
    set result [model::solve $chain 1.1 900e6 100e3]
    expr {abs([dict get $result source] / [dict get $result pin] - 1.0) < 0.01}
} -result 1

# Generated dict
test generated-bytes {make reproduces design/rect3.tcl byte for byte} -body {
    set built build/sizing/rect3.tcl
    if {![file isfile $built]} {
        error "no $built; run make first"
    }
    set channel [open $built r]
    set made [read $channel]
    close $channel
    set channel [open design/rect3.tcl r]
    set committed [read $channel]
    close $channel
    expr {$made eq $committed}
} -result 1

# Totals
set total [expr {$tcltest::numTests(Passed) + $tcltest::numTests(Failed)}]
puts "$tcltest::numTests(Passed) passed, $tcltest::numTests(Failed) failed"
exit [expr {$tcltest::numTests(Failed) > 0 || $total == 0}]
