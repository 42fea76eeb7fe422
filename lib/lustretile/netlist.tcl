# Schematic netlists of the leaf cells

namespace eval lustretile::netlist {
    variable fingers [dict create nsw nfet_05v0_nvt psw pfet_g5v0d10v5 dfb pfet_g5v0d10v5 \
        shunt nfet_g5v0d10v5 mirror nfet_g5v0d10v5 chain pfet_g5v0d10v5]
}

# Format a size for SPICE
proc lustretile::netlist::num {value} {
    return [format %g $value]
}

# Finger subcircuit with one device line per gate
proc lustretile::netlist::finger {kind name params} {
    variable fingers
    set device [dict get $fingers $kind]
    set w [num [dict get $params w]]
    set l [num [dict get $params l]]
    set lines {}
    if {$kind eq "dfb"} {
        lappend lines ".subckt $name D S B"
        set pins "D D S B"
    } else {
        lappend lines ".subckt $name D G S B"
        set pins "D G S B"
    }
    for {set j 1} {$j <= [dict get $params nf]} {incr j} {
        lappend lines "XM$j $pins sky130_fd_pr__$device W=$w L=$l"
    }
    lappend lines ".ends $name"
    return [join $lines \n]
}

# Schematic subcircuit of a bleed
# The model's third pin is the substrate under the resistor, tied here to
# ground.  Left as a net of its own, it floats and ngspice finds no
# operating point.
proc lustretile::netlist::bleed {name params} {
    set plan [lustretile::bleed_plan [dict merge $params [dict create name $name]]]
    return [join [list ".subckt $name P N" \
        "XR1 P N 0 sky130_fd_pr__res_xhigh_po_0p35 L=[num [dict get $plan l]]" \
        ".ends $name"] \n]
}

# Subcircuit text of one catalog entry
proc lustretile::netlist::cell {entry} {
    set name [dict get $entry name]
    set kind [dict get $entry kind]
    set params [dict get $entry params]
    switch -- $kind {
        nsw - psw - dfb {
            set body [finger $kind ${name}_finger $params]
            set pins [expr {$kind eq "dfb" ? "D S B" : "D G S B"}]
            if {[dict get $entry ring] eq "pocket"} {
                set ports [string map {B P} $pins]
                append ports " N"
                set call [string map {B P} $pins]
            } else {
                set ports $pins
                set call $pins
            }
            return "$body\n\n.subckt $name $ports\nX1 $call ${name}_finger\n.ends $name"
        }
        mim {
            set p [dict merge {w 5.0 h 5.0} $params]
            return ".subckt $name T B\nXC1 T B sky130_fd_pr__cap_mim_m3_1 W=[num [dict get $p w]] L=[num [dict get $p h]]\n.ends $name"
        }
        bleed {
            return [bleed $name $params]
        }
        pring - nring {
            return ".subckt $name B\n.ends $name"
        }
        pocket {
            return ".subckt $name P N\n.ends $name"
        }
        limiter {
            return [join [limiter $name $params] \n]
        }
        pair {
            return [join [pair $name $params] \n]
        }
        stage {
            set style [style $params]
            set lines {}
            if {$style eq "dfb"} {
                lappend lines {*}[stage_bleed ${name}_bleed [dict get $params bleed]] ""
            }
            lappend lines {*}[stage $name $style $params]
            return [join $lines \n]
        }
        chain {
            set sizes [dict create stages [dict get $params stages] \
                chosen [dict remove $params stages style limiter] limiter [dict get $params limiter]]
            return [rectifier $name $sizes [style $params]]
        }
        default {
            error "netlist: unknown cell kind '$kind'"
        }
    }
}

# Subcircuit of a stage's bleed with its substrate pin
proc lustretile::netlist::stage_bleed {name params} {
    set plan [lustretile::bleed_plan [dict create name $name r [dict get $params r_ohm]]]
    return [list ".subckt $name P N B" \
        "XR1 P N B sky130_fd_pr__res_xhigh_po_0p35 L=[num [dict get $plan l]]" \
        ".ends $name"]
}

# Device lines of one transistor, one line a finger
proc lustretile::netlist::mos {instance nets kind params} {
    variable fingers
    set device [dict get $fingers $kind]
    set w [dict get $params w]
    set l [dict get $params l]
    set nf [dict get $params nf]
    lustretile::mos_check netlist $device $w $l $nf
    set area [lustretile::mos_junctions $w $l $nf]
    set sizes "W=[num $w] L=[num $l]"
    foreach key {ad as pd ps} {
        append sizes " [string toupper $key]=[format %.4g [dict get $area $key]]"
    }
    set lines {}
    for {set j 1} {$j <= $nf} {incr j} {
        lappend lines "X${instance}_$j $nets sky130_fd_pr__$device $sizes"
    }
    return $lines
}

# Device lines of one MiM capacitor, one line a unit, top plate first
proc lustretile::netlist::mim_lines {instance top bottom params} {
    set plan [lustretile::mim_plan netlist $params]
    set side [num [dict get $plan side]]
    set lines {}
    for {set j 1} {$j <= [dict get $plan units]} {incr j} {
        lappend lines "X${instance}_$j $top $bottom sky130_fd_pr__cap_mim_m3_1 W=$side L=$side"
    }
    return $lines
}

# Subcircuit of the amplitude limiter
# Two NMOS shunts from RFP and RFN share their source X, which is also
# their isolated p-well, so no junction of an RF pin reaches the
# substrate.  Their gate G mirrors the current of a diode-connected NMOS
# that a chain of diode-connected PMOS feeds from HI, and the PMOS
# n-well sits on HI.
proc lustretile::netlist::limiter {name params} {
    set plan [lustretile::limiter_plan netlist $params]
    set lines [list ".subckt $name RFP RFN HI"]
    lappend lines {*}[mos M1 "RFP G X X" shunt [dict get $plan shunt]]
    lappend lines {*}[mos M2 "RFN G X X" shunt [dict get $plan shunt]]
    lappend lines {*}[mos MR "G G X X" mirror [dict get $plan mirror]]
    set upper HI
    set diodes [dict get $plan diodes]
    for {set k 1} {$k <= $diodes} {incr k} {
        set lower [expr {$k == $diodes ? "G" : "C$k"}]
        lappend lines {*}[mos MP$k "$lower $lower $upper HI" chain [dict get $plan chain]]
        set upper $lower
    }
    lappend lines ".ends $name"
    return $lines
}

# Device lines of the four switches
# The baseline gates each PMOS switch from the opposite switch node.
proc lustretile::netlist::switches {style chosen} {
    set mn [dict get $chosen switch_n]
    set mp [dict get $chosen switch_p]
    set lines [mos MN1 "a b lo lo" nsw $mn]
    lappend lines {*}[mos MN2 "b a lo lo" nsw $mn]
    if {$style eq "dfb"} {
        lappend lines {*}[mos MP1 "a g1 hi hi" psw $mp]
        lappend lines {*}[mos MP2 "b g2 hi hi" psw $mp]
    } else {
        lappend lines {*}[mos MP1 "a b hi hi" psw $mp]
        lappend lines {*}[mos MP2 "b a hi hi" psw $mp]
    }
    return $lines
}

# Device lines of the two bias diodes
proc lustretile::netlist::diodes {chosen} {
    set diode [dict get $chosen diode]
    set lines [mos D1 "g1 g1 hi hi" dfb $diode]
    lappend lines {*}[mos D2 "g2 g2 hi hi" dfb $diode]
    return $lines
}

# Style of a tile, DFB unless the parameters say otherwise
proc lustretile::netlist::style {params} {
    if {[dict exists $params style]} {
        return [dict get $params style]
    }
    return dfb
}

# Subcircuit of the cross-coupled pair with its bias diodes
# The baseline pair has no diodes, and its g1 and g2 are the PMOS gates.
proc lustretile::netlist::pair {name chosen} {
    set lines [list ".subckt $name a b g1 g2 lo hi"]
    lappend lines {*}[switches dfb $chosen]
    if {[style $chosen] eq "dfb"} {
        lappend lines {*}[diodes $chosen]
    }
    lappend lines ".ends $name"
    return $lines
}

# Subcircuit of one stage
# Stage k takes P and N from stage k-1's switch nodes, so every
# capacitor holds about one stage voltage.  The baseline gates each PMOS
# switch from the opposite switch node and has no bias network.
proc lustretile::netlist::stage {name style chosen} {
    set lines {}
    if {$style eq "dfb"} {
        lappend lines ".subckt $name P N lo hi a b VSS"
    } else {
        lappend lines ".subckt $name P N lo hi a b"
    }

    # switches
    lappend lines {*}[switches $style $chosen]

    # coupling capacitors
    lappend lines {*}[mim_lines C1 a P [dict get $chosen couple]]
    lappend lines {*}[mim_lines C2 b N [dict get $chosen couple]]

    # bias diodes, capacitors and bleeds
    if {$style eq "dfb"} {
        lappend lines {*}[diodes $chosen]
        lappend lines {*}[mim_lines C3 g1 N [dict get $chosen bias]]
        lappend lines {*}[mim_lines C4 g2 P [dict get $chosen bias]]
        lappend lines "XB1 g1 lo VSS ${name}_bleed"
        lappend lines "XB2 g2 lo VSS ${name}_bleed"
    }
    lappend lines ".ends $name"
    return $lines
}

# Schematic of an N-stage rectifier, DFB or baseline
# Rail hi(k) is stage k's output and stage k+1's low rail.  Each rail's
# hold capacitor sits between hi(k) and lo(k), the last one being CL on
# VOUT, so the chain filters VOUT against VSS in series.  The limiter
# across RFP and RFN takes its well and chain from hi1; a study may
# leave it out to compare.
proc lustretile::netlist::rectifier {name sizes style {limited 1}} {
    if {$style ni {dfb base}} {
        error "netlist: unknown rectifier style '$style'"
    }
    set stages [lustretile::stage_count netlist $sizes]
    set chosen [dict get $sizes chosen]
    set stage ${name}_stage

    # subcircuits
    set lines {}
    if {$limited} {
        if {![dict exists $sizes limiter]} {
            error "netlist: the size dict gives no limiter"
        }
        lappend lines {*}[limiter ${name}_limiter [dict get $sizes limiter]] ""
    }
    if {$style eq "dfb"} {
        lappend lines {*}[stage_bleed ${stage}_bleed [dict get $chosen bleed]] ""
    }
    lappend lines {*}[stage $stage $style $chosen] ""

    # stages in a stack
    lappend lines ".subckt $name RFP RFN VOUT VSS"
    set p RFP
    set n RFN
    set lo VSS
    for {set k 1} {$k <= $stages} {incr k} {
        set hi [expr {$k == $stages ? "VOUT" : "hi$k"}]
        set call "X$k $p $n $lo $hi a$k b$k"
        if {$style eq "dfb"} {
            append call " VSS"
        }
        lappend lines "$call $stage"
        set p a$k
        set n b$k
        set lo $hi
    }

    # hold capacitors and CL
    set lo VSS
    for {set k 1} {$k <= $stages} {incr k} {
        set hi [expr {$k == $stages ? "VOUT" : "hi$k"}]
        if {$k == $stages} {
            lappend lines {*}[mim_lines CL $hi $lo [dict get $chosen load]]
        } else {
            lappend lines {*}[mim_lines CH$k $hi $lo [dict get $chosen hold]]
        }
        set lo $hi
    }
    if {$limited} {
        lappend lines "XLIM RFP RFN hi1 ${name}_limiter"
    }
    lappend lines ".ends $name"
    return [join $lines \n]
}

# Write one SPICE file for a catalog entry
proc lustretile::netlist::write {entry dir} {
    file mkdir $dir
    set name [dict get $entry name]
    set text [cell $entry]
    set path [file join $dir $name.spice]
    set channel [open $path w]
    puts $channel "* $name"
    puts $channel "* Generated by scripts/netlists.tcl from design/rect3.tcl; do not edit.\n"
    puts $channel $text
    close $channel
    return $path
}

# Write the schematic of a rectifier
proc lustretile::netlist::write_rectifier {name sizes style dir} {
    set text [rectifier $name $sizes $style]
    file mkdir $dir
    set path [file join $dir $name.spice]
    set channel [open $path w]
    puts $channel "* $name"
    puts $channel "* Generated by scripts/netlists.tcl from design/rect3.tcl; do not edit.\n"
    puts $channel $text
    close $channel
    return $path
}
