# Switch width study of rect3

source [file join [file dirname [file normalize [info script]]] smoke.tcl]
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require lustretile

namespace eval study {
    variable defaults [dict create \
        -widths {3 4 6} \
        -corners {sf 27 ss -40 ss 125 ff -40} \
        -limiter {none shunt} \
        -jobs 4 \
        -dir build/study \
        -out build/study/width_study.tsv \
        -sizes design/rect3.tcl \
    ]
    variable limiters {none shunt limited}
    variable width_range {1.0 20.0}
    variable most_jobs 6

    # plan the sweep, the stress search and the sensitivity
    variable pce_amplitudes {0.6 0.8 1.0 1.2 1.5 1.9}
    variable refine_step 0.05
    variable stress_loads {100k 100e3 2.5 1meg 1e6 2.8 1t 1e12 2.8}
    variable target_dbm 5.0
    variable sensitivity [dict create corner ss temp -40 rload 1e6 vout 1.0 start 0.45 stop 4e-6]
    variable stop 1e-6
    variable cycles 100
    variable drift_limit 0.002
    variable tries 8

    # hold the scheduler state
    variable jobs 4
    variable probes [dict create]
    variable queue {}
    variable running 0
    variable tasks 0
    variable finished 0
    variable done 0
    variable started [clock milliseconds]
}

# Refuse a value that is not a plain number
proc study::real {option value} {
    if {![string is double -strict $value] || [string match -nocase *n* $value] || [string match -nocase *i* $value]} {
        error "width_study: $option takes numbers, not '$value'"
    }
    return [expr {double($value)}]
}

# Check a list of corner and temperature pairs
proc study::check_corners {tool pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "$tool: -corners takes corner and temperature pairs, not '$pairs'"
    }
    foreach {corner temp} $pairs {
        if {$corner ni $smoke::corners} {
            error "$tool: unknown corner '$corner', not one of $smoke::corners"
        }
        if {![string is double -strict $temp] || [string match -nocase *n* $temp] || $temp < -55 || $temp > 150} {
            error "$tool: a temperature must be a number from -55 to 150, not '$temp'"
        }
    }
    return $pairs
}

# Check a parallel run count
proc study::check_jobs {tool value} {
    variable most_jobs
    if {![string is integer -strict $value] || $value < 1 || $value > $most_jobs} {
        error "$tool: -jobs must be a whole number from 1 to $most_jobs, not '$value'"
    }
    return $value
}

# Check the options of a study
proc study::options {arguments} {
    variable defaults
    variable limiters
    variable width_range
    set options [smoke::merge width_study $defaults $arguments]

    # check the widths
    lassign $width_range least most
    set widths [dict get $options -widths]
    if {[llength $widths] == 0} {
        error "width_study: -widths is empty"
    }
    foreach width $widths {
        set parts [split $width /]
        if {[llength $parts] > 2} {
            error "width_study: a width is one number or two joined by /, not '$width'"
        }
        foreach part $parts {
            set part [real -widths $part]
            if {$part < $least || $part > $most} {
                error "width_study: a width must be from $least to $most um, not '$part'"
            }
        }
    }
    if {[llength [lsort -unique $widths]] != [llength $widths]} {
        error "width_study: -widths repeats a width in '$widths'"
    }

    # check corners, limiters and jobs
    check_corners width_study [dict get $options -corners]
    set chosen [dict get $options -limiter]
    if {[llength $chosen] == 0} {
        error "width_study: -limiter is empty"
    }
    foreach limiter $chosen {
        if {$limiter ni $limiters} {
            error "width_study: unknown limiter '$limiter', not one of $limiters"
        }
    }
    check_jobs width_study [dict get $options -jobs]

    check_files width_study $options
    return $options
}

# Check the output folder, the table and the sizes file of a run
proc study::check_files {tool options} {
    foreach key {-dir -out} {
        if {[string trim [dict get $options $key]] eq ""} {
            error "$tool: $key is empty"
        }
    }
    if {![file isfile [dict get $options -sizes]]} {
        error "$tool: no sizes file [dict get $options -sizes]"
    }
}

# Name a number for a file name
proc study::tag {value} {
    return [join [lmap part [split $value /] {string map {. p - m} [format %g $part]}] _]
}

# Write the tracking shunt limiter
# Two nfet_g5v0d10v5 in series from RFP to RFN share their source and
# p-well X.  Their gate G hangs four diode-connected devices below HI and
# is pulled to X by 5 MOhm, so the shunt conducts once HI plus the
# amplitude passes about five thresholds of the same device.  The p-well
# sits in a deep n-well on HI inside the substrate.  The pocket is taken
# as a 20 um by 12 um p-well (240 um2, 64 um round) inside a deep n-well
# with its n-well ring of 26 um by 18 um (468 um2, 88 um round).  The
# 5 MOhm is one device of the bleed's drawn length, as the netlist
# generator writes a bleed.
proc study::limiter {name} {
    set lines [list ".subckt $name RFP RFN HI VSS"]

    # add the shunt pair
    foreach {instance pin} {XM1 RFP XM2 RFN} {
        lappend lines "$instance $pin G X X sky130_fd_pr__nfet_g5v0d10v5 [mos_sizes 10 0.5]"
    }

    # chain four diodes to the gate
    set upper HI
    for {set k 1} {$k <= 4} {incr k} {
        set lower [expr {$k == 4 ? "G" : "n$k"}]
        lappend lines "XD$k $upper $upper $lower X sky130_fd_pr__nfet_g5v0d10v5 [mos_sizes 1 1]"
        set upper $lower
    }

    # pull the gate to the p-well
    set plan [lustretile::bleed_plan {r 5e6}]
    lappend lines "XR1 G X VSS sky130_fd_pr__res_xhigh_po_0p35 L=[format %g [dict get $plan l]]"

    # model the pocket junctions
    lappend lines "XJ1 X HI sky130_fd_pr__model__parasitic__diode_pw2dn area=240 perim=64"
    lappend lines "XJ2 VSS HI sky130_fd_pr__model__parasitic__diode_ps2dn area=468 perim=88"
    lappend lines ".ends $name"
    return $lines
}

# Give the sizes of one limiter device with its junctions
proc study::mos_sizes {w l} {
    set area [lustretile::mos_junctions $w $l 1]
    set text "W=[format %g $w] L=[format %g $l]"
    foreach key {ad as pd ps} {
        append text " [string toupper $key]=[format %.4g [dict get $area $key]]"
    }
    return $text
}

# Write rect3 at one switch width
# A width such as 2/8 gives the NMOS and the PMOS switches their own
# total widths, a single number gives both the same.  The limiter
# limited is the one that rect3 carries, with the sizes of the size dict.
proc study::netlist {sizes width limiter} {
    lassign [split $width /] wn wp
    if {$wp eq ""} {
        set wp $wn
    }
    foreach key {switch_n switch_p} total [list $wn $wp] {
        dict set sizes chosen $key w [expr {$total / 2.0}]
        dict set sizes chosen $key nf 2
    }
    if {$limiter eq "limited"} {
        return [lustretile::netlist::rectifier rect3 $sizes dfb 1]
    }
    set text [lustretile::netlist::rectifier rect3 $sizes dfb 0]
    if {$limiter eq "none"} {
        return $text
    }

    # insert the limiter before the end of rect3
    set lines [split $text \n]
    set index [lsearch -exact $lines ".ends rect3"]
    if {$index < 0 || [llength [lsearch -all -exact $lines ".ends rect3"]] != 1} {
        error "width_study: the rect3 netlist has no single '.ends rect3'"
    }
    set lines [linsert $lines $index "XLIM RFP RFN hi1 VSS rect3_limiter"]
    lappend lines "" {*}[limiter rect3_limiter]
    return [join $lines \n]
}

# Write the netlist of every width and limiter
proc study::write_netlists {options} {
    set sizes [source [dict get $options -sizes]]
    set folder [file join [dict get $options -dir] netlists]
    file mkdir $folder
    set paths [dict create]
    foreach limiter [dict get $options -limiter] {
        foreach width [dict get $options -widths] {
            set path [file join $folder rect3_w[tag $width]_$limiter.spice]
            set channel [open $path w]
            puts $channel "* rect3 with switches of $width um in two fingers, limiter $limiter"
            puts $channel [netlist $sizes $width $limiter]
            close $channel
            dict set paths $limiter $width [file normalize $path]
            puts "width_study: netlist $path"
        }
    }
    return $paths
}

# Fit the PCE peak through the best point and its neighbours
# Points are {pin_dbm pce_pct} in any order.  Returns the peak's PIN,
# its PCE and a flag, edge when the best point ends the sweep.
proc study::parabola {points} {
    if {[llength $points] < 3} {
        error "width_study: a PCE peak needs 3 points, not [llength $points]"
    }
    foreach point $points {
        if {[llength $point] != 2} {
            error "width_study: a PCE point is a PIN and a PCE, not '$point'"
        }
        foreach value $point {
            real "a PCE point" $value
        }
    }
    set points [lsort -real -index 0 $points]
    set best 0
    for {set i 1} {$i < [llength $points]} {incr i} {
        if {[lindex $points $i 1] > [lindex $points $best 1]} {
            set best $i
        }
    }
    if {$best == 0 || $best == [llength $points] - 1} {
        lassign [lindex $points $best] x y
        return [list $x $y edge]
    }

    # find the vertex of the parabola
    lassign [lindex $points [expr {$best - 1}]] x0 y0
    lassign [lindex $points $best] x1 y1
    lassign [lindex $points [expr {$best + 1}]] x2 y2
    if {$x0 == $x1 || $x1 == $x2} {
        error "width_study: two sweep points share PIN $x1 dBm"
    }
    set slope0 [expr {($y1 - $y0) / ($x1 - $x0)}]
    set slope1 [expr {($y2 - $y1) / ($x2 - $x1)}]
    set curve [expr {($slope1 - $slope0) / ($x2 - $x0)}]
    if {$curve >= 0} {
        return [list $x1 $y1 flat]
    }
    set x [expr {($x0 + $x1) / 2.0 - $slope0 / (2.0 * $curve)}]
    set y [expr {$y0 + ($x - $x0) * $slope0 + $curve * ($x - $x0) * ($x - $x1)}]
    return [list $x $y ""]
}

# Read the PCE point of one run
proc study::pce_point {amplitude result} {
    foreach key {pin_dbm pce_pct} {
        if {[catch {dict exists $result $key} found] || !$found} {
            error "width_study: the run at $amplitude V gives no $key"
        }
    }
    return [list [real pin_dbm [dict get $result pin_dbm]] [real pce_pct [dict get $result pce_pct]]]
}

# Refine the PCE peak on a finer grid of drives
# Runs holds the sweep's runs by amplitude.  Starting from the best run,
# the runner fills in the drives one step either side and the search
# moves to a better neighbour until the best has both neighbours below
# it, never leaving the sweep's range.  The parabola then goes through
# the best and its two neighbours one step apart, because one through
# the sweep's wider spacing reads the peak high on the skewed curve.
# Returns the fit, the best drive, the three fitted points, the runs by
# amplitude with the new ones, and the count of new runs.
proc study::refine {runner runs step tries} {
    if {![string is double -strict $step] || !($step > 0) || $step == Inf} {
        error "width_study: a refining step must be a number over 0 V, not '$step'"
    }
    if {[dict size $runs] < 3} {
        error "width_study: a PCE peak needs 3 points, not [dict size $runs]"
    }

    # index the runs by a fixed format of their amplitude
    set grid [dict create]
    dict for {amplitude result} $runs {
        pce_point $amplitude $result
        set key [format %.4f [real amplitude $amplitude]]
        if {[dict exists $grid $key]} {
            error "width_study: two runs share the amplitude $key V"
        }
        dict set grid $key $result
    }
    set amplitudes [lsort -real [dict keys $grid]]
    set least [lindex $amplitudes 0]
    set most [lindex $amplitudes end]

    # start from the best run of the sweep
    set center $least
    foreach amplitude $amplitudes {
        if {[dict get $grid $amplitude pce_pct] > [dict get $grid $center pce_pct]} {
            set center $amplitude
        }
    }

    # climb one step at a time
    set count 0
    for {set moves 0} {1} {incr moves} {
        if {$moves > $tries} {
            error "width_study: the refined PCE peak still moved after $tries steps from the sweep's best"
        }
        set around {}
        foreach offset [list [expr {-$step}] 0 $step] {
            set amplitude [format %.4f [expr {$center + $offset}]]
            if {$amplitude < $least - 1e-6 || $amplitude > $most + 1e-6} {
                continue
            }
            if {![dict exists $grid $amplitude]} {
                set result [{*}$runner $amplitude]
                pce_point $amplitude $result
                dict set grid $amplitude $result
                incr count
            }
            lappend around $amplitude
        }
        set top $center
        foreach amplitude $around {
            if {[dict get $grid $amplitude pce_pct] > [dict get $grid $top pce_pct]} {
                set top $amplitude
            }
        }
        if {$top == $center} {
            break
        }
        set center $top
    }

    # fit the best and its neighbours
    set points [lmap amplitude $around {pce_point $amplitude [dict get $grid $amplitude]}]
    if {[llength $around] < 3} {
        set fit [list {*}[pce_point $center [dict get $grid $center]] edge]
    } else {
        set fit [parabola $points]
    }
    return [dict create fit $fit amplitude $center points $points runs $grid count $count]
}

# Interpolate linearly between two points
proc study::interpolate {x0 y0 x1 y1 x} {
    if {$x0 == $x1} {
        error "width_study: no interpolation between two points at $x0"
    }
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# Step the amplitude of a search
# PIN follows the amplitude squared and VOUT roughly the amplitude, and
# each step goes 1.5% further so that it lands past the target.
proc study::next_amplitude {key amplitude value target} {
    if {$key eq "pin_dbm"} {
        set factor [expr {10 ** (($target - $value) / 20.0)}]
    } elseif {$value > 0} {
        set factor [expr {double($target) / $value}]
    } else {
        set factor 2.0
    }
    set factor [expr {$factor > 1 ? $factor * 1.015 : $factor / 1.015}]
    set factor [expr {min(max($factor, 0.5), 2.0)}]
    return [format %.4f [expr {$amplitude * $factor}]]
}

# Search amplitudes until two runs bracket a target
# The runner takes an amplitude and returns a run's figures.  A bracket
# wider than span is narrowed by a run aimed a quarter span inside the
# target on the side of the farther point, so that it replaces that one.
# When a narrowing run lands on the same side twice, as on a convex
# curve, the next one halves the bracket.
# Returns the closest runs below and above the target and the run count.
proc study::bracket {runner start key target span tries} {
    set amplitude [format %.4f $start]
    set below {}
    set above {}
    set previous ""
    for {set count 1} {$count <= $tries} {incr count} {
        if {!($amplitude > 0.01) || $amplitude > 10} {
            error "width_study: the search for $key = $target left the range at $amplitude V"
        }
        set result [{*}$runner $amplitude]
        dict set result amplitude $amplitude
        set value [dict get $result $key]
        set side [expr {$value < $target ? "below" : "above"}]

        # keep the closest run on each side
        if {$side eq "below"} {
            if {$below eq {} || $value > [dict get $below $key]} {
                set below $result
            }
        } elseif {$above eq {} || $value < [dict get $above $key]} {
            set above $result
        }

        # stop at a narrow bracket, else step or narrow it
        if {$below ne {} && $above ne {}} {
            set low [dict get $below $key]
            set high [dict get $above $key]
            if {$high - $low <= $span} {
                return [list $below $above $count]
            }
            if {$side eq $previous} {
                set amplitude [format %.4f [expr {([dict get $below amplitude] + [dict get $above amplitude]) / 2.0}]]
                set previous ""
            } else {
                set aim [expr {$target - $low > $high - $target ? $target - $span / 4.0 : $target + $span / 4.0}]
                set amplitude [format %.4f [interpolate $low [dict get $below amplitude] $high [dict get $above amplitude] $aim]]
                set previous $side
            }
        } else {
            set amplitude [next_amplitude $key $amplitude $value $target]
        }
    }
    error "width_study: no bracket of $key = $target within $span after $tries runs"
}

# Log a line with the time since the start
proc study::say {text} {
    variable started
    puts [format "%7.0f s  %s" [expr {([clock milliseconds] - $started) / 1000.0}] $text]
    flush stdout
}

# Start a task in a coroutine of its own
# A lower order runs first, so the first cases finish first.
proc study::spawn {order command} {
    variable tasks
    variable orders
    set name ::study::task[incr tasks]
    dict set orders $name $order
    coroutine $name study::wrap $command
}

# Run a task and count it when it ends
proc study::wrap {command} {
    variable finished
    variable tasks
    variable done
    if {[catch {uplevel #0 $command} message]} {
        say "error: $message"
    }
    incr finished
    if {$finished == $tasks} {
        set done 1
    }
}

# Simulate one deck from a task and wait for its output
proc study::simulate {folder deck label} {
    variable queue
    variable orders
    set coroutine [info coroutine]
    if {$coroutine eq ""} {
        error "width_study: simulate runs only inside a task"
    }
    lappend queue [list [dict get $orders $coroutine] $coroutine $folder $deck $label]
    dispatch
    lassign [yield] failed output
    if {$failed} {
        error $output
    }
    return $output
}

# Start queued runs while a slot is free
proc study::dispatch {} {
    variable queue
    variable running
    variable jobs
    while {$running < $jobs && [llength $queue] > 0} {
        set queue [lsort -integer -index 0 $queue]
        set request [lindex $queue 0]
        set queue [lrange $queue 1 end]
        if {[catch {launch $request} message]} {
            after idle [list [lindex $request 1] [list 1 $message]]
        }
    }
}

# Start ngspice on one deck in its own folder
# The folder's .spiceinit is read from the working folder, so ngspice
# starts from inside the folder, as smoke::simulate runs it.
proc study::launch {request} {
    variable running
    lassign $request order coroutine folder deck label
    smoke::prepare $folder smoke.sp $deck

    set here [pwd]
    cd $folder
    set failed [catch {open [list |ngspice -b smoke.sp 2>@1] r} pipe]
    cd $here
    if {$failed} {
        error "width_study: ngspice did not start in $folder: $pipe"
    }
    incr running
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list study::collect $pipe $request [clock milliseconds] ""]
}

# Gather a run's output and hand it back to its task
proc study::collect {pipe request begun text} {
    variable running
    lassign $request order coroutine folder deck label
    append text [read $pipe]
    if {![eof $pipe]} {
        fileevent $pipe readable [list study::collect $pipe $request $begun $text]
        return
    }
    fconfigure $pipe -blocking 1
    set failed [catch {close $pipe} message]
    incr running -1
    set channel [open [file join $folder smoke.out] w]
    puts $channel $text
    close $channel
    set seconds [expr {([clock milliseconds] - $begun) / 1000.0}]
    if {$failed} {
        set reply [list 1 "width_study: ngspice failed in $folder: [string range $text end-400 end]"]
    } else {
        set reply [list 0 [list $text $seconds]]
    }
    $coroutine $reply
    dispatch
}

# Wait until every task has ended
proc study::drain {count} {
    variable jobs
    variable done
    set jobs $count
    dispatch
    if {!$done} {
        vwait study::done
    }
}

# Run rect3 once from a task and read its figures
proc study::run {case purpose rload stop amplitude} {
    variable netlists
    variable watches
    variable settings
    variable drift_limit
    variable cycles
    variable probes
    lassign $case limiter width corner temp
    set netlist [dict get $netlists $limiter $width]

    # watch the pairs of this netlist
    if {![dict exists $watches $netlist]} {
        set circuits [smoke::parse $netlist]
        dict set watches $netlist [smoke::pairs [smoke::devices $circuits rect3 xdut {rfp rfn vout 0}]]
    }
    set watch [dict get $watches $netlist]

    # write the deck
    set folder [file join [dict get $settings -dir] [join [list $limiter w[tag $width] $corner [tag $temp]] _] ${purpose}_a[tag $amplitude]]
    set options [dict merge $smoke::defaults [dict create -netlist $netlist -cell rect3 \
        -amplitude $amplitude -rload $rload -corner $corner -temp $temp \
        -stop $stop -cycles $cycles -dir $folder]]
    if {[dict exists $probes $netlist]} {
        dict set options -probes [dict get $probes $netlist]
    }
    foreach key {-amplitude -frequency -rload -stop -step} {
        dict set options $key [smoke::number $key [dict get $options $key]]
    }
    set label "$limiter w$width $corner $temp C $purpose $amplitude V"
    if {[catch {simulate $folder [smoke::deck $options $watch] $label} reply]} {
        record $case $purpose $rload $amplitude error $reply $folder
        error $reply
    }
    lassign $reply output seconds

    # read the figures and judge the drift
    if {[catch {smoke::figures $output $watch [dict get $options -rload]} result]} {
        record $case $purpose $rload $amplitude error $result $folder
        error $result
    }
    dict set result amplitude $amplitude
    dict set result seconds $seconds
    set vout [dict get $result vout_v]
    set drift [expr {abs([dict get $result vout_half_v] - $vout) / max(abs($vout), 1e-12)}]
    dict set result drift $drift
    dict set result unsettled [expr {$drift > $drift_limit}]
    record $case $purpose $rload $amplitude $result "" $folder
    return $result
}

# Start the per-run table beside a study's table
proc study::start_runs {out command} {
    variable runs_path
    set runs_path [file rootname $out]_runs.tsv
    file mkdir [file dirname $runs_path]
    set channel [open $runs_path w]
    puts $channel "# generated by $command"
    puts $channel [join {limiter width_um corner temp_c purpose rload_ohm amplitude_v status pin_dbm vout_v vout_half_v drift_pct pce_pct vgs_v vgs_settled_v vds_v vds_settled_v vcap_v vcap_settled_v vgs_instance unsettled seconds folder error} \t]
    close $channel
}

# Write one run to the per-run table and the log
proc study::record {case purpose rload amplitude result message folder} {
    variable runs_path
    variable done_runs
    variable running
    variable queue
    lassign $case limiter width corner temp
    incr done_runs
    set channel [open $runs_path a]
    if {$message ne ""} {
        puts $channel [join [list $limiter $width $corner $temp $purpose $rload $amplitude error {*}[lrepeat 14 -] $folder [string map {\t " " \n " "} $message]] \t]
        close $channel
        say "run $done_runs failed: $limiter w$width $corner $temp C $purpose $amplitude V: $message"
        return
    }
    set row [list $limiter $width $corner $temp $purpose $rload $amplitude ok \
        [format %.4f [dict get $result pin_dbm]] \
        [format %.5f [dict get $result vout_v]] \
        [format %.5f [dict get $result vout_half_v]] \
        [format %.3f [expr {100 * [dict get $result drift]}]] \
        [format %.3f [dict get $result pce_pct]]]
    foreach kind {vgs vds vcap} {
        lappend row [format %.4f [lindex [dict get $result $kind] 0]] [format %.4f [lindex [dict get $result settled_$kind] 0]]
    }
    lassign [dict get $result vgs] - instance a b
    lappend row "$instance $a $b" [expr {[dict get $result unsettled] ? "unsettled" : "-"}] \
        [format %.1f [dict get $result seconds]] $folder -
    puts $channel [join $row \t]
    close $channel
    say [format "run %d done (%d running, %d queued): %s w%s %s %s C %s %s V: PIN %.3f dBm VOUT %.4f V PCE %.2f%% %s(%.0f s)" \
        $done_runs $running [llength $queue] $limiter $width $corner $temp $purpose $amplitude \
        [dict get $result pin_dbm] [dict get $result vout_v] [dict get $result pce_pct] \
        [expr {[dict get $result unsettled] ? "unsettled " : ""}] [dict get $result seconds]]
}

# Sweep PCE into 100 kOhm and fit its peak
# The sweep's own fit is kept beside the refined one for comparison.
proc study::pce_task {case} {
    variable pce_amplitudes
    variable refine_step
    variable tries
    variable stop

    # sweep the drives
    set runs [dict create]
    set points {}
    foreach amplitude $pce_amplitudes {
        set result [run $case pce 100e3 $stop $amplitude]
        dict set runs $amplitude $result
        lappend points [pce_point $amplitude $result]
    }
    lassign [parabola $points] coarse_pin coarse_pce coarse_flag

    # refine around the best drive
    set refined [refine [list study::run $case pce 100e3 $stop] $runs $refine_step $tries]
    lassign [dict get $refined fit] pin pce flag
    set unsettled {}
    dict for {amplitude result} [dict get $refined runs] {
        if {[dict get $result unsettled]} {
            lappend unsettled pce@[format %g $amplitude]
        }
    }
    store $case pce [dict create pin_dbm $pin pce_pct $pce flag $flag \
        amplitude [dict get $refined amplitude] \
        coarse_pin_dbm $coarse_pin coarse_pce_pct $coarse_pce coarse_flag $coarse_flag \
        unsettled $unsettled runs [expr {[llength $pce_amplitudes] + [dict get $refined count]}]]
    say [format "case %s: PCE peak %.2f%% at %.2f dBm %s(best drive %g V), sweep fit %.2f%% at %.2f dBm %s" \
        $case $pce $pin [expr {$flag eq "" ? "" : "$flag "}] [dict get $refined amplitude] $coarse_pce $coarse_pin $coarse_flag]
}

# Find +5 dBm into one load and interpolate the stress figures
proc study::stress_task {case tag rload start} {
    variable stop
    variable target_dbm
    variable tries
    set runner [list study::run $case p5_$tag $rload $stop]
    lassign [bracket $runner $start pin_dbm $target_dbm 0.4 $tries] below above count
    set x0 [dict get $below pin_dbm]
    set x1 [dict get $above pin_dbm]
    set figures [dict create runs $count]
    dict set figures amplitude [interpolate $x0 [dict get $below amplitude] $x1 [dict get $above amplitude] $target_dbm]
    dict set figures pce_pct [interpolate $x0 [dict get $below pce_pct] $x1 [dict get $above pce_pct] $target_dbm]
    foreach kind {vgs vds vcap} {
        foreach key [list $kind settled_$kind] {
            dict set figures $key [interpolate $x0 [lindex [dict get $below $key] 0] $x1 [lindex [dict get $above $key] 0] $target_dbm]
        }
    }

    # name the worst gate pair of the nearer run
    set near [expr {abs($x0 - $target_dbm) <= abs($x1 - $target_dbm) ? $below : $above}]
    set far [expr {$near eq $below ? $above : $below}]
    lassign [dict get $near vgs] - instance a b
    set flags {}
    if {[lindex [dict get $far vgs] 1] ne $instance} {
        lappend flags p5_${tag}_instance_differs
    }
    dict set figures instance "$instance $a $b"
    foreach result [list $below $above] {
        if {[dict get $result unsettled]} {
            lappend flags unsettled:p5_$tag@[dict get $result amplitude]
        }
    }
    dict set figures flags $flags
    store $case p5_$tag $figures
    say [format "case %s: +5 dBm into %s at %.3f V a pin, worst VGS/VGD %.3f V (settled %.3f V), VDS %.3f V, MiM %.3f V" \
        $case $tag [dict get $figures amplitude] [dict get $figures vgs] [dict get $figures settled_vgs] \
        [dict get $figures vds] [dict get $figures vcap]]
}

# Find the PIN that gives 1 V into 1 MOhm
proc study::sensitivity_task {case} {
    variable sensitivity
    variable tries
    dict with sensitivity {}
    set runner [list study::run $case sens $rload $stop]
    lassign [bracket $runner $start vout_v $vout [expr {0.1 * $vout}] $tries] below above count
    set pin [interpolate [dict get $below vout_v] [dict get $below pin_dbm] [dict get $above vout_v] [dict get $above pin_dbm] $vout]
    set flags {}
    foreach result [list $below $above] {
        if {[dict get $result unsettled]} {
            lappend flags unsettled:sens@[dict get $result amplitude]
        }
    }
    store $case sens [dict create pin_dbm $pin runs $count flags $flags]
    say [format "case %s: 1 V into 1 MOhm at %.3f dBm" $case $pin]
}

# Keep the figures of one part of a case
proc study::store {case part figures} {
    variable results
    dict set results $case $part $figures
}

# Run one part of a case and keep its error
proc study::part {case part command} {
    variable results
    if {[catch {uplevel #0 $command} message]} {
        dict set results $case $part [dict create error $message]
        say "case $case: $part failed: $message"
    }
}

# Format a figure or mark the part that failed
proc study::cell {results case part key format} {
    if {![dict exists $results $case $part]} {
        return error
    }
    set figures [dict get $results $case $part]
    if {[dict exists $figures error]} {
        return error
    }
    return [format $format [dict get $figures $key]]
}

# Write the table of every case
proc study::table {options cases command} {
    variable results
    variable stress_loads
    variable sensitivity
    set header [list limiter width_um corner temp_c pce_peak_pct pce_peak_pin_dbm pce_peak_amplitude_v pce_coarse_pct pce_coarse_pin_dbm]
    foreach {tag rload start} $stress_loads {
        lappend header p5_${tag}_amplitude_v
        if {$tag eq "100k"} {
            lappend header p5_${tag}_pce_pct
        }
        foreach name {vgs_v vgs_settled_v vds_v vds_settled_v vcap_v vcap_settled_v vgs_instance} {
            lappend header p5_${tag}_$name
        }
    }
    lappend header sens_1meg_dbm runs flags errors

    set lines [list "# generated by $command" [join $header \t]]
    set failures 0
    foreach case $cases {
        lassign $case limiter width corner temp
        set row [list $limiter $width $corner $temp \
            [cell $results $case pce pce_pct %.2f] [cell $results $case pce pin_dbm %.2f] \
            [cell $results $case pce amplitude %g] \
            [cell $results $case pce coarse_pce_pct %.2f] [cell $results $case pce coarse_pin_dbm %.2f]]
        set flags {}
        set errors {}
        set runs 0
        foreach {key prefix} {flag pce_ coarse_flag pce_coarse_} {
            if {[dict exists $results $case pce $key] && [dict get $results $case pce $key] ne ""} {
                lappend flags $prefix[dict get $results $case pce $key]
            }
        }
        set parts [list pce]
        foreach {tag rload start} $stress_loads {
            lappend parts p5_$tag
            lappend row [cell $results $case p5_$tag amplitude %.4f]
            if {$tag eq "100k"} {
                lappend row [cell $results $case p5_$tag pce_pct %.2f]
            }
            foreach key {vgs settled_vgs vds settled_vds vcap settled_vcap} {
                lappend row [cell $results $case p5_$tag $key %.3f]
            }
            lappend row [cell $results $case p5_$tag instance %s]
        }
        if {$corner eq [dict get $sensitivity corner] && $temp == [dict get $sensitivity temp]} {
            lappend parts sens
            lappend row [cell $results $case sens pin_dbm %.3f]
        } else {
            lappend row n/a
        }

        # gather runs, flags and errors of every part
        foreach part $parts {
            if {![dict exists $results $case $part]} {
                lappend errors "$part: no result"
                continue
            }
            set figures [dict get $results $case $part]
            if {[dict exists $figures error]} {
                lappend errors "$part: [dict get $figures error]"
                continue
            }
            incr runs [dict get $figures runs]
            if {[dict exists $figures flags]} {
                lappend flags {*}[dict get $figures flags]
            }
            if {[dict exists $figures unsettled]} {
                foreach run [dict get $figures unsettled] {
                    lappend flags unsettled:$run
                }
            }
        }
        if {[llength $errors]} {
            incr failures
        }
        lappend row $runs [expr {[llength $flags] ? [join $flags ";"] : "-"}] \
            [expr {[llength $errors] ? [string map {\t " " \n " "} [join $errors "; "]] : "-"}]
        lappend lines [join $row \t]
    }
    file mkdir [file dirname [dict get $options -out]]
    set channel [open [dict get $options -out] w]
    puts $channel [join $lines \n]
    close $channel
    return $failures
}

# Run the whole study
proc study::main {arguments} {
    variable netlists
    variable watches
    variable settings
    variable results
    variable runs_path
    variable done_runs
    variable stress_loads
    variable sensitivity
    variable orders
    if {[catch {options $arguments} settings]} {
        puts stderr $settings
        return 1
    }
    set command [string trim "tclsh sizing/width_study.tcl $arguments"]
    file mkdir [dict get $settings -dir]
    if {[catch {write_netlists $settings} netlists]} {
        puts stderr "width_study: no netlists: $netlists"
        return 1
    }
    set watches [dict create]
    set results [dict create]
    set orders [dict create]
    set done_runs 0

    # start the per-run table
    start_runs [dict get $settings -out] $command

    # start every part of every case
    # set the slot count before the first task queues a run
    set study::jobs [dict get $settings -jobs]
    set cases {}
    set order 0
    foreach limiter [dict get $settings -limiter] {
        foreach width [dict get $settings -widths] {
            foreach {corner temp} [dict get $settings -corners] {
                set case [list $limiter $width $corner $temp]
                lappend cases $case
                incr order
                spawn $order [list study::part $case pce [list study::pce_task $case]]
                foreach {tag rload start} $stress_loads {
                    spawn $order [list study::part $case p5_$tag [list study::stress_task $case $tag $rload $start]]
                }
                if {$corner eq [dict get $sensitivity corner] && $temp == [dict get $sensitivity temp]} {
                    spawn $order [list study::part $case sens [list study::sensitivity_task $case]]
                }
            }
        }
    }
    say "width_study: [llength $cases] cases, [dict get $settings -jobs] runs at once"
    drain [dict get $settings -jobs]

    # write the table
    set failures [table $settings $cases $command]
    say "width_study: $done_runs runs, table [dict get $settings -out], runs $runs_path"
    if {$failures} {
        puts stderr "width_study: $failures of [llength $cases] cases have errors"
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [study::main $::argv]
}
