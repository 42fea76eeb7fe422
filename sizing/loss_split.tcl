# Loss split of a rectifier schematic

source [file join [file dirname [file normalize [info script]]] smoke.tcl]

namespace eval losses {
    variable defaults [dict merge $smoke::defaults [dict create -dir build/losses]]
    variable terms {conduction reverse charge bias capacitors limiter}
}

# Name the part that a device plays
# Every device of the limiter counts in its own term.  Elsewhere a
# transistor whose gate is its drain is a bias diode.  The others are
# switches, and a switch conducts forward when its drain is outside its
# rail: under lo for an NMOS, over hi for a PMOS.
proc losses::role {device} {
    lassign $device name model nets
    if {[string match *.xlim.* $name]} {
        return limiter
    }
    if {[string match *cap_mim* $model]} {
        return capacitor
    }
    if {[string match *res_* $model]} {
        return bleed
    }
    if {[string match *nfet_* $model] || [string match *pfet_* $model]} {
        lassign $nets d g s
        if {$d eq $g} {
            return diode
        }
        return [expr {[string match *nfet_* $model] ? "switch_n" : "switch_p"}]
    }
    error "losses: $name is a $model, which has no part in the loss split"
}

# Make a node name that ngspice reads at the top level
proc losses::node {net} {
    return [expr {$net eq "0" ? "0" : [string map {. _} $net]}]
}

# Write the flat deck with a sense source on every device pin
proc losses::deck {options devices} {
    dict with options {}
    set library [smoke::library losses]
    set period [expr {1.0 / ${-frequency}}]
    set from [expr {${-stop} - ${-cycles} * $period}]
    if {$from <= 0} {
        error "losses: ${-cycles} cycles do not fit in [format %g ${-stop}] s"
    }

    # devices and their sense sources
    set lines [list "* loss split of ${-cell}" \
        ".lib \"$library\" ${-corner}" \
        ".temp ${-temp}" \
        ".options method=gear"]
    set saved {v(rfp) v(rfn) v(vout) i(vp) i(vn)}
    set body {}
    set index 0
    foreach device $devices {
        incr index
        lassign $device name model nets params
        set role [role $device]
        set pins {}
        set power {}
        set pin 0
        foreach net $nets {
            incr pin
            set sense d${index}p$pin
            lappend pins $sense
            lappend lines "VS${index}_$pin [node $net] $sense 0"
            lappend power "[smoke::probe [node $net]] * i(vs${index}_$pin)"
            lappend saved i(vs${index}_$pin)
            if {$net ne "0"} {
                lappend saved v([node $net])
            }
        }
        lappend lines "XD$index $pins $model $params"
        lappend body "let p$index = [join $power { + }]"
        lappend body "meas tran total$index avg p$index from=$from to=${-stop}"
        if {$role in {switch_n switch_p}} {
            set current "@m.xd$index.m$model\[id\]"
            lappend saved $current
            lassign $nets d g s
            set vds "([smoke::probe [node $d]] - [smoke::probe [node $s]])"
            set sign [expr {$role eq "switch_n" ? "-" : ""}]
            lappend body "let c$index = abs($vds * $current)"
            lappend body "let f$index = c$index * pos(${sign}$vds)"
            lappend body "let r$index = c$index - f$index"
            lappend body "meas tran forward$index avg f$index from=$from to=${-stop}"
            lappend body "meas tran reverse$index avg r$index from=$from to=${-stop}"
            lappend body "echo device $name $role \$&total$index \$&forward$index \$&reverse$index"
        } else {
            lappend body "echo device $name $role \$&total$index 0 0"
        }
    }

    # sources, load and run
    lappend lines \
        "VP rfp 0 sin(0 ${-amplitude} ${-frequency})" \
        "VN rfn 0 sin(0 -${-amplitude} ${-frequency})" \
        "RL vout 0 ${-rload}" \
        ".tran ${-step} ${-stop} 0 ${-step}" \
        ".control" \
        "save [join [lsort -unique $saved]]" \
        "run" \
        "let pin_t = -(v(rfp) * i(vp) + v(rfn) * i(vn))" \
        "meas tran pin_w avg pin_t from=$from to=${-stop}" \
        "meas tran vout_v avg v(vout) from=$from to=${-stop}" \
        "let pout_t = v(vout) * v(vout) / ${-rload}" \
        "meas tran pout_w avg pout_t from=$from to=${-stop}" \
        "echo figure pin_w \$&pin_w" \
        "echo figure vout_v \$&vout_v" \
        "echo figure pout_w \$&pout_w" \
        {*}$body \
        "quit" \
        ".endc" \
        ".end"
    return [join $lines \n]
}

# Read the device powers and group them into terms
# A switch's forward and reverse terms are its channel power, v times
# the drain current, on either side of its rail.  What the switch takes
# beyond that (junction currents and the charge its capacitances move
# through the body network) is the charge term.
proc losses::figures {output count} {
    variable terms
    set result [dict create devices {}]
    foreach term $terms {
        dict set result $term 0.0
    }
    set seen 0
    foreach line [split $output \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            figure {
                lassign $words - name value
                if {[llength $words] != 3 || ![string is double -strict $value]} {
                    error "losses: unreadable line '$line'"
                }
                dict set result $name $value
            }
            device {
                lassign $words - name role total forward reverse
                if {[llength $words] != 6} {
                    error "losses: unreadable line '$line'"
                }
                foreach value [list $total $forward $reverse] {
                    if {![string is double -strict $value]} {
                        error "losses: unreadable line '$line'"
                    }
                }
                incr seen
                dict lappend result devices [list $name $role $total $forward $reverse]
                switch -- $role {
                    switch_n - switch_p {
                        dict set result conduction [expr {[dict get $result conduction] + $forward}]
                        dict set result reverse [expr {[dict get $result reverse] + $reverse}]
                        dict set result charge [expr {[dict get $result charge] + $total - $forward - $reverse}]
                    }
                    diode - bleed {
                        dict set result bias [expr {[dict get $result bias] + $total}]
                    }
                    capacitor {
                        dict set result capacitors [expr {[dict get $result capacitors] + $total}]
                    }
                    limiter {
                        dict set result limiter [expr {[dict get $result limiter] + $total}]
                    }
                    default {
                        error "losses: unknown part '$role' in '$line'"
                    }
                }
            }
        }
    }
    foreach name {pin_w vout_v pout_w} {
        if {![dict exists $result $name]} {
            error "losses: ngspice printed no $name"
        }
    }
    if {$seen != $count} {
        error "losses: ngspice printed $seen of $count devices"
    }
    if {!([dict get $result pin_w] > 0)} {
        error "losses: the power into the pins is not positive: [dict get $result pin_w] W"
    }

    # the terms and the load must add up to PIN
    set sum [dict get $result pout_w]
    foreach term $terms {
        set sum [expr {$sum + [dict get $result $term]}]
    }
    dict set result closure [expr {$sum / [dict get $result pin_w] - 1.0}]
    return $result
}

# Check the options and run once
proc losses::run {arguments} {
    variable defaults
    set options [smoke::settings losses $defaults $arguments]
    set temp [dict get $options -temp]

    # flatten the cell
    set circuits [smoke::parse [dict get $options -netlist]]
    set cell [dict get $options -cell]
    if {![dict exists $circuits $cell]} {
        error "losses: no subcircuit $cell in [dict get $options -netlist]"
    }
    set devices [smoke::devices $circuits $cell xdut {rfp rfn vout 0}]
    set text [deck $options $devices]

    # simulate and group
    set started [clock milliseconds]
    puts [format "losses: %s at %s %s C, %g V a pin into %g ohm" $cell [dict get $options -corner] $temp [dict get $options -amplitude] [dict get $options -rload]]
    set output [smoke::simulate [dict get $options -dir] $text]
    set result [figures $output [llength $devices]]
    dict set result seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    return $result
}

# Print the terms in microwatts
proc losses::report {result} {
    variable terms
    set pin [dict get $result pin_w]
    set lines {}
    lappend lines [format "%-12s %10.2f uW  %6.2f %%" PIN [expr {$pin * 1e6}] 100.0]
    lappend lines [format "%-12s %10.2f uW  %6.2f %%" load [expr {[dict get $result pout_w] * 1e6}] [expr {100.0 * [dict get $result pout_w] / $pin}]]
    foreach term $terms {
        set value [dict get $result $term]
        lappend lines [format "%-12s %10.2f uW  %6.2f %%" $term [expr {$value * 1e6}] [expr {100.0 * $value / $pin}]]
    }
    lappend lines [format "%-12s %10.3f %%" closure [expr {100.0 * [dict get $result closure]}]]
    lappend lines [format "%-12s %10.4f V" VOUT [dict get $result vout_v]]
    lappend lines [format "%-12s %10.1f s" "wall time" [dict get $result seconds]]
    return [join $lines \n]
}

# Run from the command line
proc losses::main {arguments} {
    if {[catch {run $arguments} result]} {
        puts stderr $result
        return 1
    }
    puts [report $result]
    foreach device [dict get $result devices] {
        lassign $device name role total forward reverse
        puts [format "  %-24s %-9s %9.3f %9.3f %9.3f uW" $name $role [expr {$total * 1e6}] [expr {$forward * 1e6}] [expr {$reverse * 1e6}]]
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [losses::main $::argv]
}
