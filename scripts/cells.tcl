# Build the leaf cells

lappend auto_path [file join [pwd] lib]
package require lustretile
set lustretile::outdir build/gds
set lustretile::magdir build/mag
set sizes [source design/rect3.tcl]

# Draw every cell and list its area
file mkdir build
set table [open build/cells.tsv w]
puts $table "cell\tarea_um2\tgds"
foreach entry [lustretile::leaf_cells $sizes] {
    set record [lustretile::build $entry]
    puts $table "[dict get $record name]\t[dict get $record area_um2]\tgds/[file tail [dict get $record gds]]"
    puts [format "cell %-14s %10.4f um2" [dict get $record name] [dict get $record area_um2]]
}
close $table
quit -noprompt
