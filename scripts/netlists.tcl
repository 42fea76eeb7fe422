# Write the schematics

lappend auto_path [file join [pwd] lib]
package require lustretile
set sizes [source design/rect3.tcl]

# Write one file a cell, the rectifier and its baseline among them
foreach entry [lustretile::catalog $sizes] {
    puts "netlist [lustretile::netlist::write $entry build/spice]"
}
