# Width study tests

package require tcltest
namespace import tcltest::*
source [file normalize sizing/width_study.tcl]

set work [file normalize build/tests/width_study]
file delete -force $work
file mkdir $work
set sizes [source design/rect3.tcl]

# Report each test as it ends
configure -verbose {start pass error}

# Options
test option-unknown {an unknown option is refused} -body {
    study::options {-width 4}
} -returnCodes error -result {width_study: unknown option '-width'}

test option-value {an option with no value is refused} -body {
    study::options {-jobs}
} -returnCodes error -result {width_study: option -jobs has no value}

test option-garbled {a garbled width is refused} -body {
    study::options {-widths {3 4x}}
} -returnCodes error -result {width_study: -widths takes numbers, not '4x'}

test option-narrow {a width just under 1 um is refused} -body {
    study::options {-widths 0.99}
} -returnCodes error -result {width_study: a width must be from 1.0 to 20.0 um, not '0.99'}

test option-wide {a width just over 20 um is refused} -body {
    study::options {-widths 20.01}
} -returnCodes error -result {width_study: a width must be from 1.0 to 20.0 um, not '20.01'}

test option-pair-parts {a width of three parts is refused} -body {
    study::options {-widths 2/8/3}
} -returnCodes error -result {width_study: a width is one number or two joined by /, not '2/8/3'}

test option-pair-narrow {a pair with an NMOS just under 1 um is refused} -body {
    study::options {-widths 0.99/8}
} -returnCodes error -result {width_study: a width must be from 1.0 to 20.0 um, not '0.99'}

test option-limits {widths of 1 and 20 um are taken} -body {
    dict get [study::options {-widths {1 20}}] -widths
} -result {1 20}

test option-corner {an unknown corner is refused} -body {
    study::options {-corners {nokit 27}}
} -returnCodes error -result {width_study: unknown corner 'nokit', not one of tt ss ff sf fs}

test option-pairs {a corner with no temperature is refused} -body {
    study::options {-corners {ss -40 ff}}
} -returnCodes error -result {width_study: -corners takes corner and temperature pairs, not 'ss -40 ff'}

test option-temp {a garbled temperature is refused} -body {
    study::options {-corners {ss -40x}}
} -returnCodes error -result {width_study: a temperature must be a number from -55 to 150, not '-40x'}

test option-limiter {an unknown limiter is refused} -body {
    study::options {-limiter {none clamp}}
} -returnCodes error -result {width_study: unknown limiter 'clamp', not one of none shunt limited}

test option-jobs {more than 6 parallel runs are refused} -body {
    study::options {-jobs 7}
} -returnCodes error -result {width_study: -jobs must be a whole number from 1 to 6, not '7'}

test option-sizes {a missing sizes file is refused} -body {
    study::options [list -sizes [file join $work none.tcl]]
} -returnCodes error -match glob -result {width_study: no sizes file *none.tcl}

test option-main {the command line refuses a bad option and exits non-zero} -body {
    list [catch {exec tclsh sizing/width_study.tcl -corners {nokit 27}} message] $message
} -result {1 {width_study: unknown corner 'nokit', not one of tt ss ff sf fs}}

# Peak fit
# PCE = 34 - 0.1 (PIN + 7)^2 at -15, -10, -5, 0 and 5 dBm gives 27.6,
# 33.1, 33.6, 29.1 and 19.6%, so the peak is 34% at -7 dBm.
test peak-first {the peak is found with the best point first in the input} -body {
    lassign [study::parabola {{-5 33.6} {-15 27.6} {0 29.1} {-10 33.1} {5 19.6}}] pin pce flag
    list [format %.4f $pin] [format %.4f $pce] $flag
} -result {-7.0000 34.0000 {}}

test peak-last {the peak is found with the best point last in the input} -body {
    lassign [study::parabola {{5 19.6} {-15 27.6} {-10 33.1} {0 29.1} {-5 33.6}}] pin pce flag
    list [format %.4f $pin] [format %.4f $pce] $flag
} -result {-7.0000 34.0000 {}}

test peak-edge {a best point at the end of the sweep is flagged} -body {
    study::parabola {{-10 20.0} {0 30.0} {-5 25.0}}
} -result {0 30.0 edge}

test peak-short {two points are not enough} -body {
    study::parabola {{-10 20.0} {0 30.0}}
} -returnCodes error -result {width_study: a PCE peak needs 3 points, not 2}

# PCE = 40 - 0.5 (PIN + 8)^2 at unequal spacings.  With -10, -8.5 and -7
# dBm (38.0, 39.875 and 39.5%) the slopes are 1.25 and -0.25 a dB and the
# curvature -0.5, so the vertex is -9.25 + 1.25 / (2 * 0.5) = -8 dBm and
# 38 + 2 * 1.25 - 0.5 * 2 * 0.5 = 40%.  A vertex formula off by a factor
# of 2 gives -6.75 dBm and one with its sign swapped -10.5 dBm.
test peak-hand-right {the vertex matches the hand value with the higher neighbour above the best} -body {
    lassign [study::parabola {{-7 39.5} {-10 38.0} {-8.5 39.875}}] pin pce flag
    list [format %.4f $pin] [format %.4f $pce] $flag
} -result {-8.0000 40.0000 {}}

# With -9, -7.5 and -6 dBm (39.5, 39.875 and 38.0%) the slopes are 0.25
# and -1.25 a dB, so the vertex is -8.25 + 0.25 = -8 dBm, against -7.75
# dBm for a factor of 2 and -8.5 dBm for a swapped sign.
test peak-hand-left {the vertex matches the hand value with the higher neighbour below the best} -body {
    lassign [study::parabola {{-6 38.0} {-7.5 39.875} {-9 39.5}}] pin pce flag
    list [format %.4f $pin] [format %.4f $pce] $flag
} -result {-8.0000 40.0000 {}}

test peak-tie {a tie at the top takes the first point, so three equal points end the sweep} -body {
    study::parabola {{-7 40.0} {-8 40.0} {-9 40.0}}
} -result {-9 40.0 edge}

test peak-garbled {a point with a garbled PCE is refused} -body {
    study::parabola {{-9 39.5} {-7.5 39.875x} {-6 38.0}}
} -returnCodes error -result {width_study: a PCE point takes numbers, not '39.875x'}

test peak-three-values {a point of three values is refused} -body {
    study::parabola {{-9 39.5} {-7.5 39.875 1} {-6 38.0}}
} -returnCodes error -result {width_study: a PCE point is a PIN and a PCE, not '-7.5 39.875 1'}

test peak-same-pin {two points at one PIN are refused} -body {
    study::parabola {{-9 39.5} {-7.5 39.875} {-7.5 38.0}}
} -returnCodes error -result {width_study: two sweep points share PIN -7.5 dBm}

# Refined peak with a stub run
# PIN = 20 log10(A) - 7 dBm at A volts a pin, and PCE = 42 - 0.15 d^2
# with d = PIN - peak, less 2 (d + 1)^2 more below d = -1.  The steep
# low side is what the sweep's wide spacing sees.  With the peak at -6.7
# dBm, the sweep's best is 1.0 V (41.99%) between 0.8 V (37.23%, PIN
# -8.94 dBm) and 1.2 V (41.75%), and its parabola peaks above 42%.  The
# climb runs 0.95, 1.05 and 1.1 V, and 1.0, 1.05 and 1.1 V all lie within
# 1 dB of the peak where the curve is the plain quadratic, so the refined
# vertex is exactly 42% at -6.7 dBm.
set skew_peak -6.7
set skew_runs {}

# Stand in for a PCE run on the skewed curve
proc skew_run {amplitude} {
    lappend ::skew_runs [format %g $amplitude]
    set pin [expr {20 * log10($amplitude) - 7.0}]
    set d [expr {$pin - $::skew_peak}]
    set pce [expr {42 - 0.15 * $d * $d}]
    if {$d < -1} {
        set pce [expr {$pce - 2.0 * ($d + 1) * ($d + 1)}]
    }
    return [dict create pin_dbm $pin pce_pct $pce]
}

# Run the sweep's drives on the stub
proc skew_sweep {} {
    set runs [dict create]
    foreach amplitude $study::pce_amplitudes {
        dict set runs $amplitude [skew_run $amplitude]
    }
    set ::skew_runs {}
    return $runs
}

test refine-overshoot {the sweep's fit overshoots the skewed peak and the refined fit does not} -body {
    set skew_peak -6.7
    set runs [skew_sweep]
    set coarse [study::parabola [lmap {amplitude result} $runs {study::pce_point $amplitude $result}]]
    set refined [study::refine skew_run $runs 0.05 8]
    lassign [dict get $refined fit] pin pce flag
    list [expr {[lindex $coarse 1] > 42.2}] [format %.4f $pin] [format %.4f $pce] $flag \
        [dict get $refined amplitude] [dict get $refined count] $skew_runs
} -result {1 -6.7000 42.0000 {} 1.0500 3 {0.95 1.05 1.1}}

test refine-down {the climb moves to a lower drive when the peak lies below the sweep's best} -body {
    set skew_peak -7.6
    set refined [study::refine skew_run [skew_sweep] 0.05 8]
    lassign [dict get $refined fit] pin pce flag
    list [format %.4f $pin] [format %.4f $pce] $flag [dict get $refined amplitude] $skew_runs
} -result {-7.6000 42.0000 {} 0.9500 {0.95 1.05 0.9}}

test refine-tries {a climb that needs one more move than allowed fails} -body {
    set skew_peak -6.7
    study::refine skew_run [skew_sweep] 0.05 0
} -returnCodes error -result {width_study: the refined PCE peak still moved after 0 steps from the sweep's best}

test refine-one-move {a climb of one move is allowed one move} -body {
    set skew_peak -6.7
    dict get [study::refine skew_run [skew_sweep] 0.05 1] amplitude
} -result 1.0500

test refine-edge {a best drive at the end of the sweep stays flagged} -body {
    set skew_peak -20.0
    set refined [study::refine skew_run [skew_sweep] 0.05 8]
    list [lindex [dict get $refined fit] 2] [dict get $refined amplitude] $skew_runs
} -result {edge 0.6000 0.65}

test refine-short {two runs are not enough} -body {
    study::refine skew_run [dict create 0.8 [skew_run 0.8] 1.0 [skew_run 1.0]] 0.05 8
} -returnCodes error -result {width_study: a PCE peak needs 3 points, not 2}

test refine-step {a step of 0 V is refused} -body {
    study::refine skew_run [skew_sweep] 0 8
} -returnCodes error -result {width_study: a refining step must be a number over 0 V, not '0'}

test refine-missing {a sweep run without its PCE is refused} -body {
    set runs [skew_sweep]
    dict set runs 1.0 [dict create pin_dbm -7.0]
    study::refine skew_run $runs 0.05 8
} -returnCodes error -result {width_study: the run at 1.0 V gives no pce_pct}

# Stand in for a run whose output could not be read
proc garbled_run {amplitude} {
    return [dict create pin_dbm -7.0 pce_pct 41.9x]
}

test refine-garbled {a refining run with a garbled PCE is refused} -body {
    set skew_peak -6.7
    study::refine garbled_run [skew_sweep] 0.05 8
} -returnCodes error -result {width_study: pce_pct takes numbers, not '41.9x'}

test refine-not-dict {a refining run that returns no figures is refused} -body {
    set skew_peak -6.7
    study::refine {return -level 0 "ngspice failed"} [skew_sweep] 0.05 8
} -returnCodes error -result {width_study: the run at 0.9500 V gives no pin_dbm}

# Interpolation in dBm
# Between 5.2 V at 4.8 dBm and 5.6 V at 5.3 dBm, +5 dBm lies 0.4 of
# the way, so 5.2 + 0.4 * 0.4 = 5.36 V.
test interpolate-hand {a figure at +5 dBm matches the hand value} -body {
    format %.4f [study::interpolate 4.8 5.2 5.3 5.6 5.0]
} -result 5.3600

test interpolate-same {two points at one PIN are refused} -body {
    study::interpolate 5.0 1 5.0 2 5.0
} -returnCodes error -result {width_study: no interpolation between two points at 5.0}

test pair-widths {a pair gives the NMOS and PMOS switches their own widths} -body {
    set text [study::netlist [source design/rect3.tcl] 2/8 none]
    set path [file join $work rect3_pair.spice]
    set channel [open $path w]
    puts $channel $text
    close $channel
    set switches {}
    foreach device [smoke::devices [smoke::parse $path] rect3 xdut {rfp rfn vout 0}] {
        lassign $device name model nets params
        if {[regexp {^xdut\.x1\.xm[np]1_[0-9]+$} $name]} {
            lappend switches [list $name [lindex $params 0]]
        }
    }
    list $switches [study::tag 2/8] [study::tag 1.5]
} -result {{{xdut.x1.xmn1_1 W=1} {xdut.x1.xmn1_2 W=1} {xdut.x1.xmp1_1 W=4} {xdut.x1.xmp1_2 W=4}} 2_8 1p5}

# Bracket search with a stub run
set calls 0

# Stand in for a run whose PIN stays at 4.9 dBm
proc flat_run {amplitude} {
    incr ::calls
    return [dict create pin_dbm 4.9]
}

# Stand in for a run whose PIN stays at -30 dBm
proc dead_run {amplitude} {
    incr ::calls
    return [dict create pin_dbm -30.0]
}

# Stand in for a run with PIN = 20 log10(amplitude / 2.5) + 5 dBm
proc square_run {amplitude} {
    incr ::calls
    return [dict create pin_dbm [expr {20 * log10($amplitude / 2.5) + 5.0}]]
}

test bracket-gives-up {the search fails after a fixed count of runs} -body {
    set calls 0
    set failed [catch {study::bracket flat_run 2.5 pin_dbm 5.0 0.4 6} message]
    list $failed $message $calls
} -result {1 {width_study: no bracket of pin_dbm = 5.0 within 0.4 after 6 runs} 6}

test bracket-range {the search fails when the amplitude leaves its range} -body {
    set calls 0
    set failed [catch {study::bracket dead_run 2.5 pin_dbm 5.0 0.4 8} message]
    list $failed $message $calls
} -result {1 {width_study: the search for pin_dbm = 5.0 left the range at 20.0000 V} 3}

test bracket-finds {the search brackets +5 dBm from below} -body {
    set calls 0
    lassign [study::bracket square_run 2.0 pin_dbm 5.0 0.4 6] below above count
    list [expr {[dict get $below pin_dbm] < 5.0}] [expr {[dict get $above pin_dbm] >= 5.0}] \
        [expr {[dict get $above pin_dbm] - [dict get $below pin_dbm] <= 0.4}] $count $calls
} -result {1 1 1 3 3}

# Limiter netlist
test limiter-devices {the limiter holds only kit devices} -body {
    set path [file join $work rect3_shunt.spice]
    set channel [open $path w]
    puts $channel [study::netlist $sizes 4 shunt]
    close $channel
    set circuits [smoke::parse $path]
    set models [lmap device [smoke::devices $circuits rect3_limiter xlim {rfp rfn hi vss}] {lindex $device 1}]
    list [llength $models] [lsort -unique [lmap model $models {string match sky130_fd_pr__* $model}]]
} -result {9 1}

test limiter-elements {the limiter has no element but kit subcircuit calls} -body {
    set text [join [study::limiter rect3_limiter] \n]
    set other {}
    foreach line [split $text \n] {
        set head [string index $line 0]
        if {$head ne "." && ![string equal -nocase $head x]} {
            lappend other $line
        }
        if {[regexp -nocase {(^|\s)m=} $line]} {
            lappend other $line
        }
    }
    set other
} -result {}

test limiter-instance {the limiter sits inside rect3 across the pins and on hi1} -body {
    set circuits [smoke::parse [file join $work rect3_shunt.spice]]
    set found {}
    foreach instance [dict get $circuits rect3 instances] {
        lassign $instance name pins model
        if {$model eq "rect3_limiter"} {
            lappend found $name $pins
        }
    }
    set found
} -result {XLIM {RFP RFN hi1 VSS}}

test limiter-none {the netlist with no limiter has none} -body {
    set path [file join $work rect3_none.spice]
    set channel [open $path w]
    puts $channel [study::netlist $sizes 3 none]
    close $channel
    set circuits [smoke::parse $path]
    list [dict exists $circuits rect3_limiter] \
        [lsearch -index 2 [dict get $circuits rect3 instances] rect3_limiter]
} -result {0 -1}

test limiter-widths {the switches take half the total width in each of two fingers} -body {
    set circuits [smoke::parse [file join $work rect3_none.spice]]
    set switches {}
    foreach device [smoke::devices $circuits rect3 xdut {rfp rfn vout 0}] {
        lassign $device name model nets params
        if {[regexp {^xdut\.x1\.xm[np]1_[0-9]+$} $name]} {
            lappend switches [list $name [lindex $params 0]]
        }
    }
    set switches
} -result {{xdut.x1.xmn1_1 W=1.5} {xdut.x1.xmn1_2 W=1.5} {xdut.x1.xmp1_1 W=1.5} {xdut.x1.xmp1_2 W=1.5}}

# Four fingers of each shunt, the mirror and two chain devices
test limiter-limited {the limited netlist carries the limiter of the size dict} -body {
    set path [file join $work rect3_limited.spice]
    set channel [open $path w]
    puts $channel [study::netlist $sizes 4/14 limited]
    close $channel
    set circuits [smoke::parse $path]
    set found {}
    foreach instance [dict get $circuits rect3 instances] {
        lassign $instance name pins model
        if {$model eq "rect3_limiter"} {
            lappend found $name $pins
        }
    }
    list $found [llength [smoke::devices $circuits rect3_limiter xlim {rfp rfn hi}]]
} -result {{XLIM {RFP RFN hi1}} 11}

# Totals
set total [expr {$tcltest::numTests(Passed) + $tcltest::numTests(Failed)}]
puts "$tcltest::numTests(Passed) passed, $tcltest::numTests(Failed) failed"
exit [expr {$tcltest::numTests(Failed) > 0 || $total == 0}]
