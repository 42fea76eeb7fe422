# Write the leaf schematics

lappend auto_path [file join [pwd] lib]
package require lustretile
set sizes [source design/rect3.tcl]

# Write one file a cell
foreach entry [lustretile::leaf_cells $sizes] {
    puts "netlist [lustretile::netlist::write $entry build/spice]"
}
