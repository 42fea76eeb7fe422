# Build the leaf and tiled cells

lappend auto_path [file join [pwd] lib]
package require lustretile

# Take the build folder from the word after this script, build by default
set folder build
set index [lsearch -exact $argv [info script]]
if {$index >= 0 && $index + 1 < [llength $argv]} {
    set folder [lindex $argv [expr {$index + 1}]]
}
set lustretile::outdir [file join $folder gds]
set lustretile::magdir [file join $folder mag]
set sizes [source design/rect3.tcl]

# Draw every cell and list its area, with the parts of each tile
# Magic exits 0 after an error in a batch script, so an error is caught
# and the build exits 1.
file mkdir $folder
set failed [catch {
    set table [open [file join $folder cells.tsv] w]
    puts $table "cell\tarea_um2\tgds"
    set listed {}
    foreach entry [lustretile::catalog $sizes] {
        set records [list [lustretile::build $entry]]
        while {[llength $records]} {
            set records [lassign $records record]
            if {[dict exists $record parts]} {
                lappend records {*}[dict get $record parts]
            }
            set name [dict get $record name]
            if {$name in $listed} {
                continue
            }
            lappend listed $name
            puts $table "$name\t[dict get $record area_um2]\tgds/[file tail [dict get $record gds]]"
            puts [format "cell %-22s %10.4f um2" $name [dict get $record area_um2]]
        }
    }
    close $table
} message]
if {$failed} {
    puts "cells: build failed: $message"
    puts $errorInfo
    exit 1
}
quit -noprompt
