# Rectifier chain

namespace eval lustretile {
    variable rule

    # separate bottom plates, as Magic's 1.34 um from a capm to unrelated
    # metal3 less the plate's enclosure
    dict set rule plate_gap 1.2
    dict set rule dnwell_space 6.3

    # width of the RF tracks to the limiter
    dict set rule rf_wire 0.5
}

# Size the hold column for the least bounding box
# Every array keeps one free slot for its via stack, and the limiter must
# fit under the lowest one.
proc lustretile::chain_columns {stages hold load width height least} {
    set best {}
    set most [expr {max([dict get $hold units], [dict get $load units]) + 1}]
    for {set columns 1} {$columns <= $most} {incr columns} {
        set plans [lmap sizes [list $hold $load] {
            if {[catch {mimarray_plan chain [dict merge $sizes [dict create columns $columns pad 1]]} plan]} {
                continue
            }
            set plan
        }]
        if {[llength $plans] < 2} {
            continue
        }
        lassign $plans first last
        set across [expr {max([dict get $first width], [dict get $last width])}]
        if {$across < $least} {
            continue
        }
        set tall [expr {($stages - 1) * ([dict get $first height] + [r plate_gap]) + [dict get $last height]}]
        set area [expr {($width + [r plate_gap] + $across) * max($height, $tall)}]
        if {$best eq "" || $area < [lindex $best 1] - 1e-6} {
            set best [list $columns $area]
        }
    }
    if {$best eq ""} {
        error "chain: no hold column holds the limiter"
    }
    return [lindex $best 0]
}

# Draw an N-stage rectifier with its hold capacitors, CL and limiter
# The stages stack upward from the RF pins, each on the ports of the one
# under it, so a(k) meets P(k+1), b(k) meets N(k+1) and hi(k) meets
# lo(k+1) in the gap between them.  The hold arrays stack in a column
# to the right, bottom plate on the lower rail, and each rail runs out
# to them in metal1 along its gap.  The limiter lies on the substrate
# under the lowest hold array, in a p+ ring on VSS, with its RF tracks
# in metal2 along the bottom edge.
proc lustretile::chain {params} {
    lassign [tile_style chain $params] name style
    set stages [stage_count chain $params]
    variable stage_parts
    set parts [tile_params chain [concat [dict get $stage_parts $style] hold load limiter] \
        [dict remove $params style stages]]

    # build the stage and the limiter
    set stageparams [dict create style $style name [expr {$style eq "dfb" ? "stage" : "stage_base"}]]
    foreach part [dict get $stage_parts $style] {
        dict set stageparams $part [dict get $parts $part]
    }
    set stage [stage $stageparams]
    set limiter [limiter [dict merge [dict get $parts limiter] {name limiter}]]
    lassign [dict get $stage bbox] sx1 sy1 sx2 sy2
    set high [expr {$sy2 - $sy1}]

    # keep the deep n-wells of stacked stages apart
    lassign [dict get $stage dnwell] dx1 dy1 dx2 dy2
    set pitch [expr {max($high + [r plate_gap], $dy2 - $dy1 + [r dnwell_space])}]
    set gap [expr {$pitch - $high}]

    # size the hold column
    set keep [expr {max([r ptap_nwell], [r mv_pdiff_ptap] - [r mv_well_enclose])}]
    set ring 0.29
    lassign [dict get $limiter well] lx1 ly1 lx2 ly2
    set guard [expr {$keep + $ring}]
    set band [expr {2 * [r rf_wire] + [r m2_space]}]
    set column [expr {$band + $stages * $pitch - $gap + [r via1]}]
    set columns [chain_columns $stages [dict get $parts hold] [dict get $parts load] \
        [expr {$sx2 - $sx1}] $column [expr {$lx2 - $lx1 + 2 * $guard}]]
    set hold [mimarray [dict merge [dict get $parts hold] [dict create columns $columns pad 1]]]
    set load [mimarray [dict merge [dict get $parts load] [dict create columns $columns pad 1]]]

    begin $name
    set via [r via1]
    set end [r via1_end]

    # stack the stages over the RF band
    set placed {}
    for {set k 1} {$k <= $stages} {incr k} {
        lappend placed [place $stage 0 [expr {$band + ($k - 1) * $pitch - $sy1}] 0 S$k]
    }
    set ctop [expr {$band + $stages * $pitch - $gap}]

    # join each stage to the next across the gap
    set ports [dict get $stage shapes]
    set rails {}
    for {set k 1} {$k < $stages} {incr k} {
        set below [lindex $placed [expr {$k - 1}]]
        set above [lindex $placed $k]
        foreach {from to} {a P b N hi lo VSS VSS} {
            lassign [moved $below [dict get $ports $from]] x1 - x2 y1
            lassign [moved $above [dict get $ports $to]] - y2
            rect [expr {$from in {a b} ? "m2" : "m1"}] $x1 $y1 $x2 $y2
        }
        lappend rails [expr {$y1 + ($y2 - $y1) / 2.0}]
    }
    lappend rails [expr {$ctop + $via / 2.0}]

    # stack the hold arrays beside them, CL on top
    set hx [expr {$sx2 + [r plate_gap] + [r capm_m3]}]
    set arrays {}
    set y [r capm_landing]
    for {set k 1} {$k <= $stages} {incr k} {
        set array [expr {$k < $stages ? $hold : $load}]
        set id [expr {$k < $stages ? "CH$k" : "CL"}]
        lappend arrays [list [place $array $hx $y 0 $id] $array]
        set y [expr {$y + [dict get $array plan height] + [r plate_gap]}]
    }

    # run each rail out to its array's pad and the next array's landing
    # Rails run in metal1 along their gaps and turn down in metal2 over
    # one column through the hold arrays.
    set spans {}
    for {set k 1} {$k <= $stages} {incr k} {
        lassign [lindex $arrays [expr {$k - 1}]] placement array
        lassign [moved $placement [dict get $array shapes pad]] px1 py1 px2 py2
        set ry [lindex $rails [expr {$k - 1}]]
        set xr [expr {($px1 + $px2 - $via) / 2.0}]
        rect m1 [expr {-$via / 2.0}] [expr {$ry - $via / 2.0}] [expr {$xr + $via + $end}] [expr {$ry + $via / 2.0}]
        via1 $xr [expr {$ry - $via / 2.0}] x y
        set low [expr {min($py1, $ry - $via / 2.0 - $end)}]
        set top [expr {max($py2, $ry + $via / 2.0 + $end)}]
        if {$k < $stages} {
            lassign [lindex $arrays $k] next nextarray
            set strip [expr {[lindex [moved $next [dict get $nextarray shapes B]] 1] + [r via2_m3]}]
            landing [expr {($px1 + $px2) / 2.0}] $strip
            set top [expr {max($top, $strip + [r via2])}]
        }
        lappend spans [list $low $top]
        rect m2 $px1 $low $px2 $top
    }
    set vout [list [expr {-$via / 2.0}] $ctop [expr {$xr + $via + $end}] [expr {$ctop + $via}]]
    foreach lower [lrange $spans 0 end-1] upper [lrange $spans 1 end] {
        if {[lindex $upper 0] - [lindex $lower 1] < [r m2_space]} {
            error "$name: the rail risers $lower and $upper overlap"
        }
    }

    # place the limiter upside down under CH1, in its own p+ ring on VSS
    # Its RF straps then face the band, and its n+ ring's closed side
    # faces up to hi1.
    set ringbottom [expr {$band - 0.03}]
    set lx [expr {$hx - [r capm_m3] + $guard + $lx2}]
    set ly [expr {$ringbottom + $guard + $ly2}]
    set lim [place $limiter $lx $ly 180 LIM]
    lassign [moved $lim [dict get $limiter well]] wx1 wy1 wx2 wy2
    ring_draw_at p [expr {$wx1 - $keep}] [expr {$wy1 - $keep}] [expr {$wx2 + $keep}] [expr {$wy2 + $keep}] $ring
    set deep [r dnwell_outside]
    set space [expr {$wx1 + $deep - [lindex [moved [lindex $placed 0] [dict get $stage dnwell]] 2]}]
    if {$space < [r dnwell_space]} {
        error "$name: the limiter's deep n-well is $space um from stage 1's"
    }

    # tie the limiter's HI to hi1's riser
    lassign [moved $lim [dict get $limiter shapes HI]] tx1 ty1 tx2 ty2
    lassign [lindex $arrays 0] lowest lowestarray
    lassign [moved $lowest [dict get $lowestarray shapes pad]] px1 - px2
    set x [ongrid [expr {($tx1 + $tx2 - $via) / 2.0}]]
    via1 $x [expr {$ty2 - $via - $end}] y x
    set level [expr {$wy2 + $keep + $ring + [r m2_space]}]
    rect m2 $x [expr {$ty2 - $via - $end}] [expr {$x + $via}] [expr {$level + $via}]
    rect m2 $x $level $px2 [expr {$level + $via}]
    rect m2 $px1 $level $px2 [lindex $spans 0 0]

    # run the RF pins down through the band and out to the limiter
    # The bottom plates of stage 1 reach the bottom edge as the pins, and
    # the P and N landings drop to the two tracks.
    set first [lindex $placed 0]
    set straps [dict get $limiter straps]
    set pins {}
    foreach port {P N} net {RFP RFN} track [list 0 [expr {[r rf_wire] + [r m2_space]}]] {
        lassign [moved $first [dict get $ports $port]] x1 y1 x2 y2
        set half [expr {[r via2] / 2.0 + [r via2_m2_end]}]
        set x1 [expr {($x1 + $x2) / 2.0 - $half}]
        rect m2 $x1 $track [expr {$x1 + 2 * $half}] $y2
        lassign [moved $lim [dict get $straps $net]] ex1 ey1 ex2 ey2
        rect m2 $ex1 $track $ex2 $ey2
        rect m2 $x1 $track $ex2 [expr {$track + [r rf_wire]}]
        set side [expr {$port eq "P" ? -1 : 1}]
        set plate [list [expr {$side < 0 ? $sx1 : [r capm_m3_other] + [r pad_width] / 2.0}] 0 \
            [expr {$side < 0 ? -[r capm_m3_other] - [r pad_width] / 2.0 : $sx2}] $band]
        rect m3 {*}$plate
        dict set pins $net $plate
    }

    # tie VSS along the band to the stage spines, lo of stage 1, the
    # limiter's ring and CH1's bottom plate
    lassign [moved $lowest [dict get $lowestarray shapes B]] bx1 by1 bx2
    set strip [expr {$by1 + [r via2_m3]}]
    set x [expr {$bx2 - [r via2] / 2.0 - [r via2_m2_end] - [r m2_space]}]
    landing $x $strip
    set tie [expr {$x - [r via2] / 2.0 - [r via2_m2_end] - 0.5}]
    rect m2 $tie $strip $x [expr {$strip + [r via2]}]
    via1 [expr {$tie + $end}] $strip x x
    set vss [list $sx1 0 [expr {$x + [r via2] / 2.0}] $band]
    rect m1 {*}$vss
    dict set pins VSS $vss

    dict set pins VOUT $vout

    # label the ports
    dict for {port shape} $pins {
        pin $port [expr {$port in {RFP RFN} ? "m3" : "m1"}] {*}$shape
    }
    return [finish $name {RFP RFN VOUT VSS} [dict create shapes $pins style $style stages $stages \
        columns $columns parts [list $stage $hold $load $limiter]]]
}
