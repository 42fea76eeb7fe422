# lustretile common drawing helpers

namespace eval lustretile {
    variable outdir build/gds
    variable magdir build/mag

    # least dimensions in um, thick-oxide rules where they differ
    variable rule [dict create \
        licon        0.17 \
        licon_gate   0.055 \
        diff_licon   0.06 \
        mcon         0.17 \
        m1_space     0.14 \
        poly_endcap  0.13 \
        poly_licon   0.05 \
        poly_licon_end 0.08 \
        li_licon_end 0.08 \
        m1_mcon      0.03 \
        m1_mcon_end  0.06 \
        mv_diff_tap  0.37 \
        mv_diff_ntap 0.27 \
        mv_pdiff_ptap 0.76 \
        mv_well_enclose 0.33 \
        ptap_nwell   0.13 \
        dnwell_outside 0.4 \
        dnwell_inside 1.03 \
        via1         0.26 \
        via1_end     0.03 \
    ]
}

# Look up a rule
proc lustretile::r {name} {
    variable rule
    return [dict get $rule $name]
}

# Round to the manufacturing grid
proc lustretile::ongrid {value} {
    set steps [expr {round($value / 0.005)}]
    return [format %.3f [expr {$steps * 0.005}]]
}

# Paint one rectangle in um
proc lustretile::rect {layer x1 y1 x2 y2} {
    foreach v {x1 y1 x2 y2} {
        set $v [ongrid [set $v]]
    }
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Place a label on a layer over a rectangle in um
proc lustretile::pin {name layer x1 y1 x2 y2} {
    foreach v {x1 y1 x2 y2} {
        set $v [ongrid [set $v]]
    }
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# Draw a via1 with its lower-left corner at (x,y)
# Each metal overhangs the via on the axis given, x or y.
proc lustretile::via1 {x y m1axis m2axis} {
    set size [r via1]
    set end [r via1_end]
    set x2 [expr {$x + $size}]
    set y2 [expr {$y + $size}]
    foreach layer {m1 m2} axis [list $m1axis $m2axis] {
        if {$axis eq "x"} {
            rect $layer [expr {$x - $end}] $y [expr {$x2 + $end}] $y2
        } else {
            rect $layer $x [expr {$y - $end}] $x2 [expr {$y2 + $end}]
        }
    }
    rect via1 $x $y $x2 $y2
}

# Check a parameter dict against the keys a procedure knows
proc lustretile::params {proc defaults given} {
    dict for {key value} $given {
        if {![dict exists $defaults $key]} {
            error "$proc: unknown parameter '$key'"
        }
    }
    set merged [dict merge $defaults $given]
    dict for {key value} $merged {
        if {$key ne "name" && $key ne "device" && ![string is double -strict $value]} {
            error "$proc: parameter '$key' is not a number: '$value'"
        }
    }
    return $merged
}

# Fail unless a value is at least a limit
proc lustretile::atleast {proc what value limit} {
    if {$value < $limit - 1e-9} {
        error "$proc: $what $value is under the least allowed $limit"
    }
}

# Fail unless a value is a whole number of at least one
proc lustretile::count {proc what value} {
    if {![string is integer -strict $value] || $value < 1} {
        error "$proc: $what must be a whole number of at least 1, not '$value'"
    }
}

# Format a size for a cell name
proc lustretile::tag {value} {
    return [string map {. p} [format %g $value]]
}

# Open a fresh cell for drawing
# A cell of the same name left in memory or on the search path from an
# earlier build would keep its old subcells, so it is deleted first.
# So are the cells that use it: a cell redrawn while an old parent still
# holds it was written to GDS without its poly resistor implant.
proc lustretile::begin {name} {
    variable magdir
    file mkdir $magdir
    addpath [file normalize $magdir]
    load lustretile_scratch -silent
    forget $name
    file delete [file join $magdir $name.mag]
    cellname create $name
    load $name -silent
}

# Delete a cell from memory with every cell that uses it
proc lustretile::forget {name} {
    if {[cellname list exists $name] eq "0"} {
        return
    }
    foreach parent [cellname list parents $name] {
        if {$parent ne $name} {
            forget $parent
        }
    }
    cellname delete $name -noprompt
}

# List a cell and every cell under it
proc lustretile::descendants {name} {
    set cells [list $name]
    # Magic lists a cell with no children as 0
    foreach child [cellname list children $name] {
        if {$child eq "0" || $child eq $name} {
            continue
        }
        foreach cell [descendants $child] {
            if {$cell ni $cells} {
                lappend cells $cell
            }
        }
    }
    return $cells
}

# Write the open cell to GDS and return its record
proc lustretile::finish {name ports {extra {}}} {
    variable outdir
    variable magdir
    file mkdir $outdir $magdir

    select top cell
    set path [file join $outdir $name.gds]
    gds nodatestamp yes
    gds write $path
    gds::clear_dates $path
    cellname filepath $name [file normalize $magdir]
    save

    # read the written cells back from disk
    # Magic drops the implants that it grows on output (URPM of a poly
    # resistor, HVNTM of a native NMOS) from the third GDS write of a cell
    # that it holds in memory.  A cell freshly read keeps them.
    foreach cell [descendants $name] {
        flush $cell
    }

    set bbox [gds_bbox $path $name]
    lassign $bbox x1 y1 x2 y2
    set area [format %.4f [expr {($x2 - $x1) * ($y2 - $y1)}]]
    return [dict merge [dict create name $name ports $ports gds $path \
        bbox $bbox area_um2 $area] $extra]
}
