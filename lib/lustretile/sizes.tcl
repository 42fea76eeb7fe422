# Size plans shared by the layout and the schematic

namespace eval lustretile {
    # cap_mim_m3_1 at the nominal corner: 2 fF/um2 over the capm grown
    # by 0.15 um on each side
    variable mim_model [dict create area_ff 2.0 grow 0.15]

    variable stage_counts {2 6}
}

# Split a MiM capacitor into equal square units
# The side is rounded to the grid, so the total lands within about 0.2%
# of the value asked for.
proc lustretile::mim_plan {what params} {
    variable mim_model
    foreach key {c_pf units} {
        if {![dict exists $params $key]} {
            error "$what: no '$key' in the capacitor sizes '$params'"
        }
    }
    set c_pf [dict get $params c_pf]
    set units [dict get $params units]
    if {![string is double -strict $c_pf] || !($c_pf > 0)} {
        error "$what: capacitance c_pf must be a number over 0, not '$c_pf'"
    }
    count $what "unit count" $units

    dict with mim_model {}
    set share [expr {$c_pf * 1000.0 / $units}]
    set side [ongrid [expr {sqrt($share / $area_ff) - $grow}]]
    atleast $what "unit side" $side [r capm_width]
    set unit_ff [expr {$area_ff * ($side + $grow) ** 2}]
    return [dict create units $units side $side unit_ff $unit_ff \
        c_pf [expr {$units * $unit_ff / 1000.0}]]
}

# Junction areas of a finger, split evenly over its gates
# Sources are the even diffusion columns and drains the odd ones, as
# drawn.  An end column holds the contact and its enclosure, an inner
# one the contact and its gate spacing on both sides.
proc lustretile::mos_junctions {w l nf} {
    set inner [expr {[r licon] + 2 * [r licon_gate]}]
    set end [expr {[r diff_licon] + [r licon] + [r licon_gate]}]
    set source 0.0
    set drain 0.0
    set sperim 0.0
    set dperim 0.0
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$i == 0 || $i == $nf ? $end : $inner}]
        if {$i % 2 == 0} {
            set source [expr {$source + $x * $w}]
            set sperim [expr {$sperim + 2 * ($x + $w)}]
        } else {
            set drain [expr {$drain + $x * $w}]
            set dperim [expr {$dperim + 2 * ($x + $w)}]
        }
    }
    return [dict create \
        as [expr {$source / $nf}] ad [expr {$drain / $nf}] \
        ps [expr {$sperim / $nf}] pd [expr {$dperim / $nf}]]
}

# Check the stage count of a size dict
proc lustretile::stage_count {what sizes} {
    variable stage_counts
    lassign $stage_counts least most
    if {![dict exists $sizes stages]} {
        error "$what: the size dict gives no stage count"
    }
    set stages [dict get $sizes stages]
    if {![string is integer -strict $stages] || $stages < $least || $stages > $most} {
        error "$what: stage count must be a whole number from $least to $most, not '$stages'"
    }
    return $stages
}
