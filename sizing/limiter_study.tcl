# Limiter study of rect3

source [file join [file dirname [file normalize [info script]]] width_study.tcl]

namespace eval limit {
    variable defaults [dict create \
        -corners {tt -40 tt 27 tt 125 ss -40 ss 27 ss 125 ff -40 ff 27 ff 125 sf -40 sf 27 sf 125 fs -40 fs 27 fs 125} \
        -jobs 6 \
        -dir build/limiter \
        -out build/limiter/limiter_study.tsv \
        -sizes design/rect3.tcl \
    ]

    # loads of the stress runs and where their searches start
    variable stress_loads {1meg 1e6 2.6 1t 1e12 2.6}
    variable pce_load {100k 100e3 2.5}
    variable sensitivity [dict create rload 1e6 vout 1.0 start 0.45 stop 2e-6]
    variable target_dbm 5.0
    variable span_db 0.4
    variable stress_limit 5.5
    variable shift_limit 0.2

    # sense sources that the limited netlist puts in the limiter's pins
    variable instance "XLIM RFP RFN hi1 rect3_limiter"
    variable senses {VLP RFP lim_p VLN RFN lim_n VLH hi1 lim_h}
    variable probes {
        {plim_w avg {v(rfp) * i(v.xdut.vlp) + v(rfn) * i(v.xdut.vln) + v(xdut.hi1) * i(v.xdut.vlh)} {i(v.xdut.vlp) i(v.xdut.vln) i(v.xdut.vlh) v(xdut.hi1)}}
        {ilim_peak_a max {abs(i(v.xdut.vlp))} {i(v.xdut.vlp)}}
    }
}

# Check the options of a study
proc limit::options {arguments} {
    variable defaults
    set options [smoke::merge limiter_study $defaults $arguments]
    ::study::check_corners limiter_study [dict get $options -corners]
    ::study::check_jobs limiter_study [dict get $options -jobs]
    ::study::check_files limiter_study $options
    return $options
}

# Put a sense source in each pin of the limiter
# The sources read zero volts, so every node keeps its voltage and the
# limiter's power is the sum of v times i over its three pins.
proc limit::probed {text} {
    variable instance
    variable senses
    set lines [split $text \n]
    set found [lsearch -all -exact $lines $instance]
    if {[llength $found] != 1} {
        error "limiter_study: the rect3 netlist has no single '$instance'"
    }
    set index [lindex $found 0]
    set inserted {}
    set pins {}
    foreach {name from to} $senses {
        lappend inserted "$name $from $to 0"
        lappend pins $to
    }
    lappend inserted "XLIM [join $pins] rect3_limiter"
    return [join [lreplace $lines $index $index {*}$inserted] \n]
}

# Write rect3 with and without the limiter
proc limit::write_netlists {options width} {
    set sizes [source [dict get $options -sizes]]
    set folder [file join [dict get $options -dir] netlists]
    file mkdir $folder
    set paths [dict create]
    foreach {case text} [list \
        none [lustretile::netlist::rectifier rect3 $sizes dfb 0] \
        limited [probed [lustretile::netlist::rectifier rect3 $sizes dfb 1]]] {
        set path [file normalize [file join $folder rect3_$case.spice]]
        set channel [open $path w]
        puts $channel "* rect3, limiter $case"
        puts $channel $text
        close $channel
        dict set paths $case $width $path
    }
    return $paths
}

# Name the switch widths of a size dict as the width study does
proc limit::width {sizes} {
    set totals {}
    foreach key {switch_n switch_p} {
        set switch [dict get $sizes chosen $key]
        lappend totals [format %g [expr {[dict get $switch w] * [dict get $switch nf]}]]
    }
    return [join $totals /]
}

# Interpolate every figure of two runs at a target
# Stress figures are {value instance a b}; the instance of the nearer run
# is kept.
proc limit::between {below above key target} {
    set x0 [dict get $below $key]
    set x1 [dict get $above $key]
    set near [expr {abs($x0 - $target) <= abs($x1 - $target) ? $below : $above}]
    set figures [dict create]
    foreach name {amplitude pin_dbm vout_v pce_pct plim_w ilim_peak_a} {
        if {[dict exists $below $name] && [dict exists $above $name]} {
            dict set figures $name [::study::interpolate $x0 [dict get $below $name] $x1 [dict get $above $name] $target]
        }
    }
    foreach name {vgs settled_vgs vds settled_vds vcap settled_vcap} {
        set value [::study::interpolate $x0 [lindex [dict get $below $name] 0] $x1 [lindex [dict get $above $name] 0] $target]
        dict set figures $name [lreplace [dict get $near $name] 0 0 $value]
    }
    return $figures
}

# Flag the runs of a part that had not settled
proc limit::unsettled {part results} {
    set flags {}
    foreach result $results {
        if {[dict get $result unsettled]} {
            lappend flags unsettled:$part@[dict get $result amplitude]
        }
    }
    return $flags
}

# Find +5 dBm into one load and keep the figures there
# With the limiter, one run of rect3 without it at the same amplitude
# gives the limiter's power a second way, as the difference of PIN.
proc limit::p5_task {case tag rload start} {
    variable target_dbm
    variable span_db
    set runner [list ::study::run $case p5_$tag $rload $::study::stop]
    lassign [::study::bracket $runner $start pin_dbm $target_dbm $span_db $::study::tries] below above count
    set figures [between $below $above pin_dbm $target_dbm]
    dict set figures runs $count
    dict set figures flags [unsettled p5_$tag [list $below $above]]

    if {[lindex $case 0] eq "limited" && $tag eq "100k"} {
        set amplitude [dict get $above amplitude]
        set plain [::study::run [lreplace $case 0 0 none] check $rload $::study::stop $amplitude]
        set difference [expr {1e-3 * (10 ** ([dict get $above pin_dbm] / 10.0) - 10 ** ([dict get $plain pin_dbm] / 10.0))}]
        dict set figures check [dict create amplitude $amplitude plim_w [dict get $above plim_w] difference_w $difference]
        dict incr figures runs
    }
    ::study::store $case p5_$tag $figures
    ::study::say [format "case %s: +5 dBm into %s at %.3f V a pin, PCE %.2f%%, worst gate %.3f V, VDS %.3f V" \
        $case $tag [dict get $figures amplitude] [dict get $figures pce_pct] \
        [lindex [dict get $figures vgs] 0] [lindex [dict get $figures vds] 0]]
}

# Find 1 V into 1 MOhm without the limiter, then run the limiter at the same drives
# The limiter's shift is the change of the interpolated PIN at 1 V.
proc limit::sensitivity_task {corner temp width} {
    variable sensitivity
    dict with sensitivity {}
    set plain [list none $width $corner $temp]
    set limited [list limited $width $corner $temp]
    set runner [list ::study::run $plain sens $rload $stop]
    lassign [::study::bracket $runner $start vout_v $vout [expr {0.1 * $vout}] $::study::tries] below above count

    set with {}
    foreach result [list $below $above] {
        lappend with [::study::run $limited sens $rload $stop [dict get $result amplitude]]
    }
    lassign $with low high
    if {!([dict get $low vout_v] < $vout && [dict get $high vout_v] >= $vout)} {
        error "limiter_study: with the limiter the drives [dict get $below amplitude] and [dict get $above amplitude] V no longer bracket $vout V"
    }
    set none [between $below $above vout_v $vout]
    set limiter [between $low $high vout_v $vout]
    set figures [dict create \
        amplitude [dict get $none amplitude] \
        pin_none_dbm [dict get $none pin_dbm] \
        pin_limited_dbm [dict get $limiter pin_dbm] \
        shift_db [expr {[dict get $limiter pin_dbm] - [dict get $none pin_dbm]}] \
        plim_w [dict get $limiter plim_w] \
        ilim_peak_a [dict get $limiter ilim_peak_a] \
        runs [expr {$count + 2}] \
        flags [unsettled sens [list $below $above {*}$with]]]
    ::study::store $limited sens $figures
    ::study::say [format "corner %s %s C: 1 V into 1 MOhm at %.3f dBm without, %.3f dBm with the limiter" \
        $corner $temp [dict get $figures pin_none_dbm] [dict get $figures pin_limited_dbm]]
}

# Pick the worst figure of a list of {value label} in either order
proc limit::worst {entries} {
    if {[llength $entries] == 0} {
        error "limiter_study: no figure to pick the worst of"
    }
    set best [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        if {[lindex $entry 0] > [lindex $best 0]} {
            set best $entry
        }
    }
    return $best
}

# Format one figure of a part, or mark the part that failed
proc limit::cell {case part key format {index ""}} {
    set results $::study::results
    if {![dict exists $results $case $part] || [dict exists $results $case $part error]} {
        return error
    }
    set value [dict get $results $case $part $key]
    if {$index ne ""} {
        set value [lindex $value $index]
    }
    return [format $format $value]
}

# Write the corner table and return the summary
proc limit::table {options width command} {
    variable stress_loads
    variable stress_limit
    variable shift_limit
    set header {corner temp_c sens_amplitude_v sens_none_dbm sens_limited_dbm sens_shift_db \
        ilim_sens_peak_ua plim_sens_uw p5_100k_none_amplitude_v p5_100k_none_pce_pct \
        p5_100k_amplitude_v p5_100k_pce_pct plim_p5_100k_mw check_amplitude_v check_plim_mw check_difference_mw}
    foreach {tag rload start} $stress_loads {
        foreach name {amplitude_v vgs_v vgs_settled_v vds_v vds_settled_v vcap_v vgs_instance vds_instance} {
            lappend header p5_${tag}_$name
        }
    }
    lappend header runs flags errors

    set lines [list "# generated by $command" [join $header \t]]
    set failures 0
    set stresses {}
    set shifts {}
    set costs {}
    foreach {corner temp} [dict get $options -corners] {
        set plain [list none $width $corner $temp]
        set limited [list limited $width $corner $temp]
        set row [list $corner $temp \
            [cell $limited sens amplitude %.4f] [cell $limited sens pin_none_dbm %.3f] \
            [cell $limited sens pin_limited_dbm %.3f] [cell $limited sens shift_db %.4f] \
            [expr {[cell $limited sens ilim_peak_a %g] eq "error" ? "error" : [format %.4g [expr {1e6 * [dict get $::study::results $limited sens ilim_peak_a]}]]}] \
            [expr {[cell $limited sens plim_w %g] eq "error" ? "error" : [format %.4g [expr {1e6 * [dict get $::study::results $limited sens plim_w]}]]}] \
            [cell $plain p5_100k amplitude %.4f] [cell $plain p5_100k pce_pct %.2f] \
            [cell $limited p5_100k amplitude %.4f] [cell $limited p5_100k pce_pct %.2f] \
            [expr {[cell $limited p5_100k plim_w %g] eq "error" ? "error" : [format %.4f [expr {1e3 * [dict get $::study::results $limited p5_100k plim_w]}]]}]]
        if {[cell $limited p5_100k amplitude %g] eq "error"} {
            lappend row error error error
        } else {
            set check [dict get $::study::results $limited p5_100k check]
            lappend row [format %.4f [dict get $check amplitude]] \
                [format %.4f [expr {1e3 * [dict get $check plim_w]}]] \
                [format %.4f [expr {1e3 * [dict get $check difference_w]}]]
        }
        foreach {tag rload start} $stress_loads {
            lappend row [cell $limited p5_$tag amplitude %.4f]
            foreach {key index format} {vgs 0 %.3f settled_vgs 0 %.3f vds 0 %.3f settled_vds 0 %.3f vcap 0 %.3f} {
                lappend row [cell $limited p5_$tag $key $format $index]
            }
            foreach key {vgs vds} {
                set text [cell $limited p5_$tag $key %s]
                lappend row [expr {$text eq "error" ? "error" : [join [lrange [dict get $::study::results $limited p5_$tag $key] 1 end]]}]
                if {$text ne "error"} {
                    set figure [dict get $::study::results $limited p5_$tag $key]
                    lappend stresses [list [lindex $figure 0] "$key [lindex $figure 1] at $corner $temp C into $tag"]
                }
            }
        }
        if {[cell $limited sens shift_db %g] ne "error"} {
            lappend shifts [list [expr {abs([dict get $::study::results $limited sens shift_db])}] "$corner $temp C"]
        }
        if {[cell $limited p5_100k pce_pct %g] ne "error" && [cell $plain p5_100k pce_pct %g] ne "error"} {
            lappend costs [list [expr {[dict get $::study::results $plain p5_100k pce_pct] - [dict get $::study::results $limited p5_100k pce_pct]}] "$corner $temp C"]
        }

        # gather runs, flags and errors
        set runs 0
        set flags {}
        set errors {}
        foreach {case part} [list $limited sens $plain p5_100k $limited p5_100k $limited p5_1meg $limited p5_1t] {
            if {![dict exists $::study::results $case $part]} {
                lappend errors "[lindex $case 0] $part: no result"
                continue
            }
            set figures [dict get $::study::results $case $part]
            if {[dict exists $figures error]} {
                lappend errors "[lindex $case 0] $part: [dict get $figures error]"
                continue
            }
            incr runs [dict get $figures runs]
            lappend flags {*}[dict get $figures flags]
        }
        if {[llength $errors]} {
            incr failures
        }
        lappend row $runs [expr {[llength $flags] ? [join $flags ";"] : "-"}] \
            [expr {[llength $errors] ? [string map {\t " " \n " "} [join $errors "; "]] : "-"}]
        lappend lines [join $row \t]
    }

    # summary of the worst cases
    set summary [dict create failures $failures]
    if {[llength $stresses]} {
        dict set summary stress [worst $stresses]
        dict set summary stress_passes [expr {[lindex [dict get $summary stress] 0] <= $stress_limit}]
    }
    if {[llength $shifts]} {
        dict set summary shift [worst $shifts]
        dict set summary shift_passes [expr {[lindex [dict get $summary shift] 0] <= $shift_limit}]
    }
    if {[llength $costs]} {
        dict set summary cost [worst $costs]
    }
    foreach {key label} {stress "worst stress with the limiter" shift "largest sensitivity shift" cost "largest PCE cost at +5 dBm into 100 kOhm"} {
        if {[dict exists $summary $key]} {
            lappend lines "# $label: [format %.4f [lindex [dict get $summary $key] 0]] [lindex [dict get $summary $key] 1]"
        }
    }

    file mkdir [file dirname [dict get $options -out]]
    set channel [open [dict get $options -out] w]
    puts $channel [join $lines \n]
    close $channel
    return $summary
}

# Run the whole study
proc limit::main {arguments} {
    variable probes
    variable stress_loads
    variable pce_load
    if {[catch {options $arguments} options]} {
        puts stderr $options
        return 1
    }
    set command [string trim "tclsh sizing/limiter_study.tcl $arguments"]
    set sizes [source [dict get $options -sizes]]
    set width [width $sizes]

    # share the width study's runner
    set ::study::settings [dict merge $options [dict create -limiter {none limited} -widths [list $width]]]
    if {[catch {write_netlists $options $width} ::study::netlists]} {
        puts stderr "limiter_study: no netlists: $::study::netlists"
        return 1
    }
    set ::study::probes [dict create [dict get $::study::netlists limited $width] $probes]
    set ::study::watches [dict create]
    set ::study::results [dict create]
    set ::study::orders [dict create]
    set ::study::done_runs 0
    ::study::start_runs [dict get $options -out] $command

    # start every part of every corner
    set ::study::jobs [dict get $options -jobs]
    set order 0
    foreach {corner temp} [dict get $options -corners] {
        incr order
        set plain [list none $width $corner $temp]
        set limited [list limited $width $corner $temp]
        lassign $pce_load tag rload start
        foreach case [list $plain $limited] {
            ::study::spawn $order [list ::study::part $case p5_$tag [list limit::p5_task $case $tag $rload $start]]
        }
        foreach {tag rload start} $stress_loads {
            ::study::spawn $order [list ::study::part $limited p5_$tag [list limit::p5_task $limited $tag $rload $start]]
        }
        ::study::spawn $order [list ::study::part $limited sens [list limit::sensitivity_task $corner $temp $width]]
    }
    ::study::say "limiter_study: [expr {[llength [dict get $options -corners]] / 2}] corners, [dict get $options -jobs] runs at once"
    ::study::drain [dict get $options -jobs]

    # write the table
    set summary [table $options $width $command]
    ::study::say "limiter_study: $::study::done_runs runs, table [dict get $options -out]"
    foreach key {stress shift cost} {
        if {[dict exists $summary $key]} {
            ::study::say "limiter_study: $key [format %.4f [lindex [dict get $summary $key] 0]] [lindex [dict get $summary $key] 1]"
        }
    }
    if {[dict get $summary failures]} {
        puts stderr "limiter_study: [dict get $summary failures] corners have errors"
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [limit::main $::argv]
}
