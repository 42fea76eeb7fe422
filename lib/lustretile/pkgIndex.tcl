package ifneeded lustretile 0.1 [list apply {{dir} {
    foreach file {lustretile.tcl gds.tcl catalog.tcl sizes.tcl mos.tcl rings.tcl mim.tcl bleed.tcl limiter.tcl tiles.tcl chain.tcl netlist.tcl} {
        source [file join $dir $file]
    }
    package provide lustretile 0.1
}} $dir]
