# Guard rings and deep-n-well pockets

namespace eval lustretile {
    variable ring_kinds [dict create \
        p {tap mvpsd contact mvpsc} \
        n {tap mvnsd contact mvnsc} \
    ]
}

# Draw a tap ring around a clear area from (0,0) to (w,h)
# The ring's metal1 is returned as the port rectangle.
proc lustretile::ring_draw {kind w h {width 0.29}} {
    return [ring_draw_at $kind 0 0 $w $h $width]
}

# Check the clear area of a ring
proc lustretile::ring_params {proc params} {
    set p [params $proc {name "" w 2.0 h 2.0 width 0.29} $params]
    dict with p {}
    atleast $proc "clear width" $w 0.29
    atleast $proc "clear height" $h 0.29
    atleast $proc "ring width" $width 0.29
    return $p
}

# Draw a guard ring cell of either tap type
proc lustretile::ring_cell {kind params} {
    set p [ring_params ${kind}ring $params]
    dict with p {}
    if {$name eq ""} {
        set name ${kind}ring_[tag $w]x[tag $h]
    }
    begin $name
    set port [ring_draw $kind $w $h $width]
    if {$kind eq "n"} {
        set well [expr {$width + 0.33}]
        rect nwell [expr {-$well}] [expr {-$well}] [expr {$w + $well}] [expr {$h + $well}]
    }
    pin B m1 {*}$port
    return [finish $name {B} [dict create clear [list 0 0 $w $h] shapes [dict create B $port]]]
}

# P+ guard ring on the substrate or an isolated p-well
proc lustretile::pring {params} {
    return [ring_cell p $params]
}

# N+ guard ring with its n-well over the clear area
proc lustretile::nring {params} {
    return [ring_cell n $params]
}

# Deep-n-well pocket with its n-well ring and the p+ ring of its isolated p-well
# The n-well ring starts one tap-to-well space outside the p+ ring and
# straddles the deep n-well's edge by 0.4 um outside and 1.03 um inside.
# Its n+ tap keeps the MV tap-to-tap space from the p+ ring, which puts
# it past the middle of the band.
proc lustretile::pocket {params} {
    set p [params pocket {name "" w 3.0 h 3.0} $params]
    dict with p {}
    atleast pocket "clear width" $w 0.29
    atleast pocket "clear height" $h 0.29
    if {$name eq ""} {
        set name pocket_[tag $w]x[tag $h]
    }
    begin $name

    # isolated p-well ring
    set t 0.29
    set pport [ring_draw p $w $h $t]

    # deep n-well and its n-well ring
    set inner [expr {$t + [r ptap_nwell]}]
    set band [expr {[r dnwell_outside] + [r dnwell_inside]}]
    set x1 [expr {-$inner - $band}]
    set y1 $x1
    set x2 [expr {$w + $inner + $band}]
    set y2 [expr {$h + $inner + $band}]
    pocket_wells $x1 $y1 $x2 $y2 [list [expr {-$inner}] [expr {-$inner}] \
        [expr {$w + $inner}] [expr {$h + $inner}]]

    # n+ tap one MV tap space out from the p+ ring
    set offset [expr {$t + [r mv_pdiff_ptap]}]
    set nport [ring_draw_at n [expr {-$offset}] [expr {-$offset}] \
        [expr {$w + $offset}] [expr {$h + $offset}] $t]

    pin P m1 {*}$pport
    pin N m1 {*}$nport
    return [finish $name {P N} [dict create clear [list 0 0 $w $h] \
        shapes [dict create P $pport N $nport]]]
}

# Paint an n-well less a hole, with a deep n-well 0.4 um inside its edge
# The hole is the isolated p-well.
proc lustretile::pocket_wells {x1 y1 x2 y2 hole} {
    rect nwell $x1 $y1 $x2 $y2
    rect dnwell [expr {$x1 + 0.4}] [expr {$y1 + 0.4}] [expr {$x2 - 0.4}] [expr {$y2 - 0.4}]
    lassign [lmap v $hole {ongrid $v}] hx1 hy1 hx2 hy2
    box values ${hx1}um ${hy1}um ${hx2}um ${hy2}um
    erase nwell
}

# Draw a tap ring with its clear area at (x1,y1) to (x2,y2)
# Sides named in open (bottom, top, left, right) are left out.  Each
# crossing {side from to} takes the metal1 and mcon off a side where a
# metal1 wire of another net crosses it, and leaves the tap and li whole.
# Returns the first metal1 piece of the bottom side, if it is drawn.
proc lustretile::ring_draw_at {kind x1 y1 x2 y2 width {open {}} {crossings {}}} {
    variable ring_kinds
    set layers [dict get $ring_kinds $kind]
    set t $width
    set edge [expr {($t - [r licon]) / 2.0}]
    set sides [list \
        [list [expr {$x1 - $t}] [expr {$y1 - $t}] [expr {$x2 + $t}] $y1] \
        [list [expr {$x1 - $t}] $y2 [expr {$x2 + $t}] [expr {$y2 + $t}]] \
        [list [expr {$x1 - $t}] [expr {$y1 - $t}] $x1 [expr {$y2 + $t}]] \
        [list $x2 [expr {$y1 - $t}] [expr {$x2 + $t}] [expr {$y2 + $t}]]]
    # cuts stop short of the corners, and li and metal1 run all round
    set ends [expr {$edge + 0.08}]
    set space [expr {$edge - 0.19}]
    set cuts [list \
        [list [expr {$x1 - $t + $ends}] [expr {$y1 - $t + $edge}] [expr {$x2 + $t - $ends}] [expr {$y1 - $edge}]] \
        [list [expr {$x1 - $t + $ends}] [expr {$y2 + $edge}] [expr {$x2 + $t - $ends}] [expr {$y2 + $t - $edge}]] \
        [list [expr {$x1 - $t + $edge}] [expr {$y1 - $space}] [expr {$x1 - $edge}] [expr {$y2 + $space}]] \
        [list [expr {$x2 + $edge}] [expr {$y1 - $space}] [expr {$x2 + $t - $edge}] [expr {$y2 + $space}]]]
    set lines [list \
        [list [expr {$x1 - $t + $edge}] [expr {$y1 - $t + $edge}] [expr {$x2 + $t - $edge}] [expr {$y1 - $edge}]] \
        [list [expr {$x1 - $t + $edge}] [expr {$y2 + $edge}] [expr {$x2 + $t - $edge}] [expr {$y2 + $t - $edge}]] \
        [list [expr {$x1 - $t + $edge}] [expr {$y1 - $t + $edge}] [expr {$x1 - $edge}] [expr {$y2 + $t - $edge}]] \
        [list [expr {$x2 + $edge}] [expr {$y1 - $t + $edge}] [expr {$x2 + $t - $edge}] [expr {$y2 + $t - $edge}]]]
    set port {}
    foreach place {bottom top left right} side $sides cut $cuts line $lines {
        if {$place in $open} {
            continue
        }
        rect [dict get $layers tap] {*}$side
        rect [dict get $layers contact] {*}$cut
        lassign $line c1 d1 c2 d2
        rect li $c1 $d1 $c2 $d2
        set metal [list [expr {$c1 - 0.03}] [expr {$d1 - 0.03}] [expr {$c2 + 0.03}] [expr {$d2 + 0.03}]]
        set gaps {}
        foreach crossing $crossings {
            lassign $crossing at from to
            if {$at eq $place} {
                lappend gaps [list [expr {$from - [r m1_space]}] [expr {$to + [r m1_space]}]]
            }
        }
        set pieces [ring_pieces $place $metal $gaps 0]
        foreach piece $pieces {
            rect m1 {*}$piece
        }
        if {$place eq "bottom"} {
            set port [lindex $pieces 0]
        }
        foreach piece [ring_pieces $place $cut $gaps [r m1_mcon_end]] {
            rect mcon {*}$piece
        }
    }
    return $port
}

# Split a ring side's rectangle around gaps along its length
# Each piece also stops short of a gap by inset.
proc lustretile::ring_pieces {place shape gaps inset} {
    lassign $shape x1 y1 x2 y2
    set along [expr {$place in {bottom top}}]
    set low [expr {$along ? $x1 : $y1}]
    set high [expr {$along ? $x2 : $y2}]
    set pieces {}
    foreach gap [lsort -real -index 0 $gaps] {
        lassign $gap from to
        if {$from - $inset > $low} {
            lappend pieces [list $low [expr {$from - $inset}]]
        }
        set low [expr {max($low, $to + $inset)}]
    }
    if {$high > $low} {
        lappend pieces [list $low $high]
    }
    return [lmap piece $pieces {
        lassign $piece a b
        expr {$along ? [list $a $y1 $b $y2] : [list $x1 $a $x2 $b]}
    }]
}

# Place a finger inside a ring or pocket as one cell
# Each port is a label and its source, a finger port or ring:PORT.
proc lustretile::ringed {name finger ringproc ports} {
    lassign [dict get $finger keepout] kx1 ky1 kx2 ky2
    set w [ongrid [expr {$kx2 - $kx1}]]
    set h [ongrid [expr {$ky2 - $ky1}]]
    set ring [$ringproc [dict create w $w h $h]]

    begin $name
    box values [ongrid $kx1]um [ongrid $ky1]um [ongrid $kx1]um [ongrid $ky1]um
    getcell [dict get $ring name] child 0 0
    box values 0 0 0 0
    getcell [dict get $finger name] child 0 0

    foreach port $ports {
        lassign $port label from
        if {[string match ring:* $from]} {
            lassign [dict get $ring shapes [string range $from 5 end]] x1 y1 x2 y2
            pin $label m1 [expr {$x1 + $kx1}] [expr {$y1 + $ky1}] [expr {$x2 + $kx1}] [expr {$y2 + $ky1}]
        } else {
            pin $label m1 {*}[dict get $finger shapes $from]
        }
    }
    return [finish $name [lmap port $ports {lindex $port 0}] \
        [dict create finger [dict get $finger name] ring [dict get $ring name]]]
}

# Build one catalog entry
proc lustretile::build {entry} {
    set name [dict get $entry name]
    set kind [dict get $entry kind]
    set params [dict get $entry params]
    switch -- $kind {
        nsw - psw - dfb {
            set finger [$kind $params]
            set pins [expr {$kind eq "dfb" ? {D S} : {D G S}}]
            set ports [lmap pin $pins {list $pin $pin}]
            if {[dict get $entry ring] eq "pocket"} {
                lappend ports {P ring:P} {N ring:N}
            } else {
                lappend ports {B ring:B}
            }
            return [ringed $name $finger [dict get $entry ring] $ports]
        }
        default {
            return [$kind [dict merge $params [dict create name $name]]]
        }
    }
}
