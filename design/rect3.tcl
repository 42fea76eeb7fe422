# Sizes of the three-stage DFB rectifier
# Starting values of the architecture's sizing table, kept here until
# sizing/size_stage.tcl generates this file.  Lengths and widths in um,
# capacitors in pF, resistors in ohm.  A transistor's w is the width of
# one finger.  The switches are drawn as two 2 um fingers around a shared
# drain, which halves the drain junction on the RF node.  A capacitor is
# split into equal square MiM units of 75 to 80 fF.

return {
    stages 3
    carrier_hz 900e6
    hand {
        switch_n {w 4.0 l 0.9 nf 1}
        switch_p {w 4.0 l 0.5 nf 1}
        diode    {w 1.0 l 0.5 nf 1}
        couple   {c_pf 0.8}
        bias     {c_pf 0.3}
        hold     {c_pf 2.0}
        load     {c_pf 2.0}
        bleed    {r_ohm 1e6}
    }
    chosen {
        switch_n {w 2.0 l 0.9 nf 2}
        switch_p {w 2.0 l 0.5 nf 2}
        diode    {w 1.0 l 0.5 nf 1}
        couple   {c_pf 0.8 units 10}
        bias     {c_pf 0.3 units 4}
        hold     {c_pf 2.0 units 25}
        load     {c_pf 2.0 units 25}
        bleed    {r_ohm 1e6}
    }
}
