# Tiled cells of the rectifier

namespace eval lustretile {
    variable rule

    # metal2 wires between tiles
    dict set rule m2_width 0.26
    dict set rule poly_space 0.21

    # parts of a stage in each style
    variable stage_parts [dict create \
        dfb {switch_n switch_p diode couple bias bleed} \
        base {switch_n switch_p couple}]

    # Magic grows HVNTM 0.185 um round MV n-diffusion and bridges gaps
    # under 0.7 um.  Between two native fingers in different cells it
    # paints the bridge in the parent, where the native device's block
    # does not reach, and leaves a sliver that fails hvntm.1.
    dict set rule nvt_space 1.07
}

# Place a cell's instance with its origin at (x,y)
# orient is one of 0, v (upside down), h (sideways) and 180, as in getcell.
proc lustretile::place {record x y orient id} {
    set x [ongrid $x]
    set y [ongrid $y]
    box values ${x}um ${y}um ${x}um ${y}um
    if {$orient eq "0"} {
        getcell [dict get $record name] child 0 0
    } else {
        getcell [dict get $record name] $orient child 0 0
    }
    identify $id
    return [dict create x $x y $y orient $orient]
}

# Move a rectangle of a placed cell into the parent's coordinates
proc lustretile::moved {placement shape} {
    dict with placement {}
    lassign $shape x1 y1 x2 y2
    switch -- $orient {
        0 {set points [list $x1 $y1 $x2 $y2]}
        v {set points [list $x1 [expr {-$y1}] $x2 [expr {-$y2}]]}
        h {set points [list [expr {-$x1}] $y1 [expr {-$x2}] $y2]}
        180 {set points [list [expr {-$x1}] [expr {-$y1}] [expr {-$x2}] [expr {-$y2}]]}
        default {error "moved: unknown orientation '$orient'"}
    }
    lassign $points a b c d
    return [lmap v [list [expr {min($a, $c) + $x}] [expr {min($b, $d) + $y}] \
        [expr {max($a, $c) + $x}] [expr {max($b, $d) + $y}]] {ongrid $v}]
}

# Check the part sizes of a tile against the parts it knows
# Each part is checked by the plan of the cell that draws it, so that a
# bad size is refused before any file is written.
proc lustretile::tile_params {proc parts params} {
    set given [dict remove $params name]
    dict for {key value} $given {
        if {$key ni $parts} {
            error "$proc: unknown part '$key'"
        }
    }
    foreach part $parts {
        if {![dict exists $given $part]} {
            error "$proc: no sizes for part '$part'"
        }
        set sizes [dict get $given $part]
        if {[llength $sizes] % 2} {
            error "$proc: sizes of part $part are not a list of keys and values: '$sizes'"
        }
        switch -- $part {
            switch_n {finger_plan "$proc $part" nfet_05v0_nvt nsw $sizes}
            switch_p {finger_plan "$proc $part" pfet_g5v0d10v5 psw $sizes}
            diode {finger_plan "$proc $part" pfet_g5v0d10v5 dfb [dict merge {w 1.0} $sizes]}
            couple - bias {mimarray_plan "$proc $part" [dict merge $sizes {columns 2}]}
            hold - load {mim_plan "$proc $part" $sizes}
            limiter {limiter_plan "$proc limiter" $sizes}
            bleed {
                if {![dict exists $sizes r_ohm] || [dict size $sizes] != 1} {
                    error "$proc: the bleed sizes must be r_ohm alone, not '$sizes'"
                }
                bleed_plan [dict create r [dict get $sizes r_ohm]]
            }
        }
    }
    return $given
}

# Take a tile's name and style from its parameters
proc lustretile::tile_style {proc params} {
    set name $proc
    if {[dict exists $params name]} {
        set name [dict get $params name]
    }
    set style dfb
    if {[dict exists $params style]} {
        set style [dict get $params style]
    }
    if {$style ni {dfb base}} {
        error "$proc: unknown style '$style'"
    }
    return [list $name $style]
}

# Cross-coupled pair with its bias diodes in one deep n-well
# The NMOS switches sit in the isolated p-well, MN1 upside down under
# MN2 so that their source buses face each other.  The PMOS switches
# flank it in the n-well, each with its diode upside down on top, gate
# bar over gate bar.  Two metal2 lines run up over the NMOS, a on the
# left and b on the right, so the cross-coupling needs no crossing.  In
# the baseline style there are no diodes, and g1 and g2 are the PMOS
# gates, which the stage ties to b and a.
proc lustretile::pair {params} {
    lassign [tile_style pair $params] name style
    set known [dict create dfb {switch_n switch_p diode} base {switch_n switch_p}]
    set parts [tile_params pair [dict get $known $style] [dict remove $params style]]
    set mn [nsw [dict get $parts switch_n]]
    set mp [psw [dict get $parts switch_p]]
    set cells [list $mn $mp]
    if {$style eq "dfb"} {
        set diode [dfb [dict get $parts diode]]
        lappend cells $diode
    }

    begin $name
    set ring 0.29
    set via [r via1]
    set end [r via1_end]

    # stack the NMOS source to source
    set mn1 [place $mn 0 0 v MN1]
    set mn2 [place $mn 0 [r nvt_space] 0 MN2]
    lassign [dict get $mn keepout] kx1 ky1 kx2 ky2
    set clear [list $kx1 [expr {-$ky2}] $kx2 [expr {[dict get $mn2 y] + $ky2}]]
    set lo [ring_draw_at p {*}$clear $ring]

    # join both source buses to the p+ ring
    set lower [moved $mn1 [dict get $mn shapes S]]
    set upper [moved $mn2 [dict get $mn shapes S]]
    rect m1 [expr {$kx1 - 0.06}] [lindex $lower 1] [expr {$kx2 + 0.06}] [lindex $upper 3]
    set hole [lmap v $clear sign {-1 -1 1 1} {expr {$v + $sign * ($ring + [r ptap_nwell])}}]

    # tie a and b over the NMOS
    # A gate contact's metal1 is grown away from its drain bus to hold a
    # via.
    set nwidth [lindex [dict get $mn shapes D] 2]
    set centre [expr {$nwidth / 2.0}]
    set offset [expr {$centre - [lindex [dict get $mn shapes G] 0] - $end - $via}]
    set lines [dict create a [expr {$centre - $offset}] b [expr {$centre + $offset - $via}]]
    set gates [dict create a $mn2 b $mn1]
    set drains [dict create a $mn1 b $mn2]
    dict for {net x} $lines {
        lassign [moved [dict get $drains $net] [dict get $mn shapes D]] dx1 dy1 dx2 dy2
        via1 $x $dy1 x y
        set gate [moved [dict get $gates $net] [dict get $mn shapes G]]
        lassign $gate gx1 gy1 gx2 gy2
        if {[dict get $gates $net orient] eq "v"} {
            set gy1 [expr {$gy2 - $via}]
        } else {
            set gy2 [expr {$gy1 + $via}]
        }
        rect m1 $gx1 $gy1 $gx2 $gy2
        via1 $x $gy1 x y
        dict set lines $net [list $x [expr {min($dy1, $gy1) - $end}] [expr {max($dy2, $gy2) + $end}]]
    }

    # place the PMOS columns clear of the p+ ring
    # The two gate bars of a column keep the poly space, and metal1
    # joins their contacts.  Without diodes, a via sits on each gate
    # contact, its metal1 grown up from the contact's lower edge.
    set pwidth [lindex [dict get $mp shapes D] 2]
    set space [r mv_pdiff_ptap]
    set left [expr {$kx1 - $ring - $space - $pwidth}]
    set right [expr {$kx2 + $ring + $space + $pwidth}]
    if {$style eq "dfb"} {
        set rise [expr {[lindex [dict get $mp bar] 3] + [r poly_space] + [lindex [dict get $diode bar] 3]}]
    } else {
        set lift [expr {[lindex [dict get $mp gate] 1] + $end + $via + $end + [r m1_space]}]
        set rise [expr {max($lift, [lindex [dict get $mp keepout] 3]) - [r mv_diff_ntap]}]
    }
    # The source buses meet the n+ ring's lower side, which must also
    # keep the p-well 1.03 um inside the deep n-well.  That well edge is
    # overlapped 0.4 um by the n-well.
    set gap [r mv_diff_ntap]
    set margin [expr {$ring + [r mv_well_enclose]}]
    set reach [expr {[r dnwell_outside] + [r dnwell_inside] - $margin}]
    set middle [expr {([lindex $clear 1] + [lindex $clear 3]) / 2.0}]
    set floor [ongrid [expr {min($middle - $rise / 2.0, [lindex $hole 1] - $reach + $gap)}]]
    set mp1 [place $mp $left $floor 0 MP1]
    set mp2 [place $mp $right $floor h MP2]
    set tops [dict create]
    if {$style eq "dfb"} {
        set d1 [place $diode $left [expr {$floor + $rise}] v D1]
        set d2 [place $diode $right [expr {$floor + $rise}] 180 D2]
        foreach switch [list $mp1 $mp2] cell [list $d1 $d2] net {g1 g2} {
            lassign [moved $switch [dict get $mp gate]] sx1 sy1 sx2 sy2
            lassign [moved $cell [dict get $diode gate]] dx1 dy1 dx2 dy2
            rect m1 [expr {max($sx1, $dx1)}] $sy2 [expr {min($sx2, $dx2)}] $dy1
            lassign [moved $cell [dict get $diode shapes D]] dx1 dy1 dx2 dy2
            set x [expr {$net eq "g1" ? $dx2 - $end - $via : $dx1 + $end}]
            via1 $x $dy1 x y
            dict set tops $net [list $x $dy1]
        }
    } else {
        foreach switch [list $mp1 $mp2] net {g1 g2} {
            lassign [moved $switch [dict get $mp gate]] sx1 sy1 sx2 sy2
            set x [ongrid [expr {($sx1 + $sx2 - $via) / 2.0}]]
            via1 $x [expr {$sy1 + $end}] y x
            dict set tops $net [list $x [expr {$sy1 + $end}]]
        }
    }

    # n+ ring, n-well and deep n-well round both columns and the p-well
    # lo leaves the p+ ring upward in metal1 and crosses the n+ ring's top.
    set inner [list [expr {$left - $gap}] [expr {$floor - $gap}] [expr {$right + $gap}] \
        [expr {max($floor + $rise + $gap, [lindex $hole 3] + $reach)}]]
    lassign $inner ix1 iy1 ix2 iy2
    set outside [expr {$iy2 + $ring}]
    set stem [list [expr {$centre - $via / 2.0}] [lindex $clear 3] [expr {$centre + $via / 2.0}] $outside]
    set hi [ring_draw_at n {*}$inner $ring {} [list [list top [lindex $stem 0] [lindex $stem 2]]]]
    rect m1 {*}$stem
    set well [list [expr {$ix1 - $margin}] [expr {$iy1 - $margin}] \
        [expr {$ix2 + $margin}] [expr {$iy2 + $margin}]]
    pocket_wells {*}$well $hole

    # tie each PMOS drain to its line and run it out past the n+ ring
    set shapes [dict create lo $stem hi $hi]
    foreach net {a b} switch [list $mp1 $mp2] side {1 -1} {
        lassign [moved $switch [dict get $mp shapes D]] dx1 dy1 dx2 dy2
        set x [expr {$side > 0 ? $dx2 - $end - $via : $dx1 + $end}]
        via1 $x $dy1 x y
        lassign [dict get $lines $net] lx low high
        rect m2 $lx $low [expr {$lx + $via}] [expr {max($high, $dy1 + $via)}]
        set edge [expr {$side > 0 ? $ix1 - $ring : $ix2 + $ring}]
        set shape [list [expr {min($edge, $lx)}] $dy1 [expr {max($edge, $lx + $via)}] [expr {$dy1 + $via}]]
        rect m2 {*}$shape
        dict set shapes $net $shape
    }

    # run g1 and g2 out past the n+ ring
    dict for {net place} $tops {
        lassign $place x y
        set shape [list $x [expr {$y - $end}] [expr {$x + $via}] $outside]
        rect m2 {*}$shape
        dict set shapes $net $shape
    }

    # label the ports
    dict for {port shape} $shapes {
        pin $port [expr {$port in {lo hi} ? "m1" : "m2"}] {*}$shape
    }
    return [finish $name {a b g1 g2 lo hi} [dict create shapes $shapes \
        well $well hole $hole parts $cells]]
}

namespace eval lustretile {
    variable rule

    # capm space within one bottom plate
    dict set rule capm_space 0.84
}

# Check the parameters of a MiM array and size its units
# With a pad, the array keeps the last slot of its top row free for the
# via stack to its top plate.
proc lustretile::mimarray_plan {proc params} {
    set p [params $proc {name "" c_pf 0.8 units 10 columns 2 pad 0} $params]
    dict with p {}
    set plan [mim_plan $proc [dict create c_pf $c_pf units $units]]
    count $proc "column count" $columns
    if {$pad ni {0 1}} {
        error "$proc: pad must be 0 or 1, not '$pad'"
    }
    if {$columns > $units + $pad} {
        error "$proc: $columns columns for $units units"
    }
    if {$name eq ""} {
        set name mimarray_[tag $c_pf]p_u${units}_c$columns
        if {$pad} {
            append name _pad
        }
    }
    set side [dict get $plan side]
    if {$pad} {
        atleast $proc "unit side for a pad" $side \
            [format %g [expr {2 * ([r capm_m3_other] + [r pad_height] / 2.0 - [r capm_space])}]]
    }
    set pitch [expr {$side + [r capm_space]}]
    set rows [expr {($units + $pad + $columns - 1) / $columns}]
    set width [expr {$columns * $pitch - [r capm_space] + 2 * [r capm_m3]}]
    set height [expr {$rows * $pitch - [r capm_space] + [r capm_m3] + [r capm_landing]}]
    return [dict merge $plan [dict create name $name columns $columns pad $pad \
        rows $rows pitch $pitch width $width height $height]]
}

# Array of MiM units wired as one capacitor on one bottom plate
# The units fill rows of columns from the bottom left.  One metal4 sheet
# joins the top plates, and the metal3 bottom plate runs under every
# filled slot with the units' landing strip along its south edge.
proc lustretile::mimarray {params} {
    set plan [mimarray_plan mimarray $params]
    dict with plan {}
    set unit [mim [dict create w $side h $side]]

    begin $name

    # place the units
    set capms {}
    for {set i 0} {$i < $units} {incr i} {
        set x [expr {($i % $columns) * $pitch}]
        set y [expr {($i / $columns) * $pitch}]
        place $unit $x $y 0 C[expr {$i + 1}]
        lappend capms [lmap v [list $x $y [expr {$x + $side}] [expr {$y + $side}]] {ongrid $v}]
    }

    # bottom plate under the full rows and the filled part of the top row
    set edge [r capm_m3]
    set full [expr {$units / $columns}]
    set last [expr {$units % $columns}]
    set across [expr {min($columns, $units) * $pitch - [r capm_space]}]
    set plate [lmap v [list [expr {-$edge}] [expr {-[r capm_landing]}] \
        [expr {$across + $edge}] [expr {max($full, 1) * $pitch - [r capm_space] + $edge}]] {ongrid $v}]
    rect m3 {*}$plate

    # Under a part-filled top row the plate fills the gap below it, so
    # that no bare corner lies between its last unit and the row below.
    if {$last && $full} {
        rect m3 [expr {-$edge}] [lindex $plate 3] [expr {$across + $edge}] [expr {$full * $pitch - $edge}]
        rect m3 [expr {-$edge}] [expr {$full * $pitch - [r capm_space]}] \
            [expr {$last * $pitch - $edge}] [expr {($full + 1) * $pitch - [r capm_space] + $edge}]
    }

    # join the top plates row by row in one metal4 sheet
    # Separate straps fail met4.5a, because each end lies within 0.4 um
    # of a large plate and the two ends are only 0.04 um apart.
    set filled [expr {($units + $columns - 1) / $columns}]
    for {set row 0} {$row < $filled} {incr row} {
        set first [expr {$row * $columns}]
        set final [expr {min($first + $columns, $units) - 1}]
        lassign [lindex $capms $first] x1 y1
        lassign [lindex $capms $final] - - x2 y2
        if {$row > 0} {
            set y1 [expr {$y1 - [r capm_space]}]
        }
        rect m4 $x1 $y1 $x2 $y2
    }

    # stack the vias to the top plate in the slot after the last unit
    # Its strap runs along the top row to the sheet, or down to the row
    # under it where the top row is empty.
    set shapes [dict create]
    if {$pad} {
        set x [ongrid [expr {($units % $columns) * $pitch + $side / 2.0}]]
        set y [ongrid [expr {($rows - 1) * $pitch + $side / 2.0}]]
        padstack $x $y
        set strap [expr {[r pad_strap] / 2.0}]
        lassign [lindex $capms end] ux1 uy1 ux2 uy2
        if {$uy1 > $y - $side} {
            rect m4 $ux2 [expr {$y - $strap}] $x [expr {$y + $strap}]
        } else {
            rect m4 [expr {$x - $strap}] $uy2 [expr {$x + $strap}] $y
        }
        set half [expr {[r via2] / 2.0 + [r via2_m2_end]}]
        dict set shapes pad [lmap v [list [expr {$x - $half}] [expr {$y - [r via2] / 2.0}] \
            [expr {$x + $half}] [expr {$y + [r via2] / 2.0}]] {ongrid $v}]
    }

    # ports on the first unit's top plate and the landing strip
    set top [lindex $capms 0]
    set bottom [list [lindex $plate 0] [lindex $plate 1] [lindex $plate 2] [ongrid [expr {-$edge}]]]
    pin T m4 {*}$top
    pin B m3 {*}$bottom
    dict set shapes T $top
    dict set shapes B $bottom
    return [finish $name {T B} [dict create plan $plan side $side pitch $pitch \
        capms $capms plate $plate shapes $shapes parts [list $unit]]]
}

namespace eval lustretile {
    variable rule

    # stacked via2 and via3 on a metal3 pad, and the capm keepout round it
    dict set rule via2 0.28
    dict set rule via2_m2_end 0.045
    dict set rule via2_m3 0.025
    dict set rule via3 0.32
    dict set rule pad_width 0.40
    dict set rule pad_height 0.62
    dict set rule capm_m3_other 1.34
    dict set rule pad_strap 0.5
}

# Draw a metal2 to metal4 via stack on a metal3 pad centred on (x,y)
proc lustretile::padstack {x y} {
    set half2 [expr {[r via2] / 2.0}]
    set half3 [expr {[r via3] / 2.0}]
    set end [r via2_m2_end]
    rect m3 [expr {$x - [r pad_width] / 2.0}] [expr {$y - [r pad_height] / 2.0}] \
        [expr {$x + [r pad_width] / 2.0}] [expr {$y + [r pad_height] / 2.0}]
    rect m2 [expr {$x - $half2 - $end}] [expr {$y - $half2}] [expr {$x + $half2 + $end}] [expr {$y + $half2}]
    rect via2 [expr {$x - $half2}] [expr {$y - $half2}] [expr {$x + $half2}] [expr {$y + $half2}]
    rect via3 [expr {$x - $half3}] [expr {$y - $half3}] [expr {$x + $half3}] [expr {$y + $half3}]
    rect m4 [expr {$x - $half3 - 0.005}] [expr {$y - $half3 - 0.005}] \
        [expr {$x + $half3 + 0.005}] [expr {$y + $half3 + 0.005}]
}

# Draw a metal2 via2 landing on a bottom plate's strip with its lower
# edge at y, centred on x
proc lustretile::landing {x y} {
    set half [expr {[r via2] / 2.0}]
    set end [r via2_m2_end]
    rect m2 [expr {$x - $half - $end}] $y [expr {$x + $half + $end}] [expr {$y + [r via2]}]
    rect via2 [expr {$x - $half}] $y [expr {$x + $half}] [expr {$y + [r via2]}]
}

# One rail-referenced stage with its capacitors and bleeds
# The pair sits upside down in the middle under two bottom plates, P on
# the left with C1 over C4 and N on the right with C2 over C3, which
# leave a channel down the centre for the top plates' via stacks.  The
# bleeds lie on the substrate under the bias arrays, outside the closed
# p+ ring on VSS that runs round the deep n-well.  The baseline style
# has only C1 and C2, and crosses its PMOS gates over to b and a under
# the pair.
#
# Signals run in metal2 and the rails in metal1, which cross the rings
# where their metal1 is cut.  a and b leave the pair at its sides and
# run up to the top edge over P and N, which leave through the bottom
# edge at the same x, and hi leaves at the top over lo, so that stages
# stack on their ports.  VSS runs up the left edge.
proc lustretile::stage {params} {
    lassign [tile_style stage $params] name style
    variable stage_parts
    set parts [tile_params stage [dict get $stage_parts $style] [dict remove $params style]]
    set pairs [dict create style $style name [expr {$style eq "dfb" ? "pair" : "pair_base"}]]
    foreach part {switch_n switch_p diode} {
        if {[dict exists $parts $part]} {
            dict set pairs $part [dict get $parts $part]
        }
    }
    set pair [pair $pairs]
    set couple [mimarray [dict merge [dict get $parts couple] {columns 2}]]
    set cells [list $pair $couple]
    if {$style eq "dfb"} {
        set bias [mimarray [dict merge [dict get $parts bias] {columns 2}]]
        set bleed [bleed [dict create r [dict get $parts bleed r_ohm]]]
        lappend cells $bias $bleed
        set stack [list $bias C4 C3 $couple C1 C2]
    } else {
        set stack [list $couple C1 C2]
    }

    begin $name
    set ring 0.29
    set via [r via1]
    set end [r via1_end]
    set half [expr {[r capm_m3_other] + [r pad_width] / 2.0}]
    set wire [r m2_width]

    # place the arrays upward from the bottom edge, bias arrays first
    set landing [r capm_landing]
    set arrays [dict create]
    set floor $landing
    foreach {array over under} $stack {
        set width [lindex [lindex [dict get $array capms] end] 2]
        set left [place $array [expr {-$half - $width}] $floor 0 $over]
        set right [place $array [expr {$half + $width}] $floor h $under]
        dict set arrays $over [list $left $array]
        dict set arrays $under [list $right $array]
        set floor [expr {$floor + [lindex [lindex [dict get $array capms] end] 3] + [r capm_space]}]
    }
    set top [expr {$floor - [r capm_space] + [r capm_m3]}]

    # merge each side's arrays into one bottom plate
    set edges {}
    foreach side {left right} {
        set keys [lmap {array over under} $stack {expr {$side eq "left" ? $over : $under}}]
        set plates [lmap key $keys {
            lassign [dict get $arrays $key] placement record
            moved $placement [dict get $record plate]
        }]
        set x1 [tcl::mathfunc::min {*}[lmap plate $plates {lindex $plate 0}]]
        set x2 [tcl::mathfunc::max {*}[lmap plate $plates {lindex $plate 2}]]
        rect m3 $x1 0 $x2 $top
        lappend edges $x1 $x2
    }
    set outer [lindex $edges 0]

    # keep the bottom free for the bleeds or the gate crossing
    # The baseline's tracks sit over the P and N landings: a's track,
    # then b's, then the via where g2 drops under b's track.
    set keep [expr {max([r ptap_nwell], [r mv_pdiff_ptap] - [r mv_well_enclose])}]
    if {$style eq "dfb"} {
        lassign [dict get $bleed bbox] bx1 by1 bx2 by2
        lassign [dict get $bleed keepout] kx1 ky1 kx2 ky2
        set gap [expr {[r m1_space] + $wire / 2.0 + $bx2 - [lindex [dict get $bleed shapes N] 2]}]
        set b1 [place $bleed [expr {-$gap - $bx2}] $by2 v B1]
        set b2 [place $bleed [expr {$gap + $bx2}] $by2 180 B2]
        set above [expr {$by2 - $ky1}]
    } else {
        set tracks [dict create a [expr {[r via2_m3] + [r via2] + [r m2_space]}]]
        dict set tracks b [expr {[dict get $tracks a] + $wire + [r m2_space]}]
        set drop [expr {[dict get $tracks b] + $wire + [r m2_space]}]
        set above [ongrid [expr {$drop + $via + $end + [r m1_space] - $end}]]
    }

    # place the pair upside down over them inside the VSS ring
    lassign [dict get $pair well] wx1 wy1 wx2 wy2
    set centre [expr {[lindex [dict get $pair shapes lo] 0] + $via / 2.0}]
    set pairy [expr {$above + $ring + $keep + $wy2}]
    set middle [place $pair [expr {-$centre}] $pairy v PAIR]
    set well [moved $middle [dict get $pair well]]
    set shapes [dict create]
    foreach port {a b g1 g2 lo hi} {
        dict set shapes $port [moved $middle [dict get $pair shapes $port]]
    }

    # close the VSS ring round the deep n-well, cut where the rails cross
    lassign $well wx1 wy1 wx2 wy2
    set stem [list [expr {-$via / 2.0}] [expr {$via / 2.0}]]
    ring_draw_at p [expr {$wx1 - $keep}] [expr {$wy1 - $keep}] \
        [expr {$wx2 + $keep}] [expr {$wy2 + $keep}] $ring {} \
        [list [list bottom {*}$stem] [list top {*}$stem]]

    # run VSS up the left edge and tie the ring's left side to it
    set vss [list $outer 0 [expr {$outer + $via}] $top]
    rect m1 {*}$vss
    set level [expr {($wy1 + $wy2 - $via) / 2.0}]
    rect m1 $outer $level [expr {$wx1 - $keep - $ring / 2.0}] [expr {$level + $via}]

    # run lo down to the bottom edge
    lassign [dict get $shapes lo] lx1 ly1 lx2 ly2
    rect m1 $lx1 0 $lx2 $ly2
    set lo [list $lx1 0 $lx2 $via]

    # run hi up to the top edge
    lassign [dict get $shapes hi] hx1 hy1 hx2 hy2
    rect m1 [lindex $stem 0] $hy1 [lindex $stem 1] $top
    set hi [list [lindex $stem 0] [expr {$top - $via}] [lindex $stem 1] $top]

    # tie g1 and g2 to their bleeds and to the bias arrays across the channel
    # Each pad's strap must land on its sheet, under the bias arrays' top.
    set pads [dict create]
    set step [expr {2 * $via + [r pad_height]}]
    set reach [dict create a {} b {}]
    if {$style eq "dfb"} {
        lassign [moved $b1 [dict get $bleed shapes N]] nx1 ny1 nx2 ny2
        lassign [moved $b2 [dict get $bleed shapes N]] mx1 my1 mx2 my2
        rect m1 $nx1 $ny1 $mx2 [expr {$ny1 + $via}]
        set sheet [expr {[lindex [dict get $bias capms] end 3] + $landing}]
        set level [expr {min($above - $step, $sheet - [r pad_strap] - $wire / 2.0)}]
        foreach net {g1 g2} cell [list $b1 $b2] array {C3 C4} {
            lassign [dict get $shapes $net] sx1 sy1 sx2 sy2
            lassign [moved $cell [dict get $bleed shapes P]] px1 py1 px2 py2
            set x [expr {($px1 + $px2 - $via) / 2.0}]
            set y [expr {min($level, $py2 - [r via1_end] - $via)}]
            via1 $x $y y x
            rect m2 $sx1 $y $sx2 $sy1
            rect m2 [expr {min($x, 0)}] $y [expr {max($x + $via, 0)}] [expr {$y + $wire}]
            dict set pads $net [list [expr {$y + $wire / 2.0}] $array]
            set level [expr {$y - $step}]
        }
    } else {
        # cross g1 over to b and g2 under it to a
        lassign [dict get $shapes g1] sx1 sy1 sx2 sy2
        rect m2 $sx1 [dict get $tracks b] $sx2 $sy1
        dict set reach b [list $sx1 [dict get $tracks b]]
        lassign [dict get $shapes g2] sx1 sy1 sx2 sy2
        rect m2 $sx1 $drop $sx2 $sy1
        via1 $sx1 $drop y x
        via1 $sx1 [dict get $tracks a] y x
        rect m1 $sx1 [expr {[dict get $tracks a] - $end}] $sx2 [expr {$drop + $via + $end}]
        dict set reach a [list [expr {$sx2 + $end}] [dict get $tracks a]]
    }

    # run a and b out to columns beside the VSS ring, up to the top edge
    # and to their pads over the ring
    set column [expr {[lindex $well 2] + $keep + $ring + [r m2_space] + $wire / 2.0}]
    set level [expr {[lindex $well 3] + $keep + $ring + $step}]
    set ends [dict create]
    foreach net {a b} side {-1 1} array {C1 C2} {
        lassign [dict get $shapes $net] sx1 sy1 sx2 sy2
        set x [expr {$side * $column - $wire / 2.0}]
        rect m2 [expr {min($x, $sx1)}] $sy1 [expr {max($x + $wire, $sx2)}] $sy2
        rect m2 $x $sy1 [expr {$x + $wire}] $top
        if {[dict get $reach $net] ne ""} {
            lassign [dict get $reach $net] tx ty
            rect m2 $x $ty [expr {$x + $wire}] $sy1
            rect m2 [expr {min($x, $tx)}] $ty [expr {max($x + $wire, $tx)}] [expr {$ty + $wire}]
        }
        rect m2 [expr {min($x, 0)}] $level [expr {max($x + $wire, 0)}] [expr {$level + $wire}]
        dict set pads $net [list [expr {$level + $wire / 2.0}] $array]
        dict set ends $net [list $x [expr {$top - $via}] [expr {$x + $wire}] $top]
        set level [expr {$level + $step}]
    }
    if {$level - $step + $wire / 2.0 + [r pad_strap] / 2.0 > $top - [r capm_m3]} {
        error "$name: the pair and its via stacks do not fit under the capacitors"
    }

    # stack the vias and strap each pad to the edge of its array's sheet
    set strap [expr {[r pad_strap] / 2.0}]
    dict for {net place} $pads {
        lassign $place y array
        padstack 0 $y
        set edge [expr {$array in {C1 C4} ? -$half : $half}]
        rect m4 [expr {min($edge, 0)}] [expr {$y - $strap}] [expr {max($edge, 0)}] [expr {$y + $strap}]
    }

    # land P and N on their plates' strips under a and b
    foreach net {a b} port {P N} {
        lassign [dict get $ends $net] ex1 ey1 ex2 ey2
        set x [expr {($ex1 + $ex2) / 2.0}]
        landing $x [r via2_m3]
        dict set ends $port [list $ex1 0 $ex2 [expr {[r via2_m3] + [r via2]}]]
        rect m2 {*}[dict get $ends $port]
    }

    # label the ports
    set ports [dict create P [dict get $ends P] N [dict get $ends N] lo $lo hi $hi \
        a [dict get $ends a] b [dict get $ends b] VSS $vss]
    dict for {port shape} $ports {
        pin $port [expr {$port in {lo hi VSS} ? "m1" : "m2"}] {*}$shape
    }
    set deep [r dnwell_outside]
    return [finish $name {P N lo hi a b VSS} [dict create shapes $ports style $style \
        dnwell [list [expr {$wx1 + $deep}] [expr {$wy1 + $deep}] [expr {$wx2 - $deep}] [expr {$wy2 - $deep}]] \
        ring [list [expr {$wx1 - $keep - $ring}] [expr {$wy1 - $keep - $ring}] \
            [expr {$wx2 + $keep + $ring}] [expr {$wy2 + $keep + $ring}]] \
        parts $cells]]
}
