# Leaf cells that are built and signed off

# List the sign-off cells for a size dict
# A finger cannot pass the full DRC alone, so each finger is signed off
# inside the smallest cell that is clean: the finger in its own ring.
proc lustretile::leaf_cells {sizes} {
    set chosen [dict get $sizes chosen]
    set mn [dict get $chosen switch_n]
    set mp [dict get $chosen switch_p]
    set diode [dict get $chosen diode]
    return [list \
        [dict create name nsw_ringed kind nsw ring pring params $mn] \
        [dict create name nsw_pocket kind nsw ring pocket params $mn] \
        [dict create name psw_ringed kind psw ring nring params $mp] \
        [dict create name dfb_ringed kind dfb ring nring params $diode] \
        [dict create name mim_unit kind mim params {w 5.0 h 5.0}] \
        [dict create name bleed_unit kind bleed params [list r [dict get $chosen bleed r_ohm]]] \
        [dict create name limiter kind limiter params [dict get $sizes limiter]] \
    ]
}

# List the tiled cells for a size dict, the rectifier and its baseline last
proc lustretile::tile_cells {sizes} {
    set chosen [dict get $sizes chosen]
    set pair [dict create]
    foreach part {switch_n switch_p diode} {
        dict set pair $part [dict get $chosen $part]
    }
    set stage $pair
    foreach part {couple bias bleed} {
        dict set stage $part [dict get $chosen $part]
    }
    set chains {}
    foreach name {rect3 base3} style {dfb base} {
        set chain [dict create style $style stages [dict get $sizes stages] limiter [dict get $sizes limiter]]
        foreach part [concat [dict get $lustretile::stage_parts $style] hold load] {
            dict set chain $part [dict get $chosen $part]
        }
        lappend chains [dict create name $name kind chain params $chain]
    }
    return [list [dict create name pair kind pair params $pair] \
        [dict create name stage kind stage params $stage] {*}$chains]
}

# List every cell that is built and signed off, leaf cells first
proc lustretile::catalog {sizes} {
    return [concat [leaf_cells $sizes] [tile_cells $sizes]]
}
