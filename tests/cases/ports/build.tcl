# Build one catalog cell from a copy of the library

# Take the library, the output folder and the cell from the last three words
lassign [lrange $argv end-2 end] library folder cell
set auto_path [linsert $auto_path 0 [file normalize $library]]

# Magic exits 0 after an error in a batch script, so an error is caught
# and the build exits 1.
set failed [catch {
    package require lustretile
    set loaded [lindex [package ifneeded lustretile 0.1] end]
    set lustretile::outdir [file join $folder gds]
    set lustretile::magdir [file join $folder mag]
    set sizes [source design/rect3.tcl]
    set entry {}
    foreach candidate [lustretile::catalog $sizes] {
        if {[dict get $candidate name] eq $cell} {
            set entry $candidate
        }
    }
    if {$entry eq ""} {
        error "no catalog cell $cell"
    }
    set record [lustretile::build $entry]
    puts "built $cell from $loaded"
} message]
if {$failed} {
    puts "build: failed: $message"
    exit 1
}
quit -noprompt
