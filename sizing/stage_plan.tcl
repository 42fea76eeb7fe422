# Stage sizing plan
# Widths are the total of a switch's two fingers in um, capacitors in
# pF, bleeds in ohm, voltages in V and times in s.  The widths are
# searched at the start values, then the coupling capacitor at the best
# widths, then the largest bleed that settles in time.  The chosen block is
# what the width study picked for the chain that carries the limiter
# (Sizing, section Width study); a size it leaves out keeps the hand value.
# The limiter block is what the limiter study picked (Sizing, section
# Limiter).

return {
    loss_corners {sf_27 ss_m40}
    stress_corner ss_125
    settle_corners {sf_27 ss_m40 ss_125 ff_m40}
    peak_amplitudes {0.6 0.8 1.1 1.5}
    stress_pin_dbm 5.0
    stress_load 1e12
    startup_cycles 12
    lowest_pin_dbm -20.0
    settle_time 2e-6
    settle_window 5e-3
    ripple 0.01
    vgs_max 5.5
    vcap_max 5.0

    start {couple 0.8 bleed 1e6}
    switch_n {2.0 3.0 4.0 6.0}
    switch_p {2.0 4.0 6.0 8.0 10.0}
    couple {0.3 0.4 0.6 0.8 1.2}
    bleed {5e5 7.5e5 1e6 1.5e6 2e6}
    hold {1.0 1.5 2.0 2.5 3.0}

    fixed {
        switch_n {l 0.9 nf 2}
        switch_p {l 0.5 nf 2}
        diode {w 1.0 l 0.5 nf 1}
        bias {c_pf 0.3}
    }

    chosen {
        switch_n {w 2.0 l 0.9 nf 2}
        switch_p {w 7.0 l 0.5 nf 2}
    }

    limiter {
        shunt  {w 4.0 l 0.5 nf 4}
        mirror {w 1.0 l 0.5 nf 1}
        chain  {w 1.0 l 4.0 nf 1}
        diodes 2
    }
}
