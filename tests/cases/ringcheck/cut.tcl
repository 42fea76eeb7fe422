# Cut a one-step gap across the outer p+ ring of a layout

namespace eval cut {
    variable layers psubdiff,psubdiffcont,mvpsubdiff,mvpsubdiffcont
    variable slice {}
}

# List the p+ tap types that the selection holds
proc cut::taps {} {
    variable layers
    set found {}
    foreach type [lindex [what -list] 0] {
        if {$type in [split $layers ,]} {
            lappend found $type
        }
    }
    return $found
}

# Put the box on the slice, in internal units
proc cut::box_on_slice {} {
    variable slice
    box values {*}[lmap value $slice {format %di $value}]
}

# Say whether a box overlaps the slice
proc cut::overlaps {bbox} {
    variable slice
    lassign $bbox x1 y1 x2 y2
    lassign $slice u1 v1 u2 v2
    return [expr {$x1 < $u2 && $x2 > $u1 && $y1 < $v2 && $y2 > $v1}]
}

# Erase the p+ tap under the slice in the edit cell
proc cut::scrape {} {
    variable layers
    box_on_slice
    foreach type [split $layers ,] {
        erase $type
    }
}

# Erase under the slice in every instance below a path that reaches it
# Each cell is edited in place, so the box stays in the top's units.
proc cut::descend {path} {
    select clear
    if {$path eq ""} {
        select top cell
    } else {
        select cell $path
    }
    set children [instance list children]
    foreach child $children {
        set inner [expr {$path eq "" ? $child : "$path/$child"}]
        select clear
        select cell $inner
        if {[overlaps [select bbox]]} {
            edit
            scrape
            descend $inner
        }
    }
}

# Read, cut and write the layout
# Magic goes on after an error in a script, so any error exits here.
if {[catch {
    lassign [lrange $argv end-2 end] source cell target
    gds read $source
    if {$cell ni [cellname list allcells]} {
        error "no cell $cell in $source"
    }
    load $cell
    select top cell
    box values {*}[lmap value [select bbox] {format %di $value}]
    expand

    # place the slice at the middle of the outermost tap's bottom edge
    select clear
    select area $cut::layers
    if {![llength [cut::taps]]} {
        error "$cell has no p+ tap"
    }
    lassign [select bbox] x1 y1 x2 y2
    set middle [expr {($x1 + $x2) / 2}]
    set height [expr {round(1.0 / [cif scale out])}]
    set cut::slice [list $middle $y1 [expr {$middle + 1}] [expr {$y1 + $height}]]
    cut::box_on_slice
    select clear
    select area $cut::layers
    if {![llength [cut::taps]]} {
        error "no p+ tap under the slice at $cut::slice"
    }

    # erase in the top and in every cell under the slice
    load $cell
    cut::scrape
    cut::descend ""
    load $cell
    select top cell
    box values {*}[lmap value [select bbox] {format %di $value}]
    expand
    cut::box_on_slice
    select clear
    select area $cut::layers
    if {[llength [cut::taps]]} {
        error "p+ tap is left under the slice at $cut::slice"
    }

    select clear
    gds write $target
    puts "cut: gap at $cut::slice (internal units) of $cell, written to $target"
} message]} {
    puts "cut: $message"
    exit 1
}
exit 0
