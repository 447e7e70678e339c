package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts circuit.tcl]
source [file join $root scripts chain.tcl]

# TRUTH TABLE OF THE SCHEMATICS
# Every legal input state of each circuit, held at the rails, is solved as a
# DC operating point at tt, 0.30 V and 25 C with the shared simulator options.
# Y must lie within 10 % of the rail that the pull-down tree gives, and Y_N
# within 10 % of the other rail. Undrawn cells are checked here too, because
# the sign-off's logic check needs a layout.
set vdd 0.30
set options [chain::options [file join $root signoff flsl.toml]]
set runs 0
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] gulls-truth-[pid]]
file mkdir $scratch

proc conducts {tree values} {
    if {[llength $tree] == 1} {return [dict get $values $tree]}
    set results {}
    foreach member [lrange $tree 1 end] {lappend results [conducts $member $values]}
    if {[lindex $tree 0] eq "series"} {
        return [expr {0 ni $results}]
    }
    return [expr {1 in $results}]
}

proc vectors {count} {
    set result {}
    for {set v 0} {$v < (1 << $count)} {incr v} {
        set bits {}
        for {set k [expr {$count - 1}]} {$k >= 0} {incr k -1} {lappend bits [expr {($v >> $k) & 1}]}
        lappend result $bits
    }
    return $result
}

# One ngspice run per cell: an operating point for each vector, printed as
# y<k> and yn<k>.
proc solve {cell {netlist {}}} {
    global root scratch vdd options
    if {$netlist eq ""} {set netlist [file join $root cells $cell.spice]}
    set circuit [circuit::read [file join $root cells $cell.tcl]]
    set inputs [dict get $circuit inputs]
    set ports [circuit::ports $circuit]
    set deck "* truth table of $cell\n.lib cornerMOSlv.lib mos_tt\n.include $netlist\n"
    append deck ".options $options\n.temp 25\nvdd VDD 0 $vdd\nvss VSS 0 0\n"
    foreach port $ports {
        if {$port ni {Y Y_N VDD VSS}} {append deck "v_$port $port 0 0\n"}
    }
    append deck "xdut [join $ports { }] $cell\n.control\n"
    set k 0
    foreach bits [vectors [llength $inputs]] {
        foreach input $inputs bit $bits {
            append deck "alter v_$input dc = [expr {$bit * $vdd}]\n"
            append deck "alter v_${input}_N dc = [expr {(1 - $bit) * $vdd}]\n"
        }
        append deck "op\nprint v(y) v(y_n)\n"
        incr k
    }
    append deck ".endc\n.end\n"
    set log [chain::ngspice $deck [file join $scratch $cell-[incr ::runs]] truth]
    set f [open $log]
    set output [read $f]
    close $f
    if {[regexp -line {^.*[Ee]rror.*$} $output line]} {
        error "$cell: ngspice reported \"$line\""
    }
    set levels {}
    foreach {- y yn} [regexp -all -inline {v\(y\) = (\S+)\s+v\(y_n\) = (\S+)} $output] {
        lappend levels [list $y $yn]
    }
    if {[llength $levels] != $k} {
        error "$cell: [llength $levels] operating points printed, $k asked for"
    }
    return [list $circuit $levels]
}

# Vectors whose levels are wrong, as {bits Y Y_N}.
proc misfits {cell {netlist {}}} {
    global vdd
    lassign [solve $cell $netlist] circuit levels
    set inputs [dict get $circuit inputs]
    set wrong {}
    foreach bits [vectors [llength $inputs]] level $levels {
        set values [dict create]
        foreach input $inputs bit $bits {dict set values $input $bit}
        set y [expr {![conducts [dict get $circuit pulldown] $values]}]
        lassign $level vy vyn
        set ok_y [expr {$y ? $vy >= 0.9 * $vdd : $vy <= 0.1 * $vdd}]
        set ok_yn [expr {$y ? $vyn <= 0.1 * $vdd : $vyn >= 0.9 * $vdd}]
        if {!($ok_y && $ok_yn)} {lappend wrong [list $bits $vy $vyn]}
    }
    return $wrong
}

test truth-1.1 {pull-down tree of aoi21} -body {
    lmap bits [vectors 3] {
        conducts {parallel {series A1 A2} B1} [dict create A1 [lindex $bits 0] A2 [lindex $bits 1] B1 [lindex $bits 2]]
    }
} -result {0 1 0 1 0 1 1 1}

test truth-1.2 {pull-down tree of oai21} -body {
    lmap bits [vectors 3] {
        conducts {series {parallel A1 A2} B1} [dict create A1 [lindex $bits 0] A2 [lindex $bits 1] B1 [lindex $bits 2]]
    }
} -result {0 0 0 1 0 1 0 1}

foreach cell {flsl_inv_1 flsl_nand2_1 flsl_nor2_1 flsl_aoi21_1 flsl_oai21_1} number {1 2 3 4 5} {
    test truth-2.$number "every legal state of $cell" -body {
        misfits $cell
    } -result {}
}

# A schematic of another function behind a circuit file must fail: the nand2
# netlist named as nor2 differs on the two vectors with one input high.
test truth-3.1 {schematic of another function} -body {
    set f [open [file join $root cells flsl_nand2_1.spice]]
    set text [string map {flsl_nand2_1 flsl_nor2_1} [read $f]]
    close $f
    set swapped [file join $scratch swapped.spice]
    set f [open $swapped w]
    puts -nonewline $f $text
    close $f
    lmap wrong [misfits flsl_nor2_1 $swapped] {lindex $wrong 0}
} -result {{0 1} {1 0}}

file delete -force $scratch
cleanupTests
