# Stage sizing from a loss budget

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require lustretile
source [file join $here stage_model.tcl]
source [file join $here smoke.tcl]

namespace eval stage {
    variable defaults [dict create \
        -frequency 900e6 \
        -rload 100e3 \
        -stages 3 \
        -plan sizing/stage_plan.tcl \
        -devices sizing/devices.tcl \
        -out design/rect3.tcl \
    ]
    variable ranges {
        -frequency {100e6 2.5e9 Hz}
        -rload {1e3 1e7 ohm}
        switch_n {1.0 20.0 um}
        switch_p {1.0 20.0 um}
        couple {0.1 5.0 pF}
        bleed {1e5 1e7 ohm}
        hold {0.5 10.0 pF}
    }
    variable plan_keys {loss_corners stress_corner settle_corners peak_amplitudes
        stress_pin_dbm stress_load lowest_pin_dbm settle_time settle_window
        ripple vgs_max vcap_max startup_cycles start switch_n switch_p couple bleed hold fixed chosen limiter}
    variable unit_ff 80.0
    variable cache [dict create]
}

# Check that a value is a number inside its range
proc stage::within {name value} {
    variable ranges
    lassign [dict get $ranges $name] least most unit
    if {![string is double -strict $value]} {
        error "size_stage: $name must be a number, not '$value'"
    }
    if {$value < $least || $value > $most} {
        error "size_stage: $name must be from $least to $most $unit, not $value"
    }
    return $value
}

# Read the plan and the device fits
proc stage::inputs {options} {
    variable plan_keys
    foreach key {-plan -devices} {
        set path [dict get $options $key]
        if {![file isfile $path]} {
            error "size_stage: no file $path for $key"
        }
    }
    if {[catch {source [dict get $options -plan]} plan]} {
        error "size_stage: the plan [dict get $options -plan] does not read: $plan"
    }
    if {[catch {source [dict get $options -devices]} fits]} {
        error "size_stage: the device fits [dict get $options -devices] do not read: $fits"
    }
    if {[catch {dict size $plan}] || [catch {dict size $fits}]} {
        error "size_stage: the plan and the device fits must be dicts"
    }
    foreach key $plan_keys {
        if {![dict exists $plan $key]} {
            error "size_stage: the plan has no '$key'"
        }
    }
    lustretile::limiter_plan size_stage [dict get $plan limiter]
    foreach key {switch_n switch_p couple bleed hold} {
        if {[llength [dict get $plan $key]] == 0} {
            error "size_stage: the plan lists no $key"
        }
        foreach value [dict get $plan $key] {
            within $key $value
        }
    }
    foreach corner [list {*}[dict get $plan loss_corners] [dict get $plan stress_corner] {*}[dict get $plan settle_corners]] {
        if {![dict exists $fits $corner]} {
            error "size_stage: the device fits hold no corner '$corner'"
        }
    }
    return [list $plan $fits]
}

# Temperature of a corner name such as ss_m40
proc stage::temperature {corner} {
    if {![regexp {^(tt|ss|ff|sf|fs)_(m?)([0-9]+)$} $corner - - sign value]} {
        error "size_stage: unknown corner '$corner'"
    }
    return [expr {$sign eq "m" ? -$value : $value}]
}

# Model of one candidate at one corner
proc stage::chain {fits corner candidate plan stages} {
    set sizes [dict create \
        wn [dict get $candidate switch_n] \
        wp [dict get $candidate switch_p] \
        wd [dict get $plan fixed diode w] \
        c1 [expr {[dict get $candidate couple] * 1e-12}] \
        c3 [expr {[dict get $plan fixed bias c_pf] * 1e-12}] \
        r [dict get $candidate bleed] \
        stages $stages]
    return [model::chain [dict get $fits $corner] $sizes [temperature $corner]]
}

# Solve one drive, starting from the nearest state solved before
proc stage::solve {chain amplitude frequency rload} {
    variable cache
    set key [list [dict remove $chain fast] $frequency $rload]
    set start {}
    if {[dict exists $cache $key]} {
        set start [dict get $cache $key]
    }
    set result [model::solve $chain $amplitude $frequency $rload $start]
    dict set cache $key [dict get $result state]
    dict set result amplitude $amplitude
    dict set result pin_dbm [expr {10.0 * log10([dict get $result pin] / 1e-3)}]
    dict set result pce [expr {100.0 * [dict get $result load] / [dict get $result pin]}]
    return $result
}

# Peak of a parabola through three points
# The points are {x y}, and the middle one must hold the largest y.
proc stage::parabola {points} {
    lassign $points first middle last
    lassign $first x1 y1
    lassign $middle x2 y2
    lassign $last x3 y3
    set denominator [expr {($x1 - $x2) * ($x1 - $x3) * ($x2 - $x3)}]
    if {$denominator == 0} {
        error "size_stage: the parabola needs three distinct points"
    }
    set a [expr {($x3 * ($y2 - $y1) + $x2 * ($y1 - $y3) + $x1 * ($y3 - $y2)) / $denominator}]
    set b [expr {($x3 * $x3 * ($y1 - $y2) + $x2 * $x2 * ($y3 - $y1) + $x1 * $x1 * ($y2 - $y3)) / $denominator}]
    set c [expr {$y2 - $a * $x2 * $x2 - $b * $x2}]
    if {$a >= 0} {
        return [list $x2 $y2]
    }
    set x [expr {-$b / (2.0 * $a)}]
    set x [expr {max(min($x1, $x3), min(max($x1, $x3), $x))}]
    return [list $x [expr {$a * $x * $x + $b * $x + $c}]]
}

# PCE peak into the plan's load, with the loss split at the best drive
proc stage::peak {chain plan frequency rload} {
    set points {}
    set best {}
    foreach amplitude [dict get $plan peak_amplitudes] {
        set result [solve $chain $amplitude $frequency $rload]
        lappend points [list [dict get $result pin_dbm] [dict get $result pce]]
        if {$best eq {} || [dict get $result pce] > [dict get $best pce]} {
            set best $result
        }
    }
    set order [lsort -real -index 1 -decreasing $points]
    set top [lindex $order 0]
    set index [lsearch -exact $points $top]
    if {$index == 0 || $index == [llength $points] - 1} {
        lassign $top pin pce
        set edge 1
    } else {
        lassign [parabola [lrange $points [expr {$index - 1}] [expr {$index + 1}]]] pin pce
        set edge 0
    }
    return [dict create pce $pce pin_dbm $pin edge $edge split $best]
}

# Amplitude at which the chain takes a given PIN, by secant steps in dB
proc stage::drive {chain frequency rload pin_dbm start} {
    set amplitude $start
    set result [solve $chain $amplitude $frequency $rload]
    for {set count 0} {$count < 12} {incr count} {
        set miss [expr {$pin_dbm - [dict get $result pin_dbm]}]
        if {abs($miss) < 0.02} {
            return $result
        }
        set next [expr {$amplitude * pow(10.0, $miss / 20.0)}]
        if {[info exists last]} {
            lassign $last old_amplitude old_pin
            set slope [expr {([dict get $result pin_dbm] - $old_pin) / (20.0 * log10($amplitude / $old_amplitude))}]
            if {$slope > 0.2} {
                set next [expr {$amplitude * pow(10.0, $miss / (20.0 * $slope))}]
            }
        }
        set last [list $amplitude [dict get $result pin_dbm]]
        set amplitude [expr {max(0.05, min(6.0, $next))}]
        set result [solve $chain $amplitude $frequency $rload]
    }
    error "size_stage: no drive found for [format %.1f $pin_dbm] dBm after 12 runs"
}

# Time for the bias to settle from rest at the lowest PIN
# The gate sees its capacitance against the bleed and the bias diode,
# whose conductance is the slope of the gate's charge per cycle.
proc stage::settle {chain plan frequency rload} {
    set result [drive $chain $frequency $rload [dict get $plan lowest_pin_dbm] 0.3]
    set period [expr {1.0 / $frequency}]
    set capacitance [expr {[dict get $chain c3] + [dict get $chain cg]}]
    set slowest 0.0
    set rails [dict get $result rails]
    set k 0
    foreach balance [dict get $result balance] {
        lassign $balance qa sa qg sg
        if {$sg >= 0} {
            error "size_stage: the gate of stage [expr {$k + 1}] has no restoring conductance"
        }
        set tau [expr {$capacitance * $period / -$sg}]
        set wave [lindex [dict get $result state wave_g] $k]
        set mean [expr {[tcl::mathop::+ {*}$wave] / [llength $wave]}]
        set offset [expr {abs([lindex $rails [expr {$k + 1}]] - $mean)}]
        set time [expr {$offset > [dict get $plan settle_window] ? $tau * log($offset / [dict get $plan settle_window]) : 0.0}]
        set slowest [expr {max($slowest, $time)}]
        incr k
    }
    return [dict create time $slowest amplitude [dict get $result amplitude] pin_dbm [dict get $result pin_dbm]]
}

# Pick the candidate of least loss among those that pass
# Each entry is {name loss passes}.  When none passes, the least loss
# of all is taken and marked, because the limiter is to carry the row.
proc stage::least {entries} {
    if {$entries eq {}} {
        error "size_stage: no candidate to choose from"
    }
    set best {}
    foreach pass {1 0} {
        foreach entry $entries {
            lassign $entry name loss passes
            if {![string is double -strict $loss]} {
                error "size_stage: candidate $name has no loss figure"
            }
            if {$passes != $pass} {
                continue
            }
            if {$best eq {} || $loss < [lindex $best 1]} {
                set best $entry
            }
        }
        if {$best ne {}} {
            return [list [lindex $best 0] $pass]
        }
    }
}

# Units of a capacitor, each near the unit size
proc stage::units {c_pf} {
    variable unit_ff
    return [expr {int(ceil($c_pf * 1000.0 / $unit_ff - 1e-9))}]
}

# Least hold capacitor whose series chain keeps the ripple on VOUT
# The full-wave ripple is the load current over twice the carrier and
# the chain's series capacitance, as a fraction of VOUT.
proc stage::hold {values stages frequency rload ripple} {
    foreach value [lsort -real $values] {
        set series [expr {$value * 1e-12 / $stages}]
        if {1.0 / (2.0 * $frequency * $rload * $series) < $ripple} {
            return $value
        }
    }
    error "size_stage: no hold capacitor in the plan keeps the ripple under $ripple"
}

# Score one candidate: loss at the worst corner and stress at +5 dBm
proc stage::score {fits plan candidate options} {
    dict with options {}
    set stages ${-stages}
    set worst {}
    foreach corner [dict get $plan loss_corners] {
        set chain [chain $fits $corner $candidate $plan $stages]
        set peak [peak $chain $plan ${-frequency} ${-rload}]
        if {$worst eq {} || [dict get $peak pce] < [dict get $worst pce]} {
            set worst [dict merge $peak [dict create corner $corner]]
        }
    }
    set corner [dict get $plan stress_corner]
    set chain [chain $fits $corner $candidate $plan $stages]
    set stress [drive $chain ${-frequency} [dict get $plan stress_load] [dict get $plan stress_pin_dbm] 2.8]
    set startup [model::startup $chain [dict get $stress amplitude] ${-frequency} [dict get $plan stress_load] [dict get $plan startup_cycles]]

    # the worse of start-up and settled counts
    set peaks [dict get $stress peaks]
    dict for {kind peak} [dict get $startup peaks] {
        if {[lindex $peak 0] > [lindex [dict get $peaks $kind] 0]} {
            dict set peaks $kind [list [lindex $peak 0] "[lindex $peak 1] at start-up"]
        }
    }
    set vgs [lindex [dict get $peaks vgs] 0]
    set vcap [lindex [dict get $peaks vcap] 0]
    set passes [expr {$vgs <= [dict get $plan vgs_max] && $vcap <= [dict get $plan vcap_max]}]
    puts [format "size_stage:   worst PCE peak %.2f%% at %s, %.2f V a pin for %+.1f dBm at %s into %g ohm, VGS %.2f V, MiM %.2f V" \
        [dict get $worst pce] [dict get $worst corner] [dict get $stress amplitude] [dict get $plan stress_pin_dbm] \
        $corner [dict get $plan stress_load] $vgs $vcap]
    return [dict create candidate $candidate worst $worst loss [expr {100.0 - [dict get $worst pce]}] \
        stress [dict create corner $corner amplitude [dict get $stress amplitude] \
            vgs $vgs vgs_at [lindex [dict get $peaks vgs] 1] \
            vgs_settled [lindex [dict get $stress peaks vgs] 0] \
            vcap $vcap vcap_at [lindex [dict get $peaks vcap] 1]] \
        passes $passes]
}

# Size the stage and return the hand sizes with their budget
proc stage::size {plan fits options} {
    dict with options {}
    set couple [dict get $plan start couple]

    # switch widths at the middle coupling capacitor
    set scores [dict create]
    set entries {}
    foreach wn [dict get $plan switch_n] {
        foreach wp [dict get $plan switch_p] {
            set candidate [dict create switch_n $wn switch_p $wp couple $couple bleed [dict get $plan start bleed]]
            set name "n$wn p$wp c$couple"
            puts "size_stage: $name"
            set score [score $fits $plan $candidate $options]
            dict set scores $name $score
            lappend entries [list $name [dict get $score loss] [dict get $score passes]]
        }
    }
    lassign [least $entries] name passes
    set widths [dict get $scores $name candidate]

    # coupling capacitor at those widths
    set entries {}
    foreach value [dict get $plan couple] {
        set candidate [dict merge $widths [dict create couple $value]]
        set name "n[dict get $widths switch_n] p[dict get $widths switch_p] c$value"
        if {![dict exists $scores $name]} {
            puts "size_stage: $name"
            dict set scores $name [score $fits $plan $candidate $options]
        }
        set score [dict get $scores $name]
        lappend entries [list $name [dict get $score loss] [dict get $score passes]]
    }
    lassign [least $entries] name passes
    set best [dict get $scores $name]
    set candidate [dict get $best candidate]

    # largest bleed whose bias settles in time at every corner
    set chosen_bleed {}
    set settles {}
    foreach value [lsort -real -decreasing [dict get $plan bleed]] {
        set slowest 0.0
        foreach corner [dict get $plan settle_corners] {
            set chain [chain $fits $corner [dict merge $candidate [dict create bleed $value]] $plan ${-stages}]
            set settle [settle $chain $plan ${-frequency} ${-rload}]
            set slowest [expr {max($slowest, [dict get $settle time])}]
        }
        puts [format "size_stage: bleed %.3g ohm settles in %.3g s" $value $slowest]
        lappend settles [list $value $slowest]
        if {$slowest <= [dict get $plan settle_time]} {
            set chosen_bleed $value
            break
        }
    }
    if {$chosen_bleed eq {}} {
        error "size_stage: no bleed in the plan settles within [dict get $plan settle_time] s"
    }

    set hold [hold [dict get $plan hold] ${-stages} ${-frequency} ${-rload} [dict get $plan ripple]]

    # loss split at the worst corner's peak, rescaled to the final bleed
    set worst [dict get $best worst]
    set corner [dict get $worst corner]
    set chain [chain $fits $corner [dict merge $candidate [dict create bleed $chosen_bleed]] $plan ${-stages}]
    set split [dict get [peak $chain $plan ${-frequency} ${-rload}] split]

    set fixed [dict get $plan fixed]
    set sizes [dict create \
        switch_n [dict merge [dict create w [expr {[dict get $candidate switch_n] / 2.0}]] [dict get $fixed switch_n]] \
        switch_p [dict merge [dict create w [expr {[dict get $candidate switch_p] / 2.0}]] [dict get $fixed switch_p]] \
        diode [dict get $fixed diode] \
        couple [dict create c_pf [dict get $candidate couple] units [units [dict get $candidate couple]]] \
        bias [dict create c_pf [dict get $fixed bias c_pf] units [units [dict get $fixed bias c_pf]]] \
        hold [dict create c_pf $hold units [units $hold]] \
        load [dict create c_pf $hold units [units $hold]] \
        bleed [dict create r_ohm $chosen_bleed]]
    set budget [dict create \
        corner $corner \
        amplitude [dict get $split amplitude] \
        pin_dbm [dict get $split pin_dbm] \
        pce [dict get $split pce]]
    foreach term {load conduction reverse charge bias} {
        dict set budget $term [expr {100.0 * [dict get $split $term] / [dict get $split pin]}]
    }
    return [dict create sizes $sizes budget $budget stress [dict get $best stress] \
        passes [dict get $best passes] scores $scores settles $settles]
}

# Format a number for the generated file
proc stage::figure {value} {
    return [format %.3g $value]
}

# Text of the generated size dict
proc stage::text {result plan options} {
    dict with options {}
    set hand [dict get $result sizes]
    set chosen [dict merge $hand [dict get $plan chosen]]
    set lines [list \
        "# Sizes of the three-stage DFB rectifier" \
        "# Generated by tclsh sizing/size_stage.tcl from sizing/stage_plan.tcl and" \
        "# sizing/devices.tcl; do not edit.  Widths and lengths in um, capacitors" \
        "# in pF, resistors in ohm, a transistor's w is one finger's width." \
        "# hand holds the least modelled loss at the worst corner, chosen the" \
        "# sizes the width study picked for the chain that carries the limiter," \
        "# limiter the sizes the limiter study picked." \
        "" \
        "return \{" \
        "    stages ${-stages}" \
        "    carrier_hz ${-frequency}"]
    foreach {block sizes} [list hand $hand chosen $chosen] {
        lappend lines "    $block \{"
        foreach key {switch_n switch_p diode couple bias hold load bleed} {
            set values {}
            dict for {name value} [dict get $sizes $key] {
                lappend values $name [format %g $value]
            }
            lappend lines [format "        %-8s \{%s\}" $key $values]
        }
        lappend lines "    \}"
    }

    # limiter across the RF pins
    set limiter [dict get $plan limiter]
    lappend lines "    limiter \{"
    foreach key {shunt mirror chain} {
        set values {}
        dict for {name value} [dict get $limiter $key] {
            lappend values $name [format %g $value]
        }
        lappend lines [format "        %-8s \{%s\}" $key $values]
    }
    lappend lines [format "        %-8s %d" diodes [dict get $limiter diodes]]
    lappend lines "    \}"

    # modelled loss split and stress of the hand sizes
    set budget [dict get $result budget]
    set stress [dict get $result stress]
    lappend lines "    budget \{"
    lappend lines "        corner [dict get $budget corner]"
    foreach key {amplitude pin_dbm pce load conduction reverse charge bias} {
        lappend lines [format "        %-10s %s" $key [figure [dict get $budget $key]]]
    }
    lappend lines "    \}"
    lappend lines "    stress \{"
    lappend lines "        corner [dict get $stress corner]"
    foreach key {amplitude vgs vgs_settled vcap} {
        lappend lines [format "        %-10s %s" $key [figure [dict get $stress $key]]]
    }
    lappend lines [format "        %-10s %s" vgs_ratio [figure [expr {[dict get $stress vgs] / [dict get $stress amplitude]}]]]
    lappend lines "        vgs_at \{[dict get $stress vgs_at]\}"
    lappend lines "        vcap_at \{[dict get $stress vcap_at]\}"
    lappend lines "        passes [dict get $result passes]"
    lappend lines "    \}"
    lappend lines "\}"
    return [join $lines \n]
}

# Check the options, size the stage and write the dict
proc stage::run {arguments} {
    variable defaults
    set options [smoke::merge size_stage $defaults $arguments]
    foreach key {-frequency -rload} {
        within $key [dict get $options $key]
    }
    lustretile::stage_count size_stage [dict create stages [dict get $options -stages]]
    lassign [inputs $options] plan fits
    set result [size $plan $fits $options]
    set text [text $result $plan $options]
    set out [dict get $options -out]
    file mkdir [file dirname $out]
    set channel [open $out w]
    puts $channel $text
    close $channel
    puts "size_stage: wrote $out"
    return $result
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {stage::run $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
