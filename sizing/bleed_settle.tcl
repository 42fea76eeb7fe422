# Bias settling of rect3 at the lowest PIN

source [file join [file dirname [file normalize [info script]]] width_study.tcl]

namespace eval settle {
    variable defaults [dict create \
        -corners {sf 27 ss -40 ss 125 ff -40} \
        -amplitude "" \
        -stop 20u \
        -jobs 4 \
        -dir build/bleed \
        -out build/bleed/bleed_settle.tsv \
        -sizes design/rect3.tcl \
    ]

    # plan the search for the lowest PIN at tt
    variable search [dict create corner tt temp 27 rload 100e3 pin_dbm -20.0 start 0.3 stop 4e-6 span 0.2 tries 8]
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable frequency [dict get $smoke::defaults -frequency]
    variable rload 100e3
    variable cycles 100
    variable spacing 0.25e-6
    variable bias_limit 0.005
    variable vout_limit 0.002

    # watch these quantities, each {name upper lower}
    variable quantities {
        vout   vout      0
        s1_g1  xdut.hi1  xdut.x1.g1
        s1_g2  xdut.hi1  xdut.x1.g2
        s2_g1  xdut.hi2  xdut.x2.g1
        s2_g2  xdut.hi2  xdut.x2.g2
        s3_g1  vout      xdut.x3.g1
        s3_g2  vout      xdut.x3.g2
    }
}

# Check the options of a settling run
proc settle::options {arguments} {
    variable defaults
    variable spacing
    set options [smoke::merge bleed_settle $defaults $arguments]
    study::check_corners bleed_settle [dict get $options -corners]
    study::check_jobs bleed_settle [dict get $options -jobs]

    # check the amplitude and the length
    set amplitude [dict get $options -amplitude]
    if {$amplitude ne ""} {
        if {![string is double -strict $amplitude] || [string match -nocase *n* $amplitude] || !($amplitude > 0) || $amplitude > 5} {
            error "bleed_settle: -amplitude must be a number over 0 and at most 5 V, not '$amplitude'"
        }
    }
    if {[catch {smoke::number -stop [dict get $options -stop]} stop]} {
        error [string map {smoke: bleed_settle:} $stop]
    }
    if {$stop < 2 * $spacing} {
        error "bleed_settle: -stop must hold two windows, at least [format %g [expr {2 * $spacing}]] s, not '[dict get $options -stop]'"
    }
    dict set options -stop $stop
    study::check_files bleed_settle $options
    return $options
}

# Plan the windows of a run, each {index start end}
# Windows of 100 cycles end every 0.25 us, the last one at the end of
# the run.
proc settle::window_plan {stop} {
    variable cycles
    variable spacing
    variable frequency
    set length [expr {$cycles / $frequency}]
    set count [expr {int(floor($stop / $spacing + 1e-9))}]
    set plan {}
    for {set k 1} {$k <= $count} {incr k} {
        set end [expr {$k * $spacing}]
        lappend plan [list [expr {$k - 1}] [expr {$end - $length}] $end]
    }
    return $plan
}

# Write the deck of one settling run
proc settle::deck {netlist corner temp amplitude stop} {
    variable quantities
    variable rload
    variable cycles
    variable frequency
    set library [smoke::library bleed_settle]
    set step [dict get $smoke::defaults -step]
    set from [expr {$stop - $cycles / $frequency}]

    # average each quantity in every window
    set saved {v(rfp) v(rfn) i(vp) i(vn) v(vout)}
    set body {}
    foreach {name upper lower} $quantities {
        lappend body "let q_$name = [smoke::probe $upper] - [smoke::probe $lower]"
        foreach node [list $upper $lower] {
            if {$node ne "0"} {
                lappend saved v($node)
            }
        }
        foreach window [window_plan $stop] {
            lassign $window index start end
            lappend body "meas tran m_${name}_$index avg q_$name from=$start to=$end"
            lappend body "echo window $name $index $start \$&m_${name}_$index"
        }
    }

    set lines [list "* bias settling of rect3" \
        ".lib \"$library\" $corner" \
        ".include \"[file normalize $netlist]\"" \
        ".temp $temp" \
        ".options method=gear" \
        "XDUT rfp rfn vout 0 rect3" \
        "VP rfp 0 sin(0 $amplitude $frequency)" \
        "VN rfn 0 sin(0 -$amplitude $frequency)" \
        "RL vout 0 $rload" \
        ".save [lsort -unique $saved]" \
        ".tran $step $stop 0 $step" \
        ".control" \
        "run" \
        "let pin_t = -(v(rfp) * i(vp) + v(rfn) * i(vn))" \
        "meas tran pin_w avg pin_t from=$from to=$stop" \
        "meas tran vout_v avg v(vout) from=$from to=$stop" \
        "echo figure pin_w \$&pin_w" \
        "echo figure vout_v \$&vout_v" \
        {*}$body \
        "quit" \
        ".endc" \
        ".end"]
    return [join $lines \n]
}

# Read the figures and windows that the deck printed
# Returns a dict with pin_w, vout_v and windows, the last holding each
# quantity's {start value} list in time order.
proc settle::parse_output {output names count} {
    set result [dict create]
    set seen [dict create]
    foreach line [split $output \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            figure {
                lassign $words - name value
                if {[llength $words] != 3 || ![string is double -strict $value]} {
                    error "bleed_settle: unreadable line '$line'"
                }
                dict set result $name $value
            }
            window {
                lassign $words - name index start value
                if {[llength $words] != 5 || $name ni $names || ![string is integer -strict $index]
                        || ![string is double -strict $start] || ![string is double -strict $value]} {
                    error "bleed_settle: unreadable line '$line'"
                }
                if {[dict exists $seen $name $index]} {
                    error "bleed_settle: window $index of $name printed twice"
                }
                dict set seen $name $index [list $start $value]
            }
        }
    }

    # every figure and every window must be there
    foreach name {pin_w vout_v} {
        if {![dict exists $result $name]} {
            error "bleed_settle: ngspice printed no $name"
        }
    }
    set windows [dict create]
    foreach name $names {
        set list {}
        for {set index 0} {$index < $count} {incr index} {
            if {![dict exists $seen $name $index]} {
                set printed [expr {[dict exists $seen $name] ? [dict size [dict get $seen $name]] : 0}]
                error "bleed_settle: ngspice printed $printed of $count windows of $name"
            }
            lappend list [dict get $seen $name $index]
        }
        dict set windows $name $list
    }
    if {!([dict get $result pin_w] > 0)} {
        error "bleed_settle: the power into the pins is not positive: [dict get $result pin_w] W"
    }
    dict set result pin_dbm [expr {10 * log10([dict get $result pin_w] / 1e-3)}]
    dict set result windows $windows
    return $result
}

# Find when a quantity settles near its last window
# Windows are {start value} in time order.  The limit is absolute, or
# relative to the last window's value.  Returns the start of the first
# window from which every window stays within the limit of the last,
# or unsettled when the last two windows already differ by more.
proc settle::settled_at {windows limit relative} {
    if {[llength $windows] < 2} {
        error "bleed_settle: settling needs two windows, not [llength $windows]"
    }
    set last [lindex $windows end 1]
    if {$relative} {
        set limit [expr {$limit * abs($last)}]
    }
    if {abs([lindex $windows end-1 1] - $last) > $limit} {
        return unsettled
    }
    set first [expr {[llength $windows] - 2}]
    while {$first > 0 && abs([lindex $windows [expr {$first - 1}] 1] - $last) <= $limit} {
        incr first -1
    }
    return [lindex $windows $first 0]
}

# Judge every quantity of one run
proc settle::judge {windows} {
    variable quantities
    variable bias_limit
    variable vout_limit
    set times [dict create]
    foreach {name upper lower} $quantities {
        if {$name eq "vout"} {
            dict set times $name [settled_at [dict get $windows $name] $vout_limit 1]
        } else {
            dict set times $name [settled_at [dict get $windows $name] $bias_limit 0]
        }
    }
    return $times
}

# Run a smoke deck from a task and read its figures
proc settle::smoke_run {netlist folder amplitude} {
    variable search
    set options [dict merge $smoke::defaults [dict create -netlist $netlist -cell rect3 \
        -amplitude $amplitude -rload [dict get $search rload] -corner [dict get $search corner] \
        -temp [dict get $search temp] -stop [dict get $search stop] -dir $folder]]
    foreach key {-amplitude -frequency -rload -stop -step} {
        dict set options $key [smoke::number $key [dict get $options $key]]
    }
    set circuits [smoke::parse $netlist]
    set watch [smoke::pairs [smoke::devices $circuits rect3 xdut {rfp rfn vout 0}]]
    lassign [study::simulate $folder [smoke::deck $options $watch] "search $amplitude V"] output seconds
    set result [smoke::figures $output $watch [dict get $options -rload]]
    set vout [dict get $result vout_v]
    set drift [expr {abs([dict get $result vout_half_v] - $vout) / max(abs($vout), 1e-12)}]
    study::say [format "search: %s V a pin at tt 27 C: PIN %.3f dBm VOUT %.4f V, VOUT drift %.3f%% over the second half (%.0f s)" \
        $amplitude [dict get $result pin_dbm] $vout [expr {100 * $drift}] $seconds]
    return $result
}

# Find the amplitude of the lowest PIN at tt and start the corners
proc settle::search_task {netlist dir} {
    variable search
    variable amplitude
    variable note
    dict with search {}
    set runner [list apply {{netlist dir amplitude} {
        settle::smoke_run $netlist [file join $dir search_a[study::tag $amplitude]] $amplitude
    }} $netlist $dir]
    lassign [study::bracket $runner $start pin_dbm $pin_dbm $span $tries] below above count
    set amplitude [format %.4f [study::interpolate [dict get $below pin_dbm] [dict get $below amplitude] \
        [dict get $above pin_dbm] [dict get $above amplitude] $pin_dbm]]
    set note [format "amplitude %s V a pin from the tt 27 C search (%d runs of %g s into 100 kOhm): %.3f dBm at %s V, %.3f dBm at %s V" \
        $amplitude $count $stop [dict get $below pin_dbm] [dict get $below amplitude] [dict get $above pin_dbm] [dict get $above amplitude]]
    study::say "search: $note"
}

# Run one corner for the whole length and judge its windows
proc settle::corner_task {netlist dir corner temp stop} {
    variable amplitude
    variable quantities
    variable results
    set folder [file join $dir ${corner}_[study::tag $temp]]
    set deck [deck $netlist $corner $temp $amplitude $stop]
    lassign [study::simulate $folder $deck "$corner $temp C"] output seconds
    set names {}
    foreach {name upper lower} $quantities {
        lappend names $name
    }
    set result [parse_output $output $names [llength [window_plan $stop]]]
    dict set result times [judge [dict get $result windows]]
    dict set result seconds $seconds
    dict set results [list $corner $temp] $result
    set text {}
    dict for {name value} [dict get $result times] {
        lappend text "$name [expr {$value eq "unsettled" ? "not settled" : [format "%.2f us" [expr {$value * 1e6}]]}]"
    }
    study::say [format "corner %s %s C: PIN %.3f dBm, VOUT %.4f V, settled: %s (%.0f s)" \
        $corner $temp [dict get $result pin_dbm] [dict get $result vout_v] [join $text ", "] $seconds]
}

# Run the lowest-PIN search if needed, then every corner
proc settle::plan_task {netlist options} {
    variable amplitude
    if {$amplitude eq ""} {
        search_task $netlist [dict get $options -dir]
    }
    set order 1
    foreach {corner temp} [dict get $options -corners] {
        study::spawn [incr order] [list settle::part [list $corner $temp] \
            [list settle::corner_task $netlist [dict get $options -dir] $corner $temp [dict get $options -stop]]]
    }
}

# Run a task and keep its error
proc settle::part {key command} {
    variable errors
    if {[catch {uplevel #0 $command} message]} {
        dict set errors $key $message
        study::say "error: $key: $message"
    }
}

# Write the table and the windows
proc settle::write {options command} {
    variable results
    variable errors
    variable quantities
    variable amplitude
    variable note
    set names {}
    foreach {name upper lower} $quantities {
        lappend names $name
    }
    set header [list corner temp_c amplitude_v pin_dbm vout_v]
    foreach name $names {
        lappend header ${name}_final_v ${name}_settle_us
    }
    lappend header all_settle_us errors
    set lines [list "# generated by $command" "# $note" \
        "# settled: every window from then on within 5 mV (bias) or 0.2% (VOUT) of the last window; unsettled: the last two windows differ by more" \
        [join $header \t]]
    set windows [list "# generated by $command" [join {corner temp_c quantity window start_us mean_v} \t]]
    set failures 0
    foreach {corner temp} [dict get $options -corners] {
        set key [list $corner $temp]
        if {![dict exists $results $key]} {
            incr failures
            set message [expr {[dict exists $errors $key] ? [dict get $errors $key] : "no result"}]
            set row [list $corner $temp $amplitude {*}[lrepeat [expr {[llength $header] - 4}] error]]
            lset row end [string map {\t " " \n " "} $message]
            lappend lines [join $row \t]
            continue
        }
        set result [dict get $results $key]
        set row [list $corner $temp $amplitude [format %.3f [dict get $result pin_dbm]] [format %.5f [dict get $result vout_v]]]
        set worst 0.0
        foreach name $names {
            set list [dict get $result windows $name]
            set time [dict get $result times $name]
            lappend row [format %.5f [lindex $list end 1]]
            if {$time eq "unsettled"} {
                lappend row unsettled
                set worst unsettled
            } else {
                lappend row [format %.2f [expr {$time * 1e6}]]
                if {$worst ne "unsettled"} {
                    set worst [expr {max($worst, $time)}]
                }
            }
            set index 0
            foreach window $list {
                lassign $window start value
                lappend windows [join [list $corner $temp $name $index [format %.4f [expr {$start * 1e6}]] [format %.6f $value]] \t]
                incr index
            }
        }
        lappend row [expr {$worst eq "unsettled" ? "unsettled" : [format %.2f [expr {$worst * 1e6}]]}] -
        lappend lines [join $row \t]
    }
    set out [dict get $options -out]
    file mkdir [file dirname $out]
    set channel [open $out w]
    puts $channel [join $lines \n]
    close $channel
    set channel [open [file rootname $out]_windows.tsv w]
    puts $channel [join $windows \n]
    close $channel
    return $failures
}

# Run from the command line
proc settle::main {arguments} {
    variable amplitude
    variable results
    variable errors
    variable note
    variable root
    if {[catch {options $arguments} options]} {
        puts stderr $options
        return 1
    }
    set command [string trim "tclsh sizing/bleed_settle.tcl $arguments"]
    set dir [dict get $options -dir]
    file mkdir $dir
    set results [dict create]
    set errors [dict create]
    set amplitude [dict get $options -amplitude]
    set note "amplitude $amplitude V a pin from -amplitude"

    # write the schematic from the size dict
    if {[catch {
        set sizes [source [dict get $options -sizes]]
        set netlist [file normalize [file join $dir rect3.spice]]
        set channel [open $netlist w]
        puts $channel "* rect3 from [dict get $options -sizes]"
        puts $channel [lustretile::netlist::rectifier rect3 $sizes dfb]
        close $channel
    } message]} {
        puts stderr "bleed_settle: no netlist: $message"
        return 1
    }
    study::say "bleed_settle: netlist $netlist, [expr {[llength [dict get $options -corners]] / 2}] corners of [format %g [dict get $options -stop]] s"

    # search and run the corners, with the slot count set first
    set study::jobs [dict get $options -jobs]
    study::spawn 1 [list settle::part search [list settle::plan_task $netlist $options]]
    study::drain [dict get $options -jobs]
    if {[dict exists $errors search]} {
        puts stderr "bleed_settle: the search failed: [dict get $errors search]"
        return 1
    }
    set failures [write $options $command]
    study::say "bleed_settle: table [dict get $options -out], windows [file rootname [dict get $options -out]]_windows.tsv"
    if {$failures} {
        puts stderr "bleed_settle: $failures corners have errors"
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [settle::main $::argv]
}
