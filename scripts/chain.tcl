# Build one rectifier chain

lappend auto_path [file join [pwd] lib]
package require lustretile

# Take the stage count and build folder from the words after this script
set stages 3
set folder build/chain
set index [lsearch -exact $argv [info script]]
if {$index >= 0} {
    lassign [lrange $argv [expr {$index + 1}] end] given place
    if {$given ne ""} {
        set stages $given
    }
    if {$place ne ""} {
        set folder $place
    }
}
set lustretile::outdir [file join $folder gds]
set lustretile::magdir [file join $folder mag]
set sizes [source design/rect3.tcl]

# Draw the DFB chain from the size dict with the stage count given
set failed [catch {
    set entry [lindex [lustretile::tile_cells [dict replace $sizes stages 3]] 2]
    set params [dict replace [dict get $entry params] stages $stages]
    set record [lustretile::chain [dict replace $params name rect$stages]]
    lassign [dict get $record bbox] x1 y1 x2 y2
    puts [format "chain %s: %d stages, %.2f by %.2f um, %.4f um2, %s" [dict get $record name] \
        $stages [expr {$x2 - $x1}] [expr {$y2 - $y1}] [dict get $record area_um2] [dict get $record gds]]
} message]
if {$failed} {
    puts "chain: build failed: $message"
    puts $errorInfo
    exit 1
}
quit -noprompt
