# Guard ring check tests

package require tcltest
namespace import tcltest::*

set check [file normalize checks/ringcheck.tcl]
set cases [file normalize tests/cases/ringcheck]
set stage [file normalize build/gds/stage.gds]
set work [file normalize build/tests/ringcheck]
set built {}
file delete -force $work
file mkdir $work

# Report each test as it ends
configure -verbose {start pass error}

# Run a script in Magic and return its exit status and output
# A run that hangs is stopped after five minutes and counts as failed.
proc magic {script args} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so Magic has no sky130A rc file"
    }
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set status 0
    if {[catch {exec timeout 300 magic -dnull -noconsole -rcfile $rcfile $script {*}$args \
            < /dev/null 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "magic did not run: $output"
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

# Run the check and return its status, failure lines and last line
proc ringcheck {path cell args} {
    lassign [magic $::check $path $cell {*}$args] status output
    set lines [lsearch -all -inline [split $output \n] "ringcheck: *"]
    set failures [lsearch -all -inline [lrange $lines 0 end-1] "ringcheck: FAIL *"]
    return [list $status $failures [lindex $lines end]]
}

# Give the path of a built layout
proc layout {name} {
    return [file join $::work layouts gds $name.gds]
}

# Cut the outer ring of a layout into a new GDS
proc cut {path cell} {
    set target [file join $::work ${cell}_cut.gds]
    lassign [magic [file join $::cases cut.tcl] $path $cell $target] status output
    if {$status != 0} {
        error "cut failed: [lsearch -all -inline [split $output \n] {cut: *}]"
    }
    return $target
}

# Give the corner of a test layout's pocket as the check prints it
# A layout that the build did not report gives a corner that no line
# matches, so its tests fail rather than stop the file.
proc pocket {name} {
    set line [lsearch -inline $::built "pocket $name *"]
    if {$line eq ""} {
        return "(no pocket of $name was built)"
    }
    return "([lindex $line 2], [lindex $line 3])"
}

# Give the failure line of a pocket with no closed ring on VSS
proc unringed {name {cell ""}} {
    if {$cell eq ""} {
        set cell $name
    }
    return "ringcheck: FAIL pocket at [pocket $name] um of $cell: not inside a closed p+ ring on VSS"
}

# Give the path of the stage, which make cells builds
proc stage {} {
    if {![file exists $::stage]} {
        error "no $::stage: the stage is not built yet (make cells)"
    }
    return $::stage
}

# Write the first half of a file
proc truncated {path name} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set target [file join $::work $name]
    set channel [open $target wb]
    puts -nonewline $channel [string range $data 0 [expr {[string length $data] / 2}]]
    close $channel
    return $target
}

# Test layouts
test layouts-build {the library draws every test layout} -body {
    lassign [magic [file join $cases layouts.tcl] [file join $work layouts]] status output
    set ::built [split $output \n]
    list $status [llength [lsearch -all $::built "layout *"]] [llength [lsearch -all $::built "pocket *"]]
} -result {0 16 12}

# Clean layouts
test clean-pass {a pocket switch in an outer ring on VSS and PMOS switches in n+ rings pass} -body {
    ringcheck [layout clean] clean
} -result {0 {} {ringcheck: PASS clean, 5 switches, 1 pockets}}

test nested-pass {an outer ring drawn in a subcell with its VSS label on the top passes} -body {
    ringcheck [layout nested] nested
} -result {0 {} {ringcheck: PASS nested, 5 switches, 1 pockets}}

test array-pass {switch fingers in a turned array inside a ring of the top pass} -body {
    ringcheck [layout arrayed] arrayed
} -result {0 {} {ringcheck: PASS arrayed, 12 switches, 0 pockets}}

test tiled-pass {a stage-like pocket with PMOS in its n-well, bleeds and MiM units passes} -body {
    ringcheck [layout tiled] tiled
} -result {0 {} {ringcheck: PASS tiled, 10 switches, 1 pockets}}

# Outer ring
test outer-gap {a one-step gap in the outer ring fails} -body {
    ringcheck [layout outer_gap] outer_gap
} -result [list 1 [list [unringed outer_gap]] {ringcheck: FAIL outer_gap, 1 failures}]

test outer-corner {an outer ring whose sides touch only at a corner fails} -body {
    ringcheck [layout corner] corner
} -result [list 1 [list [unringed corner]] {ringcheck: FAIL corner, 1 failures}]

test outer-net {a closed outer ring on GND fails} -body {
    ringcheck [layout outer_gnd] outer_gnd
} -result [list 1 [list [unringed outer_gnd]] {ringcheck: FAIL outer_gnd, 1 failures}]

test outer-label {a closed outer ring with no label fails} -body {
    ringcheck [layout unlabeled] unlabeled
} -result [list 1 [list [unringed unlabeled]] {ringcheck: FAIL unlabeled, 1 failures}]

test outer-none {a pocket with no outer ring fails} -body {
    ringcheck [layout no_outer] no_outer
} -result [list 1 [list [unringed no_outer]] {ringcheck: FAIL no_outer, 1 failures}]

test outer-cut {the test's cut of the outer ring fails the clean layout} -body {
    ringcheck [cut [layout clean] clean] clean
} -result [list 1 [list [unringed clean]] {ringcheck: FAIL clean, 1 failures}]

test outer-cut-nested {the cut reaches an outer ring drawn in a subcell} -body {
    ringcheck [cut [layout nested] nested] nested
} -result [list 1 [list [unringed nested]] {ringcheck: FAIL nested, 1 failures}]

test outer-cut-tiled {the cut of the stage-like cell fails and keeps its switches} -body {
    lassign [magic $check [cut [layout tiled] tiled] tiled] status output
    list $status [lsearch -all -inline [split $output \n] "ringcheck: *switches*"] \
        [lsearch -all -inline [split $output \n] "ringcheck: FAIL *"]
} -result [list 1 {{ringcheck: found 10 transistors (4 NMOS, 6 PMOS), 10 of them switches}} \
    [list [unringed tiled] {ringcheck: FAIL tiled, 1 failures}]]

# Switch rings
# The outer ring still encloses the NMOS here, and must not stand in for
# the ring of its p-well.
test inner-gap {a one-step gap in the p+ ring of the pocket fails both NMOS fingers} -body {
    ringcheck [layout inner_gap] inner_gap
} -match glob -result {1 {{ringcheck: FAIL switch nfet_05v0_nvt in inner_gap_pair_0/nsw_w2_l0p9_nf2_0 (cell nsw_w2_l0p9_nf2) at (*, *) um of inner_gap: not inside a closed p+ guard ring} {ringcheck: FAIL switch nfet_05v0_nvt in inner_gap_pair_0/nsw_w2_l0p9_nf2_0 (cell nsw_w2_l0p9_nf2) at (*, *) um of inner_gap: not inside a closed p+ guard ring}} {ringcheck: FAIL inner_gap, 2 failures}}

test nring-gap {a one-step gap in a PMOS switch's n+ ring fails both fingers} -body {
    ringcheck [layout nring_gap] nring_gap
} -match glob -result {1 {{ringcheck: FAIL switch pfet_g5v0d10v5 in nring_gap_pair_0/psw_w2_l0p5_nf2_0 (cell psw_w2_l0p5_nf2) at (*, *) um of nring_gap: not inside a closed n+ guard ring} {ringcheck: FAIL switch pfet_g5v0d10v5 in nring_gap_pair_0/psw_w2_l0p5_nf2_0 (cell psw_w2_l0p5_nf2) at (*, *) um of nring_gap: not inside a closed n+ guard ring}} {ringcheck: FAIL nring_gap, 2 failures}}

# Pockets
test nwell-gap {a one-step gap in the pocket's n-well ring fails both NMOS fingers} -body {
    ringcheck [layout nwell_gap] nwell_gap
} -match glob -result {1 {{ringcheck: FAIL NMOS nfet_05v0_nvt in nwell_gap_pair_0/nsw_w2_l0p9_nf2_0 (cell nsw_w2_l0p9_nf2) at (*, *) um of nwell_gap: not in an isolated p-well inside a closed n-well ring over its deep n-well} {ringcheck: FAIL NMOS nfet_05v0_nvt in nwell_gap_pair_0/nsw_w2_l0p9_nf2_0 (cell nsw_w2_l0p9_nf2) at (*, *) um of nwell_gap: not in an isolated p-well inside a closed n-well ring over its deep n-well}} {ringcheck: FAIL nwell_gap, 2 failures}}

test dnwell-hole {a hole in the deep n-well under the p-well fails both NMOS fingers} -body {
    ringcheck [layout dnwell_hole] dnwell_hole
} -match glob -result {1 {{ringcheck: FAIL NMOS nfet_05v0_nvt in dnwell_hole_pair_0/nsw_w2_l0p9_nf2_0 (cell nsw_w2_l0p9_nf2) at (*, *) um of dnwell_hole: not in an isolated p-well inside a closed n-well ring over its deep n-well} {ringcheck: FAIL NMOS nfet_05v0_nvt in dnwell_hole_pair_0/nsw_w2_l0p9_nf2_0 (cell nsw_w2_l0p9_nf2) at (*, *) um of dnwell_hole: not in an isolated p-well inside a closed n-well ring over its deep n-well}} {ringcheck: FAIL dnwell_hole, 2 failures}}

test no-dnwell {an NMOS switch in a p+ ring with no deep n-well fails} -body {
    ringcheck [layout no_dnwell] no_dnwell
} -match glob -result {1 {{ringcheck: FAIL NMOS nfet_05v0_nvt in no_dnwell_pair_0/nsw_w2_l0p9_nf2_0 (cell nsw_w2_l0p9_nf2) at (*, *) um of no_dnwell: not over deep n-well} {ringcheck: FAIL NMOS nfet_05v0_nvt in no_dnwell_pair_0/nsw_w2_l0p9_nf2_0 (cell nsw_w2_l0p9_nf2) at (*, *) um of no_dnwell: not over deep n-well}} {ringcheck: FAIL no_dnwell, 2 failures}}

# The limiter's NMOS pass the pocket rule, its PMOS chain in an n+ ring
# open on one side is no switch, and it has no outer ring of its own.
test limiter {only the limiter's missing outer ring fails} -body {
    ringcheck [layout limiter] limiter
} -match glob -result {1 {{ringcheck: FAIL pocket at (*, *) um of limiter: not inside a closed p+ ring on VSS}} {ringcheck: FAIL limiter, 1 failures}}

# Inputs the check cannot decide on
# Leaf cells, whose VSS ring the tile draws
test leaf-limiter {a leaf limiter without its outer ring passes} -body {
    ringcheck [layout limiter] limiter leaf
} -result {0 {} {ringcheck: PASS limiter, 0 switches, 1 pockets}}

test leaf-no-outer {a leaf pocket without an outer ring passes} -body {
    ringcheck [layout no_outer] no_outer leaf
} -result {0 {} {ringcheck: PASS no_outer, 5 switches, 1 pockets}}

test leaf-no-dnwell {a leaf NMOS with no deep n-well still fails} -body {
    ringcheck [layout no_dnwell] no_dnwell leaf
} -match glob -result {1 {{ringcheck: FAIL NMOS nfet_05v0_nvt in no_dnwell_pair_0/nsw_w2_l0p9_nf2_0 (cell nsw_w2_l0p9_nf2) at (*, *) um of no_dnwell: not over deep n-well} {ringcheck: FAIL NMOS nfet_05v0_nvt in no_dnwell_pair_0/nsw_w2_l0p9_nf2_0 (cell nsw_w2_l0p9_nf2) at (*, *) um of no_dnwell: not over deep n-well}} {ringcheck: FAIL no_dnwell, 2 failures}}

test leaf-hole {a leaf pocket with a hole in its deep n-well still fails} -body {
    lindex [ringcheck [layout dnwell_hole] dnwell_hole leaf] 2
} -result {ringcheck: FAIL dnwell_hole, 2 failures}

test leaf-word {a third word other than leaf fails} -body {
    ringcheck [layout clean] clean odd
} -match glob -result {1 {{ringcheck: FAIL cannot check: usage: * LAYOUT.gds CELL \[leaf\]}} {ringcheck: FAIL (none), 1 failures}}

foreach cell {nsw_pocket limiter} {
    test built-leaf-$cell "the built $cell passes as a leaf cell" -body {
        set path [file normalize build/gds/$cell.gds]
        if {![file exists $path]} {
            error "no $path: the cells are not built yet (make cells)"
        }
        lindex [ringcheck $path $cell leaf] 2
    } -match glob -result "ringcheck: PASS $cell, * switches, 1 pockets"
}

test no-transistor {a layout with no transistor fails} -body {
    ringcheck [layout bare_ring] bare_ring
} -result {1 {{ringcheck: FAIL cannot check: bare_ring has no transistor to check}} {ringcheck: FAIL bare_ring, 1 failures}}

test no-cell {a cell that is not in the file fails} -body {
    ringcheck [layout clean] nokit
} -match glob -result {1 {{ringcheck: FAIL cannot check: no cell nokit in *clean.gds (cells: *)}} {ringcheck: FAIL nokit, 1 failures}}

test no-file {a missing file fails} -body {
    ringcheck [file join $work none.gds] clean
} -match glob -result {1 {{ringcheck: FAIL cannot check: no such file: *none.gds}} {ringcheck: FAIL clean, 1 failures}}

test garbled-text {a file of text fails} -body {
    set path [file join $work text.gds]
    set channel [open $path w]
    puts $channel "not a layout"
    close $channel
    ringcheck $path clean
} -match glob -result {1 {{ringcheck: FAIL cannot check: garbled GDS: *}} {ringcheck: FAIL clean, 1 failures}}

test garbled-cut {a GDS cut off halfway fails} -body {
    ringcheck [truncated [layout clean] half.gds] clean
} -match glob -result {1 {{ringcheck: FAIL cannot check: garbled GDS: *}} {ringcheck: FAIL clean, 1 failures}}

test usage {a command line without a cell fails} -body {
    lassign [magic $check [layout clean]] status output
    list $status [lindex [lsearch -all -inline [split $output \n] "ringcheck: *"] end]
} -result {1 {ringcheck: FAIL (none), 1 failures}}

# Stage
test stage-pass {the stage passes} -body {
    ringcheck [stage] stage
} -match glob -result {0 {} {ringcheck: PASS stage, [1-9]* switches, 1 pockets}}

test stage-gap {the stage with a one-step gap in its outer ring fails} -body {
    lassign [ringcheck [cut [stage] stage] stage] status failures last
    list $status [llength $failures] [lsearch -all -inline -glob $failures "*: not inside a closed p+ ring on VSS"] $last
} -match glob -result {1 1 {{ringcheck: FAIL pocket at (*) um of stage: not inside a closed p+ ring on VSS}} {ringcheck: FAIL stage, 1 failures}}

test stage-garbled {the stage cut off halfway fails} -body {
    ringcheck [truncated [stage] stage_half.gds] stage
} -match glob -result {1 {{ringcheck: FAIL cannot check: garbled GDS: *}} {ringcheck: FAIL stage, 1 failures}}

# Totals
set total [expr {$tcltest::numTests(Passed) + $tcltest::numTests(Failed)}]
puts "$tcltest::numTests(Passed) passed, $tcltest::numTests(Failed) failed"
exit [expr {$tcltest::numTests(Failed) > 0 || $total == 0}]
