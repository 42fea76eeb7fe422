# Write the schematics

lappend auto_path [file join [pwd] lib]
package require lustretile
set sizes [source design/rect3.tcl]

# Write one file a leaf cell
foreach entry [lustretile::catalog $sizes] {
    puts "netlist [lustretile::netlist::write $entry build/spice]"
}

# Write the rectifier and its baseline
puts "netlist [lustretile::netlist::write_rectifier rect3 $sizes dfb build/spice]"
puts "netlist [lustretile::netlist::write_rectifier base3 $sizes base build/spice]"
