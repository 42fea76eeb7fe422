# Thick-oxide switch and bias fingers

namespace eval lustretile {
    variable mos_kinds [dict create \
        nfet_05v0_nvt  {gate mvnnfet diff mvndiff contact mvndc lmin 0.9 wmin 0.42 well {}} \
        nfet_g5v0d10v5 {gate mvnfet  diff mvndiff contact mvndc lmin 0.5 wmin 0.42 well {}} \
        pfet_g5v0d10v5 {gate mvpfet  diff mvpdiff contact mvpdc lmin 0.5 wmin 0.42 well nwell} \
    ]
}

# Check the sizes of one finger
proc lustretile::mos_check {proc kind w l nf} {
    variable mos_kinds
    if {![dict exists $mos_kinds $kind]} {
        error "$proc: unknown device '$kind'"
    }
    set limits [dict get $mos_kinds $kind]
    count $proc "finger count" $nf
    atleast $proc "width" $w [dict get $limits wmin]
    atleast $proc "length" $l [dict get $limits lmin]
    if {abs([ongrid $w] - $w) > 1e-9 || abs([ongrid $l] - $l) > 1e-9} {
        error "$proc: width $w or length $l is off the 0.005 um grid"
    }
}

# Paint one gate, its poly from low to high and its channel over the diffusion
proc lustretile::mos_gate {kind x y w l low high} {
    variable mos_kinds
    rect poly $x $low [expr {$x + $l}] $high
    rect [dict get $mos_kinds $kind gate] $x $y [expr {$x + $l}] [expr {$y + $w}]
}

# Paint one column of diffusion contacts with its li and mcon
proc lustretile::mos_column {kind x y w} {
    variable mos_kinds
    set enclose [r diff_licon]
    set x2 [expr {$x + [r licon]}]
    rect [dict get $mos_kinds $kind contact] $x [expr {$y + $enclose}] $x2 [expr {$y + $w - $enclose}]
    rect li $x [expr {$y + $enclose - 0.08}] $x2 [expr {$y + $w - $enclose + 0.08}]
    rect mcon $x [expr {$y + $enclose}] $x2 [expr {$y + $w - $enclose}]
}

# Draw a poly contact with its li, mcon and metal1, and return the metal1
# li and metal1 take their wider overlap along x.
proc lustretile::poly_contact {x1 y1 x2 y2} {
    rect pc $x1 $y1 $x2 $y2
    rect li [expr {$x1 - [r li_licon_end]}] $y1 [expr {$x2 + [r li_licon_end]}] $y2
    rect mcon $x1 $y1 $x2 $y2
    set metal [list [expr {$x1 - [r m1_mcon_end]}] [expr {$y1 - [r m1_mcon]}] \
        [expr {$x2 + [r m1_mcon_end]}] [expr {$y2 + [r m1_mcon]}]]
    rect m1 {*}$metal
    return $metal
}

# Draw nf gates on one diffusion with source and drain buses
# Sources are the even columns and drains the odd ones.  The source bus
# runs under the diffusion and the drain bus over it, and the gate bar
# sits above the drain bus.  Returns the port rectangles.
proc lustretile::mos_draw {kind w l nf diode} {
    variable mos_kinds
    set layers [dict get $mos_kinds $kind]
    set licon [r licon]
    set space [r licon_gate]
    set enclose [r diff_licon]
    set pitch [expr {$licon + 2 * $space + $l}]
    set right [expr {2 * $enclose + $licon + $nf * $pitch}]
    set bus 0.26
    set m1space [r m1_space]

    # stack the gate contact's metal1 one space over the drain bus
    # The bar takes the poly's wider overlap of the contact along x, so
    # its height is the contact and the narrow overlap on both sides.
    set cy0 [expr {$w + $m1space + $bus + $m1space + [r m1_mcon]}]
    set cy1 [expr {$cy0 + $licon}]
    set barlow [expr {$cy0 - [r poly_licon]}]
    set top [expr {$cy1 + [r poly_licon]}]

    # diffusion and gates
    rect [dict get $layers diff] 0 0 $right $w
    for {set j 0} {$j < $nf} {incr j} {
        set gx [expr {$enclose + $licon + $space + $j * $pitch}]
        mos_gate $kind $gx 0 $w $l [expr {-[r poly_endcap]}] $top
    }

    # gate bar with its contact
    set gx0 [expr {$enclose + $licon + $space}]
    set gx1 [expr {$gx0 + ($nf - 1) * $pitch + $l}]
    rect poly $gx0 $barlow $gx1 $top
    set cx0 [expr {$gx0 + [r poly_licon_end]}]
    set cx1 [expr {max($gx1 - [r poly_licon_end], $cx0 + $licon)}]
    set gate [poly_contact $cx0 $cy0 $cx1 $cy1]

    # source and drain columns
    set sbus [list 0 [expr {-$m1space - $bus}] $right [expr {-$m1space}]]
    set dbus [list 0 [expr {$w + $m1space}] $right [expr {$w + $m1space + $bus}]]
    for {set i 0} {$i <= $nf} {incr i} {
        set x0 [expr {$enclose + $i * $pitch}]
        set x1 [expr {$x0 + $licon}]
        mos_column $kind $x0 0 $w
        if {$i % 2 == 0} {
            rect m1 [expr {$x0 - 0.03}] [lindex $sbus 1] [expr {$x1 + 0.03}] $w
        } else {
            rect m1 [expr {$x0 - 0.03}] 0 [expr {$x1 + 0.03}] [lindex $dbus 3]
        }
    }
    rect m1 {*}$sbus
    rect m1 {*}$dbus

    # diode tie from drain bus to gate bar
    if {$diode} {
        set x0 [expr {$cx0 - 0.06}]
        rect m1 $x0 [lindex $dbus 1] [expr {$x0 + 0.26}] [lindex $gate 3]
    }

    # well
    set well [dict get $layers well]
    if {$well ne ""} {
        rect $well -0.33 -0.33 [expr {$right + 0.33}] [expr {$w + 0.33}]
    }

    # clear area that a ring must leave around the finger
    # The gate contact must stay 0.235 um from a p+ tap (licon.9 with psdm).
    set tapspace [r mv_diff_tap]
    set keepout [list [expr {-$tapspace}] \
        [expr {min(-$tapspace, [lindex $sbus 1] - $m1space)}] \
        [expr {$right + $tapspace}] \
        [expr {max($cy1 + 0.235, [lindex $gate 3] + $m1space)}]]
    return [dict create ports [dict create S $sbus D $dbus G $gate] keepout $keepout \
        bar [list $gx0 $barlow $gx1 $top]]
}

# Check the parameters of a finger and fill in its defaults
proc lustretile::finger_plan {proc kind prefix params} {
    set p [params $proc [dict create name "" w 4.0 l 0 nf 1 device $kind] $params]
    dict with p {}
    if {$device ne $kind} {
        if {[dict exists $lustretile::mos_kinds $device]} {
            error "$proc: device '$device' is not a $kind"
        }
        error "$proc: unknown device '$device'"
    }
    if {$l == 0} {
        set l [dict get $lustretile::mos_kinds $kind lmin]
    }
    mos_check $proc $kind $w $l $nf
    if {$name eq ""} {
        set name ${prefix}_w[tag $w]_l[tag $l]_nf$nf
    }
    return [dict create name $name w $w l $l nf $nf]
}

# Common body of the finger procedures
proc lustretile::finger {proc kind prefix diode params} {
    set plan [finger_plan $proc $kind $prefix $params]
    dict with plan {}

    begin $name
    set drawn [mos_draw $kind $w $l $nf $diode]
    set ports [dict get $drawn ports]
    if {$diode} {
        dict unset ports G
    }
    dict for {port shape} $ports {
        pin $port m1 {*}$shape
    }
    set record [finish $name [concat [dict keys $ports] B] \
        [dict create device sky130_fd_pr__$kind w $w l $l nf $nf \
            keepout [dict get $drawn keepout] shapes $ports \
            gate [dict get $drawn ports G] bar [dict get $drawn bar]]]
    return $record
}

# Native NMOS switch finger
proc lustretile::nsw {params} {
    return [finger nsw nfet_05v0_nvt nsw 0 $params]
}

# Thick-oxide PMOS switch finger
proc lustretile::psw {params} {
    return [finger psw pfet_g5v0d10v5 psw 0 $params]
}

# Diode-configured PMOS bias finger
proc lustretile::dfb {params} {
    return [finger dfb pfet_g5v0d10v5 dfb 1 [dict merge {w 1.0} $params]]
}
