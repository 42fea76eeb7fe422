# Library tests in Magic

package require tcltest
namespace import tcltest::*
lappend auto_path [file join [pwd] lib]
package require lustretile

set work [file normalize build/tests/tcl]
file delete -force $work
file mkdir $work
set sizes [source design/rect3.tcl]

# Report each test as it ends
configure -verbose {start pass error}

# Run a procedure into an empty folder and list what it wrote
proc attempt {folder script} {
    set lustretile::outdir [file join $::work $folder gds]
    set lustretile::magdir [file join $::work $folder mag]
    set failed [catch {uplevel 1 $script} message]
    set written [glob -nocomplain -directory $lustretile::outdir *]
    return [list $failed $message [llength $written]]
}

# Bad parameters
test nsw-narrow {a width under the rule is refused} -body {
    attempt narrow {lustretile::nsw {w 0.3}}
} -result {1 {nsw: width 0.3 is under the least allowed 0.42} 0}

test nsw-short {a native length under 0.9 um is refused} -body {
    attempt short {lustretile::nsw {l 0.5}}
} -result {1 {nsw: length 0.5 is under the least allowed 0.9} 0}

test nsw-nofinger {zero fingers are refused} -body {
    attempt nofinger {lustretile::nsw {nf 0}}
} -result {1 {nsw: finger count must be a whole number of at least 1, not '0'} 0}

test nsw-device {an unknown device is refused} -body {
    attempt device {lustretile::nsw {device nokit_nfet}}
} -result {1 {nsw: unknown device 'nokit_nfet'} 0}

test psw-device {a device of the other polarity is refused} -body {
    attempt polarity {lustretile::psw {device nfet_05v0_nvt}}
} -result {1 {psw: device 'nfet_05v0_nvt' is not a pfet_g5v0d10v5} 0}

test psw-short {a thick-oxide length under 0.5 um is refused} -body {
    attempt pshort {lustretile::psw {l 0.45}}
} -result {1 {psw: length 0.45 is under the least allowed 0.5} 0}

test dfb-grid {a size off the grid is refused} -body {
    attempt grid {lustretile::dfb {w 1.002}}
} -result {1 {dfb: width 1.002 or length 0.5 is off the 0.005 um grid} 0}

test nsw-key {an unknown key is refused} -body {
    attempt key {lustretile::nsw {width 4}}
} -result {1 {nsw: unknown parameter 'width'} 0}

test nsw-garbled {a value that is not a number is refused} -body {
    attempt garbled {lustretile::nsw {w 4x}}
} -result {1 {nsw: parameter 'w' is not a number: '4x'} 0}

test pring-small {a ring with a clear area under the rule is refused} -body {
    attempt ring {lustretile::pring {w 0.2}}
} -result {1 {pring: clear width 0.2 is under the least allowed 0.29} 0}

test pocket-small {a pocket with a clear area under the rule is refused} -body {
    attempt pocket {lustretile::pocket {h 0.1}}
} -result {1 {pocket: clear height 0.1 is under the least allowed 0.29} 0}

test mim-small {a MiM unit under the least width is refused} -body {
    attempt mim {lustretile::mim {w 0.5}}
} -result {1 {mim: capm width 0.5 is under the least allowed 1.0} 0}

test bleed-zero {a bleed of zero ohm is refused} -body {
    attempt bleed {lustretile::bleed {r 0}}
} -result {1 {bleed: resistance r must be over 0 and at most 1e12 ohm, not '0'} 0}

test bleed-columns {a bleed of zero columns is refused} -body {
    attempt columns {lustretile::bleed {columns 0}}
} -result {1 {bleed: column count must be a whole number of at least 1, not '0'} 0}

test bleed-short {a bleed too short for its columns is refused} -body {
    attempt short {lustretile::bleed {r 1e5 columns 30}}
} -result {1 {bleed: 1e5 ohm in 30 columns leaves the end columns under the least length 0.5 um} 0}

# Limiter sizes from the catalog with one entry replaced
proc limiter_sizes {key value} {
    return [dict replace [dict get $::sizes limiter] $key $value name limiter]
}

test limiter-part {an unknown limiter part is refused} -body {
    attempt limiter-part {lustretile::limiter [limiter_sizes fuse {w 1 l 0.5 nf 1}]}
} -result {1 {limiter: unknown limiter part 'fuse'} 0}

test limiter-short {a shunt just under 0.5 um long is refused} -body {
    attempt limiter-short {lustretile::limiter [limiter_sizes shunt {w 4 l 0.495 nf 4}]}
} -result {1 {limiter: length 0.495 is under the least allowed 0.5} 0}

test limiter-diodes {a chain of no diodes is refused} -body {
    attempt limiter-diodes {lustretile::limiter [limiter_sizes diodes 0]}
} -result {1 {limiter: the chain must hold a whole number of diodes from 1 to 4, not '0'} 0}

test limiter-garbled {a shunt width that is not a number is refused} -body {
    attempt limiter-garbled {lustretile::limiter [limiter_sizes shunt {w 4x l 0.5 nf 4}]}
} -result {1 {limiter: w of limiter part shunt is not a number: '4x'} 0}

# Tile sizes from the catalog with one part replaced
proc tile_sizes {kind part value} {
    foreach entry [lustretile::tile_cells $::sizes] {
        if {[dict get $entry kind] eq $kind} {
            return [dict replace [dict get $entry params] $part $value]
        }
    }
    error "no tile of kind $kind"
}

test pair-part {an unknown part of a pair is refused} -body {
    attempt pair-part {lustretile::pair [tile_sizes pair fuse {w 1 l 0.5 nf 1}]}
} -result {1 {pair: unknown part 'fuse'} 0}

test pair-narrow {a pair with an NMOS just under the least width is refused} -body {
    attempt pair-narrow {lustretile::pair [tile_sizes pair switch_n {w 0.415 l 0.9 nf 2}]}
} -result {1 {pair switch_n: width 0.415 is under the least allowed 0.42} 0}

test pair-missing {a pair with no diode sizes is refused} -body {
    attempt pair-missing {lustretile::pair [dict remove [tile_sizes pair diode {}] diode]}
} -result {1 {pair: no sizes for part 'diode'} 0}

test mimarray-columns {an array of zero columns is refused} -body {
    attempt mimarray-columns {lustretile::mimarray {c_pf 0.8 units 10 columns 0}}
} -result {1 {mimarray: column count must be a whole number of at least 1, not '0'} 0}

test mimarray-wide {an array of more columns than units is refused} -body {
    attempt mimarray-wide {lustretile::mimarray {c_pf 0.3 units 4 columns 5}}
} -result {1 {mimarray: 5 columns for 4 units} 0}

test mimarray-small {an array whose units fall just under the capm width is refused} -body {
    attempt mimarray-small {lustretile::mimarray {c_pf 0.0262 units 10 columns 2}}
} -result {1 {mimarray: unit side 0.995 is under the least allowed 1.0} 0}

test mimarray-least {an array of units at the capm width is drawn} -body {
    lassign [attempt mimarray-least {lustretile::mimarray {c_pf 0.0265 units 10 columns 2}}] failed record
    list $failed [dict get $record side]
} -result {0 1.000}

test stage-garbled {a stage with a garbled coupling capacitance is refused before drawing} -body {
    attempt stage-garbled {lustretile::stage [tile_sizes stage couple {c_pf 0.8x units 10}]}
} -result {1 {stage couple: parameter 'c_pf' is not a number: '0.8x'} 0}

test stage-bleed {a stage whose bleed gives no resistance is refused} -body {
    attempt stage-bleed {lustretile::stage [tile_sizes stage bleed {ohm 1.5e6}]}
} -result {1 {stage: the bleed sizes must be r_ohm alone, not 'ohm 1.5e6'} 0}

test stage-short {a stage with a PMOS diode just under the least length is refused} -body {
    attempt stage-short {lustretile::stage [tile_sizes stage diode {w 1 l 0.495 nf 1}]}
} -result {1 {stage diode: length 0.495 is under the least allowed 0.5} 0}

test pair-style {a pair of an unknown style is refused} -body {
    attempt pair-style {lustretile::pair [dict replace [tile_sizes pair diode {w 1 l 0.5 nf 1}] style nokit]}
} -result {1 {pair: unknown style 'nokit'} 0}

test stage-base-diode {a baseline stage given bias diodes is refused} -body {
    attempt stage-base-diode {lustretile::stage [dict replace [tile_sizes stage diode {w 1 l 0.5 nf 1}] style base]}
} -result {1 {stage: unknown part 'diode'} 0}

test mimarray-pad {a pad other than 0 or 1 is refused} -body {
    attempt mimarray-pad {lustretile::mimarray {c_pf 2 units 25 columns 4 pad 2}}
} -result {1 {mimarray: pad must be 0 or 1, not '2'} 0}

test mimarray-pad-small {units just too small to leave room for a pad are refused} -body {
    attempt mimarray-pad-small {lustretile::mimarray {c_pf 0.0623 units 10 columns 2 pad 1}}
} -result {1 {mimarray: unit side for a pad 1.615 is under the least allowed 1.62} 0}

test mimarray-pad-fits {units just large enough for a pad are drawn} -body {
    lindex [attempt mimarray-pad-fits {lustretile::mimarray {c_pf 0.0627 units 10 columns 2 pad 1}}] 0
} -result 0

foreach {case stages} {zero 0 one 1 fraction 2.5 seven 7 word three} {
    test chain-stages-$case "a chain of $stages stages is refused" -body {
        attempt chain-$case {lustretile::chain [tile_sizes chain stages $stages]}
    } -result [list 1 "chain: stage count must be a whole number from 2 to 6, not '$stages'" 0]
}

test chain-nostages {a chain with no stage count is refused} -body {
    attempt chain-nostages {lustretile::chain [dict remove [tile_sizes chain stages 3] stages]}
} -result {1 {chain: the size dict gives no stage count} 0}

test chain-style {a chain of an unknown style is refused} -body {
    attempt chain-style {lustretile::chain [tile_sizes chain style nokit]}
} -result {1 {chain: unknown style 'nokit'} 0}

test chain-base-bias {a baseline chain given bias capacitors is refused} -body {
    attempt chain-base-bias {lustretile::chain [dict remove [tile_sizes chain style base] diode bleed]}
} -result {1 {chain: unknown part 'bias'} 0}

test chain-hold {a chain whose hold capacitor has no units is refused} -body {
    attempt chain-hold {lustretile::chain [tile_sizes chain hold {c_pf 2 units 0}]}
} -result {1 {chain hold: unit count must be a whole number of at least 1, not '0'} 0}

test chain-limiter {a chain whose limiter chain is one diode too long is refused} -body {
    set limiter [dict replace [dict get $sizes limiter] diodes 5]
    attempt chain-limiter {lustretile::chain [tile_sizes chain limiter $limiter]}
} -result {1 {chain limiter: the chain must hold a whole number of diodes from 1 to 4, not '5'} 0}

test chain-noload {a chain with no load capacitor is refused} -body {
    attempt chain-noload {lustretile::chain [dict remove [tile_sizes chain load {}] load]}
} -result {1 {chain: no sizes for part 'load'} 0}

test chain-two {a chain of two stages is drawn} -body {
    set result [attempt chain-two {lustretile::chain [dict replace [tile_sizes chain stages 2] name rect2]}]
    list [lindex $result 0] [dict get [lindex $result 1] ports] [dict get [lindex $result 1] stages]
} -result {0 {RFP RFN VOUT VSS} 2}

# Same dict, same bytes
# Each build runs in a Magic process of its own, because a second build
# in one process reuses what the first left in memory.
proc bytes {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

proc fresh {folder} {
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set path [file join $::work $folder]
    file delete -force $path
    exec magic -dnull -noconsole -rcfile $rcfile scripts/cells.tcl $path < /dev/null >& [file join $::work $folder.log]
    set cells {}
    foreach line [lrange [split [string trim [bytes [file join $path cells.tsv]]] \n] 1 end] {
        lappend cells [lindex [split $line \t] 0]
    }
    return $cells
}

set built {}
test fresh-builds {two fresh builds list the same cells} -body {
    set ::built [fresh first]
    expr {$::built eq [fresh second] && [llength $::built] > 0}
} -result 1

foreach name $built {
    test repeat-$name "$name gives the same GDS bytes in two fresh builds" -body {
        expr {[bytes [file join $work first gds $name.gds]] eq [bytes [file join $work second gds $name.gds]]}
    } -result 1
}

# Ports against the schematic
proc subckt_pins {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq ".subckt" && [lindex $line 1] eq $name} {
            return [lsort [lrange $line 2 end]]
        }
    }
    error "no subcircuit $name"
}

foreach entry [lustretile::catalog $sizes] {
    set name [dict get $entry name]
    test ports-$name "$name has the ports of its schematic" -body {
        set record [lindex [attempt ports {lustretile::build $entry}] 1]
        set schematic [subckt_pins [lustretile::netlist::cell $entry] $name]
        expr {[lsort [dict get $record ports]] eq $schematic ? "match" : "[dict get $record ports] against $schematic"}
    } -result match
}

# Port pins over their metal
source [file join [pwd] checks portcheck.tcl]
source [file join [pwd] tests cases ports gds.tcl]

# The tiles whose pins mark one end of a longer wire are listed misses
# (signoff/pending, lustretile:miss:port_cover): their test prints each
# fault and fails only when the cell stops missing, so that the list is
# brought up to date.
set cover_misses {stage rect3 base3}

foreach entry [lustretile::catalog $sizes] {
    set name [dict get $entry name]
    test ports-cover-$name "every port pin of $name reaches the edges of the metal it names" -body {
        lassign [attempt cover {lustretile::build $entry}] failed record
        if {$failed} {
            error "build failed: $record"
        }
        set faults [portcheck::cover [dict get $record gds] $name [dict get $record ports]]
        if {$name ni $::cover_misses} {
            return $faults
        }
        foreach fault $faults {
            puts "listed miss: $fault"
        }
        expr {[llength $faults] ? "" : "$name no longer misses: take it off the list"}
    } -result {}
}

# Draw a cell of metal2 rectangles with one port X over a box, all in um
proc plate {name rects box} {
    lustretile::begin $name
    foreach rect $rects {
        lustretile::rect m2 {*}$rect
    }
    lustretile::pin X m2 {*}$box
    return [lustretile::finish $name {X}]
}

# Check a drawn cell against the ports given
proc drawn {name rects box {ports X}} {
    lassign [attempt cover-cases [list plate $name $rects $box]] failed record
    if {$failed} {
        error "build failed: $record"
    }
    return [portcheck::cover [dict get $record gds] $name $ports]
}

test ports-cover-exact {a pin over the whole of its plate passes} -body {
    drawn cover_exact {{0 0 2 1}} {0 0 2 1}
} -result {}

test ports-cover-short {a pin one grid step short of its plate's east edge fails} -body {
    drawn cover_short {{0 0 2 1}} {0 0 1.995 1}
} -result {{cover_short port X: pin (0.000 0.000 1.995 1.000) um stops short of the east edge of its met2 shape (0.000 0.000 2.000 1.000) um}}

test ports-cover-arm {a pin across one whole arm of a bent plate passes} -body {
    drawn cover_arm {{0 0 2 0.5} {0 0 0.5 2}} {0 0 2 0.5}
} -result {}

test ports-cover-inner {a pin inside its plate fails on every side} -body {
    drawn cover_inner {{0 0 2 2}} {0.5 0.5 1.5 1.5}
} -result {{cover_inner port X: pin (0.500 0.500 1.500 1.500) um stops short of the west, south, east, north edges of its met2 shape (0.000 0.000 2.000 2.000) um}}

test ports-cover-noport {a port with no pin fails} -body {
    drawn cover_noport {{0 0 2 1}} {0 0 2 1} {X Y}
} -result {{cover_noport port Y: no pin in the top cell}}

# Written GDS files
# Check a GDS file of shapes in nanometres against the ports given
proc written {name shapes {ports X}} {
    set path [portcases::write [file join $::work $name.gds] $name $shapes]
    return [portcheck::cover $path $name $ports]
}

test ports-cover-off {a pin that reaches past its metal fails} -body {
    written cover_off {{box 68 20 0 0 1000 500} {text 68 5 600 250 X} {box 68 16 0 0 1200 500}}
} -result {{cover_off port X: pin (0.000 0.000 1.200 0.500) um is not wholly on its met1 shape (0.000 0.000 1.000 0.500) um}}

test ports-cover-bare {a pin on no metal fails} -body {
    written cover_bare {{box 68 20 0 0 1000 500} {text 69 5 500 250 X} {box 69 16 0 0 1000 500}}
} -result {{cover_bare port X: pin (0.000 0.000 1.000 0.500) um sits on no met2}}

test ports-cover-strip {a bottom plate pin over the metal3 strip beside the capm passes} -body {
    written cover_strip {{box 70 20 -140 -405 5140 5140} {box 89 44 0 0 5000 5000}
        {text 70 5 2500 -200 X} {box 70 16 -140 -405 5140 0}}
} -result {}

test ports-cover-capm {a bottom plate pin over the metal3 under the capm fails} -body {
    written cover_capm {{box 70 20 -140 -405 5140 5140} {box 89 44 0 0 5000 5000}
        {text 70 5 2500 2500 X} {box 70 16 -140 -405 5140 5140}}
} -result {{cover_capm port X: pin (-0.140 -0.405 5.140 5.140) um is not wholly on its met3 shape outside the capm (-0.140 -0.405 5.140 5.140) um}}

test ports-cover-unnamed {a pin with no port label fails} -body {
    written cover_unnamed {{box 68 20 0 0 1000 500} {text 68 5 500 250 X} {box 68 16 0 0 1000 500}
        {box 68 20 2000 0 3000 500} {box 68 16 2000 0 3000 500}}
} -result {{cover_unnamed pin on met1 at (2.000 0.000 3.000 0.500) um carries no port label}}

test ports-cover-outline {a metal outline that is not a rectangle is an error} -body {
    written cover_outline {{outline 68 20 0 0 2000 0 2000 500 500 500 500 2000 0 2000 0 0}
        {text 68 5 1000 250 X} {box 68 16 0 0 2000 500}}
} -returnCodes error -result {portcheck: boundary of 7 points in cover_outline on 68/20 is not a rectangle}

test ports-cover-missing {a missing GDS is an error} -body {
    portcheck::cover [file join $work none.gds] none {X}
} -returnCodes error -match glob -result {gds: no such file:*}

test ports-cover-garbled {a garbled GDS is an error} -body {
    set path [file join $work cover_garbled.gds]
    set channel [open $path wb]
    puts -nonewline $channel [binary format cu* {0 2 0 0 7 7 7}]
    close $channel
    portcheck::cover $path cover_garbled {X}
} -returnCodes error -match glob -result {gds: garbled record*}

test ports-cover-nocell {a GDS without the cell is an error} -body {
    set path [portcases::write [file join $work cover_other.gds] other {{box 68 20 0 0 1000 500}}]
    portcheck::cover $path cover_nocell {X}
} -returnCodes error -match glob -result {portcheck: no structure cover_nocell in *}

# Planted shrunk label
# The MiM cell is built from a patched copy of the library in a Magic
# process of its own, so the patch never reaches this process's cells.
proc patched {folder patch cell} {
    set copy [file join $::work $folder]
    file delete -force $copy
    file mkdir $copy
    file copy [file join [pwd] lib] $copy
    if {$patch ne ""} {
        exec patch -p1 --quiet -d $copy < [file join [pwd] tests cases ports $patch]
    }
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set log [file join $::work $folder.log]
    if {[catch {exec timeout 300 magic -dnull -noconsole -rcfile $rcfile tests/cases/ports/build.tcl \
            [file join $copy lib] [file join $copy out] $cell < /dev/null >& $log}]} {
        error "build of $cell in $folder failed, see $log"
    }
    set built [lsearch -inline [split [bytes $log] \n] "built $cell from *"]
    if {$built ne "built $cell from [file join $copy lib lustretile]"} {
        error "$cell in $folder was not built from the copy: '$built'"
    }
    return [portcheck::cover [file join $copy out gds $cell.gds] $cell {T B}]
}

test ports-cover-unpatched {the MiM cell built from a plain copy passes} -body {
    patched cover_plain "" mim_unit
} -result {}

test ports-cover-shrunk {the MiM cell with its top plate pulled in fails on T} -body {
    patched cover_shrunk shrunk_label.patch mim_unit
} -result {{mim_unit port T: pin (0.005 0.000 0.080 5.000) um stops short of the east edge of its met4 shape (0.005 0.000 5.000 5.000) um}}

test netlist-kind {an unknown cell kind has no schematic} -body {
    lustretile::netlist::cell {name x kind nokit params {}}
} -returnCodes error -result {netlist: unknown cell kind 'nokit'}

# GDS reader
test gds-missing {a missing GDS is an error} -body {
    lustretile::gds_bbox [file join $work none.gds] none
} -returnCodes error -match glob -result {gds: no such file:*}

test gds-garbled {a garbled GDS is an error} -body {
    set path [file join $work garbled.gds]
    set channel [open $path wb]
    puts -nonewline $channel [binary format cu* {0 2 0 0 7 7 7}]
    close $channel
    lustretile::gds_bbox $path garbled
} -returnCodes error -match glob -result {gds: garbled record*}

test gds-cut {a GDS cut short is an error} -body {
    set record [lindex [attempt cut {lustretile::nsw {w 2}}] 1]
    set data [bytes [dict get $record gds]]
    set path [file join $work cut.gds]
    set channel [open $path wb]
    puts -nonewline $channel [string range $data 0 end-40]
    close $channel
    lustretile::gds_bbox $path [dict get $record name]
} -returnCodes error -match glob -result {gds: *}

test gds-area {the area is the product of the bounding box sides} -body {
    set record [lindex [attempt area {lustretile::pring {w 2 h 3}}] 1]
    lassign [dict get $record bbox] x1 y1 x2 y2
    expr {abs(($x2 - $x1) * ($y2 - $y1) - [dict get $record area_um2]) < 1e-3}
} -result 1

# Totals
set total [expr {$tcltest::numTests(Passed) + $tcltest::numTests(Failed)}]
puts "$tcltest::numTests(Passed) passed, $tcltest::numTests(Failed) failed"
exit [expr {$tcltest::numTests(Failed) > 0 || $total == 0}]
