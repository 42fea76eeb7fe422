# Second opinion tests

package require tcltest
namespace import tcltest::*
source [file normalize sizing/second_opinion.tcl]

# Report each test as it ends
configure -verbose {start pass error}

# Terms of the loss budget, in W against a PIN of 1 mW
test term-inside {a term a third high or low passes} -body {
    list [opinion::term 149e-6 100e-6 1e-3] [opinion::term 100e-6 149e-6 1e-3]
} -result {pass pass}

test term-outside {a term just past the band fails in either order} -body {
    list [opinion::term 151e-6 100e-6 1e-3] [opinion::term 100e-6 151e-6 1e-3]
} -result {fail fail}

test term-double {a factor of 2 fails} -body {
    list [opinion::term 200e-6 100e-6 1e-3] [opinion::term 100e-6 200e-6 1e-3]
} -result {fail fail}

test term-sign {a swapped sign fails} -body {
    list [opinion::term -100e-6 100e-6 1e-3] [opinion::term 100e-6 -100e-6 1e-3]
} -result {fail fail}

test term-small {two terms under 2% of PIN are held to that floor} -body {
    list [opinion::term 1e-6 15e-6 1e-3] [opinion::term -6.1e-6 14e-6 1e-3] [opinion::term 0.0 19.9e-6 1e-3]
} -result {pass fail pass}

test term-floor {a term just over the floor is held to the ratio} -body {
    opinion::term 20.1e-6 0.5e-6 1e-3
} -result fail

test term-garbled {a term that is not a number fails} -body {
    opinion::term 1e-6 x 1e-3
} -returnCodes error -result {opinion: 'x' is not a number}

test term-pin {a PIN of zero fails} -body {
    opinion::term 1e-6 1e-6 0
} -returnCodes error -result {opinion: PIN must be over 0, not 0}

# Settled peak voltages
test voltage-inside {a peak 14.9% off passes either way} -body {
    list [opinion::voltage 5.745 5.0] [opinion::voltage 5.0 5.745] [opinion::voltage 4.255 5.0]
} -result {pass pass pass}

test voltage-outside {a peak 15.1% off fails either way} -body {
    list [opinion::voltage 5.755 5.0] [opinion::voltage 4.245 5.0]
} -result {fail fail}

test voltage-garbled {a missing peak fails} -body {
    opinion::voltage {} 5.0
} -returnCodes error -result {opinion: a peak must be a number over 0, not ''}

# Options
test option-unknown {an unknown option is refused} -body {
    opinion::main {-drive 1.1}
} -returnCodes error -result {opinion: unknown option '-drive'}

test option-drives {an odd list of drives is refused} -body {
    opinion::main {-drives {1.1 100e3 2.5}}
} -returnCodes error -result {opinion: -drives must list pairs of amplitude and load}

test option-corner {a corner that the fits lack is refused} -body {
    opinion::main {-corner nokit_27}
} -returnCodes error -result {opinion: the device fits hold no corner 'nokit_27'}

test option-file {a missing size dict is refused} -body {
    opinion::main {-sizes build/tests/none.tcl}
} -returnCodes error -result {opinion: no file build/tests/none.tcl}

# Totals
set total [expr {$tcltest::numTests(Passed) + $tcltest::numTests(Failed)}]
puts "$tcltest::numTests(Passed) passed, $tcltest::numTests(Failed) failed"
exit [expr {$tcltest::numTests(Failed) > 0 || $total == 0}]
