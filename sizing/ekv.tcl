# EKV channel model for the stage sizing

namespace eval ekv {}

# Thermal voltage at a temperature in C
proc ekv::thermal {temp} {
    return [expr {8.617333e-5 * ($temp + 273.15)}]
}

# Forward or reverse charge term, ln(1 + e^x) without overflow
proc ekv::charge {x} {
    if {$x > 40.0} {
        return $x
    }
    if {$x < -40.0} {
        return [expr {exp($x)}]
    }
    return [expr {log(1.0 + exp($x))}]
}

# Channel current from drain to source of an NMOS, voltages from its body
# The parameters are {vt0 n is theta lambda ut}.  A PMOS takes the
# negated voltages and gives the negated current.
proc ekv::channel {params vg vd vs} {
    lassign $params vt0 n is theta lambda ut
    set pinch [expr {($vg - $vt0) / $n}]
    set x [expr {($pinch - $vs) / (2.0 * $ut)}]
    set forward [expr {$x > 40.0 ? $x : ($x < -40.0 ? exp($x) : log(1.0 + exp($x)))}]
    set x [expr {($pinch - $vd) / (2.0 * $ut)}]
    set reverse [expr {$x > 40.0 ? $x : ($x < -40.0 ? exp($x) : log(1.0 + exp($x)))}]
    set drive [expr {$forward > $reverse ? $forward : $reverse}]
    return [expr {$is * ($forward * $forward - $reverse * $reverse) \
        * (1.0 + $lambda * abs($vd - $vs)) / (1.0 + $theta * 2.0 * $ut * $drive)}]
}

# Parameter list of a fitted channel at a temperature
proc ekv::params {channel temp} {
    return [list [dict get $channel vt0] [dict get $channel n] [dict get $channel is] \
        [dict get $channel theta] [dict get $channel lambda] [thermal $temp]]
}
