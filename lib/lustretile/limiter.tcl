# Amplitude limiter across the RF pins

namespace eval lustretile {
    # parts of the limiter and the device each one is
    variable limiter_parts [dict create \
        shunt  nfet_g5v0d10v5 \
        mirror nfet_g5v0d10v5 \
        chain  pfet_g5v0d10v5 \
    ]
    variable limiter_diodes {1 4}
}

# Check the sizes of a limiter and fill in its defaults
# Each part is {w l nf}, a finger's width and length and the finger
# count, and diodes is the length of the PMOS chain.
proc lustretile::limiter_plan {what params} {
    variable limiter_parts
    variable limiter_diodes
    set known [concat [dict keys $limiter_parts] diodes]
    dict for {key value} $params {
        if {$key ni $known} {
            error "$what: unknown limiter part '$key'"
        }
    }
    foreach key $known {
        if {![dict exists $params $key]} {
            error "$what: the limiter sizes give no '$key'"
        }
    }

    # each part is one transistor of nf fingers
    set plan [dict create]
    dict for {part device} $limiter_parts {
        set sizes [dict get $params $part]
        if {[llength $sizes] % 2} {
            error "$what: limiter part $part is not a list of keys and values: '$sizes'"
        }
        foreach key [dict keys $sizes] {
            if {$key ni {w l nf}} {
                error "$what: unknown size '$key' of limiter part $part"
            }
        }
        foreach key {w l nf} {
            if {![dict exists $sizes $key]} {
                error "$what: limiter part $part gives no '$key'"
            }
        }
        dict with sizes {}
        foreach key {w l} {
            set value [set $key]
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "$what: $key of limiter part $part is not a number: '$value'"
            }
        }
        mos_check $what $device $w $l $nf
        dict set plan $part [dict create device $device w $w l $l nf $nf]
    }

    # the chain sets the turn-on
    lassign $limiter_diodes least most
    set diodes [dict get $params diodes]
    if {![string is integer -strict $diodes] || $diodes < $least || $diodes > $most} {
        error "$what: the chain must hold a whole number of diodes from $least to $most, not '$diodes'"
    }
    dict set plan diodes $diodes
    return $plan
}

namespace eval lustretile {
    variable rule

    # spacings that the limiter packs to, in um
    dict set rule poly_diff 0.075
    dict set rule poly_tap 0.055
    dict set rule pc_diff 0.19
    dict set rule pc_pdiff 0.235
    dict set rule m1_width 0.14
    dict set rule m2_space 0.14
    dict set rule mv_diff_space 0.3
}

# Draw the limiter across RFP and RFN, fed from HI
# The n+ tap ring is left open on top, where the PMOS chain lies in the
# n-well band over the p+ ring.
proc lustretile::limiter {params} {
    set name limiter
    if {[dict exists $params name]} {
        set name [dict get $params name]
    }
    set plan [limiter_plan limiter [dict remove $params name]]
    begin $name

    # draw the NMOS inside the p+ ring
    set ring 0.29
    set shunts [limiter_shunts $plan $ring]
    set mirror [limiter_mirror $plan $shunts]
    set width [dict get $mirror width]
    set height [dict get $shunts height]
    ring_draw_at p 0 0 $width $height $ring

    # place the chain in the top band
    set hole [expr {$ring + [r ptap_nwell]}]
    set band [expr {[r dnwell_outside] + [r dnwell_inside]}]
    set inset [expr {$ring + [r mv_well_enclose]}]
    set x1 [expr {-$hole - $band}]
    set y1 $x1
    set chain [limiter_chain $plan [expr {$x1 + $inset + [r mv_diff_ntap]}] [expr {$height + $ring}]]
    set x2 [expr {max($width + $hole + $band, [dict get $chain right] + [r mv_diff_ntap] + $inset)}]
    set y2 [expr {max([dict get $chain top], $height + $hole + [r dnwell_inside]) + [r dnwell_outside]}]

    # paint the wells and the n+ ring
    pocket_wells $x1 $y1 $x2 $y2 [list [expr {-$hole}] [expr {-$hole}] \
        [expr {$width + $hole}] [expr {$height + $hole}]]
    set tap [ring_draw_at n [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
        [expr {$x2 - $inset}] [expr {$y2 - $inset}] $ring top]

    # tie the chain to the tap
    set feed [dict get $chain feed]
    rect m1 [expr {$x1 + [r mv_well_enclose]}] [lindex $feed 1] [lindex $feed 2] [lindex $feed 3]

    # route G over the p+ ring
    lassign [dict get $chain via] chainx chainy
    lassign [dict get $mirror via] mirrorx mirrory
    rect m2 [expr {min($chainx, $mirrorx) - 0.03}] $chainy [expr {max($chainx, $mirrorx) + 0.29}] [expr {$chainy + 0.26}]
    rect m2 [expr {$mirrorx - 0.03}] $mirrory [expr {$mirrorx + 0.29}] [expr {$chainy + 0.26}]

    # label the ports
    set shapes [dict create RFP [dict get $shunts RFP] RFN [dict get $shunts RFN] HI $tap]
    dict for {port shape} $shapes {
        pin $port m1 {*}$shape
    }
    return [finish $name {RFP RFN HI} [dict create plan $plan shapes $shapes \
        straps [dict get $shunts straps] well [list $x1 $y1 $x2 $y2]]]
}

# Draw both shunts on one diffusion inside the p+ ring's clear area
# X takes the middle column and every other one from it, so M1's drains
# lie left of it and M2's right.  Every column carries a metal2 strap.
# The drains' straps join over the ring's top side and X's over its
# bottom side.
proc lustretile::limiter_shunts {plan ring} {
    set kind [dict get $plan shunt device]
    set licon [r licon]
    set space [r licon_gate]
    set enclose [r diff_licon]
    set tap [r mv_diff_tap]
    lassign [lmap key {w l nf} {dict get $plan shunt $key}] w l nf

    # raise the row over the mirror's contact
    set bottom [expr {max($tap, [r pc_pdiff] + $licon + [r pc_diff] + [dict get $plan mirror w] - $w)}]
    set top [expr {$bottom + $w}]

    # place the gate bar and drain buses
    set height [expr {$top + $tap}]
    set barhigh [expr {$height - [r poly_tap]}]
    set buslow [expr {$top - $enclose + 0.03 + [r m1_space]}]
    set bushigh [expr {$buslow + [r m1_width]}]

    # place the straps clear of the other net's bus
    set vialow [expr {$bottom + $enclose}]
    set viahigh [expr {$top - $enclose}]
    set sourcehigh [expr {$vialow - [r m2_space]}]
    set drainlow [expr {$viahigh + [r m2_space]}]
    set drainhigh [expr {$height + $ring}]

    # lay the diffusion and gates
    set pitch [expr {$licon + 2 * $space + $l}]
    set columns [expr {2 * $nf}]
    set right [expr {$tap + 2 * $enclose + $licon + $columns * $pitch}]
    rect [dict get $lustretile::mos_kinds $kind diff] $tap $bottom $right $top
    set first [expr {$tap + $enclose + $licon + $space}]
    for {set j 0} {$j < $columns} {incr j} {
        mos_gate $kind [expr {$first + $j * $pitch}] $bottom $w $l [expr {$bottom - [r poly_endcap]}] $barhigh
    }

    # run X down and drains up, each strapped in metal2
    set drains [dict create RFP {} RFN {}]
    set straps [dict create RFP {} RFN {}]
    set sources {}
    for {set i 0} {$i <= $columns} {incr i} {
        set x [expr {$tap + $enclose + $i * $pitch}]
        mos_column $kind $x $bottom $w
        lassign [limiter_strap $x $vialow $viahigh] strapleft strapright
        if {($i - $nf) % 2 == 0} {
            rect m1 [expr {$x - 0.03}] -0.06 [expr {$x + $licon + 0.03}] [expr {$top - $enclose + 0.03}]
            rect m2 $strapleft [expr {-$ring}] $strapright $viahigh
            lappend sources $strapleft $strapright
        } else {
            set port [expr {$i < $nf ? "RFP" : "RFN"}]
            dict lappend drains $port $x
            dict lappend straps $port $strapleft $strapright
            rect m1 [expr {$x - 0.03}] [expr {$bottom + $enclose - 0.03}] [expr {$x + $licon + 0.03}] $bushigh
            rect m2 $strapleft $vialow $strapright $drainhigh
        }
    }

    # join X over the ring's bottom side
    rect m2 [lindex $sources 0] [expr {-$ring}] [lindex $sources end] $sourcehigh

    # join each shunt's drains
    set result [dict create top $top height $height right $right shared [expr {$nf % 2 == 0}] \
        bar [list $first [expr {$top + [r poly_diff]}] $barhigh]]
    dict for {port places} $drains {
        set bus [list [expr {[lindex $places 0] - 0.03}] $buslow [expr {[lindex $places end] + $licon + 0.03}] $bushigh]
        rect m1 {*}$bus
        set edges [dict get $straps $port]
        set join [list [lindex $edges 0] $drainlow [lindex $edges end] $drainhigh]
        rect m2 {*}$join
        dict set result $port $bus
        dict set result straps $port $join
    }
    return $result
}

# Stack a via1 strip on a contact column from low to high
# Metal1 overhangs the strip's ends and metal2 its sides, as in via1.
# Returns metal2's left and right edges.
proc lustretile::limiter_strap {x low high} {
    set left [expr {$x + [r licon] / 2.0 - 0.13}]
    set right [expr {$left + 0.26}]
    rect m1 $left [expr {$low - 0.03}] $right [expr {$high + 0.03}]
    rect m2 [expr {$left - 0.03}] $low [expr {$right + 0.03}] $high
    rect via1 $left $low $right $high
    return [list [expr {$left - 0.03}] [expr {$right + 0.03}]]
}

# Draw the mirror off the shunts' right end, level with their top
# It starts on the shunts' last column when that column is X.  G reaches
# the bare poly bar over every gate through the contact under its first
# gate.
proc lustretile::limiter_mirror {plan shunts} {
    set kind [dict get $plan mirror device]
    set licon [r licon]
    set space [r licon_gate]
    set enclose [r diff_licon]
    lassign [lmap key {w l nf} {dict get $plan mirror $key}] w l nf
    dict with shunts {}
    set low [expr {$top - $w}]
    lassign $bar barleft barlow barhigh

    # start on the shunts' X or on its own column
    if {$shared} {
        set left $right
        set first [expr {$right + [r poly_diff]}]
    } else {
        set left [expr {$right + [r mv_diff_space]}]
        set x [expr {$left + $enclose}]
        mos_column $kind $x $low $w
        rect m1 [expr {$x - 0.03}] [expr {$low + $enclose - 0.03}] [expr {$x + $licon + 0.03}] [expr {$height + 0.06}]
        set first [expr {$x + $licon + $space}]
    }

    # contact the first gate from below
    set x1 [expr {max($first + 0.08, $right + [r pc_diff])}]
    set x2 [expr {max($first + $l - 0.08, $x1 + $licon)}]
    set y2 [expr {$low - [r pc_diff]}]
    set y1 [expr {$y2 - $licon}]
    rect poly $first [expr {$y1 - [r poly_licon]}] [expr {$first + $l}] $low
    set strip [poly_contact $x1 $y1 $x2 $y2]

    # run drains down and X up to the ring
    set pitch [expr {$licon + 2 * $space + $l}]
    for {set k 0} {$k < $nf} {incr k} {
        set gx [expr {$first + $k * $pitch}]
        mos_gate $kind $gx $low $w $l [expr {$low - [r poly_endcap]}] $barhigh
        set x [expr {$gx + $l + $space}]
        mos_column $kind $x $low $w
        if {$k % 2 == 0} {
            rect m1 [expr {$x - 0.03}] [lindex $strip 1] [expr {$x + $licon + 0.03}] [expr {$top - $enclose + 0.03}]
            lset strip 2 [expr {$x + $licon + 0.03}]
        } else {
            rect m1 [expr {$x - 0.03}] [expr {$low + $enclose - 0.03}] [expr {$x + $licon + 0.03}] [expr {$height + 0.06}]
        }
    }
    rect m1 {*}$strip
    set edge [expr {$x + $licon + $enclose}]
    rect [dict get $lustretile::mos_kinds $kind diff] $left $low $edge $top

    # join every gate in the bar
    rect poly $barleft $barlow [expr {$gx + $l}] $barhigh

    # drop a via on the first drain
    set drain [expr {$first + $l + $space}]
    set via [list [expr {$drain + $licon / 2.0 - 0.13}] [expr {$top - $w / 2.0 - 0.13}]]
    via1 {*}$via y x
    return [dict create width [expr {$edge + [r mv_diff_tap]}] via $via]
}

# Draw the diode-connected PMOS chain from HI down to G
# The diffusion starts at start, 0.76 um above floor, the top of the p+
# ring.  With an odd finger count each diode starts on the last column
# of the one before.  With an even count each has a diffusion of its
# own, and a riser in the gap joins its sources to the drains before it.
proc lustretile::limiter_chain {plan start floor} {
    set kind [dict get $plan chain device]
    set diff [dict get $lustretile::mos_kinds $kind diff]
    set licon [r licon]
    set space [r licon_gate]
    set enclose [r diff_licon]
    set clearance [r m1_space]
    lassign [lmap key {w l nf} {dict get $plan chain $key}] w l nf
    set pitch [expr {$licon + 2 * $space + $l}]

    # place the row, strips and buses
    set bottom [expr {$floor + [r mv_pdiff_ptap]}]
    set top [expr {$bottom + $w}]
    set y1 [expr {$floor + [r pc_pdiff]}]
    set y2 [expr {$y1 + $licon}]
    set columntop [expr {$top - $enclose + 0.03}]
    set buslow [expr {$columntop + $clearance}]
    set bushigh [expr {$buslow + [r m1_width]}]
    set gap [expr {2 * ($clearance - 0.03) + [r m1_width]}]

    # walk the diodes from HI down
    set left $start
    set column [expr {$start + $enclose}]
    set strip {}
    for {set k 1} {$k <= [dict get $plan diodes]} {incr k} {
        # break the diffusion after an even diode
        set riser {}
        if {$k > 1 && $nf % 2 == 0} {
            set end [expr {$column + $licon + $enclose}]
            rect $diff $left $bottom $end $top
            set left [expr {$end + $gap}]
            set riser [list [expr {$end + $clearance - 0.03}] [lindex $strip 1] [expr {$left - $clearance + 0.03}] $bushigh]
            rect m1 {*}$riser
            rect m1 [lindex $strip 0] [lindex $strip 1] [lindex $riser 2] [lindex $strip 3]
            set column [expr {$left + $enclose}]
        }

        # join the gates under the diffusion
        set first [expr {$column + $licon + $space}]
        set last [expr {$first + ($nf - 1) * $pitch + $l}]
        for {set m 0} {$m < $nf} {incr m} {
            mos_gate $kind [expr {$first + $m * $pitch}] $bottom $w $l \
                [expr {$y1 - [r poly_licon]}] [expr {$top + [r poly_endcap]}]
        }
        rect poly $first [expr {$y1 - [r poly_licon]}] $last [expr {$y2 + [r poly_licon]}]
        set strip [poly_contact [expr {$first - $space + 0.03 + $clearance + 0.06}] $y1 [expr {$last - 0.08}] $y2]

        # run drains down and sources up
        set sources {}
        for {set m 0} {$m <= $nf} {incr m} {
            set x [expr {$column + $m * $pitch}]
            mos_column $kind $x $bottom $w
            if {$m % 2} {
                rect m1 [expr {$x - 0.03}] [lindex $strip 1] [expr {$x + $licon + 0.03}] $columntop
                lset strip 2 [expr {$x + $licon + 0.03}]
                set drain $x
            } else {
                rect m1 [expr {$x - 0.03}] [expr {$bottom + $enclose - 0.03}] [expr {$x + $licon + 0.03}] \
                    [expr {$nf > 1 ? $bushigh : $columntop}]
                lappend sources $x
            }
        }
        rect m1 {*}$strip
        if {$nf > 1} {
            set busleft [expr {$riser eq "" ? [lindex $sources 0] - 0.03 : [lindex $riser 0]}]
            rect m1 $busleft $buslow [expr {[lindex $sources end] + $licon + 0.03}] $bushigh
        }
        set column [expr {$column + $nf * $pitch}]
    }
    set right [expr {$column + $licon + $enclose}]
    rect $diff $left $bottom $right $top

    # drop a via on the last drain, clear of its contacts
    set via [list [expr {$drain + $licon / 2.0 - 0.13}] [expr {$y2 + 0.03}]]
    via1 {*}$via y x

    # hand back the first column for HI
    set feed [list [expr {$start + $enclose - 0.03}] [expr {$bottom + $enclose - 0.03}] \
        [expr {$start + $enclose + $licon + 0.03}] $columntop]
    return [dict create right $right top $top feed $feed via $via]
}
