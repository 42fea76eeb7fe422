# Port cover check

namespace eval portcheck {
    # sky130 GDS layer of each routing metal
    variable metals [dict create 67 li1 68 met1 69 met2 70 met3 71 met4 72 met5]
    variable drawing 20
    variable pin 16
    variable label 5

    # metal that no via can reach, as layer and the blocking layer/datatype
    variable blocked [dict create 70 {89 44 capm}]
}

# Place a rectangle by a reference's mirror, angle and origin
proc portcheck::moved {rect mirror angle ox oy} {
    lassign $rect x1 y1 x2 y2
    lassign [lustretile::gds::place $x1 $y1 $mirror $angle $ox $oy] ax ay
    lassign [lustretile::gds::place $x2 $y2 $mirror $angle $ox $oy] bx by
    return [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] \
        [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
}

# Turn a boundary into a rectangle, or fail on any other outline
proc portcheck::rectangle {xy where} {
    set points [lrange $xy 0 end-2]
    if {[llength $xy] != 10 || [lrange $xy 0 1] ne [lrange $xy end-1 end]} {
        error "portcheck: boundary of [expr {[llength $xy] / 2}] points in $where is not a rectangle"
    }

    # each side must run along one axis, and the corners must differ
    set corners [lsort -unique [lmap {x y} $points {list $x $y}]]
    foreach {x1 y1} $points {x2 y2} [concat [lrange $points 2 end] [lrange $points 0 1]] {
        if {($x1 == $x2) == ($y1 == $y2)} {
            error "portcheck: boundary $xy in $where is not a rectangle"
        }
    }
    if {[llength $corners] != 4} {
        error "portcheck: boundary $xy in $where is not a rectangle"
    }
    set xs [lsort -integer [lmap {x y} $points {set x}]]
    set ys [lsort -integer [lmap {x y} $points {set y}]]
    return [list [lindex $xs 0] [lindex $ys 0] [lindex $xs end] [lindex $ys end]]
}

# Collect the rectangles of the wanted layers of a structure, flattened
# Rectangles are keyed by layer/datatype, in database units.
proc portcheck::flatten {library name wanted {depth 0}} {
    variable flat
    if {[info exists flat($name)]} {
        return $flat($name)
    }
    if {$depth > 64} {
        error "portcheck: reference loop at $name"
    }
    set structures [dict get $library structures]
    if {![dict exists $structures $name]} {
        error "portcheck: no structure $name"
    }
    set shapes [dict create]
    foreach element [dict get $structures $name] {
        set kind [dict get $element kind]
        if {$kind in {8 9 45}} {
            if {![dict exists $element layer] || ![dict exists $element datatype]} {
                error "portcheck: shape with no layer in $name"
            }
            set key [dict get $element layer]/[dict get $element datatype]
            if {$key ni $wanted} {
                continue
            }
            if {$kind == 9} {
                error "portcheck: path on $key in $name cannot be checked"
            }
            dict lappend shapes $key [rectangle [dict get $element xy] "$name on $key"]
        } elseif {$kind in {10 11}} {
            if {[dict exists $element magnification] && [dict get $element magnification] != 1.0} {
                error "portcheck: magnified reference to [dict get $element sname] in $name"
            }
            set child [flatten $library [dict get $element sname] $wanted [expr {$depth + 1}]]
            set mirror [dict get $element mirror]
            set angle [dict get $element angle]
            set origins [lustretile::gds::origins $element]
            dict for {key rects} $child {
                foreach origin $origins {
                    foreach rect $rects {
                        dict lappend shapes $key [moved $rect $mirror $angle {*}$origin]
                    }
                }
            }
        }
    }
    set flat($name) $shapes
    return $shapes
}

# Cut a rectangle by another and return the pieces left over
proc portcheck::subtract {rect cut} {
    lassign $rect x1 y1 x2 y2
    lassign $cut cx1 cy1 cx2 cy2
    if {$cx1 >= $x2 || $cx2 <= $x1 || $cy1 >= $y2 || $cy2 <= $y1} {
        return [list $rect]
    }
    set pieces {}
    if {$cy1 > $y1} {lappend pieces [list $x1 $y1 $x2 $cy1]}
    if {$cy2 < $y2} {lappend pieces [list $x1 $cy2 $x2 $y2]}
    set low [expr {max($y1, $cy1)}]
    set high [expr {min($y2, $cy2)}]
    if {$cx1 > $x1} {lappend pieces [list $x1 $low $cx1 $high]}
    if {$cx2 < $x2} {lappend pieces [list $cx2 $low $x2 $high]}
    return $pieces
}

# Tell whether two rectangles share area or an edge of some length
proc portcheck::touch {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set dy [expr {min($ay2, $by2) - max($ay1, $by1)}]
    return [expr {$dx >= 0 && $dy >= 0 && ($dx > 0 || $dy > 0)}]
}

# Tell whether two rectangles share area
proc portcheck::overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {min($ax2, $bx2) > max($ax1, $bx1) && min($ay2, $by2) > max($ay1, $by1)}]
}

# Find the connected metal under a pin
proc portcheck::piece {rects box} {
    set found {}
    set rest {}
    foreach rect $rects {
        if {[overlap $rect $box]} {
            lappend found $rect
        } else {
            lappend rest $rect
        }
    }
    set edge $found
    while {[llength $edge] && [llength $rest]} {
        set next {}
        set left {}
        foreach rect $rest {
            set joined 0
            foreach seed $edge {
                if {[touch $rect $seed]} {
                    set joined 1
                    break
                }
            }
            if {$joined} {
                lappend next $rect
            } else {
                lappend left $rect
            }
        }
        lappend found {*}$next
        set edge $next
        set rest $left
    }
    return $found
}

# Tell whether a set of rectangles covers a box wholly
proc portcheck::covers {rects box} {
    lassign $box bx1 by1 bx2 by2
    if {$bx2 <= $bx1 || $by2 <= $by1} {
        return 0
    }
    set clipped {}
    set xs [list $bx1 $bx2]
    set ys [list $by1 $by2]
    foreach rect $rects {
        if {![overlap $rect $box]} {
            continue
        }
        lassign $rect x1 y1 x2 y2
        set rect [list [expr {max($x1, $bx1)}] [expr {max($y1, $by1)}] \
            [expr {min($x2, $bx2)}] [expr {min($y2, $by2)}]]
        lappend clipped $rect
        lappend xs [lindex $rect 0] [lindex $rect 2]
        lappend ys [lindex $rect 1] [lindex $rect 3]
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]

    # every cell of the grid the edges make must lie in some rectangle
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set x [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            set y [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
            set inside 0
            foreach rect $clipped {
                lassign $rect x1 y1 x2 y2
                if {$x > $x1 && $x < $x2 && $y > $y1 && $y < $y2} {
                    set inside 1
                    break
                }
            }
            if {!$inside} {
                return 0
            }
        }
    }
    return 1
}

# Bounding box of a set of rectangles
proc portcheck::extent {rects} {
    lassign [lindex $rects 0] x1 y1 x2 y2
    foreach rect $rects {
        lassign $rect a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Format a rectangle in database units as um
proc portcheck::um {rect scale} {
    return "([join [lmap v $rect {format %.3f [expr {$v * $scale}]}] { }]) um"
}

# List the pins of a structure's own port labels, each with its name
proc portcheck::pins {library name} {
    variable metals
    variable pin
    variable label
    set texts {}
    set boxes {}
    foreach element [dict get $library structures $name] {
        set kind [dict get $element kind]
        if {![dict exists $element layer] || ![dict exists $metals [dict get $element layer]]} {
            continue
        }
        set layer [dict get $element layer]
        if {$kind == 12 && [dict get $element datatype] == $label} {
            if {![dict exists $element text] || [llength [dict get $element xy]] != 2} {
                error "portcheck: label with no text or position in $name"
            }
            lappend texts [list $layer [dict get $element text] {*}[dict get $element xy]]
        } elseif {$kind in {8 45} && [dict get $element datatype] == $pin} {
            lappend boxes [list $layer [rectangle [dict get $element xy] "$name pin"]]
        }
    }

    # name each pin by the labels on its layer that fall inside it
    set result {}
    foreach entry $boxes {
        lassign $entry layer box
        lassign $box x1 y1 x2 y2
        set names {}
        foreach text $texts {
            lassign $text tlayer word x y
            if {$tlayer == $layer && $x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2 && $word ni $names} {
                lappend names $word
            }
        }
        lappend result [list $names $layer $box]
    }
    return $result
}

# Check the pins of a written cell against its ports
# A LEF pin written from the labels (Magic's lef write -pinonly, or an
# abstract read from the GDS pin purpose) is the pin rectangle itself.
# So every pin must lie wholly on the metal it names and reach that
# metal's edge on all four sides: a pin that can grow by one grid step
# and stay on the metal has been shrunk, as Magic shrinks a label whose
# box is not wholly on its layer.  Metal3 under a capm is left out,
# because the SKY130 periphery rules capm.5 and capm.8 keep via3 and via2
# clear of it.  Returns one line a fault, so an empty list is a pass.  A
# file that cannot be read or a shape that cannot be checked is an error.
proc portcheck::cover {path name ports} {
    variable metals
    variable drawing
    variable blocked
    variable flat
    array unset flat

    set library [lustretile::gds::read $path]
    if {![dict exists $library structures $name]} {
        error "portcheck: no structure $name in $path"
    }
    set scale [expr {[lindex [dict get $library units] 1] * 1e6}]
    set wanted [lmap layer [dict keys $metals] {set layer "$layer/$drawing"}]
    dict for {layer cut} $blocked {
        lappend wanted [join [lrange $cut 0 1] /]
    }
    set shapes [flatten $library $name $wanted]
    array unset flat

    set faults {}
    set seen {}
    foreach entry [pins $library $name] {
        lassign $entry names layer box
        set where "$name pin on [dict get $metals $layer] at [um $box $scale]"
        set named {}
        foreach word $names {
            if {$word in $ports} {
                lappend named $word
            }
        }
        if {[llength $named] != 1} {
            lappend faults "$where carries [expr {[llength $named] ? "ports $named" : "no port label"}]"
            continue
        }
        set port [lindex $named 0]
        lappend seen $port

        # find the connected metal, then keep what a via can reach
        set rects {}
        if {[dict exists $shapes $layer/$drawing]} {
            set rects [dict get $shapes $layer/$drawing]
        }
        set metal [piece $rects $box]
        set kind [dict get $metals $layer]
        set outside ""
        if {[dict exists $blocked $layer] && [llength $metal]} {
            lassign [dict get $blocked $layer] cutlayer cutdatatype cutname
            set outside " outside the $cutname"
            set cuts {}
            if {[dict exists $shapes $cutlayer/$cutdatatype]} {
                set reach [extent $metal]
                foreach cut [dict get $shapes $cutlayer/$cutdatatype] {
                    if {[overlap $cut $reach]} {
                        lappend cuts $cut
                    }
                }
            }
            foreach cut $cuts {
                set kept {}
                foreach rect $metal {
                    lappend kept {*}[subtract $rect $cut]
                }
                set metal $kept
            }
        }

        set where "$name port $port: pin [um $box $scale]"
        if {![llength $metal]} {
            lappend faults "$where sits on no $kind$outside"
            continue
        }
        set shape "$kind shape$outside [um [extent $metal] $scale]"
        if {![covers $metal $box]} {
            lappend faults "$where is not wholly on its $shape"
            continue
        }

        # one database unit past each edge must not be wholly on metal
        lassign $box x1 y1 x2 y2
        set short {}
        foreach side {west south east north} strip [list \
                [list [expr {$x1 - 1}] $y1 $x1 $y2] [list $x1 [expr {$y1 - 1}] $x2 $y1] \
                [list $x2 $y1 [expr {$x2 + 1}] $y2] [list $x1 $y2 $x2 [expr {$y2 + 1}]]] {
            if {[covers $metal $strip]} {
                lappend short $side
            }
        }
        if {[llength $short]} {
            set edges [expr {[llength $short] > 1 ? "edges" : "edge"}]
            lappend faults "$where stops short of the [join $short {, }] $edges of its $shape"
        }
    }

    foreach port $ports {
        if {$port ni $seen} {
            lappend faults "$name port $port: no pin in the top cell"
        }
    }
    return $faults
}
