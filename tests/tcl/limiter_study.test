# Limiter study tests

package require tcltest
namespace import tcltest::*
source [file normalize sizing/limiter_study.tcl]

set work [file normalize build/tests/limiter_study]
file delete -force $work
file mkdir $work
set sizes [source design/rect3.tcl]
set fixture [file normalize tests/cases/limiter_fixture.spice]

# Report each test as it ends
configure -verbose {start pass error}

# Options
test option-unknown {an unknown option is refused} -body {
    limit::options {-corner {tt 27}}
} -returnCodes error -result {limiter_study: unknown option '-corner'}

test option-corner {an unknown corner is refused} -body {
    limit::options {-corners {nokit 27}}
} -returnCodes error -result {limiter_study: unknown corner 'nokit', not one of tt ss ff sf fs}

test option-jobs {seven parallel runs are refused} -body {
    limit::options {-jobs 7}
} -returnCodes error -result {limiter_study: -jobs must be a whole number from 1 to 6, not '7'}

test option-sizes {a missing sizes file is refused} -body {
    limit::options [list -sizes [file join $work none.tcl]]
} -returnCodes error -result "limiter_study: no sizes file [file join $work none.tcl]"

test option-main {the command line refuses a bad option and exits non-zero} -body {
    set code [catch {exec tclsh sizing/limiter_study.tcl -jobs 0 2>@1} output]
    list $code [string match *-jobs* $output]
} -result {1 1}

# Sense sources
test probed-senses {the limited netlist puts a zero-volt source in every limiter pin} -body {
    set text [limit::probed "X1 a b\nXLIM RFP RFN hi1 rect3_limiter\n.ends rect3"]
    split $text \n
} -result {{X1 a b} {VLP RFP lim_p 0} {VLN RFN lim_n 0} {VLH hi1 lim_h 0} {XLIM lim_p lim_n lim_h rect3_limiter} {.ends rect3}}

test probed-missing {a netlist without the limiter is refused} -body {
    limit::probed "X1 a b\n.ends rect3"
} -returnCodes error -result {limiter_study: the rect3 netlist has no single 'XLIM RFP RFN hi1 rect3_limiter'}

test probed-twice {a netlist with the limiter twice is refused} -body {
    limit::probed "XLIM RFP RFN hi1 rect3_limiter\nXLIM RFP RFN hi1 rect3_limiter"
} -returnCodes error -result {limiter_study: the rect3 netlist has no single 'XLIM RFP RFN hi1 rect3_limiter'}

test netlists-both {rect3 is written with and without the limiter} -body {
    set paths [limit::write_netlists [dict create -sizes design/rect3.tcl -dir $work] 4/14]
    set found {}
    foreach case {none limited} {
        set circuits [smoke::parse [dict get $paths $case 4/14]]
        lappend found $case [dict exists $circuits rect3_limiter] \
            [llength [lsearch -all -index 2 [dict get $circuits rect3 instances] rect3_limiter]]
    }
    set found
} -result {none 0 0 limited 1 1}

test width-chosen {the chosen switches are 4 um and 14 um in total} -body {
    limit::width $sizes
} -result 4/14

# Limiter power against the hand value
test probes-hand {the probes read 201.125 uW within 0.1% and 0.2 mA from the fixture at 1 V a pin} -body {
    set text [limit::probed [read [set channel [open $fixture]]][close $channel]]
    set path [file join $work fixture.spice]
    set channel [open $path w]
    puts $channel $text
    close $channel
    set circuits [smoke::parse $path]
    set watch [smoke::pairs [smoke::devices $circuits rect3 xdut {rfp rfn vout 0}]]
    set options [dict merge $smoke::defaults [dict create -netlist $path -amplitude 1.0 \
        -stop 300e-9 -dir [file join $work probes] -probes $limit::probes]]
    set output [smoke::simulate [dict get $options -dir] [smoke::deck $options $watch]]
    set result [smoke::figures $output $watch 1e6]
    list [expr {abs([dict get $result plim_w] / 201.125e-6 - 1) < 1e-3}] \
        [format %.3f [expr {1e3 * [dict get $result ilim_peak_a]}]]
} -result {1 0.200}

test probes-unknown {a probe of an unknown kind is refused} -body {
    set options [dict merge $smoke::defaults [dict create -probes {{p sum v(rfp) v(rfp)}}]]
    smoke::deck $options {vgs {} vds {} vcap {}}
} -returnCodes error -result {smoke: probe p has the unknown kind 'sum'}

# Figures between two runs
proc run_at {pin amplitude vgs instance {extra {}}} {
    return [dict merge [dict create pin_dbm $pin amplitude $amplitude vout_v [expr {$amplitude * 3}] \
        pce_pct 20.0 vgs [list $vgs $instance a b] settled_vgs [list $vgs $instance a b] \
        vds {4.0 m1 a b} settled_vds {4.0 m1 a b} vcap {3.0 c1 a b} settled_vcap {3.0 c1 a b} \
        unsettled 0] $extra]
}

test between-hand {+5 dBm between 4 and 6 dBm takes the middle amplitude and gate} -body {
    set figures [limit::between [run_at 4.0 2.5 5.2 mp1] [run_at 6.0 2.7 5.6 mp2] pin_dbm 5.0]
    list [format %.3f [dict get $figures amplitude]] [format %.3f [lindex [dict get $figures vgs] 0]]
} -result {2.600 5.400}

test between-near-below {the nearer run below names the instance} -body {
    lindex [dict get [limit::between [run_at 4.9 2.5 5.2 mp1] [run_at 6.0 2.7 5.6 mp2] pin_dbm 5.0] vgs] 1
} -result mp1

test between-near-above {the nearer run above names the instance} -body {
    lindex [dict get [limit::between [run_at 4.0 2.5 5.2 mp1] [run_at 5.1 2.7 5.6 mp2] pin_dbm 5.0] vgs] 1
} -result mp2

test between-probes {the limiter power is interpolated when both runs hold it} -body {
    set figures [limit::between [run_at 4.0 2.5 5.2 mp1 {plim_w 1e-4}] [run_at 6.0 2.7 5.6 mp2 {plim_w 3e-4}] pin_dbm 5.0]
    list [format %.1e [dict get $figures plim_w]] [dict exists [limit::between [run_at 4.0 2.5 5.2 mp1] [run_at 6.0 2.7 5.6 mp2] pin_dbm 5.0] plim_w]
} -result {2.0e-04 0}

# Worst figures
test worst-first {the worst is found first in the list} -body {
    limit::worst {{5.45 a} {5.40 b}}
} -result {5.45 a}

test worst-last {the worst is found last in the list} -body {
    limit::worst {{5.40 b} {5.45 a}}
} -result {5.45 a}

test worst-empty {an empty list is refused} -body {
    limit::worst {}
} -returnCodes error -result {limiter_study: no figure to pick the worst of}

# Sensitivity shift with stand-in runs
proc stand_in {below above with} {
    proc ::study::bracket {args} [list return [list $below $above 3]]
    proc ::study::run {case purpose rload stop amplitude} "
        set table [list $with]
        return \[dict get \$table \$amplitude\]
    "
    set ::study::results [dict create]
}

test sensitivity-shift {the shift is the change of PIN at 1 V} -body {
    stand_in [run_at -20.0 0.40 1 m {vout_v 0.9}] [run_at -19.0 0.44 1 m {vout_v 1.1}] \
        [dict create 0.40 [run_at -19.9 0.40 1 m {vout_v 0.9 plim_w 1e-9 ilim_peak_a 1e-7}] \
            0.44 [run_at -18.9 0.44 1 m {vout_v 1.1 plim_w 3e-9 ilim_peak_a 3e-7}]]
    limit::sensitivity_task tt 27 4/14
    set figures [dict get $::study::results {limited 4/14 tt 27} sens]
    list [format %.3f [dict get $figures shift_db]] [format %.3f [dict get $figures amplitude]] \
        [format %.1e [dict get $figures plim_w]] [dict get $figures runs]
} -result {0.100 0.420 2.0e-09 5}

test sensitivity-lost {a limiter that moves VOUT out of the bracket is refused} -body {
    stand_in [run_at -20.0 0.40 1 m {vout_v 0.9}] [run_at -19.0 0.44 1 m {vout_v 1.1}] \
        [dict create 0.40 [run_at -19.9 0.40 1 m {vout_v 0.9 plim_w 1e-9 ilim_peak_a 1e-7}] \
            0.44 [run_at -18.9 0.44 1 m {vout_v 0.95 plim_w 3e-9 ilim_peak_a 3e-7}]]
    limit::sensitivity_task tt 27 4/14
} -returnCodes error -result {limiter_study: with the limiter the drives 0.40 and 0.44 V no longer bracket 1.0 V}

test p5-check {the second opinion of the limiter power is the PIN difference} -body {
    stand_in [run_at 4.0 2.5 5.2 mp1 {plim_w 5e-4}] [run_at 6.0 2.7 5.6 mp2 {plim_w 7e-4}] \
        [dict create 2.7 [run_at 5.0 2.7 5.0 mp1]]
    limit::p5_task {limited 4/14 tt 27} 100k 100e3 2.5
    set check [dict get $::study::results {limited 4/14 tt 27} p5_100k check]
    list [dict get $check amplitude] [format %.4f [expr {1e3 * [dict get $check difference_w]}]] \
        [format %.1e [dict get $check plim_w]]
} -result {2.7 0.8188 7.0e-04}

# Totals
set total [expr {$tcltest::numTests(Passed) + $tcltest::numTests(Failed)}]
puts "$tcltest::numTests(Passed) passed, $tcltest::numTests(Failed) failed"
exit [expr {$tcltest::numTests(Failed) > 0 || $total == 0}]
