# Loss budget against ngspice

set here [file dirname [file normalize [info script]]]
source [file join $here size_stage.tcl]
source [file join $here loss_split.tcl]

namespace eval opinion {
    variable defaults [dict create \
        -sizes design/rect3.tcl \
        -netlist {} \
        -devices sizing/devices.tcl \
        -corner tt_27 \
        -drives {1.1 100e3 2.65 100e3} \
        -stop 1e-6 \
        -dir build/opinion \
    ]
    variable terms {load conduction reverse charge bias}
    variable peaks {vgs vds vcap}

    # a term within half and twice passes a factor of 2, so the band is
    # narrower: a third either way, or 2% of PIN for a small term
    variable ratio 1.5
    variable floor 0.02
    variable stress 0.15
}

# Compare one term of the model with ngspice
# Both are in watts.  A term under the floor of PIN on both sides is
# held to that floor, any other must share its sign and stay within the
# ratio.
proc opinion::term {model measured pin} {
    variable ratio
    variable floor
    foreach value [list $model $measured $pin] {
        if {![string is double -strict $value]} {
            error "opinion: '$value' is not a number"
        }
    }
    if {!($pin > 0)} {
        error "opinion: PIN must be over 0, not $pin"
    }
    set small [expr {$floor * $pin}]
    if {abs($model) < $small && abs($measured) < $small} {
        return [expr {abs($model - $measured) < $small ? "pass" : "fail"}]
    }
    if {$model * $measured <= 0} {
        return fail
    }
    set quotient [expr {$model / $measured}]
    return [expr {$quotient <= $ratio && $quotient >= 1.0 / $ratio ? "pass" : "fail"}]
}

# Compare a settled peak voltage
proc opinion::voltage {model measured} {
    variable stress
    foreach value [list $model $measured] {
        if {![string is double -strict $value] || !($value > 0)} {
            error "opinion: a peak must be a number over 0, not '$value'"
        }
    }
    return [expr {abs($model / $measured - 1.0) <= $stress ? "pass" : "fail"}]
}

# Model of the netlist's sizes at one corner
proc opinion::chain {sizes fits corner} {
    set chosen [dict get $sizes chosen]
    set candidate [dict create \
        wn [expr {[dict get $chosen switch_n w] * [dict get $chosen switch_n nf]}] \
        wp [expr {[dict get $chosen switch_p w] * [dict get $chosen switch_p nf]}] \
        wd [expr {[dict get $chosen diode w] * [dict get $chosen diode nf]}] \
        c1 [expr {[dict get $chosen couple c_pf] * 1e-12}] \
        c3 [expr {[dict get $chosen bias c_pf] * 1e-12}] \
        r [dict get $chosen bleed r_ohm] \
        stages [dict get $sizes stages]]
    return [model::chain [dict get $fits $corner] $candidate [stage::temperature $corner]]
}

# Run both at one drive and compare them row by row
proc opinion::drive {chain options amplitude rload index} {
    variable terms
    variable peaks
    dict with options {}
    lassign [split ${-corner} _] corner -
    set temp [stage::temperature ${-corner}]
    set common [list -netlist ${-netlist} -corner $corner -temp $temp \
        -amplitude $amplitude -rload $rload -stop ${-stop}]
    set measured [losses::run [list {*}$common -dir [file join ${-dir} losses$index]]]
    set smoke [smoke::run [list {*}$common -dir [file join ${-dir} smoke$index]]]
    set model [model::solve $chain $amplitude [dict get $chain frequency] $rload]

    set pin [dict get $measured pin_w]
    set rows {}
    lappend rows [list pin [dict get $model pin] $pin [term [dict get $model pin] $pin $pin]]
    foreach name $terms {
        set key [expr {$name eq "load" ? "pout_w" : $name}]
        set value [dict get $model $name]
        lappend rows [list $name $value [dict get $measured $key] [term $value [dict get $measured $key] $pin]]
    }
    foreach name $peaks {
        set value [lindex [dict get $model peaks $name] 0]
        set settled [lindex [dict get $smoke settled_$name] 0]
        lappend rows [list ${name}_settled $value $settled [voltage $value $settled]]
    }
    return [dict create amplitude $amplitude rload $rload rows $rows \
        pin_dbm [expr {10 * log10($pin / 1e-3)}] closure [dict get $measured closure]]
}

# Print one drive's rows
proc opinion::report {drive} {
    set lines [list [format "drive %.3f V a pin into %g ohm, ngspice PIN %.2f dBm, closure %.3f %%" \
        [dict get $drive amplitude] [dict get $drive rload] [dict get $drive pin_dbm] [expr {100 * [dict get $drive closure]}]]]
    lappend lines [format "  %-14s %12s %12s  %s" term model ngspice verdict]
    foreach row [dict get $drive rows] {
        lassign $row name model measured verdict
        if {[string match *_settled $name]} {
            lappend lines [format "  %-14s %10.3f V %10.3f V  %s" $name $model $measured $verdict]
        } else {
            lappend lines [format "  %-14s %9.2f uW %9.2f uW  %s" $name [expr {$model * 1e6}] [expr {$measured * 1e6}] $verdict]
        }
    }
    return [join $lines \n]
}

# Compare every drive and say whether every row passed
proc opinion::main {arguments} {
    variable defaults
    set options [smoke::merge opinion $defaults $arguments]
    if {[llength [dict get $options -drives]] % 2 || [llength [dict get $options -drives]] == 0} {
        error "opinion: -drives must list pairs of amplitude and load"
    }
    foreach path [list [dict get $options -sizes] [dict get $options -devices]] {
        if {![file isfile $path]} {
            error "opinion: no file $path"
        }
    }
    set sizes [source [dict get $options -sizes]]

    # compare the chain alone, since the model holds no limiter
    if {[dict get $options -netlist] eq ""} {
        set path [file join [dict get $options -dir] rect3.spice]
        file mkdir [dict get $options -dir]
        set channel [open $path w]
        puts $channel "* rect3 without its limiter"
        puts $channel [lustretile::netlist::rectifier rect3 $sizes dfb 0]
        close $channel
        dict set options -netlist $path
    } elseif {![file isfile [dict get $options -netlist]]} {
        error "opinion: no file [dict get $options -netlist]"
    }
    set fits [source [dict get $options -devices]]
    set corner [dict get $options -corner]
    if {![dict exists $fits $corner]} {
        error "opinion: the device fits hold no corner '$corner'"
    }
    set chain [chain $sizes $fits $corner]
    dict set chain frequency [dict get $sizes carrier_hz]
    set failed 0
    set index 0
    foreach {amplitude rload} [dict get $options -drives] {
        incr index
        set drive [drive $chain $options $amplitude $rload $index]
        puts [report $drive]
        foreach row [dict get $drive rows] {
            if {[lindex $row 3] ne "pass"} {
                incr failed
            }
        }
    }
    puts "opinion: $failed rows outside their band"
    return [expr {$failed > 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {opinion::main $::argv} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
