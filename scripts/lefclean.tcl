# Keep only metal in the LEF that Magic writes: pins and obstructions on
# GatPoly are dropped, because the row template routes to Metal1 only.
# Usage: tclsh scripts/lefclean.tcl IN.lef OUT.lef

proc clean {text} {
    set out {}
    set skip 0
    foreach line [split $text \n] {
        set word [lindex [string trim $line] 0]
        if {$word eq "LAYER"} {
            set skip [expr {[lindex [string trim $line] 1] eq "GatPoly"}]
            if {$skip} continue
        } elseif {$word ni {RECT POLYGON}} {
            set skip 0
        }
        if {$skip} continue
        lappend out $line
    }
    return [join $out \n]
}

if {[info exists argv0] && [file tail $argv0] eq "lefclean.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/lefclean.tcl IN.lef OUT.lef"
        exit 2
    }
    lassign $argv in out
    set handle [open $in]
    set text [read $handle]
    close $handle
    if {![string match "*MACRO *" $text]} {
        puts stderr "$in: no MACRO"
        exit 1
    }
    regexp {MACRO\s+(\S+)} $text -> cell
    set handle [open $out w]
    puts $handle "# Generated from layout/$cell.tcl by Magic and scripts/lefclean.tcl, do not edit."
    puts -nonewline $handle [clean $text]
    close $handle
}
