# Gate-node bleed resistor

namespace eval lustretile {
    # sky130_fd_pr__res_xhigh_po at w 0.35, nominal corner
    # The model narrows the body to an effective width of 0.271 um, so a
    # drawn square is about 2580 ohm, not 2000.  Each head adds
    # 188.2 / (weff + 1.41) ohm.  Magic draws the body 0.16 um shorter
    # than the device length that it extracts.
    variable bleed [dict create \
        width       0.35 \
        sheet       2000.0 \
        head_term   188.2 \
        head_width  1.41 \
        length_loss 0.0592 \
        width_loss  0.056 \
        narrow      0.0672 \
        narrow_from 0.69 \
        extracted   0.16 \
        head        2.16 \
        space       0.21 \
        lmin        0.5 \
    ]
}

# Effective width of the body
proc lustretile::bleed_weff {} {
    variable bleed
    dict with bleed {}
    return [expr {$width - $width_loss - $narrow * max($narrow_from - $width, 0)}]
}

# Resistance of one segment from its device length
proc lustretile::bleed_ohms {l} {
    variable bleed
    dict with bleed {}
    set weff [bleed_weff]
    set heads [expr {2 * $head_term / ($weff + $head_width)}]
    return [expr {$heads + $sheet * ($l - $length_loss) / $weff}]
}

# Device length of one body for r
proc lustretile::bleed_length {r} {
    variable bleed
    set heads [bleed_ohms [dict get $bleed length_loss]]
    return [expr {(double($r) - $heads) * [bleed_weff] / [dict get $bleed sheet] \
        + [dict get $bleed length_loss]}]
}

# Device length that Magic extracts from a bent body
# The body runs up and down in columns the full height of the outline,
# with a head at the free end of the first and the last column.  Magic
# counts each corner square of a bend as half a square, and the drawn
# body 0.16 um short of the device length.
proc lustretile::bleed_extracted {columns high} {
    variable bleed
    dict with bleed {}
    return [expr {$columns * $high - 2 * $head + ($columns - 1) * ($space - $width) + $extracted}]
}

# Outline height that gives a length in so many columns
proc lustretile::bleed_height {l columns} {
    variable bleed
    dict with bleed {}
    return [expr {($l - $extracted + 2 * $head - ($columns - 1) * ($space - $width)) / $columns}]
}

# Column count whose outline is the smallest square
proc lustretile::bleed_columns {r} {
    variable bleed
    dict with bleed {}
    set l [bleed_length $r]
    set best 1
    set side Inf
    for {set n 1} {$n <= 400} {incr n} {
        set high [bleed_height $l $n]
        if {$high < 2 * $head + $lmin} {
            break
        }
        set wide [expr {$n * $width + ($n - 1) * $space}]
        if {max($wide, $high) < $side} {
            set side [expr {max($wide, $high)}]
            set best $n
        }
    }
    return $best
}

# Name a resistance the way SPICE writes it
proc lustretile::bleed_value {r} {
    if {$r >= 1e6} {
        return [tag [expr {$r / 1e6}]]meg
    } elseif {$r >= 1e3} {
        return [tag [expr {$r / 1e3}]]k
    }
    return [tag $r]
}

# Check the parameters of a bleed and size its columns
proc lustretile::bleed_plan {params} {
    variable bleed
    set p [params bleed [dict create name "" r 1e6 columns 0] $params]
    dict with p {}

    # check the resistance and the column count
    if {!($r > 0) || $r > 1e12} {
        error "bleed: resistance r must be over 0 and at most 1e12 ohm, not '$r'"
    }
    if {[dict exists $params columns]} {
        count bleed "column count" $columns
    } else {
        set columns [bleed_columns $r]
    }

    # round the height to the grid
    set head [dict get $bleed head]
    set lmin [dict get $bleed lmin]
    set high [ongrid [bleed_height [bleed_length $r] $columns]]
    if {$high < 2 * $head + $lmin - 1e-9} {
        error "bleed: $r ohm in $columns columns leaves the end columns under the least length $lmin um"
    }
    set l [format %.3f [bleed_extracted $columns $high]]

    if {$name eq ""} {
        set name bleed_[bleed_value $r]
        if {[dict exists $params columns]} {
            append name _c$columns
        }
    }
    return [dict create name $name columns $columns high $high l $l \
        r_ohm [format %.1f [bleed_ohms $l]]]
}

# High-resistance poly bleed, one body bent into columns
# Column i runs the height of the outline at x = i * pitch, and poly
# bridges join neighbouring columns at the top and the bottom in turn.
# The ends P and N are the heads at the free ends of the first and the
# last column.
proc lustretile::bleed {params} {
    variable bleed
    set plan [bleed_plan $params]
    dict with plan {}
    set width [dict get $bleed width]
    set head [dict get $bleed head]
    set pitch [expr {$width + [dict get $bleed space]}]
    set last [expr {($columns - 1) * $pitch}]
    set lasty [expr {$columns % 2 ? $high - $head : 0}]

    begin $name

    # columns and bridges
    # Magic's xhrpoly is the 320 ohm res_high_po; the 2 kOhm body is uhrpoly.
    for {set i 0} {$i < $columns} {incr i} {
        set x [expr {$i * $pitch}]
        set y1 [expr {$i == 0 ? $head : 0}]
        set y2 $high
        if {$i == $columns - 1} {
            if {$columns % 2} {
                set y2 [expr {$high - $head}]
            } else {
                set y1 $head
            }
        }
        rect uhrpoly $x $y1 [expr {$x + $width}] $y2
        if {$i == $columns - 1} {
            continue
        }
        if {$i % 2 == 0} {
            rect uhrpoly $x [expr {$high - $width}] [expr {$x + $pitch + $width}] $high
        } else {
            rect uhrpoly $x 0 [expr {$x + $pitch + $width}] $width
        }
    }

    # heads with metal1
    set edge [expr {($width - [r mcon]) / 2.0}]
    set shapes [dict create \
        P [lmap v [list 0 0 $width $head] {ongrid $v}] \
        N [lmap v [list $last $lasty [expr {$last + $width}] [expr {$lasty + $head}]] {ongrid $v}]]
    dict for {port shape} $shapes {
        lassign $shape x1 y1 x2 y2
        rect xpc $x1 $y1 $x2 $y2
        rect li $x1 $y1 $x2 $y2
        rect mcon [expr {$x1 + $edge}] [expr {$y1 + [r m1_mcon]}] [expr {$x2 - $edge}] [expr {$y2 - [r m1_mcon]}]
        rect m1 $x1 $y1 $x2 $y2
        pin $port m1 $x1 $y1 $x2 $y2
    }

    # clear area that diffusion and other poly must leave
    # The widest is 0.585 um from the resistor to a thick-oxide N+ device.
    set clear 0.585
    set keepout [lmap v [list -$clear -$clear \
        [expr {$last + $width + $clear}] [expr {$high + $clear}]] {ongrid $v}]

    return [finish $name {P N} [dict create \
        device sky130_fd_pr__res_xhigh_po_0p35 w $width l $l columns $columns \
        high $high r_ohm $r_ohm keepout $keepout shapes $shapes]]
}
