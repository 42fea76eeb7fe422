# Run a Tcl script in Magic's batch mode and exit 1 on any error
# Magic prints the error of a script given on its command line and
# exits 0, so every script that the Makefile runs is sourced here.
# Usage: magic -dnull -noconsole -rcfile RC scripts/batch.tcl SCRIPT [WORD ...]

set index [lsearch -exact $argv [info script]]
set script [lindex $argv [expr {$index + 1}]]
if {$index < 0 || $script eq ""} {
    puts "batch: usage: magic -dnull -noconsole -rcfile RC [info script] SCRIPT \[WORD ...\]"
    exit 1
}
if {![file isfile $script]} {
    puts "batch: no such script: $script"
    exit 1
}
if {[catch {uplevel #0 [list source $script]} message options]} {
    puts "batch: $script failed: $message"
    puts [dict get $options -errorinfo]
    flush stdout
    exit 1
}
quit -noprompt
