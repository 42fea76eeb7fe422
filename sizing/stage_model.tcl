# Periodic model of the rail-referenced chain

source [file join [file dirname [file normalize [info script]]] ekv.tcl]

namespace eval model {
    variable steps 48
    variable cycles 400
    variable tolerance 5e-5
}

# Junction current of a forward bias, linear past 1.2 V to avoid overflow
proc model::junction {is n ut v} {
    set x [expr {$v / ($n * $ut)}]
    set limit [expr {1.2 / ($n * $ut)}]
    if {$x > $limit} {
        return [expr {$is * exp($limit) * (1.0 + $x - $limit)}]
    }
    return [expr {$is * (exp($x) - 1.0)}]
}

# Build the element values of one chain at one corner
# Sizes hold total switch widths wn and wp in um, the diode width wd,
# c1, c3 and the hold capacitors in F and the bleed r in ohm.
proc model::chain {fits sizes temp} {
    set ut [ekv::thermal $temp]
    set n [dict get $fits switch_n]
    set p [dict get $fits switch_p]
    set wn [dict get $sizes wn]
    set wp [dict get $sizes wp]
    set wd [dict get $sizes wd]

    # drain junctions drawn as two fingers around one drain column
    set ratio [expr {[dict get [lustretile::mos_junctions 1.0 1.0 2] ad] * 2.0 \
        / [dict get [lustretile::mos_junctions 2.0 1.0 1] ad]}]

    set chain [dict create \
        ut $ut \
        channel_n [ekv::params [dict get $n channel] $temp] \
        channel_p [ekv::params [dict get $p channel] $temp] \
        wn $wn wp $wp wd $wd \
        jn [expr {$wn * $ratio * [dict get $n junction is]}] \
        nn [dict get $n junction n] \
        jp [expr {$wp * $ratio * [dict get $p junction is]}] \
        np [dict get $p junction n] \
        jd [expr {$wd * [dict get $p junction is]}] \
        ca [expr {$wn * ($ratio * [dict get $n cj] + [dict get $n cgg]) + $wp * $ratio * [dict get $p cj]}] \
        cg [expr {$wp * [dict get $p cgg] + $wd * ([dict get $p cgg] + [dict get $p cj])}] \
        c1 [dict get $sizes c1] \
        c3 [dict get $sizes c3] \
        r [dict get $sizes r] \
        hold [expr {[dict exists $sizes hold] ? [dict get $sizes hold] : 2e-12}] \
        stages [dict get $sizes stages]]

    # the values that the node currents need, in a list for speed
    dict set chain fast [lmap key {channel_n channel_p wn wp wd jn nn jp np jd ut r} {dict get $chain $key}]
    return $chain
}

# Currents into a switch node and their slope
# The node holds MN1 to lo and MP1 to hi with their drain junctions.
proc model::node_current {chain a b g lo hi} {
    lassign [dict get $chain fast] channel_n channel_p wn wp wd jn nn jp np jd ut r
    set i [expr {-$wn * [ekv::channel $channel_n [expr {$b - $lo}] [expr {$a - $lo}] 0.0] \
        + [junction $jn $nn $ut [expr {$lo - $a}]] \
        + $wp * [ekv::channel $channel_p [expr {$hi - $g}] [expr {$hi - $a}] 0.0] \
        - [junction $jp $np $ut [expr {$a - $hi}]]}]
    return $i
}

# Currents into a gate node: the bias diode, its junction and the bleed
proc model::gate_current {chain g lo hi} {
    lassign [dict get $chain fast] channel_n channel_p wn wp wd jn nn jp np jd ut r
    return [expr {$wd * [ekv::channel $channel_p [expr {$hi - $g}] [expr {$hi - $g}] 0.0] \
        - [junction $jd $np $ut [expr {$g - $hi}]] - ($g - $lo) / $r}]
}

# Solve one node by Newton on its backward Euler equation
# The node sees a capacitance ctotal to its moving neighbours and a
# current function of its own voltage.
proc model::newton {function old push ctotal h guess} {
    set v $guess
    for {set k 0} {$k < 30} {incr k} {
        set i [{*}$function $v]
        set slope [expr {([{*}$function [expr {$v + 1e-5}]] - $i) / 1e-5}]
        set f [expr {$ctotal * ($v - $old) / $h - $push / $h - $i}]
        set df [expr {$ctotal / $h - $slope}]
        set dv [expr {-$f / $df}]
        if {$dv > 0.3} {
            set dv 0.3
        } elseif {$dv < -0.3} {
            set dv -0.3
        }
        set v [expr {$v + $dv}]
        if {abs($dv) < 1e-7} {
            return $v
        }
    }
    return $v
}

# Solve the switch nodes of a step by Newton on the coupled equations
# Consecutive nodes share a coupling capacitor, so the Jacobian is
# tridiagonal and is solved by the Thomas method.
proc model::coupled {functions old guess push ctotal c1 h} {
    set count [llength $old]
    set v $guess
    for {set iteration 0} {$iteration < 40} {incr iteration} {
        set lower {}
        set diagonal {}
        set upper {}
        set residual {}
        for {set k 0} {$k < $count} {incr k} {
            set x [lindex $v $k]
            set function [lindex $functions $k]
            set i [{*}$function $x]
            set slope [expr {([{*}$function [expr {$x + 1e-5}]] - $i) / 1e-5}]
            set f [expr {[lindex $ctotal $k] * ($x - [lindex $old $k]) - [lindex $push $k] - $h * $i}]
            if {$k > 0} {
                set f [expr {$f - $c1 * ([lindex $v [expr {$k - 1}]] - [lindex $old [expr {$k - 1}]])}]
            }
            if {$k < $count - 1} {
                set f [expr {$f - $c1 * ([lindex $v [expr {$k + 1}]] - [lindex $old [expr {$k + 1}]])}]
            }
            lappend residual [expr {-$f}]
            lappend diagonal [expr {[lindex $ctotal $k] - $h * $slope}]
            lappend lower [expr {-$c1}]
            lappend upper [expr {-$c1}]
        }

        # forward sweep and back substitution
        for {set k 1} {$k < $count} {incr k} {
            set m [expr {[lindex $lower $k] / [lindex $diagonal [expr {$k - 1}]]}]
            lset diagonal $k [expr {[lindex $diagonal $k] - $m * [lindex $upper [expr {$k - 1}]]}]
            lset residual $k [expr {[lindex $residual $k] - $m * [lindex $residual [expr {$k - 1}]]}]
        }
        set step [lrepeat $count 0.0]
        for {set k [expr {$count - 1}]} {$k >= 0} {incr k -1} {
            set r [lindex $residual $k]
            if {$k < $count - 1} {
                set r [expr {$r - [lindex $upper $k] * [lindex $step [expr {$k + 1}]]}]
            }
            lset step $k [expr {$r / [lindex $diagonal $k]}]
        }
        set largest 0.0
        for {set k 0} {$k < $count} {incr k} {
            set dv [expr {max(-0.3, min(0.3, [lindex $step $k]))}]
            lset v $k [expr {[lindex $v $k] + $dv}]
            set largest [expr {max($largest, abs($dv))}]
        }
        if {$largest < 1e-7} {
            break
        }
    }
    return $v
}

# March the chain over one cycle by backward Euler
# The cycle starts from the last sample of the old waves, and b and g2
# read the old waves until half the cycle has passed.
proc model::march {chain drive rails old_a old_g h} {
    set steps [llength $drive]
    set half [expr {$steps / 2}]
    set stages [dict get $chain stages]
    set c1 [dict get $chain c1]
    set c3 [dict get $chain c3]
    set ca [dict get $chain ca]
    set cg [dict get $chain cg]
    set new_a {}
    set new_g {}
    for {set k 0} {$k < $stages} {incr k} {
        lappend new_a [lrepeat $steps 0.0]
        lappend new_g [lrepeat $steps 0.0]
    }

    # march one cycle, starting from the last sample of the old one
    for {set i 0} {$i < $steps} {incr i} {
        set previous [expr {$i == 0 ? $steps - 1 : $i - 1}]
        set delayed [expr {$i - $half}]
        set delayed_previous [expr {$i - 1 - $half}]
        set a_old {}
        set a_guess {}
        set push {}
        set ctotal {}
        set functions {}
        for {set k 0} {$k < $stages} {incr k} {
            set lo [lindex $rails $k]
            set hi [lindex $rails [expr {$k + 1}]]
            set a_last [expr {$i == 0 ? [lindex $old_a $k end] : [lindex $new_a $k $previous]}]
            set g_old [expr {$i == 0 ? [lindex $old_g $k end] : [lindex $new_g $k $previous]}]
            lappend a_old $a_last
            lappend a_guess [expr {$a_last + [lindex $old_a $k $i] - [lindex $old_a $k $previous]}]

            # gate node from its bias capacitor on N, a half cycle
            # behind P
            if {$k == 0} {
                set n_now [expr {-[lindex $drive $i]}]
                set n_old [expr {-[lindex $drive $previous]}]
            } else {
                set n_now [model::delayed $new_a $old_a [expr {$k - 1}] $delayed $steps]
                set n_old [model::delayed $new_a $old_a [expr {$k - 1}] $delayed_previous $steps]
            }
            set g_push [expr {$c3 * ($n_now - $n_old)}]
            set g_new [newton [list model::gate_at $chain $lo $hi] $g_old $g_push [expr {$c3 + $cg}] $h [expr {$g_old + $g_push / ($c3 + $cg)}]]
            lset new_g $k $i $g_new

            # known pushes on the switch node: the source on stage 1,
            # and the next stage's C4 to its g2
            set known 0.0
            set total [expr {$c1 + $ca}]
            if {$k == 0} {
                set known [expr {$c1 * ([lindex $drive $i] - [lindex $drive $previous])}]
            }
            if {$k < $stages - 1} {
                set g2_now [model::delayed $new_g $old_g [expr {$k + 1}] $delayed $steps]
                set g2_old [model::delayed $new_g $old_g [expr {$k + 1}] $delayed_previous $steps]
                set known [expr {$known + $c3 * ($g2_now - $g2_old)}]
                set total [expr {$total + $c1 + $c3}]
            }
            lappend push $known
            lappend ctotal $total
            set b_now [model::delayed $new_a $old_a $k $delayed $steps]
            lappend functions [list model::node_at $chain $b_now $g_new $lo $hi]
        }

        # switch nodes of all stages together, coupled by C1
        set a_new [model::coupled $functions $a_old $a_guess $push $ctotal $c1 $h]
        for {set k 0} {$k < $stages} {incr k} {
            lset new_a $k $i [lindex $a_new $k]
        }
    }
    return [list $new_a $new_g]
}

# Run the chain to its periodic state at one source amplitude
# Each stage keeps the waveform of its switch node a and gate node g
# over one cycle.  By symmetry b and g2 are a and g half a cycle
# earlier, so only a and g are solved.  The rails are held over a
# cycle and moved at its end until every stage carries the load
# current, and the DC level of g is moved by Newton steps on its
# charge, because the bias settles over hundreds of cycles otherwise.
# The switch node needs no help: its switches set its level within a
# cycle.
proc model::solve {chain amplitude frequency rload {start {}}} {
    variable steps
    variable cycles
    variable tolerance
    set stages [dict get $chain stages]
    set h [expr {1.0 / $frequency / $steps}]
    set c1 [dict get $chain c1]

    # source and starting state
    set drive [source_wave $amplitude $steps]
    if {$start ne {}} {
        set rails [dict get $start rails]
        set wave_a [dict get $start wave_a]
        set wave_g [dict get $start wave_g]
    } else {
        set rails [list 0.0]
        set wave_a {}
        set wave_g {}
        for {set k 1} {$k <= $stages} {incr k} {
            set step [expr {$amplitude * 1.2 * pow(0.85, $k - 1)}]
            lappend rails [expr {[lindex $rails end] + $step}]
            set lo [lindex $rails [expr {$k - 1}]]
            set hi [lindex $rails $k]
            set mid [expr {($lo + $hi) / 2}]
            lappend wave_a [lmap x $drive {expr {$mid + $x * pow(0.9, $k - 1) * 0.9}}]
            lappend wave_g [lmap x $drive {expr {$hi - 0.8 - $x * 0.9}}]
        }
    }
    set nominal [expr {4.0 * $frequency * $c1}]
    set least [expr {$nominal / 4.0}]
    set conductance [lrepeat $stages $nominal]
    set last_voltage [lrepeat $stages {}]
    set last_current [lrepeat $stages {}]
    set damping [lrepeat $stages 1.0]
    set last_gate [lrepeat $stages 0.0]

    for {set cycle 1} {$cycle <= $cycles} {incr cycle} {
        set old_a $wave_a
        set old_g $wave_g
        lassign [march $chain $drive $rails $old_a $old_g $h] new_a new_g

        # charge balance of the cycle
        set losses [model::cycle_losses $chain $new_a $new_g $rails $drive $h $rload]
        set change 0.0
        for {set k 0} {$k < $stages} {incr k} {
            set change [expr {max($change, abs([lindex $new_a $k end] - [lindex $old_a $k end]))}]
        }
        set wave_a $new_a
        set wave_g $new_g

        # move the DC level of g by a damped Newton step on its charge
        # The damping halves whenever the charge changes sign, because
        # the diode's junction makes the slope steep on one side.
        set balance [dict get $losses balance]
        for {set k 0} {$k < $stages} {incr k} {
            lassign [lindex $balance $k] qa sa qg sg
            if {$qg * [lindex $last_gate $k] < 0} {
                lset damping $k [expr {max(0.05, [lindex $damping $k] / 2.0)}]
            } else {
                lset damping $k [expr {min(1.0, [lindex $damping $k] * 1.2)}]
            }
            lset last_gate $k $qg
            set shift_g [expr {$sg < 0 ? -[lindex $damping $k] * $qg / $sg : 0.0}]
            set shift_g [expr {max(-0.5, min(0.5, $shift_g))}]
            lset wave_g $k [lmap x [lindex $wave_g $k] {expr {$x + $shift_g}}]
            set change [expr {max($change, abs($shift_g))}]
        }

        # move each stage voltage by a secant step on its output current
        # Every stage carries the load current in the periodic state, so
        # a stage that gives more is given more voltage.  The gate and
        # switch node move with the rails around them.
        set outputs [dict get $losses stage_out]
        set target [expr {[lindex $rails end] / $rload}]
        set moved {}
        for {set k 0} {$k < $stages} {incr k} {
            set current [lindex $outputs $k]
            set voltage [expr {[lindex $rails [expr {$k + 1}]] - [lindex $rails $k]}]
            if {[lindex $last_voltage $k] ne {}} {
                set dv [expr {$voltage - [lindex $last_voltage $k]}]
                set di [expr {$current - [lindex $last_current $k]}]
                if {abs($dv) > 1e-6} {
                    set estimate [expr {max($least, min(8.0 * $nominal, -$di / $dv))}]
                    if {($current - $target) * ([lindex $last_current $k] - $target) < 0} {
                        set estimate [expr {max($estimate, 1.5 * [lindex $conductance $k])}]
                    }
                    lset conductance $k $estimate
                }
            }
            lset last_voltage $k $voltage
            lset last_current $k $current
            set step [expr {0.7 * ($current - $target) / [lindex $conductance $k]}]
            lappend moved [expr {max(-0.3, min(0.3, $step))}]
        }
        set shift 0.0
        for {set k 0} {$k < [llength $moved]} {incr k} {
            set step [lindex $moved $k]
            set low $shift
            set shift [expr {$shift + $step}]
            lset rails [expr {$k + 1}] [expr {[lindex $rails [expr {$k + 1}]] + $shift}]
            set middle [expr {($low + $shift) / 2}]
            lset wave_a $k [lmap x [lindex $wave_a $k] {expr {$x + $middle}}]
            lset wave_g $k [lmap x [lindex $wave_g $k] {expr {$x + $shift}}]
            set change [expr {max($change, abs($step))}]
        }
        if {$change < $tolerance && $cycle > 3} {
            dict set losses cycles $cycle
            dict set losses state [dict create rails $rails wave_a $wave_a wave_g $wave_g]
            return $losses
        }
    }
    error "model: no periodic state after $cycles cycles at [format %.3f $amplitude] V a pin (last change [format %.2g $change] V)"
}

# One cycle of the source on RFP
proc model::source_wave {amplitude steps} {
    set pi [expr {acos(-1.0)}]
    set drive {}
    for {set i 0} {$i < $steps} {incr i} {
        lappend drive [expr {$amplitude * sin(2.0 * $pi * $i / $steps)}]
    }
    return $drive
}

# Peaks from rest with the source switched on at full amplitude
# The rails charge through the series chain of hold capacitors, each
# cycle's charge moving them at once, and the gates follow by
# themselves.  The peak falls in the first few cycles.
proc model::startup {chain amplitude frequency rload count} {
    variable steps
    set stages [dict get $chain stages]
    set hold [dict get $chain hold]
    set h [expr {1.0 / $frequency / $steps}]
    set drive [source_wave $amplitude $steps]
    set rails [lrepeat [expr {$stages + 1}] 0.0]
    set wave_a [lrepeat $stages [lrepeat $steps 0.0]]
    set wave_g $wave_a
    set peaks [dict create vgs {0.0 {}} vds {0.0 {}} vcap {0.0 {}}]
    for {set cycle 1} {$cycle <= $count} {incr cycle} {
        lassign [march $chain $drive $rails $wave_a $wave_g $h] wave_a wave_g
        set losses [cycle_losses $chain $wave_a $wave_g $rails $drive $h $rload]
        dict for {kind peak} [dict get $losses peaks] {
            if {[lindex $peak 0] > [lindex [dict get $peaks $kind] 0]} {
                dict set peaks $kind $peak
            }
        }

        # solve the hold chain for the rails, top rail on one capacitor
        # Each rail also sees the output conductance of its stages over
        # the cycle, which keeps a whole cycle's step from overshooting.
        set charge [lrange [dict get $losses rail_charge] 1 end]
        set damping [expr {8.0 * [dict get $chain c1]}]
        set diagonal {}
        for {set k 1} {$k <= $stages} {incr k} {
            lappend diagonal [expr {($k < $stages ? 2.0 * $hold : $hold) + $damping}]
        }
        for {set k 1} {$k < $stages} {incr k} {
            set m [expr {-$hold / [lindex $diagonal [expr {$k - 1}]]}]
            lset diagonal $k [expr {[lindex $diagonal $k] + $m * $hold}]
            lset charge $k [expr {[lindex $charge $k] - $m * [lindex $charge [expr {$k - 1}]]}]
        }
        set moves [lrepeat $stages 0.0]
        for {set k [expr {$stages - 1}]} {$k >= 0} {incr k -1} {
            set q [lindex $charge $k]
            if {$k < $stages - 1} {
                set q [expr {$q + $hold * [lindex $moves [expr {$k + 1}]]}]
            }
            lset moves $k [expr {$q / [lindex $diagonal $k]}]
        }
        for {set k 1} {$k <= $stages} {incr k} {
            lset rails $k [expr {[lindex $rails $k] + [lindex $moves [expr {$k - 1}]]}]
        }
    }
    return [dict create peaks $peaks rails $rails]
}

# Value of a node half a cycle earlier
proc model::delayed {new old k index steps} {
    if {$index >= 0} {
        return [lindex $new $k $index]
    }
    return [lindex $old $k [expr {$index + $steps}]]
}

proc model::gate_at {chain lo hi g} {
    return [gate_current $chain $g $lo $hi]
}

proc model::node_at {chain b g lo hi a} {
    return [node_current $chain $a $b $g $lo $hi]
}

# Losses, charges and peaks of one cycle
# The switches, diodes and bleeds of each stage are counted twice,
# because MN2, MP2, D2 and B2 carry the same waveforms half a cycle
# later.
proc model::cycle_losses {chain wave_a wave_g rails drive h rload} {
    dict with chain {}
    set steps [llength $drive]
    set half [expr {$steps / 2}]
    set period [expr {$h * $steps}]
    set terms [dict create conduction 0.0 reverse 0.0 charge 0.0 bias 0.0]
    set rail_charge [lrepeat [expr {$stages + 1}] 0.0]
    set balance {}
    set stage_out {}
    set peaks [dict create vgs {0.0 {}} vds {0.0 {}} vcap {0.0 {}}]
    set source 0.0
    for {set k 0} {$k < $stages} {incr k} {
        set lo [lindex $rails $k]
        set hi [lindex $rails [expr {$k + 1}]]
        set qa 0.0
        set sa 0.0
        set qg 0.0
        set sg 0.0
        set into_hi 0.0
        set out_of_lo 0.0
        for {set i 0} {$i < $steps} {incr i} {
            set a [lindex $wave_a $k $i]
            set g [lindex $wave_g $k $i]
            set j [expr {($i - $half + $steps) % $steps}]
            set b [lindex $wave_a $k $j]
            set g2 [lindex $wave_g $k $j]
            if {$k == 0} {
                set p [lindex $drive $i]
                set n [expr {-$p}]
            } else {
                set p [lindex $wave_a [expr {$k - 1}] $i]
                set n [lindex $wave_a [expr {$k - 1}] $j]
            }

            # switch channels and junctions
            set i_n [expr {$wn * [ekv::channel $channel_n [expr {$b - $lo}] [expr {$a - $lo}] 0.0]}]
            set i_p [expr {$wp * [ekv::channel $channel_p [expr {$hi - $g}] [expr {$hi - $a}] 0.0]}]
            set j_n [junction $jn $nn $ut [expr {$lo - $a}]]
            set j_p [junction $jp $np $ut [expr {$a - $hi}]]
            set p_n [expr {abs($i_n * ($a - $lo))}]
            set p_p [expr {abs($i_p * ($hi - $a))}]
            if {$a < $lo} {
                dict set terms conduction [expr {[dict get $terms conduction] + $p_n}]
            } else {
                dict set terms reverse [expr {[dict get $terms reverse] + $p_n}]
            }
            if {$a > $hi} {
                dict set terms conduction [expr {[dict get $terms conduction] + $p_p}]
            } else {
                dict set terms reverse [expr {[dict get $terms reverse] + $p_p}]
            }
            dict set terms charge [expr {[dict get $terms charge] + $j_n * ($lo - $a) + $j_p * ($a - $hi)}]

            # bias diode, its junction and the bleed
            set i_d [expr {$wd * [ekv::channel $channel_p [expr {$hi - $g}] [expr {$hi - $g}] 0.0]}]
            set j_d [junction $jd $np $ut [expr {$g - $hi}]]
            set i_r [expr {($g - $lo) / $r}]
            dict set terms bias [expr {[dict get $terms bias] + $i_d * ($hi - $g) + $j_d * ($g - $hi) + $i_r * ($g - $lo)}]

            # charge into a and g, and their slopes
            set into_a [expr {-$i_n + $j_n + $i_p - $j_p}]
            set qa [expr {$qa + $into_a * $h}]
            set da [expr {([node_current $chain [expr {$a + 1e-5}] $b $g $lo $hi] - $into_a) / 1e-5}]
            set sa [expr {$sa + $da * $h}]
            set into_g [expr {$i_d - $j_d - $i_r}]
            set qg [expr {$qg + $into_g * $h}]
            set dg [expr {([gate_current $chain [expr {$g + 1e-5}] $lo $hi] - $into_g) / 1e-5}]
            set sg [expr {$sg + $dg * $h}]

            # rail currents: MP1 and the junction into hi, D1 out of hi,
            # MN1 and the bleed into lo, the junction out of lo
            set into_hi [expr {$into_hi - $i_p + $j_p - $i_d + $j_d}]
            set out_of_lo [expr {$out_of_lo - $i_n + $j_n - $i_r}]

            # peaks of the terminal and capacitor voltages
            model::peak peaks vgs [expr {abs($g - $a)}] "stage [expr {$k + 1}] MP1 VGD"
            model::peak peaks vgs [expr {abs($g - $hi)}] "stage [expr {$k + 1}] MP1 VGS"
            model::peak peaks vgs [expr {abs($b - $a)}] "stage [expr {$k + 1}] MN1 VGD"
            model::peak peaks vgs [expr {abs($b - $lo)}] "stage [expr {$k + 1}] MN1 VGS"
            model::peak peaks vds [expr {abs($a - $lo)}] "stage [expr {$k + 1}] MN1 VDS"
            model::peak peaks vds [expr {abs($a - $hi)}] "stage [expr {$k + 1}] MP1 VDS"
            model::peak peaks vcap [expr {abs($p - $a)}] "stage [expr {$k + 1}] C1"
            model::peak peaks vcap [expr {abs($n - $g)}] "stage [expr {$k + 1}] C3"
            model::peak peaks vcap [expr {abs($p - $g2)}] "stage [expr {$k + 1}] C4"

            # power from the source into stage 1
            if {$k == 0} {
                set i_next [expr {($i + 1) % $steps}]
                set i_last [expr {($i - 1 + $steps) % $steps}]
                set dp [expr {([lindex $drive $i_next] - [lindex $drive $i_last]) / (2 * $h)}]
                set da_dt [expr {([lindex $wave_a 0 $i_next] - [lindex $wave_a 0 $i_last]) / (2 * $h)}]
                set j_next [expr {($j + 1) % $steps}]
                set j_last [expr {($j - 1 + $steps) % $steps}]
                set dg2 [expr {([lindex $wave_g 0 $j_next] - [lindex $wave_g 0 $j_last]) / (2 * $h)}]
                set source [expr {$source + 2.0 * $p * ($c1 * ($dp - $da_dt) + $c3 * ($dp - $dg2)) * $h}]
            }
        }
        lappend balance [list $qa $sa $qg $sg]
        lappend stage_out [expr {2.0 * $into_hi * $h / $period}]
        lset rail_charge [expr {$k + 1}] [expr {[lindex $rail_charge [expr {$k + 1}]] + 2.0 * $into_hi * $h}]
        lset rail_charge $k [expr {[lindex $rail_charge $k] - 2.0 * $out_of_lo * $h}]
        model::peak peaks vcap [expr {$hi - $lo}] "stage [expr {$k + 1}] hold"
    }

    # the load takes its current from VOUT
    set vout [lindex $rails end]
    lset rail_charge end [expr {[lindex $rail_charge end] - $vout / $rload * $period}]

    # powers per second, both halves of every stage counted
    set result [dict create]
    dict for {term value} $terms {
        dict set result $term [expr {2.0 * $value * $h / $period}]
    }
    dict set result load [expr {$vout * $vout / $rload}]
    dict set result vout $vout
    dict set result rails $rails
    dict set result source [expr {$source / $period}]
    set pin [dict get $result load]
    foreach term {conduction reverse charge bias} {
        set pin [expr {$pin + [dict get $result $term]}]
    }
    dict set result pin $pin
    dict set result rail_charge $rail_charge
    dict set result balance $balance
    dict set result stage_out $stage_out
    dict set result peaks $peaks
    return $result
}

# Keep the larger of a peak and a new value
proc model::peak {name kind value where} {
    upvar $name peaks
    if {$value > [lindex [dict get $peaks $kind] 0]} {
        dict set peaks $kind [list $value $where]
    }
}
