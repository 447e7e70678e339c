# Magic keeps going after an error in a script it sources, so the build is
# wrapped here and any error ends Magic with a non-zero status.
if {[catch {source [file join [file dirname [info script]] $env(CELL).tcl]} message]} {
    puts stderr "layout $env(CELL): $message"
    exit 1
}
exit 0
