# Guard ring and pocket check

namespace eval ringcheck {
    # Magic types as they are written in .mag files
    variable classes [dict create \
        ptap  {psubdiff psubdiffcont mvpsubdiff mvpsubdiffcont} \
        ntap  {nsubdiff nsubdiffcont mvnsubdiff mvnsubdiffcont} \
        dnwell {dnwell} \
        nwell {nwell} \
    ]
    variable nmos_types {nmos scnmos npd npass nnmos nmoslvt mvnmos mvnnmos mvnmosesd nsonos}
    variable pmos_types {pmos scpmos scpmoshvt ppu pmoslvt pmosmvt pmoshvt mvpmos mvpmosesd}
    variable device_names [dict create \
        mvnnmos nfet_05v0_nvt \
        mvnmos  nfet_g5v0d10v5 \
        mvpmos  pfet_g5v0d10v5 \
        nmos    nfet_01v8 \
        pmos    pfet_01v8 \
    ]
    variable switch_pattern {^(nsw|psw|dfb)_}

    # a coordinate past any layout, in internal units
    variable far [expr {1 << 40}]

    variable scale 0.005
    variable failures {}
}

# Print a progress line
proc ringcheck::say {text} {
    puts "ringcheck: $text"
    flush stdout
}

# Record a failure and print it
proc ringcheck::fail {text} {
    variable failures
    lappend failures $text
    puts "ringcheck: FAIL $text"
    flush stdout
}

# Format a point in internal units as um
proc ringcheck::at {x y} {
    variable scale
    return [format "(%.3f, %.3f) um" [expr {$x * $scale}] [expr {$y * $scale}]]
}

# Take the layout and cell from the words after this script's path
proc ringcheck::arguments {words script} {
    set index -1
    set own [file normalize $script]
    for {set i 0} {$i < [llength $words]} {incr i} {
        set word [lindex $words $i]
        if {$word eq $script || [file normalize $word] eq $own} {
            set index $i
            break
        }
    }
    if {$index < 0} {
        error "cannot find the script's own path in the command line"
    }
    set rest [lrange $words [expr {$index + 1}] end]
    set usage "usage: magic -dnull -noconsole -rcfile RC [file tail $script] LAYOUT.gds CELL \[leaf\]"
    if {[llength $rest] == 2} {
        lappend rest tile
    }
    if {[llength $rest] != 3 || [lindex $rest 2] ni {tile leaf}} {
        error $usage
    }
    return $rest
}

# Check the record structure of a GDS file
# Magic reads what it can of a damaged file and says so only on the
# console, so a truncated or garbled file is refused here first.
proc ringcheck::gds_records {path} {
    if {![file exists $path]} {
        error "no such file: $path"
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel

    set size [string length $data]
    set position 0
    set seen {}
    set ended 0
    while {$position < $size} {
        if {[binary scan $data @${position}Sucu length type] != 2} {
            error "garbled GDS: $path is cut off at byte $position"
        }
        if {$length < 4 || $length % 2 || $position + $length > $size || $type > 59} {
            error "garbled GDS: bad record at byte $position of $path"
        }
        if {$position == 0 && $type != 0} {
            error "garbled GDS: $path does not begin with a header record"
        }
        lappend seen $type
        incr position $length
        if {$type == 4} {
            set ended 1
            break
        }
    }
    if {!$ended} {
        error "garbled GDS: $path has no end of library"
    }
    if {[string trimright [string range $data $position end] "\0"] ne ""} {
        error "garbled GDS: $path has data after its end of library"
    }
    foreach {type name} {1 "library start" 3 units 5 structure} {
        if {$type ni $seen} {
            error "garbled GDS: $path has no $name record"
        }
    }
}

# Read the GDS into Magic and write every cell as .mag into a folder
proc ringcheck::read_layout {path cell folder} {
    variable scale
    gds_records $path

    # keep every cell as drawn
    # A cell that Magic flattens into its parent on reading would hide
    # the finger cells that mark the switches.
    gds flatten no
    gds flatglob none
    if {[catch {gds read $path} message]} {
        error "Magic cannot read $path: $message"
    }
    set cells [lsearch -all -inline -not -exact [cellname list allcells] "(UNNAMED)"]
    if {[llength $cells] == 0} {
        error "Magic read no cell from $path"
    }
    if {$cell ni $cells} {
        error "no cell $cell in $path (cells: [join [lsort $cells] {, }])"
    }

    # Save each cell where Magic writes it without a path
    set here [pwd]
    cd $folder
    try {
        foreach name $cells {
            load $name -silent
            save
        }
    } finally {
        cd $here
    }
    load $cell -silent
    set scale [expr {round([cif scale out] * 1e6) / 1e6}]
    return $cells
}

# Parse one .mag file into its paint and uses, in internal units
# Magic writes a cell in lambda, or in a finer unit named by its
# magscale line, whichever holds every coordinate, so each file is
# scaled by itself.
proc ringcheck::read_mag {path lambda} {
    if {![file exists $path]} {
        error "Magic wrote no $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set paint [dict create]
    set slanted {}
    set uses {}
    set use {}
    set section ""
    set ratio [list 1 1]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            magscale {
                set ratio [lrange $words 1 2]
            }
            << {
                set section [lindex $words 1]
            }
            rect {
                if {$section ni {checkpaint labels properties}} {
                    dict lappend paint $section [internal [lrange $words 1 4] $ratio $lambda $path]
                }
            }
            tri {
                lappend slanted $section
            }
            use {
                if {$use ne ""} {
                    lappend uses $use
                }
                set use [dict create def [lindex $words 1] id [lindex $words 2] \
                    transform {1 0 0 0 1 0} array {}]
            }
            array {
                lassign [lrange $words 1 6] xlo xhi xsep ylo yhi ysep
                lassign [internal [list $xsep $ysep] $ratio $lambda $path] xsep ysep
                dict set use array [list $xlo $xhi $xsep $ylo $yhi $ysep]
            }
            transform {
                lassign [lrange $words 1 6] a b c d e f
                lassign [internal [list $c $f] $ratio $lambda $path] c f
                dict set use transform [list $a $b $c $d $e $f]
            }
        }
    }
    if {$use ne ""} {
        lappend uses $use
    }
    return [dict create paint $paint slanted $slanted uses $uses]
}

# Scale coordinates of a .mag file to internal units
proc ringcheck::internal {values ratio lambda path} {
    lassign $ratio file_lambda file_units
    lassign $lambda tech_lambda tech_units
    set over [expr {$file_lambda * $tech_units}]
    set under [expr {$file_units * $tech_lambda}]
    return [lmap value $values {
        set scaled [expr {$value * $over}]
        if {$scaled % $under} {
            error "coordinate $value of $path is off the internal grid"
        }
        expr {$scaled / $under}
    }]
}

# Compose two transforms, the outer one first
proc ringcheck::compose {outer inner} {
    lassign $outer a b c d e f
    lassign $inner p q r s t u
    return [list [expr {$a * $p + $b * $s}] [expr {$a * $q + $b * $t}] [expr {$a * $r + $b * $u + $c}] \
        [expr {$d * $p + $e * $s}] [expr {$d * $q + $e * $t}] [expr {$d * $r + $e * $u + $f}]]
}

# Transform a rectangle
proc ringcheck::apply {transform rect} {
    lassign $transform a b c d e f
    lassign $rect x1 y1 x2 y2
    set u1 [expr {$a * $x1 + $b * $y1 + $c}]
    set v1 [expr {$d * $x1 + $e * $y1 + $f}]
    set u2 [expr {$a * $x2 + $b * $y2 + $c}]
    set v2 [expr {$d * $x2 + $e * $y2 + $f}]
    return [list [expr {min($u1, $u2)}] [expr {min($v1, $v2)}] [expr {max($u1, $u2)}] [expr {max($v1, $v2)}]]
}

# Flatten the cell into shapes by class and gates by instance
# Array elements are offset in the child's coordinates before the use's
# transform, as Magic stores them.
proc ringcheck::flatten_cell {folder cell} {
    variable classes
    variable nmos_types
    variable pmos_types
    set lambda [tech lambda]
    set cache [dict create]
    set shapes [dict create ptap {} ntap {} dnwell {} nwell {}]
    set gates {}
    set stack [list [list $cell {1 0 0 0 1 0} "" [list $cell]]]
    set count 0
    while {[llength $stack]} {
        set item [lindex $stack end]
        set stack [lrange $stack 0 end-1]
        lassign $item def transform path chain
        if {[llength $chain] > 64} {
            error "cell hierarchy deeper than 64 at $path"
        }
        if {![dict exists $cache $def]} {
            dict set cache $def [read_mag [file join $folder $def.mag] $lambda]
        }
        set parsed [dict get $cache $def]
        set paint [dict get $parsed paint]

        # refuse slanted edges on the layers that are checked
        foreach type [dict get $parsed slanted] {
            if {$type in [concat {*}[dict values $classes] $nmos_types $pmos_types]} {
                error "cell $def has non-Manhattan $type, which the check cannot read"
            }
        }

        # collect taps, wells and gates
        dict for {class types} $classes {
            foreach type $types {
                if {[dict exists $paint $type]} {
                    foreach rect [dict get $paint $type] {
                        dict lappend shapes $class [apply $transform $rect]
                        incr count
                    }
                }
            }
        }
        foreach type [concat $nmos_types $pmos_types] {
            if {[dict exists $paint $type]} {
                foreach rect [dict get $paint $type] {
                    lappend gates [list $type $path $chain [apply $transform $rect]]
                    incr count
                }
            }
        }

        # descend into every use and array element
        foreach use [dict get $parsed uses] {
            set child [dict get $use def]
            set id [dict get $use id]
            set placed [compose $transform [dict get $use transform]]
            set elements [list [list "" 0 0]]
            if {[llength [dict get $use array]] == 6} {
                lassign [dict get $use array] xlo xhi xsep ylo yhi ysep
                set elements {}
                foreach i [steps $xlo $xhi] {
                    foreach j [steps $ylo $yhi] {
                        lappend elements [list "\[$i,$j\]" \
                            [expr {($i - $xlo) * $xsep}] [expr {($j - $ylo) * $ysep}]]
                    }
                }
            }
            foreach element $elements {
                lassign $element suffix dx dy
                set name [expr {$path eq "" ? "$id$suffix" : "$path/$id$suffix"}]
                lappend stack [list $child [compose $placed [list 1 0 $dx 0 1 $dy]] $name [concat $chain $child]]
            }
        }
    }
    return [dict create shapes $shapes gates $gates count $count defs [dict size $cache]]
}

# List the indices from one bound to another in either order
proc ringcheck::steps {from to} {
    set step [expr {$to >= $from ? 1 : -1}]
    set result {}
    for {set i $from} {$i != $to + $step} {incr i $step} {
        lappend result $i
    }
    return $result
}

# Merge x intervals that overlap or touch
proc ringcheck::merge {intervals} {
    set merged {}
    foreach interval [lsort -integer -index 0 $intervals] {
        lassign $interval a b
        if {[llength $merged] && $a <= [lindex $merged end 1]} {
            lset merged end 1 [expr {max($b, [lindex $merged end 1])}]
        } else {
            lappend merged [list $a $b]
        }
    }
    return $merged
}

# Sweep rectangles into horizontal bands of merged x intervals
# Each band is {y1 y2 intervals}, the bands run without a break from
# the lowest edge to the highest, and neighbours with the same intervals
# are joined.
proc ringcheck::bands {rects} {
    set ys {}
    set kept {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$x2 > $x1 && $y2 > $y1} {
            lappend kept $rect
            lappend ys $y1 $y2
        }
    }
    set ys [lsort -integer -unique $ys]
    set order [lsort -integer -index 1 $kept]
    set next 0
    set active {}
    set result {}
    for {set i 0} {$i < [llength $ys] - 1} {incr i} {
        set y [lindex $ys $i]
        set top [lindex $ys [expr {$i + 1}]]
        set active [lmap rect $active {
            if {[lindex $rect 3] <= $y} continue
            set rect
        }]
        while {$next < [llength $order] && [lindex $order $next 1] <= $y} {
            lappend active [lindex $order $next]
            incr next
        }
        set intervals [merge [lmap rect $active {list [lindex $rect 0] [lindex $rect 2]}]]
        if {[llength $result] && [lindex $result end 2] eq $intervals} {
            lset result end 1 $top
        } else {
            lappend result [list $y $top $intervals]
        }
    }
    return $result
}

# Combine two shape sets band by band with and or andnot
proc ringcheck::combine {op first second} {
    set ys {}
    foreach rect [concat $first $second] {
        lappend ys [lindex $rect 1] [lindex $rect 3]
    }
    set ys [lsort -integer -unique $ys]
    set result {}
    set list(first) [bands $first]
    set list(second) [bands $second]
    set next(first) 0
    set next(second) 0
    for {set i 0} {$i < [llength $ys] - 1} {incr i} {
        set y [lindex $ys $i]
        set top [lindex $ys [expr {$i + 1}]]

        # find the band of each set that holds this strip
        foreach set {first second} {
            while {$next($set) < [llength $list($set)] && [lindex $list($set) $next($set) 1] <= $y} {
                incr next($set)
            }
            set here($set) {}
            if {$next($set) < [llength $list($set)] && [lindex $list($set) $next($set) 0] <= $y} {
                set here($set) [lindex $list($set) $next($set) 2]
            }
        }
        set pieces [switch -- $op {
            and {overlap $here(first) $here(second)}
            andnot {overlap $here(first) [complement $here(second)]}
        }]
        foreach piece $pieces {
            lappend result [list [lindex $piece 0] $y [lindex $piece 1] $top]
        }
    }
    return $result
}

# Intersect two lists of disjoint sorted intervals
proc ringcheck::overlap {first second} {
    set result {}
    set i 0
    set j 0
    while {$i < [llength $first] && $j < [llength $second]} {
        lassign [lindex $first $i] a b
        lassign [lindex $second $j] c d
        set low [expr {max($a, $c)}]
        set high [expr {min($b, $d)}]
        if {$low < $high} {
            lappend result [list $low $high]
        }
        if {$b < $d} {
            incr i
        } else {
            incr j
        }
    }
    return $result
}

# The gaps between disjoint sorted intervals, out to far on both sides
proc ringcheck::complement {intervals} {
    variable far
    set result {}
    set from [expr {-$far}]
    foreach interval $intervals {
        lassign $interval a b
        if {$a > $from} {
            lappend result [list $from $a]
        }
        set from $b
    }
    if {$from < $far} {
        lappend result [list $from $far]
    }
    return $result
}

# Build the map of a wall layer: its bands, open space and what is reached
# Open space is flooded from outside the layout, and with a map of a
# region given, also from any open space not wholly in that region.  Two
# open intervals in neighbouring bands join even where they meet at a
# single corner, so a ring whose pieces touch only at a corner counts as
# open.
proc ringcheck::wall_map {rects {region {}}} {
    variable far
    set inner [bands $rects]
    if {[llength $inner] == 0} {
        set all [list [list [expr {-$far}] $far {}]]
    } else {
        set all [concat [list [list [expr {-$far}] [lindex $inner 0 0] {}]] $inner \
            [list [list [lindex $inner end 1] $far {}]]]
    }
    set frees [lmap band $all {complement [lindex $band 2]}]
    set reached [lmap free $frees {lrepeat [llength $free] 0}]

    # flood from the outermost intervals of every band
    set queue {}
    for {set i 0} {$i < [llength $frees]} {incr i} {
        foreach k [list 0 [expr {[llength [lindex $frees $i]] - 1}]] {
            if {![lindex $reached $i $k]} {
                lset reached $i $k 1
                lappend queue [list $i $k]
            }
        }
    }

    # flood also from open space that leaves the region
    if {$region ne ""} {
        for {set i 0} {$i < [llength $frees]} {incr i} {
            lassign [lindex $all $i] low high
            set k 0
            foreach free [lindex $frees $i] {
                lassign $free a b
                if {![lindex $reached $i $k] && ![covers $region [list [list $a $low $b $high]]]} {
                    lset reached $i $k 1
                    lappend queue [list $i $k]
                }
                incr k
            }
        }
    }
    set reached [flood $frees $reached $queue 1]
    return [dict create bands $all frees $frees reached $reached]
}

# Flood open intervals from a queue, marking them with a value
proc ringcheck::flood {frees marks queue value} {
    set head 0
    while {$head < [llength $queue]} {
        lassign [lindex $queue $head] i k
        incr head
        lassign [lindex $frees $i $k] a b
        foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
            if {$j < 0 || $j >= [llength $frees]} {
                continue
            }
            set m 0
            foreach free [lindex $frees $j] {
                lassign $free c d
                if {max($a, $c) <= min($b, $d) && [lindex $marks $j $m] == 0} {
                    lset marks $j $m $value
                    lappend queue [list $j $m]
                }
                incr m
            }
        }
    }
    return $marks
}

# Count the enclosed regions of a wall map, one for each closed ring
proc ringcheck::holes {map} {
    set frees [dict get $map frees]
    set marks [dict get $map reached]
    set count 0
    for {set i 0} {$i < [llength $frees]} {incr i} {
        for {set k 0} {$k < [llength [lindex $frees $i]]} {incr k} {
            if {[lindex $marks $i $k] == 0} {
                incr count
                lset marks $i $k 2
                set marks [flood $frees $marks [list [list $i $k]] 2]
            }
        }
    }
    return $count
}

# Say where a shape lies on a wall map: enclosed, open or wall
proc ringcheck::place {map rects} {
    set result enclosed
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set i 0
        foreach band [dict get $map bands] free [dict get $map frees] {
            lassign $band low high walls
            if {$low < $y2 && $high > $y1} {
                foreach wall $walls {
                    if {[lindex $wall 0] < $x2 && [lindex $wall 1] > $x1} {
                        return wall
                    }
                }
                set k 0
                foreach interval $free {
                    if {[lindex $interval 0] < $x2 && [lindex $interval 1] > $x1 && [lindex [dict get $map reached] $i $k]} {
                        set result open
                    }
                    incr k
                }
            }
            incr i
        }
    }
    return $result
}

# Say whether a wall layer covers every shape whole
proc ringcheck::covers {map rects} {
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        foreach band [dict get $map bands] free [dict get $map frees] {
            lassign $band low high
            if {$low < $y2 && $high > $y1} {
                foreach interval $free {
                    if {[lindex $interval 0] < $x2 && [lindex $interval 1] > $x1} {
                        return 0
                    }
                }
            }
        }
    }
    return 1
}

# Split shapes into pieces that touch along an edge
proc ringcheck::pieces {rects} {
    set all [bands $rects]
    set marks [lmap band $all {lrepeat [llength [lindex $band 2]] -1}]
    set result {}
    for {set i 0} {$i < [llength $all]} {incr i} {
        for {set k 0} {$k < [llength [lindex $all $i 2]]} {incr k} {
            if {[lindex $marks $i $k] >= 0} {
                continue
            }
            set number [llength $result]
            set piece {}
            lset marks $i $k $number
            set queue [list [list $i $k]]
            set head 0
            while {$head < [llength $queue]} {
                lassign [lindex $queue $head] p q
                incr head
                lassign [lindex $all $p] low high intervals
                lassign [lindex $intervals $q] a b
                lappend piece [list $a $low $b $high]
                foreach j [list [expr {$p - 1}] [expr {$p + 1}]] {
                    if {$j < 0 || $j >= [llength $all]} {
                        continue
                    }
                    set m 0
                    foreach interval [lindex $all $j 2] {
                        lassign $interval c d
                        if {max($a, $c) < min($b, $d) && [lindex $marks $j $m] < 0} {
                            lset marks $j $m $number
                            lappend queue [list $j $m]
                        }
                        incr m
                    }
                }
            }
            lappend result $piece
        }
    }
    return $result
}

# Bounding box of a list of rectangles
proc ringcheck::extent {rects} {
    set x1 [tcl::mathfunc::min {*}[lmap rect $rects {lindex $rect 0}]]
    set y1 [tcl::mathfunc::min {*}[lmap rect $rects {lindex $rect 1}]]
    set x2 [tcl::mathfunc::max {*}[lmap rect $rects {lindex $rect 2}]]
    set y2 [tcl::mathfunc::max {*}[lmap rect $rects {lindex $rect 3}]]
    return [list $x1 $y1 $x2 $y2]
}

# Group gate shapes into transistors
# Touching gate shapes of one type in one instance are one transistor.
proc ringcheck::transistors {gates} {
    variable nmos_types
    variable device_names
    variable switch_pattern
    set groups [dict create]
    foreach gate $gates {
        lassign $gate type path chain rect
        dict lappend groups [list $type $path $chain] $rect
    }
    set result {}
    dict for {key rects} $groups {
        lassign $key type path chain
        set def [lindex $chain end]

        # tell switch fingers by the cells on the path
        set switch 0
        foreach name $chain {
            if {[regexp $switch_pattern $name]} {
                set switch 1
            }
        }
        set kind $type
        if {[dict exists $device_names $type]} {
            set kind [dict get $device_names $type]
        }
        foreach piece [pieces $rects] {
            lappend result [dict create type $type kind $kind \
                polarity [expr {$type in $nmos_types ? "n" : "p"}] \
                path $path def $def rects $piece box [extent $piece] switch $switch]
        }
    }
    return [lsort -command ringcheck::by_position $result]
}

# Order transistors by position, lowest first
proc ringcheck::by_position {first second} {
    lassign [dict get $first box] ax ay
    lassign [dict get $second box] bx by
    if {$ay != $by} {
        return [expr {$ay < $by ? -1 : 1}]
    }
    return [expr {$ax < $bx ? -1 : ($ax > $bx ? 1 : 0)}]
}

# Name a transistor with its instance and position
proc ringcheck::describe {device cell} {
    lassign [dict get $device box] x y
    set path [dict get $device path]
    set where [expr {$path eq "" ? "in cell $cell" : "in $path (cell [dict get $device def])"}]
    return "[dict get $device kind] $where at [at $x $y] of $cell"
}

# Find the nets of substrate tap pieces in a flat copy of the cell
# Magic's flatten keeps the top cell's labels as they are and prefixes
# those of subcells with their instance, so only a top-level label
# names the net.
proc ringcheck::nets {cell pieces} {
    set flat ringcheck_flat
    while {$flat in [cellname list allcells]} {
        append flat _
    }
    load $cell -silent
    flatten $flat
    load $flat -silent
    select top cell
    set result {}
    foreach piece $pieces {
        lassign [lindex $piece 0] x y
        box values ${x}i ${y}i [expr {$x + 1}]i [expr {$y + 1}]i
        select clear
        select net psubdiff,psubdiffcont,mvpsubdiff,mvpsubdiffcont
        lassign [what -list] types labels
        if {![llength $types]} {
            error "found no p+ tap at [at $x $y] of the flat $cell to trace"
        }
        lappend result [lsort -unique [lmap label $labels {lindex $label 0}]]
    }
    select clear
    load $cell -silent
    return $result
}

# Run every rule on a cell
# A leaf cell is checked by every rule but the VSS ring round its
# pockets, which the tile that places it draws.
proc ringcheck::check {path cell {mode tile}} {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] ringcheck-[pid]]
    file delete -force $folder
    file mkdir $folder
    try {
        say "reading $path, cell $cell"
        set cells [read_layout [file normalize $path] $cell $folder]
        set flat [flatten_cell $folder $cell]
    } finally {
        file delete -force $folder
    }
    set shapes [dict get $flat shapes]
    say "read [llength $cells] cells; $cell is made of [dict get $flat defs] of them, with [dict get $flat count] shapes on the tap, well and gate layers"

    # find the transistors and switches
    set devices [transistors [dict get $flat gates]]
    if {[llength $devices] == 0} {
        error "$cell has no transistor to check"
    }
    set nmos [lmap device $devices {expr {[dict get $device polarity] eq "n" ? $device : [continue]}}]
    set switches [lmap device $devices {expr {[dict get $device switch] ? $device : [continue]}}]
    say "found [llength $devices] transistors ([llength $nmos] NMOS, [expr {[llength $devices] - [llength $nmos]}] PMOS), [llength $switches] of them switches"

    # map the pockets and rings
    set pockets [pieces [dict get $shapes dnwell]]
    set pocket_maps [lmap pocket $pockets {wall_map $pocket}]
    set ptap_map [wall_map [dict get $shapes ptap]]
    set ntap_map [wall_map [dict get $shapes ntap]]
    say "found [llength $pockets] pockets, [holes $ptap_map] closed p+ rings, [holes $ntap_map] closed n+ rings"

    # find the pocket that holds a transistor whole
    set homes {}
    foreach device $devices {
        set home -1
        for {set k 0} {$k < [llength $pockets]} {incr k} {
            if {[covers [lindex $pocket_maps $k] [dict get $device rects]]} {
                set home $k
            }
        }
        lappend homes $home
    }

    # check each switch for a closed ring of its own tap
    # A ring counts only where its tap lies in the switch's own well, so
    # the substrate ring round a pocket does not stand in for the ring of
    # its p-well, nor p+ over an n-well for a tap.
    set substrate_ptap [combine andnot [combine andnot [dict get $shapes ptap] [dict get $shapes dnwell]] \
        [dict get $shapes nwell]]
    set ring_maps [dict create]
    foreach device $devices home $homes {
        if {![dict get $device switch]} {
            continue
        }
        if {[dict get $device polarity] eq "p"} {
            set key n
            set what "n+"
        } else {
            set key $home
            set what "p+"
        }
        if {![dict exists $ring_maps $key]} {
            if {$key eq "n"} {
                set walls [combine and [dict get $shapes ntap] [dict get $shapes nwell]]
            } elseif {$key < 0} {
                set walls $substrate_ptap
            } else {
                set walls [combine andnot [combine and [dict get $shapes ptap] [lindex $pockets $key]] \
                    [dict get $shapes nwell]]
            }
            dict set ring_maps $key [wall_map $walls]
        }
        if {[place [dict get $ring_maps $key] [dict get $device rects]] ne "enclosed"} {
            fail "switch [describe $device $cell]: not inside a closed $what guard ring"
        }
    }

    # check each NMOS for an isolated p-well in a pocket
    # The p-well must lie over the pocket whole, so a hole in the deep
    # n-well inside the n-well ring opens it to the substrate.
    set well_maps [dict create]
    foreach device $devices home $homes {
        if {[dict get $device polarity] ne "n"} {
            continue
        }
        if {$home < 0} {
            fail "NMOS [describe $device $cell]: not over deep n-well"
            continue
        }
        if {![dict exists $well_maps $home]} {
            dict set well_maps $home [wall_map [combine and [dict get $shapes nwell] [lindex $pockets $home]] \
                [lindex $pocket_maps $home]]
        }
        if {[place [dict get $well_maps $home] [dict get $device rects]] ne "enclosed"} {
            fail "NMOS [describe $device $cell]: not in an isolated p-well inside a closed n-well ring over its deep n-well"
        }
    }

    # check each pocket for a closed p+ ring on VSS in the substrate
    if {[llength $pockets] && $mode eq "leaf"} {
        say "leaf cell: the p+ ring on VSS round its [llength $pockets] pockets is left to the tile"
    } elseif {[llength $pockets]} {
        set taps [pieces $substrate_ptap]
        set names [nets $cell $taps]
        set walls {}
        set count 0
        foreach tap $taps labels $names {
            if {"VSS" in $labels} {
                lappend walls {*}$tap
                incr count
            }
        }
        say "found [llength $taps] pieces of p+ tap in the substrate, $count on VSS"
        set vss_map [wall_map $walls]
        foreach pocket $pockets {
            if {[place $vss_map $pocket] ne "enclosed"} {
                lassign [extent $pocket] x y
                fail "pocket at [at $x $y] of $cell: not inside a closed p+ ring on VSS"
            }
        }
    }
    return [list [llength $switches] [llength $pockets]]
}

# Check the cell named on the command line and exit with the verdict
proc ringcheck::main {words script} {
    variable failures
    set cell "(none)"
    set switches 0
    set pockets 0
    set spent [lindex [time {
        if {[catch {
            lassign [arguments $words $script] path cell mode
            lassign [check $path $cell $mode] switches pockets
        } message]} {
            fail "cannot check: $message"
        }
    }] 0]
    say "took [format %.1f [expr {$spent / 1e6}]] s"
    if {[llength $failures]} {
        puts "ringcheck: FAIL $cell, [llength $failures] failures"
        flush stdout
        exit 1
    }
    puts "ringcheck: PASS $cell, $switches switches, $pockets pockets"
    flush stdout
    exit 0
}

if {[catch {ringcheck::main $argv [info script]} message]} {
    puts "ringcheck: FAIL cannot check: $message"
    puts "ringcheck: FAIL (unknown), 1 failures"
    exit 1
}
exit 1
