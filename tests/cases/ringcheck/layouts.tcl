# Small layouts for the ring check tests

lappend auto_path [file join [pwd] lib]
package require lustretile

set folder [lindex $argv end]
set lustretile::outdir [file join $folder gds]
set lustretile::magdir [file join $folder mag]
set sizes [source design/rect3.tcl]

namespace eval layouts {
    variable types [dict create p {mvpsd mvpsc} n {mvnsd mvnsc}]
}

# Erase layers from a rectangle in um
proc layouts::scrape {layers x1 y1 x2 y2} {
    foreach v {x1 y1 x2 y2} {
        set $v [lustretile::ongrid [set $v]]
    }
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    foreach layer $layers {
        erase $layer
    }
}

# Cut a one-step gap across the bottom side of a ring
proc layouts::gap {kind x1 y1 x2 y2 width} {
    variable types
    set middle [lustretile::ongrid [expr {($x1 + $x2) / 2.0}]]
    scrape [dict get $types $kind] $middle [expr {$y1 - $width}] [expr {$middle + 0.005}] $y1
}

# Cut a ring's lower-left corner so its sides touch at one point
proc layouts::corner {kind x1 y1 width} {
    variable types
    scrape [dict get $types $kind] [expr {$x1 - $width}] [expr {$y1 - $width}] $x1 $y1
}

# Draw a finger in its ring with an n-well for a PMOS, at x
# Returns the ring's clear area.
proc layouts::ringed {finger kind x} {
    lassign [dict get $finger keepout] kx1 ky1 kx2 ky2
    box values ${x}um 0 ${x}um 0
    getcell [dict get $finger name] child 0 0
    set clear [list [expr {$x + $kx1}] $ky1 [expr {$x + $kx2}] $ky2]
    lustretile::ring_draw_at $kind {*}$clear 0.29
    if {$kind eq "n"} {
        lassign $clear x1 y1 x2 y2
        set well [expr {0.29 + 0.33}]
        lustretile::rect nwell [expr {$x1 - $well}] [expr {$y1 - $well}] [expr {$x2 + $well}] [expr {$y2 + $well}]
    }
    return $clear
}

# Draw a pair cell and a top cell round it
# The pair holds a native NMOS switch in a pocket, a PMOS switch and a
# bias finger each in an n+ ring.  The top adds the outer p+ ring round
# the pocket, labelled VSS.  Options: cut (what to cut: outer, inner,
# nring or nwell ring, corner of the outer ring, or a hole in the dnwell
# under the p-well), label, outer (0 for none), dnwell (0 for none) and
# ring (top or pair, the cell that holds the outer ring).
proc layouts::mini {name given} {
    set options [dict merge {cut {} label VSS outer 1 dnwell 1 ring top} $given]
    set nsw [lustretile::nsw {w 2.0 nf 2}]
    set psw [lustretile::psw {w 2.0 nf 2}]
    set dfb [lustretile::dfb {w 1.0 nf 1}]
    set t 0.29

    # draw the pocket round the NMOS
    lustretile::begin ${name}_pair
    lassign [dict get $nsw keepout] kx1 ky1 kx2 ky2
    box values 0 0 0 0
    getcell [dict get $nsw name] child 0 0
    lustretile::ring_draw_at p $kx1 $ky1 $kx2 $ky2 $t
    set inner [expr {$t + 0.34}]
    set band 1.43
    set x1 [expr {$kx1 - $inner - $band}]
    set y1 [expr {$ky1 - $inner - $band}]
    set x2 [expr {$kx2 + $inner + $band}]
    set y2 [expr {$ky2 + $inner + $band}]
    if {[dict get $options dnwell]} {
        lustretile::pocket_wells $x1 $y1 $x2 $y2 [list [expr {$kx1 - $inner}] [expr {$ky1 - $inner}] \
            [expr {$kx2 + $inner}] [expr {$ky2 + $inner}]]
        set middle [expr {$inner + ($band - $t) / 2.0}]
        lustretile::ring_draw_at n [expr {$kx1 - $middle}] [expr {$ky1 - $middle}] \
            [expr {$kx2 + $middle}] [expr {$ky2 + $middle}] $t
    }

    # place the PMOS fingers to the right of the outer ring
    set pmos_x [expr {$x2 + 3.0 - [lindex [dict get $psw keepout] 0]}]
    set pmos_clear [ringed $psw n $pmos_x]
    set bias_x [expr {[lindex $pmos_clear 2] + 2.0 - [lindex [dict get $dfb keepout] 0]}]
    ringed $dfb n $bias_x

    # cut the rings and wells inside
    if {"inner" in [dict get $options cut]} {
        gap p $kx1 $ky1 $kx2 $ky2 $t
    }
    if {"nring" in [dict get $options cut]} {
        gap n {*}$pmos_clear $t
    }
    if {"nwell" in [dict get $options cut]} {
        set middle [lustretile::ongrid [expr {($kx1 + $kx2) / 2.0}]]
        scrape nwell $middle $y1 [expr {$middle + 0.005}] [expr {$ky1 - $inner}]
    }
    if {"dnwell" in [dict get $options cut]} {
        set middle [lustretile::ongrid [expr {($ky1 + $ky2) / 2.0}]]
        scrape dnwell [expr {$kx1 - $inner + 0.07}] $middle [expr {$kx1 - $t - 0.07}] [expr {$middle + 0.2}]
    }

    # draw the outer ring in the cell that holds it
    set clear [list [expr {$x1 - 1.0}] [expr {$y1 - 1.0}] [expr {$x2 + 1.0}] [expr {$y2 + 1.0}]]
    if {[dict get $options ring] eq "pair"} {
        set port [outer $options $clear]
    }
    lustretile::finish ${name}_pair {}

    # place the pair and label the outer ring
    lustretile::begin $name
    box values 0 0 0 0
    getcell ${name}_pair child 0 0
    if {[dict get $options ring] eq "top"} {
        set port [outer $options $clear]
    }
    set ports {}
    if {[dict get $options outer] && [dict get $options label] ne ""} {
        lustretile::pin [dict get $options label] m1 {*}$port
        set ports [list [dict get $options label]]
    }
    return [lustretile::finish $name $ports [pocket $options $x1 $y1]]
}

# Give the lower-left corner of the deep n-well in a pocket's n-well at x1, y1
# pocket_wells paints the deep n-well 0.4 um inside the n-well's edge.
proc layouts::pocket {options x1 y1} {
    if {![dict get $options dnwell]} {
        return {}
    }
    return [dict create pocket [format "%.3f %.3f" \
        [lustretile::ongrid [expr {$x1 + 0.4}]] [lustretile::ongrid [expr {$y1 + 0.4}]]]]
}

# Draw the outer p+ ring and its cuts, and return its bottom metal
proc layouts::outer {options clear} {
    if {![dict get $options outer]} {
        return {}
    }
    set port [lustretile::ring_draw_at p {*}$clear 0.29]
    if {"outer" in [dict get $options cut]} {
        gap p {*}$clear 0.29
    }
    if {"corner" in [dict get $options cut]} {
        corner p {*}[lrange $clear 0 1] 0.29
    }
    return $port
}

# Draw PMOS switch fingers as an array turned a quarter, in one n+ ring
# The ring is drawn in the top cell, so an element placed wrong lands
# outside it.
proc layouts::arrayed {name} {
    set psw [lustretile::psw {w 2.0 nf 2}]
    lustretile::begin $name
    box values 0 0 0 0
    getcell [dict get $psw name] child 0 0
    select clear
    select cell [dict get $psw name]_0
    clockwise 90

    # space the elements 1 um apart, three across and two up
    set scale [cif scale out]
    lassign [lmap v [select bbox] {expr {$v * $scale}}] x1 y1 x2 y2
    box size [lustretile::ongrid [expr {$x2 - $x1 + 1.0}]]um [lustretile::ongrid [expr {$y2 - $y1 + 1.0}]]um
    array 3 2

    # ring the whole array
    select top cell
    lassign [lmap v [select bbox] {expr {$v * $scale}}] x1 y1 x2 y2
    set clear [list [expr {$x1 - 0.37}] [expr {$y1 - 0.37}] [expr {$x2 + 0.37}] [expr {$y2 + 0.37}]]
    lustretile::ring_draw_at n {*}$clear 0.29
    lassign $clear x1 y1 x2 y2
    lustretile::rect nwell [expr {$x1 - 0.62}] [expr {$y1 - 0.62}] [expr {$x2 + 0.62}] [expr {$y2 + 0.62}]
    return [lustretile::finish $name {}]
}

# Draw a stage-like cell: one pocket holding a pair, bleeds and MiM units
# As in the stage, the two NMOS fingers share a p+ ring in the n-well's
# hole, the PMOS fingers sit in the n-well itself, one n+ ring runs round
# the whole n-well, and the outer ring on VSS takes in the bleeds too.
proc layouts::tiled {name} {
    set nsw [lustretile::nsw {w 2.0 nf 2}]
    set psw [lustretile::psw {w 7.0 nf 2}]
    set dfb [lustretile::dfb {w 1.0 nf 1}]
    set mim [lustretile::mim {w 5.0 h 5.0}]
    set bleed [lustretile::bleed {r 1.5e6}]
    set t 0.29

    # place the NMOS fingers in one p+ ring
    lustretile::begin ${name}_pair
    lassign [dict get $nsw keepout] kx1 ky1 kx2 ky2
    set step [lustretile::ongrid [expr {$kx2 - $kx1 + 0.5}]]
    foreach x [list 0 $step] {
        box values ${x}um 0 ${x}um 0
        getcell [dict get $nsw name] child 0 0
    }
    set right [expr {$step + $kx2}]
    lustretile::ring_draw_at p $kx1 $ky1 $right $ky2 $t
    set inner [expr {$t + 0.34}]
    set hole [list [expr {$kx1 - $inner}] [expr {$ky1 - $inner}] [expr {$right + $inner}] [expr {$ky2 + $inner}]]

    # place the PMOS fingers in a row beside the hole
    set x [expr {[lindex $hole 2] + 1.5}]
    set top [lindex $hole 3]
    foreach finger [list $psw $psw $dfb $dfb] {
        lassign [dict get $finger keepout] fx1 fy1 fx2 fy2
        set origin [lustretile::ongrid [expr {$x - $fx1}]]
        box values ${origin}um 0 ${origin}um 0
        getcell [dict get $finger name] child 0 0
        set x [expr {$origin + $fx2 + 0.5}]
        set top [expr {max($top, $fy2)}]
    }

    # paint the wells and the n+ ring round the whole n-well
    set band 1.43
    set x1 [expr {[lindex $hole 0] - $band}]
    set y1 [expr {[lindex $hole 1] - $band}]
    set x2 [expr {$x + $band}]
    set y2 [expr {$top + $band}]
    lustretile::pocket_wells $x1 $y1 $x2 $y2 $hole
    set inset [expr {0.4 + 0.55 + $t}]
    lustretile::ring_draw_at n [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
        [expr {$x2 - $inset}] [expr {$y2 - $inset}] $t
    lustretile::finish ${name}_pair {}

    # place the pair and the bleeds beside it
    lustretile::begin $name
    box values 0 0 0 0
    getcell ${name}_pair child 0 0
    foreach offset {1.5 7.5} {
        set bx [lustretile::ongrid [expr {$x2 + $offset}]]
        box values ${bx}um ${y1}um ${bx}um ${y1}um
        getcell [dict get $bleed name] child 0 0
    }

    # ring everything on VSS
    select top cell
    set scale [cif scale out]
    lassign [lmap v [select bbox] {expr {$v * $scale}}] sx1 sy1 sx2 sy2
    set port [lustretile::ring_draw_at p [expr {$sx1 - 1.0}] [expr {$sy1 - 1.0}] \
        [expr {$sx2 + 1.0}] [expr {$sy2 + 1.0}] $t]
    lustretile::pin VSS m1 {*}$port

    # lay MiM units over everything
    for {set i 0} {$i < 4} {incr i} {
        for {set j 0} {$j < 2} {incr j} {
            set mx [lustretile::ongrid [expr {$sx1 + $i * 5.6}]]
            set my [lustretile::ongrid [expr {$sy1 + $j * 5.8}]]
            box values ${mx}um ${my}um ${mx}um ${my}um
            getcell [dict get $mim name] child 0 0
        }
    }
    return [lustretile::finish $name {VSS} [pocket {dnwell 1} $x1 $y1]]
}

# Build every layout and list it
# Magic goes on after an error in a script, so any error exits here.
if {[catch {
    set built {}
    foreach {name options} {
        clean     {}
        nested    {ring pair}
        outer_gap {cut outer}
        corner    {cut corner}
        outer_gnd {label GND}
        unlabeled {label {}}
        no_outer  {outer 0}
        inner_gap {cut inner}
        nring_gap {cut nring}
        nwell_gap {cut nwell}
        dnwell_hole {cut dnwell}
        no_dnwell {dnwell 0 outer 0}
    } {
        lappend built [layouts::mini $name $options]
    }
    lappend built [layouts::arrayed arrayed]
    lappend built [layouts::tiled tiled]
    lappend built [lustretile::limiter [dict merge [dict get $sizes limiter] {name limiter}]]
    lappend built [lustretile::pring {name bare_ring w 2.0 h 2.0}]
    foreach record $built {
        puts "layout [dict get $record name] [dict get $record gds]"
        if {[dict exists $record pocket]} {
            puts "pocket [dict get $record name] [dict get $record pocket]"
        }
    }
} message]} {
    puts "layouts: $message"
    exit 1
}
exit 0
