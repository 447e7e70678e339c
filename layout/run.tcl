# Magic batch driver: builds the cell named by $env(CELL) and exits non-zero on any error.
if {[catch {source [file join [file dirname [info script]] $env(CELL).tcl]} message]} {
    puts stderr "layout $env(CELL): $message"
    exit 1
}
exit 0
