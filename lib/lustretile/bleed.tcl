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

# Device length of one segment for its share of r
proc lustretile::bleed_length {r segments} {
    variable bleed
    set share [expr {double($r) / $segments}]

    # heads alone, with no body left
    set heads [bleed_ohms [dict get $bleed length_loss]]
    return [expr {($share - $heads) * [bleed_weff] / [dict get $bleed sheet] \
        + [dict get $bleed length_loss]}]
}

# Segment count whose outline is the smallest square
proc lustretile::bleed_segments {r} {
    variable bleed
    dict with bleed {}
    set best 1
    set side Inf
    for {set n 1} {$n <= 400} {incr n} {
        set body [expr {[bleed_length $r $n] - $extracted}]
        if {$body < $lmin - $extracted} {
            break
        }
        set wide [expr {$n * $width + ($n - 1) * $space}]
        set high [expr {$body + 2 * $head}]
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

# Check the parameters of a bleed and size its segments
proc lustretile::bleed_plan {params} {
    variable bleed
    set p [params bleed [dict create name "" r 1e6 segments 0] $params]
    dict with p {}

    # check the resistance and the segment count
    if {!($r > 0) || $r > 1e12} {
        error "bleed: resistance r must be over 0 and at most 1e12 ohm, not '$r'"
    }
    if {[dict exists $params segments]} {
        count bleed "segment count" $segments
    } else {
        set segments [bleed_segments $r]
    }

    # round each body to the grid
    set extracted [dict get $bleed extracted]
    set body [ongrid [expr {[bleed_length $r $segments] - $extracted}]]
    set lmin [dict get $bleed lmin]
    if {$body + $extracted < $lmin - 1e-9} {
        error "bleed: $r ohm in $segments segments gives segments under the least length $lmin um"
    }
    set l [format %.3f [expr {$body + $extracted}]]

    if {$name eq ""} {
        set name bleed_[bleed_value $r]
        if {[dict exists $params segments]} {
            append name _s$segments
        }
    }
    return [dict create name $name segments $segments body $body l $l \
        r_ohm [format %.1f [expr {$segments * [bleed_ohms $l]}]]]
}

# High-resistance poly bleed in straight segments joined by li
# Segment i runs upward at x = i * pitch.  Its heads are the 2.16 um
# contacts at each end, and li straps join neighbouring heads at the
# top and the bottom in turn, so the ends P and N are the first and the
# last segment's free heads.
proc lustretile::bleed {params} {
    variable bleed
    set plan [bleed_plan $params]
    dict with plan {}
    set width [dict get $bleed width]
    set head [dict get $bleed head]

    begin $name
    set pitch [expr {$width + [dict get $bleed space]}]
    set top [expr {$head + $body}]
    set high [expr {$top + $head}]

    # segments with their heads
    # Magic's xhrpoly is the 320 ohm res_high_po; the 2 kOhm body is uhrpoly.
    for {set i 0} {$i < $segments} {incr i} {
        set x [expr {$i * $pitch}]
        rect uhrpoly $x $head [expr {$x + $width}] $top
        rect xpc $x 0 [expr {$x + $width}] $head
        rect xpc $x $top [expr {$x + $width}] $high
        rect li $x 0 [expr {$x + $width}] $head
        rect li $x $top [expr {$x + $width}] $high
    }

    # straps alternately at the top and the bottom
    for {set i 0} {$i < $segments - 1} {incr i} {
        set x [expr {$i * $pitch}]
        if {$i % 2 == 0} {
            rect li $x $top [expr {$x + $pitch + $width}] $high
        } else {
            rect li $x 0 [expr {$x + $pitch + $width}] $head
        }
    }

    # metal1 over the two free heads
    set edge [expr {($width - [r mcon]) / 2.0}]
    set last [expr {($segments - 1) * $pitch}]
    set lasty [expr {$segments % 2 ? $top : 0}]
    set shapes [dict create \
        P [lmap v [list 0 0 $width $head] {ongrid $v}] \
        N [lmap v [list $last $lasty [expr {$last + $width}] [expr {$lasty + $head}]] {ongrid $v}]]
    dict for {port shape} $shapes {
        lassign $shape x1 y1 x2 y2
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
        device sky130_fd_pr__res_xhigh_po_0p35 w $width \
        l [format %.3f [expr {$segments * $l}]] segments $segments \
        segment_l $l body_l $body r_ohm $r_ohm \
        keepout $keepout shapes $shapes]]
}
