# Device fits for the stage sizing

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require lustretile
source [file join [file dirname [file normalize [info script]]] ekv.tcl]
source [file join [file dirname [file normalize [info script]]] smoke.tcl]

namespace eval fit {
    variable corners {tt ss ff sf fs}
    variable temps {-40 27 125}

    # fitted at the switch lengths with one 2 um finger
    variable devices {
        switch_n {model nfet_05v0_nvt sign 1 w 2.0 l 0.9}
        switch_p {model pfet_g5v0d10v5 sign -1 w 2.0 l 0.5}
    }
    variable drains {0.05 0.5 2.0 4.0}
    variable gates {-1.0 5.5 0.1}
    variable junction {0.45 0.85 0.05}
    variable floor 1e-11
}

# Write the deck of one corner
# Each device sweeps its gate at four drain voltages with its body on
# its source, then its drain junction forward with the channel held off.
proc fit::deck {corner temp folder} {
    variable devices
    variable drains
    variable gates
    variable junction
    set library [smoke::library fit]
    lassign $gates from to step
    lassign $junction jfrom jto jstep
    set lines [list "* device fit at $corner $temp C" ".lib \"$library\" $corner" ".temp $temp"]
    set control {}
    foreach {name device} $devices {
        dict with device {}
        set area [lustretile::mos_junctions $w $l 1]
        set sizes "W=$w L=$l AD=[dict get $area ad] AS=[dict get $area as] PD=[dict get $area pd] PS=[dict get $area ps]"
        lappend lines "X$name d$name g$name 0 0 sky130_fd_pr__$model $sizes"
        lappend lines "VG$name g$name 0 0" "VD$name d$name 0 0"
        set path "@m.x$name.msky130_fd_pr__$model"
        lappend control "save i(vd$name) $path\[cgg\] $path\[capbd\]"

        # channel sweeps
        foreach drain $drains {
            lappend control "alter vd$name dc=[expr {$sign * $drain}]"
            lappend control "dc vg$name [expr {$sign * $from}] [expr {$sign * $to}] [expr {$sign * $step}]"
            lappend control "wrdata $name-[format %g $drain].txt [expr {$sign > 0 ? "-" : ""}]i(vd$name)"
        }

        # gate and junction capacitance on and at rest
        lappend control "alter vd$name dc=0" "alter vg$name dc=[expr {$sign * 2.0}]" "op"
        lappend control "echo cap $name cgg \$&$path\[cgg\]"
        lappend control "alter vg$name dc=[expr {$sign * -3.0}]" "op"
        lappend control "echo cap $name cj \$&$path\[capbd\]"

        # drain junction forward, channel off
        lappend control "dc vd$name [expr {-$sign * $jfrom}] [expr {-$sign * $jto}] [expr {-$sign * $jstep}]"
        lappend control "wrdata $name-junction.txt [expr {$sign > 0 ? "" : "-"}]i(vd$name)"
        lappend control "alter vg$name dc=0"
    }
    return [join [list {*}$lines ".control" {*}$control "quit" ".endc" ".end"] \n]
}

# Read a two-column file that wrdata wrote
proc fit::columns {path} {
    if {![file isfile $path]} {
        error "fit: ngspice wrote no $path"
    }
    set channel [open $path r]
    set rows {}
    foreach line [split [read $channel] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {$words eq {}} {
            continue
        }
        if {[llength $words] != 2 || ![string is double -strict [lindex $words 0]] || ![string is double -strict [lindex $words 1]]} {
            close $channel
            error "fit: unreadable line '$line' in $path"
        }
        lappend rows $words
    }
    close $channel
    if {$rows eq {}} {
        error "fit: $path holds no rows"
    }
    return $rows
}

# Simulate one corner and collect its curves
proc fit::measure {corner temp folder} {
    variable devices
    variable drains
    smoke::prepare $folder fit.sp [deck $corner $temp $folder] {"set wr_singlescale"}
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b fit.sp 2>@1} output]
    cd $here
    if {$failed} {
        error "fit: ngspice failed at $corner $temp C: [string range $output end-400 end]"
    }

    set data [dict create]
    foreach {name device} $devices {
        set sign [dict get $device sign]
        set points {}
        foreach drain $drains {
            foreach row [columns [file join $folder $name-[format %g $drain].txt]] {
                lassign $row gate current
                lappend points [list [expr {$sign * $gate}] $drain $current]
            }
        }
        dict set data $name points $points
        dict set data $name junction [columns [file join $folder $name-junction.txt]]
    }
    foreach line [split $output \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "cap"} {
            lassign $words - name kind value
            if {[llength $words] != 4 || ![string is double -strict $value]} {
                error "fit: unreadable line '$line'"
            }
            dict set data $name $kind $value
        }
    }
    foreach {name device} $devices {
        foreach kind {cgg cj} {
            if {![dict exists $data $name $kind]} {
                error "fit: ngspice printed no $kind for $name at $corner $temp C"
            }
        }
    }
    return $data
}

# Squared log error of a parameter set over the measured points
proc fit::misfit {params points ut} {
    lassign $params vt0 n is theta lambda
    if {$n < 1.0 || $n > 3.0 || $is <= 0 || $theta < 0 || $lambda < 0} {
        return 1e30
    }
    variable floor
    set sum 0.0
    set count 0
    set model [list $vt0 $n $is $theta $lambda $ut]
    foreach point $points {
        lassign $point gate drain current
        if {$current < $floor} {
            continue
        }
        set value [ekv::channel $model $gate $drain 0.0]
        if {$value <= 0} {
            return 1e30
        }
        set sum [expr {$sum + log($value / $current) ** 2}]
        incr count
    }
    if {$count < 20} {
        error "fit: only $count points above [format %g $floor] A"
    }
    return [expr {$sum / $count}]
}

# Minimise a function of a parameter list with the Nelder-Mead simplex
# A fixed count of steps keeps the result the same on every machine.
proc fit::simplex {function start scales steps} {
    set size [llength $start]
    set points [list $start]
    for {set i 0} {$i < $size} {incr i} {
        set point $start
        lset point $i [expr {[lindex $start $i] + [lindex $scales $i]}]
        lappend points $point
    }
    set values [lmap point $points {{*}$function $point}]
    for {set step 0} {$step < $steps} {incr step} {

        # order the corners
        set order [lsort -real -indices $values]
        set points [lmap i $order {lindex $points $i}]
        set values [lmap i $order {lindex $values $i}]
        set worst [lindex $points end]

        # centre of all but the worst
        set centre {}
        for {set i 0} {$i < $size} {incr i} {
            set sum 0.0
            foreach point [lrange $points 0 end-1] {
                set sum [expr {$sum + [lindex $point $i]}]
            }
            lappend centre [expr {$sum / $size}]
        }
        set reflected [lmap c $centre w $worst {expr {2 * $c - $w}}]
        set value [{*}$function $reflected]
        if {$value < [lindex $values 0]} {
            set expanded [lmap c $centre w $worst {expr {3 * $c - 2 * $w}}]
            set grown [{*}$function $expanded]
            if {$grown < $value} {
                lset points end $expanded
                lset values end $grown
            } else {
                lset points end $reflected
                lset values end $value
            }
        } elseif {$value < [lindex $values end-1]} {
            lset points end $reflected
            lset values end $value
        } else {
            set contracted [lmap c $centre w $worst {expr {($c + $w) / 2}}]
            set shrunk [{*}$function $contracted]
            if {$shrunk < [lindex $values end]} {
                lset points end $contracted
                lset values end $shrunk
            } else {
                set best [lindex $points 0]
                for {set j 1} {$j <= $size} {incr j} {
                    set point [lmap b $best p [lindex $points $j] {expr {($b + $p) / 2}}]
                    lset points $j $point
                    lset values $j [{*}$function $point]
                }
            }
        }
    }
    set best [lindex [lsort -real -indices $values] 0]
    return [list [lindex $points $best] [lindex $values $best]]
}

# Fit the channel of one device
proc fit::channel {points ut} {
    # start from the gate voltage at 1 uA per um in the low drain sweep
    set vt0 0.0
    foreach point $points {
        lassign $point gate drain current
        if {$drain == 0.05 && $current > 2e-6} {
            set vt0 [expr {$gate - 0.1}]
            break
        }
    }
    set start [list $vt0 1.3 1e-6 0.1 0.02]
    set scales {0.3 0.2 5e-7 0.1 0.02}
    set function [list fit::error_of $points $ut]
    lassign [simplex $function $start $scales 600] best value
    lassign [simplex $function $best [lmap s $scales {expr {$s / 10}}] 600] best value
    lassign $best vt0 n is theta lambda
    return [dict create vt0 $vt0 n $n is $is theta $theta lambda $lambda rms [expr {sqrt($value)}]]
}

proc fit::error_of {points ut params} {
    return [misfit $params $points $ut]
}

# Fit a forward junction to a saturation current and an ideality
proc fit::diode {rows ut} {
    lassign [lindex $rows 1] v1 i1
    lassign [lindex $rows end] v2 i2
    set v1 [expr {abs($v1)}]
    set v2 [expr {abs($v2)}]
    if {$i1 <= 0 || $i2 <= $i1} {
        error "fit: the junction current does not rise: $rows"
    }
    set ideality [expr {($v2 - $v1) / ($ut * log($i2 / $i1))}]
    set saturation [expr {$i2 / exp($v2 / ($ideality * $ut))}]
    return [dict create is $saturation n $ideality]
}

# Fit every device at one corner
proc fit::corner {corner temp folder} {
    variable devices
    set data [measure $corner $temp $folder]
    set ut [ekv::thermal $temp]
    set result [dict create]
    foreach {name device} $devices {
        set w [dict get $device w]
        set channel [channel [dict get $data $name points] $ut]

        # everything per um of width at the device's length
        dict set channel is [expr {[dict get $channel is] / $w}]
        dict set channel l [dict get $device l]
        set diode [diode [dict get $data $name junction] $ut]
        dict set result $name [dict create \
            channel $channel \
            junction [dict create is [expr {[dict get $diode is] / $w}] n [dict get $diode n]] \
            cgg [expr {[dict get $data $name cgg] / $w}] \
            cj [expr {[dict get $data $name cj] / $w}]]
    }
    return $result
}

# Format a fitted dict with four significant digits
proc fit::format_dict {value depth} {
    set pad [string repeat "    " $depth]
    set lines {}
    dict for {key item} $value {
        if {[llength $item] > 1} {
            lappend lines "$pad$key \{" [format_dict $item [expr {$depth + 1}]] "$pad\}"
        } elseif {[string is double -strict $item]} {
            lappend lines "$pad$key [format %.4g $item]"
        } else {
            lappend lines "$pad$key $item"
        }
    }
    return [join $lines \n]
}

# Fit every corner and write the table
proc fit::main {arguments} {
    variable corners
    variable temps
    set out sizing/devices.tcl
    set dir build/fit
    foreach {key value} $arguments {
        switch -- $key {
            -out { set out $value }
            -dir { set dir $value }
            default { error "fit: unknown option '$key'" }
        }
    }
    set table [dict create]
    foreach corner $corners {
        foreach temp $temps {
            set name ${corner}_[string map {- m} $temp]
            puts "fit: $name"
            dict set table $name [corner $corner $temp [file join $dir $name]]
        }
    }
    set channel [open $out w]
    puts $channel "# Device fits for the stage sizing"
    puts $channel "# Generated by tclsh sizing/device_fit.tcl from the kit's ngspice models; do not edit."
    puts $channel "# Channel: EKV fit per um of width (sizing/ekv.tcl), rms is its log error."
    puts $channel "# Junction: forward drain junction per um of width.  cgg: gate"
    puts $channel "# capacitance on, cj: drain junction at rest, in F per um of width.\n"
    puts $channel "return \{"
    puts $channel [format_dict $table 1]
    puts $channel "\}"
    close $channel
    puts "fit: wrote $out"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {fit::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
