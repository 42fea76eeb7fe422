# GDS bounding box reader

namespace eval lustretile::gds {}

# Decode an eight-byte GDS real
proc lustretile::gds::real8 {bytes} {
    binary scan $bytes cu8 b
    set sign [expr {[lindex $b 0] & 0x80 ? -1.0 : 1.0}]
    set exponent [expr {([lindex $b 0] & 0x7f) - 64}]
    set mantissa 0.0
    foreach byte [lrange $b 1 end] {
        set mantissa [expr {$mantissa * 256.0 + $byte}]
    }
    return [expr {$sign * $mantissa / pow(2, 56) * pow(16, $exponent)}]
}

# Read every structure of a GDS file into elements
proc lustretile::gds::read {path} {
    if {![file exists $path]} {
        error "gds: no such file: $path"
    }
    set channel [open $path rb]
    set data [::read $channel]
    close $channel

    set structures [dict create]
    set units {}
    set position 0
    set size [string length $data]
    set structure ""
    set element {}
    set ended 0
    while {$position < $size} {
        if {[binary scan $data @${position}Sucucu length type datatype] != 3 || $length < 4} {
            error "gds: garbled record at byte $position of $path"
        }
        if {$position + $length > $size} {
            error "gds: record past the end of $path at byte $position"
        }
        set body [string range $data [expr {$position + 4}] [expr {$position + $length - 1}]]
        incr position $length
        switch -- $type {
            3 {
                set units [list [real8 [string range $body 0 7]] [real8 [string range $body 8 15]]]
            }
            4 {
                set ended 1
                break
            }
            6 {
                set structure [string trimright $body "\0"]
                dict set structures $structure {}
            }
            8 - 9 - 10 - 11 - 12 - 45 {
                set element [dict create kind $type width 0 angle 0 mirror 0]
            }
            13 {
                binary scan $body S layer
                dict set element layer $layer
            }
            14 - 22 {
                binary scan $body S datatype
                dict set element datatype $datatype
            }
            25 {
                dict set element text [string trimright $body "\0"]
            }
            27 {
                dict set element magnification [real8 $body]
            }
            18 {
                dict set element sname [string trimright $body "\0"]
            }
            15 {
                binary scan $body I width
                dict set element width [expr {abs($width)}]
            }
            19 {
                binary scan $body SS columns rows
                dict set element colrow [list $columns $rows]
            }
            26 {
                binary scan $body Su flags
                dict set element mirror [expr {($flags & 0x8000) != 0}]
            }
            28 {
                dict set element angle [real8 $body]
            }
            16 {
                binary scan $body I* coordinates
                dict set element xy $coordinates
            }
            17 {
                if {$structure eq ""} {
                    error "gds: element outside a structure in $path"
                }
                dict lappend structures $structure $element
                set element {}
            }
        }
    }
    if {!$ended} {
        error "gds: no end of library in $path"
    }
    if {[llength $units] != 2} {
        error "gds: no units in $path"
    }
    return [dict create units $units structures $structures]
}

# Transform a point by a reference's mirror, angle and origin
proc lustretile::gds::place {x y mirror angle ox oy} {
    if {$mirror} {
        set y [expr {-$y}]
    }
    switch -- [expr {round($angle) % 360}] {
        0 {}
        90 {lassign [list [expr {-$y}] $x] x y}
        180 {lassign [list [expr {-$x}] [expr {-$y}]] x y}
        270 {lassign [list $y [expr {-$x}]] x y}
        default {error "gds: angle $angle is not a multiple of 90"}
    }
    return [list [expr {$x + $ox}] [expr {$y + $oy}]]
}

# List the origins of a reference's placements
# An array reference (kind 11) steps by its column and row vectors over
# its count; with corners set, only its four corner placements are given,
# which bound it.
proc lustretile::gds::origins {element {corners 0}} {
    set xy [dict get $element xy]
    if {[dict get $element kind] != 11} {
        return [list [lrange $xy 0 1]]
    }
    lassign [dict get $element colrow] columns rows
    lassign $xy x0 y0 xc yc xr yr
    foreach name {column row} count [list $columns $rows] {
        set steps($name) {}
        for {set i 0} {$i < $count} {incr i} {
            if {!$corners || $i == 0 || $i == $count - 1} {
                lappend steps($name) $i
            }
        }
    }
    set result {}
    foreach column $steps(column) {
        foreach row $steps(row) {
            lappend result [list \
                [expr {$x0 + ($xc - $x0) * $column / $columns + ($xr - $x0) * $row / $rows}] \
                [expr {$y0 + ($yc - $y0) * $column / $columns + ($yr - $y0) * $row / $rows}]]
        }
    }
    return $result
}

# Bounding box of a structure in database units
proc lustretile::gds::extent {library name {depth 0}} {
    if {$depth > 64} {
        error "gds: reference loop at $name"
    }
    set structures [dict get $library structures]
    if {![dict exists $structures $name]} {
        error "gds: no structure $name"
    }
    set points {}
    foreach element [dict get $structures $name] {
        set kind [dict get $element kind]
        if {![dict exists $element xy]} {
            error "gds: element with no coordinates in $name"
        }
        set xy [dict get $element xy]
        switch -- $kind {
            8 - 45 - 12 {
                foreach {x y} $xy {lappend points $x $y}
            }
            9 {
                set half [expr {[dict get $element width] / 2}]
                foreach {x y} $xy {
                    lappend points [expr {$x - $half}] [expr {$y - $half}] \
                        [expr {$x + $half}] [expr {$y + $half}]
                }
            }
            10 - 11 {
                set child [extent $library [dict get $element sname] [expr {$depth + 1}]]
                if {$child eq ""} continue
                lassign $child cx1 cy1 cx2 cy2
                set mirror [dict get $element mirror]
                set angle [dict get $element angle]
                set origins [origins $element 1]
                foreach origin $origins {
                    lassign $origin ox oy
                    foreach {x y} [list $cx1 $cy1 $cx2 $cy1 $cx1 $cy2 $cx2 $cy2] {
                        lappend points {*}[place $x $y $mirror $angle $ox $oy]
                    }
                }
            }
        }
    }
    if {[llength $points] == 0} {
        return ""
    }
    set xs {}
    set ys {}
    foreach {x y} $points {
        lappend xs $x
        lappend ys $y
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# Bounding box of a top cell in um
proc lustretile::gds_bbox {path name} {
    set library [gds::read $path]
    set extent [gds::extent $library $name]
    if {$extent eq ""} {
        error "gds: structure $name in $path is empty"
    }
    set metres [lindex [dict get $library units] 1]
    set scale [expr {$metres * 1e6}]
    set box {}
    foreach value $extent {
        lappend box [format %.4f [expr {$value * $scale}]]
    }
    return $box
}

# Reset the library and structure dates of a GDS file
# Magic stamps the modification dates with the wall clock even with
# nodatestamp set, so they are rewritten to keep builds byte for byte equal.
proc lustretile::gds::clear_dates {path} {
    set channel [open $path rb]
    set data [::read $channel]
    close $channel

    set stamp [binary format S12 {70 1 1 0 0 0 70 1 1 0 0 0}]
    set position 0
    set size [string length $data]
    while {$position < $size} {
        if {[binary scan $data @${position}Sucu length type] != 2 || $length < 4} {
            error "gds: garbled record at byte $position of $path"
        }
        if {($type == 1 || $type == 5) && $length == 28} {
            set data [string replace $data [expr {$position + 4}] [expr {$position + 27}] $stamp]
        }
        incr position $length
    }

    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
}
