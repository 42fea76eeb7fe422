# Rectifier schematic tests

package require tcltest
namespace import tcltest::*
lappend auto_path [file normalize lib]
package require lustretile
source [file normalize sizing/smoke.tcl]

set sizes [source design/rect3.tcl]
set work [file normalize build/tests/netlist]
file delete -force $work
file mkdir $work

# Report each test as it ends
configure -verbose {start pass error}

# Write a rectifier of a given stage count and read it back flat
proc flat {stages style} {
    set name r${style}$stages
    set path [lustretile::netlist::write_rectifier $name \
        [dict replace $::sizes stages $stages] $style $::work]
    set circuits [smoke::parse $path]
    return [smoke::devices $circuits $name xdut {rfp rfn vout 0}]
}

# Group the MiM units by capacitor, each with its plates and unit count
proc capacitors {devices} {
    set found [dict create]
    foreach device $devices {
        lassign $device name model nets
        if {![string match *cap_mim* $model]} {
            continue
        }
        regsub {_[0-9]+$} $name {} capacitor
        if {[dict exists $found $capacitor]} {
            lassign [dict get $found $capacitor] plates units
            if {$plates ne $nets} {
                return "$name has plates $nets, its first unit $plates"
            }
            dict set found $capacitor [list $plates [incr units]]
        } else {
            dict set found $capacitor [list $nets 1]
        }
    }
    return $found
}

# Expected plates of every capacitor, top first
# Stage k hangs from stage k-1's switch nodes, and each rail's hold
# capacitor sits on the rail below it.
proc expected {stages style} {
    set chosen [dict get $::sizes chosen]
    set units {}
    foreach key {couple bias hold load} {
        dict set units $key [dict get [lustretile::mim_plan test [dict get $chosen $key]] units]
    }
    set want [dict create]
    set p rfp
    set n rfn
    set lo 0
    for {set k 1} {$k <= $stages} {incr k} {
        set hi [expr {$k == $stages ? "vout" : "xdut.hi$k"}]
        dict set want xdut.x$k.xc1 [list [list xdut.a$k $p] [dict get $units couple]]
        dict set want xdut.x$k.xc2 [list [list xdut.b$k $n] [dict get $units couple]]
        if {$style eq "dfb"} {
            dict set want xdut.x$k.xc3 [list [list xdut.x$k.g1 $n] [dict get $units bias]]
            dict set want xdut.x$k.xc4 [list [list xdut.x$k.g2 $p] [dict get $units bias]]
        }
        if {$k == $stages} {
            dict set want xdut.xcl [list [list $hi $lo] [dict get $units load]]
        } else {
            dict set want xdut.xch$k [list [list $hi $lo] [dict get $units hold]]
        }
        set p xdut.a$k
        set n xdut.b$k
        set lo $hi
    }
    return $want
}

# Compare two dicts key by key
proc same {got want} {
    set wrong {}
    foreach key [lsort -unique [concat [dict keys $got] [dict keys $want]]] {
        set a [expr {[dict exists $got $key] ? [dict get $got $key] : "none"}]
        set b [expr {[dict exists $want $key] ? [dict get $want $key] : "none"}]
        if {$a ne $b} {
            lappend wrong "$key: $a, expected $b"
        }
    }
    return [expr {$wrong eq {} ? "match" : [join $wrong "; "]}]
}

# Bottom plates for two and six stages
foreach stages {2 6} {
    foreach style {dfb base} {
        test plates-$style-$stages "every capacitor of a $stages-stage $style chain sits on its planned nets" -body {
            same [capacitors [flat $stages $style]] [expected $stages $style]
        } -result match
    }
}

# No ideal element
proc ideal {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set defined {}
    set wrong {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            lappend defined [lindex $words 1]
        }
    }
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set head [lindex $words 0]
        if {$head eq "" || [string index $head 0] in {* . +}} {
            continue
        }
        if {[string toupper [string index $head 0]] ne "X"} {
            lappend wrong $head
            continue
        }
        set model ""
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                break
            }
            set model $word
        }
        if {![string match sky130_fd_pr__* $model] && $model ni $defined} {
            lappend wrong "$head ($model)"
        }
    }
    return [expr {$wrong eq {} ? "none" : $wrong}]
}

foreach stages {2 3 6} {
    foreach style {dfb base} {
        test ideal-$style-$stages "a $stages-stage $style chain holds only kit devices" -body {
            set path [lustretile::netlist::write_rectifier ideal$stages \
                [dict replace $sizes stages $stages] $style $work]
            ideal $path
        } -result none
    }
}

test ideal-planted {the check finds an ideal capacitor} -body {
    set path [file join $work planted.spice]
    set channel [open $path w]
    puts $channel ".subckt planted A B\nC1 A B 1p\nXR1 A B 0 nokit_res\n.ends planted"
    close $channel
    ideal $path
} -result {C1 {XR1 (nokit_res)}}

# Devices of one stage
proc stage_devices {style} {
    set found {}
    foreach device [flat 2 $style] {
        lassign $device name model nets
        if {[string match xdut.x1.* $name] && [string match *fet* $model]} {
            lappend found [list [string range $name 8 end] [lrange $nets 0 2]]
        }
    }
    return $found
}

test stage-dfb {the DFB stage gates its PMOS switches from the bias nodes} -body {
    stage_devices dfb
} -result {{xmn1_1 {xdut.a1 xdut.b1 0}} {xmn1_2 {xdut.a1 xdut.b1 0}} {xmn2_1 {xdut.b1 xdut.a1 0}} {xmn2_2 {xdut.b1 xdut.a1 0}} {xmp1_1 {xdut.a1 xdut.x1.g1 xdut.hi1}} {xmp1_2 {xdut.a1 xdut.x1.g1 xdut.hi1}} {xmp2_1 {xdut.b1 xdut.x1.g2 xdut.hi1}} {xmp2_2 {xdut.b1 xdut.x1.g2 xdut.hi1}} {xd1_1 {xdut.x1.g1 xdut.x1.g1 xdut.hi1}} {xd2_1 {xdut.x1.g2 xdut.x1.g2 xdut.hi1}}}

test stage-base {the baseline cross-couples its PMOS switches} -body {
    stage_devices base
} -result {{xmn1_1 {xdut.a1 xdut.b1 0}} {xmn1_2 {xdut.a1 xdut.b1 0}} {xmn2_1 {xdut.b1 xdut.a1 0}} {xmn2_2 {xdut.b1 xdut.a1 0}} {xmp1_1 {xdut.a1 xdut.b1 xdut.hi1}} {xmp1_2 {xdut.a1 xdut.b1 xdut.hi1}} {xmp2_1 {xdut.b1 xdut.a1 xdut.hi1}} {xmp2_2 {xdut.b1 xdut.a1 xdut.hi1}}}

test stage-bleeds {each bias node bleeds to its low rail over the substrate} -body {
    set found {}
    foreach device [flat 3 dfb] {
        lassign $device name model nets
        if {[string match *res_xhigh* $model]} {
            lappend found [list $name $nets]
        }
    }
    set found
} -result {{xdut.x1.xb1.xr1 {xdut.x1.g1 0 0}} {xdut.x1.xb2.xr1 {xdut.x1.g2 0 0}} {xdut.x2.xb1.xr1 {xdut.x2.g1 xdut.hi1 0}} {xdut.x2.xb2.xr1 {xdut.x2.g2 xdut.hi1 0}} {xdut.x3.xb1.xr1 {xdut.x3.g1 xdut.hi2 0}} {xdut.x3.xb2.xr1 {xdut.x3.g2 xdut.hi2 0}}}

# Substrate junctions on the RF pins
# An NMOS body on VSS is the substrate, and a PMOS body is an n-well that
# meets the substrate, so either one on a pin's junction shorts the pin.
proc substrate_junctions {devices} {
    set found {}
    foreach device $devices {
        lassign $device name model nets
        if {![string match *fet* $model]} {
            continue
        }
        lassign $nets drain gate source body
        set pins [lmap net [list $drain $source] {expr {$net in {rfp rfn} ? $net : [continue]}}]
        if {[string match *nfet* $model] && $body eq "0" && [llength $pins]} {
            lappend found "$name: n+ on $pins over the substrate"
        }
        if {[string match *pfet* $model] && $body in {rfp rfn}} {
            lappend found "$name: n-well on $body"
        }
    }
    return [expr {$found eq {} ? "none" : $found}]
}

foreach style {dfb base} {
    test limiter-junctions-$style "no device of the $style chain has a substrate junction on RFP or RFN" -body {
        substrate_junctions [flat 3 $style]
    } -result none

    test limiter-instance-$style "the $style chain carries the limiter across the pins on hi1" -body {
        set found {}
        foreach device [flat 3 $style] {
            lassign $device name model nets
            if {[string match xdut.xlim.* $name]} {
                lappend found [list [string range $name 10 end] $nets]
            }
        }
        set found
    } -result {{xm1_1 {rfp xdut.xlim.g xdut.xlim.x xdut.xlim.x}} {xm1_2 {rfp xdut.xlim.g xdut.xlim.x xdut.xlim.x}} {xm1_3 {rfp xdut.xlim.g xdut.xlim.x xdut.xlim.x}} {xm1_4 {rfp xdut.xlim.g xdut.xlim.x xdut.xlim.x}} {xm2_1 {rfn xdut.xlim.g xdut.xlim.x xdut.xlim.x}} {xm2_2 {rfn xdut.xlim.g xdut.xlim.x xdut.xlim.x}} {xm2_3 {rfn xdut.xlim.g xdut.xlim.x xdut.xlim.x}} {xm2_4 {rfn xdut.xlim.g xdut.xlim.x xdut.xlim.x}} {xmr_1 {xdut.xlim.g xdut.xlim.g xdut.xlim.x xdut.xlim.x}} {xmp1_1 {xdut.xlim.c1 xdut.xlim.c1 xdut.hi1 xdut.hi1}} {xmp2_1 {xdut.xlim.g xdut.xlim.g xdut.xlim.c1 xdut.hi1}}}
}

test junctions-planted-nmos {an NMOS with its n+ on RFN over the substrate is found} -body {
    substrate_junctions {{xdut.xlim.xm2_1 sky130_fd_pr__nfet_g5v0d10v5 {rfn g 0 0}}}
} -result {{xdut.xlim.xm2_1: n+ on rfn over the substrate}}

test junctions-planted-pmos {a PMOS with its n-well on RFP is found} -body {
    substrate_junctions {{xdut.xlim.xmp1_1 sky130_fd_pr__pfet_g5v0d10v5 {c c rfp rfp}}}
} -result {{xdut.xlim.xmp1_1: n-well on rfp}}

test junctions-isolated {an NMOS on RFP in its own p-well is not found} -body {
    substrate_junctions {{xdut.xlim.xm1_1 sky130_fd_pr__nfet_g5v0d10v5 {rfp g x x}}}
} -result none

test limiter-left-out {a study can leave the limiter out} -body {
    set text [lustretile::netlist::rectifier bare $sizes dfb 0]
    list [string first limiter $text] [string first XLIM $text]
} -result {-1 -1}

# Limiter checks
proc limiter_with {args} {
    set limiter [dict get $::sizes limiter]
    dict set limiter {*}$args
    return $limiter
}

test limiter-missing {a size dict with no limiter is refused} -body {
    lustretile::netlist::rectifier bad [dict remove $sizes limiter] dfb
} -returnCodes error -result {netlist: the size dict gives no limiter}

test limiter-part {a limiter with an unknown part is refused and writes no file} -body {
    set entry [dict create name badlimiter kind limiter params [dict merge [dict get $sizes limiter] {cascode {w 4 l 0.5 nf 4}}]]
    list [catch {lustretile::netlist::write $entry $work} message] $message [file exists [file join $work badlimiter.spice]]
} -result {1 {netlist: unknown limiter part 'cascode'} 0}

test limiter-short {a limiter shunt just under 0.5 um long is refused} -body {
    lustretile::netlist::limiter bad [limiter_with shunt l 0.495]
} -returnCodes error -result {netlist: length 0.495 is under the least allowed 0.5}

test limiter-diodes {a chain of no diodes is refused} -body {
    lustretile::netlist::limiter bad [limiter_with diodes 0]
} -returnCodes error -result {netlist: the chain must hold a whole number of diodes from 1 to 4, not '0'}

test limiter-garbled {a garbled width is refused} -body {
    lustretile::netlist::limiter bad [limiter_with mirror w 1x]
} -returnCodes error -result {netlist: w of limiter part mirror is not a number: '1x'}

test limiter-size-missing {a part with no finger count is refused} -body {
    lustretile::netlist::limiter bad [limiter_with chain {w 1 l 4}]
} -returnCodes error -result {netlist: limiter part chain gives no 'nf'}

test limiter-chain {a chain of three diodes steps down from HI to G} -body {
    set lines [lustretile::netlist::limiter chain3 [limiter_with diodes 3]]
    lmap line [lsearch -all -inline -glob $lines XMP*] {lrange $line 0 4}
} -result {{XMP1_1 C1 C1 HI HI} {XMP2_1 C2 C2 C1 HI} {XMP3_1 G G C2 HI}}

# Stage count checks
foreach {label count} {one 1 seven 7 fraction 2.5 garbled 3x empty {}} {
    test stages-$label "a stage count of '$count' is refused" -body {
        lustretile::netlist::rectifier bad [dict replace $sizes stages $count] dfb
    } -returnCodes error -result "netlist: stage count must be a whole number from 2 to 6, not '$count'"
}

test stages-missing {a size dict with no stage count is refused} -body {
    lustretile::netlist::rectifier bad [dict remove $sizes stages] dfb
} -returnCodes error -result {netlist: the size dict gives no stage count}

test style-unknown {an unknown rectifier style is refused} -body {
    lustretile::netlist::rectifier bad $sizes nokit
} -returnCodes error -result {netlist: unknown rectifier style 'nokit'}

test switch-narrow {a switch under the least width is refused} -body {
    lustretile::netlist::rectifier bad [dict set sizes chosen switch_n w 0.3] dfb
} -returnCodes error -result {netlist: width 0.3 is under the least allowed 0.42}

# MiM plans
test mim-plan-total {the units add up to the capacitance within 0.3%} -body {
    set wrong {}
    foreach key {couple bias hold load} {
        set params [dict get $sizes chosen $key]
        set plan [lustretile::mim_plan test $params]
        set ratio [expr {[dict get $plan c_pf] / [dict get $params c_pf]}]
        if {abs($ratio - 1) > 0.003} {
            lappend wrong "$key $ratio"
        }
    }
    set wrong
} -result {}

test mim-plan-hand {0.8 pF in ten units is 6.175 um a side} -body {
    set plan [lustretile::mim_plan test {c_pf 0.8 units 10}]
    list [dict get $plan side] [format %.2f [dict get $plan unit_ff]]
} -result {6.175 80.01}

test mim-plan-units {zero units are refused} -body {
    lustretile::mim_plan test {c_pf 0.8 units 0}
} -returnCodes error -result {test: unit count must be a whole number of at least 1, not '0'}

test mim-plan-negative {a negative capacitance is refused} -body {
    lustretile::mim_plan test {c_pf -0.8 units 10}
} -returnCodes error -result {test: capacitance c_pf must be a number over 0, not '-0.8'}

test mim-plan-missing {a capacitor with no unit count is refused} -body {
    lustretile::mim_plan test {c_pf 0.8}
} -returnCodes error -result {test: no 'units' in the capacitor sizes 'c_pf 0.8'}

test mim-plan-small {units under the least capm width are refused} -body {
    lustretile::mim_plan test {c_pf 0.01 units 10}
} -returnCodes error -result {test: unit side 0.555 is under the least allowed 1.0}

# Junction areas
test junctions-hand {two 2 um fingers around one drain} -body {
    set area [lustretile::mos_junctions 2.0 0.5 2]
    lmap key {ad as pd ps} {format %.4f [dict get $area $key]}
} -result {0.2800 0.5700 2.2800 4.5700}

# Totals
set total [expr {$tcltest::numTests(Passed) + $tcltest::numTests(Failed)}]
puts "$tcltest::numTests(Passed) passed, $tcltest::numTests(Failed) failed"
exit [expr {$tcltest::numTests(Failed) > 0 || $total == 0}]
