# Plan check of one cell over a grid of device sizes, in plain tclsh:
#   tclsh scripts/plan_sweep.tcl CELL {W_NL W_PL L_NL L_PL ...}
# The last argument lists functional sets of four numbers. Every refused
# point is printed with the first two lines of its message, then the count.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout flsl.tcl]

lassign $argv cell functional
if {$cell eq "" || [llength $functional] == 0 || [llength $functional] % 4} {
    puts stderr "usage: tclsh scripts/plan_sweep.tcl CELL {W_NL W_PL L_NL L_PL ...}"
    exit 2
}

# PLAN
set path [file join $root layout $cell.tcl]
set channel [open $path r]
set script [read $channel]
close $channel
set child [interp create]
$child eval {proc source {args} {}; namespace eval flsl {}; proc flsl::build {cell plan} {set ::recorded $plan}}
$child eval $script
set plan [$child eval {set ::recorded}]
interp delete $child

# GRID
set refused 0
set count 0
foreach w_nh {0.15 0.3 0.35 0.45 0.6 0.65 0.9 1.2 2.4} {
    foreach w_pf {0.15 0.35 0.6 1.2 2.4} {
        foreach l_nh {0.13 0.5 1.0} {
            foreach l_pf {0.13 1.0} {
                foreach {w_nl w_pl l_nl l_pl} $functional {
                    foreach name {W_NH W_PF L_NH L_PF W_NL W_PL L_NL L_PL} \
                        value [list $w_nh $w_pf $l_nh $l_pf $w_nl $w_pl $l_nl $l_pl] {
                        set sizing::$name $value
                    }
                    incr count
                    if {[catch {flsl::layout $cell $plan} message]} {
                        incr refused
                        set lines [split $message \n]
                        puts "refused $w_nh $w_pf $l_nh $l_pf $w_nl $w_pl $l_nl $l_pl: [lindex $lines 0] [lindex $lines 1]"
                    }
                }
            }
        }
    }
}
puts "$cell: $refused of $count points refused"
exit [expr {$refused > 0}]
