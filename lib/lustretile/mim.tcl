# MiM capacitor unit

namespace eval lustretile {
    variable rule

    # capm rules in um, the contact inset as Magic draws mimcc
    # The landing strip holds a via2 0.14 um from the capm.
    dict set rule capm_width 1.0
    dict set rule capm_m3 0.14
    dict set rule capm_contact 0.08
    dict set rule capm_landing 0.405
}

# Draw one sky130_fd_pr__cap_mim_m3_1 unit with the capm at (0,0) to (w,h)
# The metal3 bottom plate reaches past the capm by the least enclosure on
# three sides and by a landing strip on the south side.  The strip takes a
# via2 down to metal2 or a metal3 strap on its edge.  A via3 does not fit
# there, because its metal4 would come too near the top plate.
proc lustretile::mim {params} {
    set p [params mim {name "" w 5.0 h 5.0} $params]
    dict with p {}
    atleast mim "capm width" $w [r capm_width]
    atleast mim "capm height" $h [r capm_width]
    if {abs([ongrid $w] - $w) > 1e-9 || abs([ongrid $h] - $h) > 1e-9} {
        error "mim: capm width $w or height $h is off the 0.005 um grid"
    }
    if {$name eq ""} {
        set name mim_[tag $w]x[tag $h]
    }

    begin $name

    # bottom plate with its landing strip
    set edge [r capm_m3]
    set landing [r capm_landing]
    rect m3 [expr {-$edge}] [expr {-$landing}] [expr {$w + $edge}] [expr {$h + $edge}]

    # dielectric and top plate
    rect mimcap 0 0 $w $h
    rect m4 0 0 $w $h

    # fill the top plate with via3 cuts
    set inset [r capm_contact]
    rect mimcc $inset $inset [expr {$w - $inset}] [expr {$h - $inset}]

    # ports
    set top [lmap v [list 0 0 $w $h] {ongrid $v}]
    set bottom [lmap v [list [expr {-$edge}] [expr {-$landing}] [expr {$w + $edge}] 0] {ongrid $v}]
    pin T m4 {*}$top
    pin B m3 {*}$bottom
    return [finish $name {T B} [dict create device sky130_fd_pr__cap_mim_m3_1 \
        w $w l $h capm $top shapes [dict create T $top B $bottom]]]
}
