# Link budget tests

package require tcltest
namespace import tcltest::*

set script [file normalize sizing/link_budget.tcl]
source $script

# Report each test as it ends
configure -verbose {start pass error}

# Compare a value with an expected one within a tolerance
proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value against $expected"
}

# Compare two values within a relative tolerance
proc close_to {value expected relative} {
    return [near $value $expected [expr {$relative * abs($expected)}]]
}

# Run the script and keep its exit code and output
proc run {args} {
    set failed [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output options]
    set code 0
    if {$failed} {
        set code [lindex [dict get $options -errorcode] 2]
    }

    # Drop the line that exec adds for a failed child
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $code $output]
}

# Check that a run failed with one line of our own
proc refused {args} {
    lassign [run {*}$args] code output
    set lines [llength [split $output \n]]
    return [list [expr {$code != 0}] [string match "link_budget: *" $output] $lines]
}

# Worked cases of the rectifier review, Section III.D
test review-sensitivity {20 dBm, 3 dBi each side and 46 dB give -20 dBm} -body {
    near [link::sensitivity 20 3 3 46 0] -20 1e-12
} -result ok

test review-distance {8 m at 900 MHz needs -23.6 dBm} -body {
    near [dict get [link::budget {distance 8}] rectifier] -23.6 0.05
} -result ok

test review-carrier-near {46 dB at 5.3 m is a carrier of 898.1 MHz} -body {
    near [expr {[link::carrier 46 5.3] / 1e6}] 898.1 0.05
} -result ok

test review-carrier-far {49.6 dB at 8 m is a carrier of 900.6 MHz} -body {
    near [expr {[link::carrier 49.6 8] / 1e6}] 900.6 0.05
} -result ok

test review-range {-20 dBm at 900 MHz is reached at 5.3 m} -body {
    near [link::distance_for_pin -20 {}] 5.3 0.05
} -result ok

# Equation (5)
test path-loss-double {doubling the distance adds 6.02 dB} -body {
    set step [expr {[link::path_loss 900e6 16] - [link::path_loss 900e6 8]}]
    near $step 6.0206 1e-3
} -result ok

test path-loss-value {8 m at 900 MHz loses 49.594 dB} -body {
    near [link::path_loss 900e6 8] 49.594 1e-3
} -result ok

test reach-inverse {the distance solved from a loss gives the loss back} -body {
    close_to [link::path_loss 2.45e9 [link::reach 52.5 2.45e9]] 52.5 1e-12
} -result ok

test carrier-inverse {the carrier solved from a loss gives the loss back} -body {
    close_to [link::path_loss [link::carrier 40 3.1] 3.1] 40 1e-12
} -result ok

# Equation (4)
test receive-gain {3 dB more receive gain raises PIN by 3 dB} -body {
    set low [dict get [link::budget {distance 8}] rectifier]
    set high [dict get [link::budget {distance 8 gr 6}] rectifier]
    near [expr {$high - $low}] 3 1e-12
} -result ok

test margin-subtracts {a 3 dB margin lowers the needed PIN by 3 dB} -body {
    near [link::sensitivity 20 3 3 46 3] -23 1e-12
} -result ok

# Equation (2)
test mismatch-half {half the power reflected costs 3.0103 dB} -body {
    near [link::pin 0 0 [expr {1 / sqrt(2)}]] -3.0103 1e-4
} -result ok

test insertion-subtracts {an insertion loss of 1.5 dB is taken off} -body {
    near [link::pin -10 1.5 0] -11.5 1e-12
} -result ok

test budget-chain {insertion, mismatch and margin add up in the budget} -body {
    set plain [dict get [link::budget {distance 8}] psen]
    set lossy [dict get [link::budget {distance 8 insertion 1 s11 0.5 margin 2}] psen]
    near [expr {$plain - $lossy}] [expr {3 - 10 * log10(0.75)}] 1e-12
} -result ok

test budget-margin {a margin lowers the sensitivity needed and leaves the PIN} -body {
    set plain [link::budget {distance 8}]
    set reserve [link::budget {distance 8 margin 3}]
    list [near [dict get $reserve rectifier] [dict get $plain rectifier] 1e-12] \
        [near [dict get $reserve psen] [expr {[dict get $plain psen] - 3}] 1e-12]
} -result {ok ok}

# Equation (1)
test pce-hand {1 V into 100 kOhm from -10 dBm is 10 percent} -body {
    near [link::pce 1 100e3 -10] 0.1 1e-12
} -result ok

# Equation (3)
test range-span {5 dBm down to -7 dBm is 12 dB} -body {
    link::dynamic_range 5 -7
} -result 12.0

test range-swapped {a maximum under the minimum is refused} -body {
    link::dynamic_range -7 5
} -returnCodes error -result {link_budget: pmax -7 is under pmin 5}

# Inputs just past their range
test s11-one {a reflection of 1 is refused} -body {
    link::pin 0 0 1
} -returnCodes error -result {link_budget: -s11 must be at least 0 and under 1, not '1'}

test s11-negative {a negative reflection is refused} -body {
    link::pin 0 0 -0.1
} -returnCodes error -result {link_budget: -s11 must be at least 0 and under 1, not '-0.1'}

test s11-under-one {a reflection of 0.999 is accepted} -body {
    near [link::pin 0 0 0.999] [expr {10 * log10(1 - 0.999 ** 2)}] 1e-12
} -result ok

test distance-zero {a distance of 0 is refused} -body {
    link::path_loss 900e6 0
} -returnCodes error -result {link_budget: -distance must be over 0, not '0'}

test frequency-negative {a negative frequency is refused} -body {
    link::path_loss -900e6 8
} -returnCodes error -result {link_budget: -frequency must be over 0, not '-900e6'}

test insertion-negative {a negative insertion loss is refused} -body {
    link::pin 0 -0.5 0
} -returnCodes error -result {link_budget: -insertion must be at least 0, not '-0.5'}

test margin-negative {a negative margin is refused} -body {
    link::budget {distance 8 margin -1}
} -returnCodes error -result {link_budget: -margin must be at least 0, not '-1'}

test rload-zero {a load of 0 ohm is refused} -body {
    link::pce 1 0 -10
} -returnCodes error -result {link_budget: rload must be over 0, not '0'}

test loss-negative {a negative path loss is refused} -body {
    link::reach -46 900e6
} -returnCodes error -result {link_budget: -loss must be at least 0, not '-46'}

test distance-nan {a distance of nan is refused} -body {
    link::budget {distance nan}
} -returnCodes error -result {link_budget: -distance is not a finite number: 'nan'}

test frequency-inf {a frequency of inf is refused} -body {
    link::budget {distance 8 frequency inf}
} -returnCodes error -result {link_budget: -frequency is not a finite number: 'inf'}

test budget-unknown {an unknown key is refused} -body {
    link::budget {distance 8 power 20}
} -returnCodes error -result {link_budget: unknown option '-power'}

# Command line
test cli-unknown {an unknown option exits with our message} -body {
    refused -distance 8 -power 20
} -result {1 1 1}

test cli-no-value {an option with no value exits with our message} -body {
    refused -pt 20 -distance
} -result {1 1 1}

test cli-garbled {a garbled number exits with our message} -body {
    refused -frequency 9x -distance 8
} -result {1 1 1}

test cli-nothing {no distance, loss or sensitivity exits with our message} -body {
    refused -pt 20
} -result {1 1 1}

test cli-over {frequency, loss and distance together exit with our message} -body {
    refused -frequency 900e6 -loss 46 -distance 5.3
} -result {1 1 1}

test cli-table {the table for 8 m reads -23.594 dBm at the rectifier} -body {
    lassign [run -distance 8] code output
    list $code [regexp -line {^PIN at the rectifier +-23\.594 +dBm$} $output]
} -result {0 1}

test cli-carrier {the table for 46 dB at 5.3 m reads 898.121 MHz} -body {
    lassign [run -loss 46 -distance 5.3] code output
    list $code [regexp -line {^carrier frequency +898\.121 +MHz$} $output]
} -result {0 1}

test cli-range {the table for -20 dBm reads a range of 5.289 m} -body {
    lassign [run -pin -20] code output
    list $code [regexp -line {^range at -20\.000 dBm +5\.289 +m$} $output]
} -result {0 1}

# Distance and PIN both ways
set lossy {frequency 915e6 insertion 1.5 s11 0.35 margin 3}

test round-pin-first {the PIN at the distance for a PIN is that PIN} -body {
    set distance [link::distance_for_pin -18 $lossy]
    set budget [link::budget [dict replace $lossy distance $distance]]
    close_to [dict get $budget psen] -18 1e-9
} -result ok

test round-distance-first {the distance for the PIN at a distance is that distance} -body {
    set budget [link::budget [dict replace $lossy distance 4.2]]
    close_to [link::distance_for_pin [dict get $budget psen] $lossy] 4.2 1e-9
} -result ok

test round-budget-range {a budget solved from a PIN alone sits at its range} -body {
    set budget [link::budget [dict replace $lossy pin -18]]
    list [close_to [dict get $budget range] [dict get $budget distance] 1e-9] \
        [close_to [dict get $budget psen] -18 1e-9]
} -result {ok ok}

# Totals
set total [expr {$tcltest::numTests(Passed) + $tcltest::numTests(Failed)}]
puts "$tcltest::numTests(Passed) passed, $tcltest::numTests(Failed) failed"
exit [expr {$tcltest::numTests(Failed) > 0 || $total == 0}]
