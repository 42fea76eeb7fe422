# Smoke run of a rectifier schematic

namespace eval smoke {
    variable defaults [dict create \
        -netlist build/spice/rect3.spice \
        -cell rect3 \
        -amplitude 1.1 \
        -frequency 900e6 \
        -rload 100e3 \
        -corner tt \
        -temp 27 \
        -stop 2e-6 \
        -step 20e-12 \
        -cycles 100 \
        -dir build/smoke \
        -probes {} \
    ]
    variable corners {tt ss ff sf fs}
    variable ports {RFP RFN VOUT VSS}
}

# Read a number with unit suffixes as SPICE writes it
proc smoke::number {option value} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set text [string tolower $value]
    set scale 1.0
    foreach {suffix factor} $scales {
        if {[string match *$suffix $text] && [string is double -strict [string range $text 0 end-[string length $suffix]]]} {
            set text [string range $text 0 end-[string length $suffix]]
            set scale $factor
            break
        }
    }
    if {![string is double -strict $text] || [string match -nocase *n* $text]} {
        error "smoke: $option must be a number, not '$value'"
    }
    set number [expr {$text * $scale}]
    if {!($number > 0) || $number == Inf} {
        error "smoke: $option must be over 0, not '$value'"
    }
    return $number
}

# Read a netlist into its subcircuits
# Each subcircuit holds its ports and its instance lines as
# {name nets model parameters}.  Lines of other elements are skipped.
proc smoke::parse {path} {
    if {![file isfile $path]} {
        error "smoke: no netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # join continuation lines
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {$lines eq {}} {
                error "smoke: $path begins with a continuation line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    # collect subcircuits
    set circuits [dict create]
    set current ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            if {$current ne ""} {
                error "smoke: subcircuit [lindex $words 1] opens inside $current"
            }
            set current [lindex $words 1]
            set pins {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] < 0} {
                    lappend pins $word
                }
            }
            dict set circuits $current [dict create ports $pins instances {}]
        } elseif {$head eq ".ends"} {
            if {$current eq ""} {
                error "smoke: .ends with no open subcircuit in $path"
            }
            set current ""
        } elseif {[string index $head 0] eq "x"} {
            if {$current eq ""} {
                continue
            }
            set nodes {}
            set params {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0 || $params ne {}} {
                    lappend params $word
                } else {
                    lappend nodes $word
                }
            }
            if {[llength $nodes] < 2} {
                error "smoke: instance line with no model: '$line'"
            }
            dict with circuits $current {
                lappend instances [list [lindex $words 0] [lrange $nodes 0 end-1] [lindex $nodes end] $params]
            }
        }
    }
    if {$current ne ""} {
        error "smoke: subcircuit $current in $path has no .ends"
    }
    return $circuits
}

# List the kit devices under a cell with their nets as ngspice names them
# Each is {path model nets parameters}.  A net is the parent's net for a
# port, else the instance path and its own name joined by dots, as
# ngspice flattens subcircuits.
proc smoke::devices {circuits cell path nets} {
    if {![dict exists $circuits $cell]} {
        error "smoke: no subcircuit $cell"
    }
    set ports [dict get $circuits $cell ports]
    if {[llength $ports] != [llength $nets]} {
        error "smoke: $cell has [llength $ports] ports, called with [llength $nets]"
    }
    set map [dict create]
    foreach port $ports net $nets {
        dict set map [string tolower $port] $net
    }
    set found {}
    foreach instance [dict get $circuits $cell instances] {
        lassign $instance name pins model params
        set name [string tolower $name]
        set resolved {}
        foreach pin $pins {
            set pin [string tolower $pin]
            if {$pin eq "0" || $pin eq "gnd"} {
                lappend resolved 0
            } elseif {[dict exists $map $pin]} {
                lappend resolved [dict get $map $pin]
            } else {
                lappend resolved "$path.$pin"
            }
        }
        if {[string match sky130_fd_pr__* $model]} {
            lappend found [list $path.$name $model $resolved $params]
        } else {
            lappend found {*}[devices $circuits $model $path.$name $resolved]
        }
    }
    return $found
}

# Voltage pairs to watch, each with the first instance that holds it
# Both orientations of drain and source count, because a switch
# conducts both ways, so VGD is a gate voltage as VGS is.
proc smoke::pairs {devices} {
    set watch [dict create vcap {} vgs {} vds {}]
    foreach device $devices {
        lassign $device name model nets
        if {[string match *cap_mim* $model]} {
            if {[llength $nets] != 2} {
                error "smoke: $name has [llength $nets] nets, a MiM capacitor needs 2"
            }
            set groups [list vcap [list $nets]]
        } elseif {[string match *fet_* $model]} {
            if {[llength $nets] != 4} {
                error "smoke: $name has [llength $nets] nets, a transistor needs 4"
            }
            lassign $nets d g s
            set groups [list vgs [list [list $g $s] [list $g $d]] vds [list [list $d $s]]]
        } else {
            continue
        }
        foreach {kind list} $groups {
            foreach pair $list {
                lassign $pair a b
                if {$a eq $b} {
                    continue
                }
                set key [lsort $pair]
                if {![dict exists $watch $kind $key]} {
                    dict set watch $kind $key $name
                }
            }
        }
    }
    dict for {kind list} $watch {
        if {[dict size $list] == 0} {
            error "smoke: the netlist has no pair to watch for $kind"
        }
    }
    return $watch
}

# Name a node's voltage in a control block
proc smoke::probe {node} {
    return [expr {$node eq "0" ? "0" : "v($node)"}]
}

# Find the kit's model library
proc smoke::library {tool} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "$tool: PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $library]} {
        error "$tool: no model library $library"
    }
    return $library
}

# Write a deck and its one-thread settings into an empty folder
proc smoke::prepare {folder name text {settings {}}} {
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder $name] w]
    puts $channel $text
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [join [list "set num_threads=1" "set ngbehavior=hsa" "set ng_nomodcheck" {*}$settings] \n]
    close $channel
}

# Write the deck of one run
proc smoke::deck {options watch} {
    dict with options {}
    set library [library smoke]
    set period [expr {1.0 / ${-frequency}}]
    set from [expr {${-stop} - ${-cycles} * $period}]
    set half [expr {${-stop} / 2}]
    if {$half - ${-cycles} * $period < 0} {
        error "smoke: ${-cycles} cycles do not fit twice in [format %g ${-stop}] s"
    }

    # nodes and their names
    set saved {v(rfp) v(rfn) v(vout) i(vp) i(vn)}
    set body {}
    set index 0
    dict for {kind list} $watch {
        dict for {pair name} $list {
            incr index
            lassign $pair a b
            lappend body "let span$index = abs([probe $a] - [probe $b])"
            lappend body "let peak$index = vecmax(span$index)"
            lappend body "meas tran settled$index max span$index from=$from to=${-stop}"
            lappend body "echo pair $kind $name $a $b \$&peak$index \$&settled$index"
            foreach node $pair {
                if {$node ne "0"} {
                    lappend saved v($node)
                }
            }
        }
    }

    # extra figures, each {name kind expression vectors}
    foreach probe ${-probes} {
        if {[llength $probe] != 4} {
            error "smoke: a probe is a name, a kind, an expression and its vectors, not '$probe'"
        }
        lassign $probe name kind expression vectors
        if {$kind ni {avg max min rms}} {
            error "smoke: probe $name has the unknown kind '$kind'"
        }
        incr index
        lappend saved {*}$vectors
        lappend body "let probe$index = $expression"
        lappend body "meas tran $name $kind probe$index from=$from to=${-stop}"
        lappend body "echo figure $name \$&$name"
    }

    set lines [list "* smoke run of ${-cell}" \
        ".lib \"$library\" ${-corner}" \
        ".include \"[file normalize ${-netlist}]\"" \
        ".temp ${-temp}" \
        ".options method=gear" \
        "XDUT rfp rfn vout 0 ${-cell}" \
        "VP rfp 0 sin(0 ${-amplitude} ${-frequency})" \
        "VN rfn 0 sin(0 -${-amplitude} ${-frequency})" \
        "RL vout 0 ${-rload}" \
        ".save [lsort -unique $saved]" \
        ".tran ${-step} ${-stop} 0 ${-step}" \
        ".control" \
        "run" \
        "let pin_t = -(v(rfp) * i(vp) + v(rfn) * i(vn))" \
        "meas tran pin_w avg pin_t from=$from to=${-stop}" \
        "meas tran vout_v avg v(vout) from=$from to=${-stop}" \
        "meas tran vout_half_v avg v(vout) from=[expr {$half - ${-cycles} * $period}] to=$half" \
        "echo figure pin_w \$&pin_w" \
        "echo figure vout_v \$&vout_v" \
        "echo figure vout_half_v \$&vout_half_v" \
        {*}$body \
        "quit" \
        ".endc" \
        ".end"]
    return [join $lines \n]
}

# Run ngspice on one deck in its own folder
proc smoke::simulate {folder text} {
    prepare $folder smoke.sp $text

    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b smoke.sp 2>@1} output]
    cd $here
    set channel [open [file join $folder smoke.out] w]
    puts $channel $output
    close $channel
    if {$failed} {
        error "smoke: ngspice failed in $folder: [string range $output end-400 end]"
    }
    return $output
}

# Read the figures that the deck printed
proc smoke::figures {output watch rload} {
    set result [dict create]
    foreach line [split $output \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            figure {
                lassign $words - name value
                if {![string is double -strict $value]} {
                    error "smoke: figure $name is not a number: '$value'"
                }
                dict set result $name $value
            }
            pair {
                lassign $words - kind name a b value settled
                if {[llength $words] != 7 || ![string is double -strict $value] || ![string is double -strict $settled]} {
                    error "smoke: unreadable line '$line'"
                }
                if {![dict exists $result $kind] || $value > [lindex [dict get $result $kind] 0]} {
                    dict set result $kind [list $value $name $a $b]
                }
                if {![dict exists $result settled_$kind] || $settled > [lindex [dict get $result settled_$kind] 0]} {
                    dict set result settled_$kind [list $settled $name $a $b]
                }
                dict incr result ${kind}_pairs
            }
        }
    }

    # every figure and every pair must be there
    foreach name {pin_w vout_v vout_half_v} {
        if {![dict exists $result $name]} {
            error "smoke: ngspice printed no $name"
        }
    }
    dict for {kind list} $watch {
        set count [expr {[dict exists $result ${kind}_pairs] ? [dict get $result ${kind}_pairs] : 0}]
        if {$count != [dict size $list]} {
            error "smoke: ngspice printed $count of [dict size $list] $kind pairs"
        }
    }

    set pin [dict get $result pin_w]
    if {!($pin > 0)} {
        error "smoke: the power into the pins is not positive: $pin W"
    }
    set vout [dict get $result vout_v]
    dict set result pin_dbm [expr {10 * log10($pin / 1e-3)}]
    dict set result pce_pct [expr {100.0 * $vout * $vout / $rload / $pin}]
    return $result
}

# Merge command-line options into their defaults
proc smoke::merge {tool defaults arguments} {
    if {[llength $arguments] % 2} {
        error "$tool: option [lindex $arguments end] has no value"
    }
    set options $defaults
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            error "$tool: unknown option '$key'"
        }
        dict set options $key $value
    }
    return $options
}

# Check the options of one run
proc smoke::settings {tool defaults arguments} {
    variable corners
    set options [merge $tool $defaults $arguments]
    foreach key {-amplitude -frequency -rload -stop -step} {
        dict set options $key [number $key [dict get $options $key]]
    }
    set cycles [dict get $options -cycles]
    if {![string is integer -strict $cycles] || $cycles < 1} {
        error "$tool: -cycles must be a whole number of at least 1, not '$cycles'"
    }
    if {[dict get $options -corner] ni $corners} {
        error "$tool: unknown corner '[dict get $options -corner]', not one of $corners"
    }
    set temp [dict get $options -temp]
    if {![string is double -strict $temp] || $temp < -55 || $temp > 150} {
        error "$tool: -temp must be a number from -55 to 150, not '$temp'"
    }
    return $options
}

# Check the options and run once
proc smoke::run {arguments} {
    variable defaults
    set options [settings smoke $defaults $arguments]

    # flatten the cell and write the deck
    set circuits [parse [dict get $options -netlist]]
    set cell [dict get $options -cell]
    if {![dict exists $circuits $cell]} {
        error "smoke: no subcircuit $cell in [dict get $options -netlist]"
    }
    set ports [dict get $circuits $cell ports]
    if {[string toupper $ports] ne $smoke::ports} {
        error "smoke: $cell has ports '$ports', not '$smoke::ports'"
    }
    set devices [devices $circuits $cell xdut {rfp rfn vout 0}]
    set watch [pairs $devices]
    set text [deck $options $watch]

    # simulate and read the figures
    set started [clock milliseconds]
    puts [format "smoke: %s at %s %s C, %g V a pin into %g ohm" $cell [dict get $options -corner] [dict get $options -temp] [dict get $options -amplitude] [dict get $options -rload]]
    set output [simulate [dict get $options -dir] $text]
    set result [figures $output $watch [dict get $options -rload]]
    dict set result seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    return $result
}

# Print the figures of a run
proc smoke::report {result} {
    set lines {}
    lappend lines [format "%-26s %10.4f V" "VOUT" [dict get $result vout_v]]
    lappend lines [format "%-26s %10.4f V" "VOUT at half the run" [dict get $result vout_half_v]]
    lappend lines [format "%-26s %10.3f dBm" "PIN" [dict get $result pin_dbm]]
    lappend lines [format "%-26s %10.2f %%" "PCE" [dict get $result pce_pct]]
    foreach {kind label} {vcap "largest capacitor voltage" vgs "largest |VGS| or |VGD|" vds "largest |VDS|"} {
        lassign [dict get $result $kind] value name a b
        lappend lines [format "%-26s %10.4f V  %s (%s to %s)" $label $value $name $a $b]
        lassign [dict get $result settled_$kind] value name a b
        lappend lines [format "%-26s %10.4f V  %s (%s to %s)" "  settled" $value $name $a $b]
    }
    lappend lines [format "%-26s %10.1f s" "wall time" [dict get $result seconds]]
    return [join $lines \n]
}

# Run from the command line
proc smoke::main {arguments} {
    if {[catch {run $arguments} result]} {
        puts stderr $result
        return 1
    }
    puts [report $result]
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [smoke::main $::argv]
}
