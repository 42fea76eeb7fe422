# Link budget of the harvester

namespace eval link {
    variable light 299792458.0
    variable defaults [dict create \
        frequency 900e6 \
        pt        20.0 \
        gt        3.0 \
        gr        3.0 \
        margin    0.0 \
        insertion 0.0 \
        s11       0.0 \
    ]
    variable known {frequency distance loss pin pt gt gr margin insertion s11}
}

# Check that a value is a finite number
proc link::number {name value} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} number]
            || abs($number) == Inf} {
        error "link_budget: $name is not a finite number: '$value'"
    }
    return $number
}

# Check that a value is over 0
proc link::positive {name value} {
    set number [number $name $value]
    if {$number <= 0} {
        error "link_budget: $name must be over 0, not '$value'"
    }
    return $number
}

# Check that a value is at least 0
proc link::unsigned {name value} {
    set number [number $name $value]
    if {$number < 0} {
        error "link_budget: $name must be at least 0, not '$value'"
    }
    return $number
}

# Check a reflection magnitude
proc link::reflection {value} {
    set number [number -s11 $value]
    if {$number < 0 || $number >= 1} {
        error "link_budget: -s11 must be at least 0 and under 1, not '$value'"
    }
    return $number
}

# Path loss in dB, equation (5)
# The review (Recent Development of High-PCE CMOS RF-DC Rectifier With Wide
# PIN Dynamic Range), Section III.D, prints Lp as a power ratio, so in dB it
# is 20 log10 of the bracket, not 10 log10.
proc link::path_loss {frequency distance} {
    variable light
    set frequency [positive -frequency $frequency]
    set distance [positive -distance $distance]
    return [expr {20 * log10(4 * acos(-1) * $frequency * $distance / $light)}]
}

# Carrier from a path loss and a distance
# A loss under 0 dB puts the receiver nearer than a wavelength over 4 pi,
# where free-space loss does not hold, so it is refused.
proc link::carrier {loss distance} {
    variable light
    set loss [unsigned -loss $loss]
    set distance [positive -distance $distance]
    return [expr {$light * 10 ** ($loss / 20.0) / (4 * acos(-1) * $distance)}]
}

# Distance from a path loss and a carrier
proc link::reach {loss frequency} {
    variable light
    set loss [unsigned -loss $loss]
    set frequency [positive -frequency $frequency]
    return [expr {$light * 10 ** ($loss / 20.0) / (4 * acos(-1) * $frequency)}]
}

# Rectifier sensitivity, equation (4)
proc link::sensitivity {pt gt gr loss margin} {
    set pt [number -pt $pt]
    set gt [number -gt $gt]
    set gr [number -gr $gr]
    set loss [number -loss $loss]
    set margin [unsigned -margin $margin]
    return [expr {$pt + $gt - $loss + $gr - $margin}]
}

# Mismatch loss in dB, positive
proc link::mismatch {s11} {
    set s11 [reflection $s11]
    return [expr {10 * log10(1 / (1 - $s11 * $s11))}]
}

# Power into the rectifier, equation (2)
proc link::pin {psource insertion s11} {
    set psource [number psource $psource]
    set insertion [unsigned -insertion $insertion]
    return [expr {$psource - $insertion - [mismatch $s11]}]
}

# Power conversion efficiency, equation (1)
proc link::pce {vout rload pin_dbm} {
    set vout [number vout $vout]
    set rload [positive rload $rload]
    set watts [expr {10 ** ([number pin $pin_dbm] / 10.0) / 1000}]
    return [expr {$vout * $vout / $rload / $watts}]
}

# Input power dynamic range, equation (3)
proc link::dynamic_range {pmax pmin} {
    if {[number pmax $pmax] < [number pmin $pmin]} {
        error "link_budget: pmax $pmax is under pmin $pmin"
    }
    return [expr {double($pmax) - $pmin}]
}

# Merge given options over the defaults
proc link::settle {given} {
    variable defaults
    variable known
    if {[llength $given] % 2} {
        error "link_budget: options must come in name and value pairs: '$given'"
    }
    dict for {name value} $given {
        if {$name ni $known} {
            error "link_budget: unknown option '-$name'"
        }
        number -$name $value
    }
    return [dict merge $defaults $given]
}

# Distance at which a rectifier of a given sensitivity still has its margin
proc link::distance_for_pin {pin options} {
    set target [number -pin $pin]
    set options [settle $options]
    dict with options {}

    # find the loss that leaves the target after matching and margin
    set lossless [sensitivity $pt $gt $gr 0 $margin]
    set loss [expr {[link::pin $lossless $insertion $s11] - $target}]
    if {$loss < 0} {
        error "link_budget: -pin $pin needs a path loss of [format %.3f $loss] dB, under 0"
    }
    return [reach $loss $frequency]
}

# Every figure of the link
proc link::budget {given} {
    set options [settle $given]
    dict with options {}

    # resolve carrier, distance and loss
    if {[dict exists $given loss] && [dict exists $given distance]} {
        if {[dict exists $given frequency]} {
            error "link_budget: -frequency, -loss and -distance over-determine the link, give two of them"
        }
        set frequency [carrier $loss $distance]
    } elseif {[dict exists $given loss]} {
        set distance [reach $loss $frequency]
    } elseif {[dict exists $given distance]} {
        set loss [path_loss $frequency $distance]
    } elseif {[dict exists $given pin]} {
        set distance [distance_for_pin $pin $options]
        set loss [path_loss $frequency $distance]
    } else {
        error "link_budget: give -distance, -loss or -pin"
    }

    # walk the power down to the rectifier
    # The margin is a reserve, not a loss, so it lowers the sensitivity
    # needed and leaves the PIN that the rectifier gets.
    set received [sensitivity $pt $gt $gr $loss 0]
    set rectifier [link::pin $received $insertion $s11]
    set psen [expr {$rectifier - [unsigned -margin $margin]}]
    set record [dict create \
        frequency $frequency \
        distance  $distance \
        loss      $loss \
        pt        $pt \
        gt        $gt \
        gr        $gr \
        received  $received \
        insertion $insertion \
        s11       $s11 \
        mismatch  [mismatch $s11] \
        margin    $margin \
        rectifier $rectifier \
        psen      $psen \
    ]

    # add the range for a given sensitivity
    if {[dict exists $given pin]} {
        dict set record pin $pin
        dict set record range [distance_for_pin $pin [dict replace $options frequency $frequency]]
    }
    return $record
}

# Printed table of a budget
proc link::table {budget} {
    set rows [list \
        [list "carrier frequency" [expr {[dict get $budget frequency] / 1e6}] MHz] \
        [list distance [dict get $budget distance] m] \
        [list "path loss" [dict get $budget loss] dB] \
        [list "received power" [dict get $budget received] dBm] \
        [list "insertion loss" [dict get $budget insertion] dB] \
        [list "mismatch loss" [dict get $budget mismatch] dB] \
        [list "link margin" [dict get $budget margin] dB] \
        [list "PIN at the rectifier" [dict get $budget rectifier] dBm] \
        [list "sensitivity needed" [dict get $budget psen] dBm] \
    ]
    if {[dict exists $budget range]} {
        set label [format "range at %.3f dBm" [dict get $budget pin]]
        lappend rows [list $label [dict get $budget range] m]
    }

    # align the columns
    set lines [list [format "%-30s %12s  %s" quantity value unit]]
    foreach row $rows {
        lassign $row quantity value unit
        lappend lines [format "%-30s %12.3f  %s" $quantity $value $unit]
    }
    return [join $lines \n]
}

# Read the command line and print the table
proc link::main {argv} {
    variable known
    set status [catch {
        set options [dict create]
        for {set i 0} {$i < [llength $argv]} {incr i 2} {
            set flag [lindex $argv $i]
            set name [string range $flag 1 end]
            if {[string index $flag 0] ne "-" || $name ni $known} {
                error "link_budget: unknown option '$flag'"
            }
            if {$i + 1 >= [llength $argv]} {
                error "link_budget: option $flag has no value"
            }
            if {[dict exists $options $name]} {
                error "link_budget: option $flag is given twice"
            }
            dict set options $name [lindex $argv $i+1]
        }
        puts [table [budget $options]]
    } message]
    if {$status} {
        puts stderr $message
        return 1
    }
    return 0
}

# Print the table only when run as a script
if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    exit [link::main $::argv]
}
