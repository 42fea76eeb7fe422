# Small GDS files for the port cover tests

namespace eval portcases {}

# Encode an eight-byte GDS real
proc portcases::real8 {value} {
    if {$value == 0} {
        return [binary format x8]
    }
    set sign [expr {$value < 0 ? 0x80 : 0}]
    set value [expr {abs($value)}]
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 1.0 / 16} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {wide(round($value * pow(2, 56)))}]
    set bytes [list [expr {$sign | $exponent}]]
    for {set shift 48} {$shift >= 0} {incr shift -8} {
        lappend bytes [expr {($mantissa >> $shift) & 0xff}]
    }
    return [binary format cu8 $bytes]
}

# Encode one record
proc portcases::record {type datatype {body ""}} {
    if {[string length $body] % 2} {
        append body "\0"
    }
    return [binary format Scca* [expr {4 + [string length $body]}] $type $datatype $body]
}

# Write one structure of shapes in nanometres
# Each shape is {box LAYER DATATYPE X1 Y1 X2 Y2}, {outline LAYER DATATYPE
# X Y ...} or {text LAYER TEXTTYPE X Y STRING}.
proc portcases::write {path name shapes} {
    set data [record 0 2 [binary format S 600]]
    append data [record 1 2 [binary format S12 {70 1 1 0 0 0 70 1 1 0 0 0}]]
    append data [record 2 6 cases]
    append data [record 3 5 "[real8 0.001][real8 1e-9]"]
    append data [record 5 2 [binary format S12 {70 1 1 0 0 0 70 1 1 0 0 0}]]
    append data [record 6 6 $name]
    foreach shape $shapes {
        set rest [lassign $shape kind layer datatype]
        switch -- $kind {
            box {
                lassign $rest x1 y1 x2 y2
                set xy [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]
                append data [record 8 0] [record 13 2 [binary format S $layer]] \
                    [record 14 2 [binary format S $datatype]] [record 16 3 [binary format I* $xy]] [record 17 0]
            }
            outline {
                append data [record 8 0] [record 13 2 [binary format S $layer]] \
                    [record 14 2 [binary format S $datatype]] [record 16 3 [binary format I* $rest]] [record 17 0]
            }
            text {
                lassign $rest x y string
                append data [record 12 0] [record 13 2 [binary format S $layer]] \
                    [record 22 2 [binary format S $datatype]] [record 16 3 [binary format I2 [list $x $y]]] \
                    [record 25 6 $string] [record 17 0]
            }
            default {
                error "portcases: unknown shape kind '$kind'"
            }
        }
    }
    append data [record 7 0] [record 4 0]
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
    return $path
}
