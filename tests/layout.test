package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout flsl.tcl]

# A known miss is listed but not run unless asked for with -constraints knownMiss.
testConstraint knownMiss [expr {"knownMiss" in [tcltest::configure -constraints]}]

namespace eval layout_test {
    variable cells {flsl_inv_1 flsl_nand2_1 flsl_nor2_1}

    # The plan dict of a committed plan file, read in a child interpreter in
    # which flsl::build only records its arguments.
    proc plan_of {cell} {
        set path [file join $::root layout $cell.tcl]
        set channel [open $path r]
        set script [read $channel]
        close $channel
        set child [interp create]
        try {
            $child eval {
                proc source {args} {}
                namespace eval flsl {}
                proc flsl::build {cell plan} {set ::recorded [list $cell $plan]}
            }
            $child eval $script
            lassign [$child eval {set ::recorded}] name plan
        } finally {
            interp delete $child
        }
        if {$name ne $cell} {error "$path builds $name, not $cell"}
        return $plan
    }

    proc circuit_of {cell} {
        return [circuit::read [file join $::root cells $cell.tcl]]
    }

    # Problem lines of a plan, empty when it lays out. Any error other than
    # a rule break is passed on.
    proc problems {cell plan} {
        if {[catch {flsl::layout $cell $plan} message options]} {
            set lines [split $message \n]
            if {[lindex $lines 0] ne "$cell: layout plan breaks rules:"} {
                return -options $options $message
            }
            return [lrange $lines 1 end]
        }
        return {}
    }

    # Rule, nets and distance of each problem, without the shapes.
    proc heads {problems} {
        return [lmap problem $problems {regsub {:.*$} $problem {}}]
    }

    proc shapes_of {layer {net *}} {
        set found {}
        foreach shape $flsl::shapes {
            if {[lindex $shape 0] eq $layer && [string match $net [lindex $shape 5]]} {
                lappend found $shape
            }
        }
        return $found
    }

    proc round {value} {
        return [format %.3f $value]
    }

    proc near {a b} {
        return [expr {abs($a - $b) < 1e-9}]
    }

    proc gate_nets {circuit} {
        set inputs [dict get $circuit inputs]
        return [concat $inputs [lmap input $inputs {string cat $input _N}]]
    }
}

# COMMITTED PLANS
test layout-1.1 {flsl_inv_1 plan file lays out in plain tclsh} -body {
    set width [source [file join $root layout flsl_inv_1.tcl]]
    list [layout_test::round $width] [template::sites $width] [flsl::check] [flsl::check_access]
} -result {6.240 13 {} {}}

test layout-1.2 {flsl_nand2_1 plan file lays out in plain tclsh} -body {
    set width [source [file join $root layout flsl_nand2_1.tcl]]
    list [layout_test::round $width] [template::sites $width] [flsl::check] [flsl::check_access]
} -result {9.120 19 {} {}}

test layout-1.3 {flsl_nor2_1 plan file lays out in plain tclsh} -body {
    set width [source [file join $root layout flsl_nor2_1.tcl]]
    list [layout_test::round $width] [template::sites $width] [flsl::check] [flsl::check_access]
} -result {9.600 20 {} {}}

test layout-1.4 {plans read from their files lay out to the same widths} -body {
    lmap cell $layout_test::cells {
        layout_test::round [flsl::layout $cell [layout_test::plan_of $cell]]
    }
} -result {6.240 9.120 9.600}

# DEVICES
test layout-2.1 {transistor count from the geometry} -body {
    lmap cell $layout_test::cells {
        flsl::layout $cell [layout_test::plan_of $cell]
        expr {[llength [layout_test::shapes_of nmos]] + [llength [layout_test::shapes_of pmos]]}
    }
} -result {8 16 16}

test layout-2.2 {every gate is an input or its complement} -body {
    set wrong {}
    foreach cell $layout_test::cells {
        set nets [layout_test::gate_nets [layout_test::circuit_of $cell]]
        flsl::layout $cell [layout_test::plan_of $cell]
        foreach shape [concat [layout_test::shapes_of nmos] [layout_test::shapes_of pmos]] {
            if {[lindex $shape 5] ni $nets} {lappend wrong "$cell: $shape"}
        }
    }
    set wrong
} -result {}

test layout-2.3 {gates drawn per input match the netlist devices} -body {
    set differ {}
    foreach cell $layout_test::cells {
        set circuit [layout_test::circuit_of $cell]
        set expected [lsort [lmap device [circuit::devices $circuit] {dict get $device gate}]]
        flsl::layout $cell [layout_test::plan_of $cell]
        set drawn [lsort [lmap shape [concat [layout_test::shapes_of nmos] [layout_test::shapes_of pmos]] {lindex $shape 5}]]
        if {$drawn ne $expected} {lappend differ $cell $drawn $expected}
    }
    set differ
} -result {}

# PINS
test layout-3.1 {every port has a label shape} -body {
    set missing {}
    foreach cell $layout_test::cells {
        flsl::layout $cell [layout_test::plan_of $cell]
        set named [lmap label $flsl::labels {lindex $label 0}]
        foreach port [circuit::ports [layout_test::circuit_of $cell]] {
            if {$port ni $named} {lappend missing "$cell $port"}
        }
    }
    set missing
} -result {}

test layout-3.2 {every signal label holds two access points} -body {
    set short {}
    foreach cell $layout_test::cells {
        flsl::layout $cell [layout_test::plan_of $cell]
        set seen {}
        foreach label $flsl::labels {
            lassign $label net x0 y0 x1 y1
            if {$net in {VDD VSS}} continue
            lappend seen $net
            set count [llength [template::access_points $x0 $y0 $x1 $y1]]
            if {$count < $template::min_access} {lappend short "$cell $net $count"}
        }
        set signals [lsearch -all -inline -not -regexp [circuit::ports [layout_test::circuit_of $cell]] {^(VDD|VSS)$}]
        if {[lsort -unique $seen] ne [lsort $signals]} {lappend short "$cell labels [lsort -unique $seen]"}
    }
    set short
} -result {}

# RULE LIMITS IN A PLAN
namespace eval layout_test {

    # Space from the Y gap wire to the first N_LD stem right of it.
    proc wire_to_stem {} {
        lassign [dict get [flsl::levels] gap_wire] g0 g1
        set wire {}
        foreach shape [shapes_of metal1 Y] {
            if {[near [lindex $shape 2] $g0] && [near [lindex $shape 4] $g1]} {set wire $shape}
        }
        set stem {}
        foreach shape [shapes_of metal1 N_LD] {
            lassign $shape layer x0 y0 x1 y1
            if {$x0 > [lindex $wire 3] && $y0 < $g0 && $y1 > $g1 && ($stem eq "" || $x0 < [lindex $stem 1])} {
                set stem $shape
            }
        }
        if {$wire eq "" || $stem eq ""} {error "no Y gap wire with an N_LD stem right of it"}
        return [expr {[lindex $stem 1] - [lindex $wire 3]}]
    }

    # Space from the poly column of the first PMOS gate of A down to the nearest
    # N diffusion left of it.
    proc column_to_diffusion {} {
        set gate [lindex [shapes_of pmos A] 0]
        set column {}
        foreach shape [shapes_of poly A] {
            lassign $shape layer x0 y0 x1 y1
            if {$x0 == [lindex $gate 1] && $x1 == [lindex $gate 3] && $y0 < [dict get [flsl::levels] n_base]} {
                set column $shape
            }
        }
        set edge ""
        foreach shape [shapes_of ndiff] {
            set right [lindex $shape 3]
            if {$column ne "" && $right <= [lindex $column 1] && ($edge eq "" || $right > $edge)} {set edge $right}
        }
        if {$edge eq ""} {error "no poly column of A beside an N diffusion"}
        return [expr {[lindex $column 1] - $edge}]
    }
}

# The shift of F_D that puts the N_LD stem exactly M1.b from the Y gap wire
# is read from the geometry of the committed inverter.
test layout-4.1 {Y gap wire to N_LD stem at M1.b and 0.005 um closer} -body {
    set plan [layout_test::plan_of flsl_inv_1]
    flsl::layout flsl_inv_1 $plan
    set shift [flsl::on_grid [expr {[dict get $plan gaps 1] - ([layout_test::wire_to_stem] - [template::rule M1.b])}]]
    set at [layout_test::problems flsl_inv_1 [dict replace $plan gaps [list 1 $shift]]]
    set spacing [layout_test::wire_to_stem]
    set past [layout_test::problems flsl_inv_1 [dict replace $plan gaps [list 1 [expr {$shift - 0.005}]]]]
    list $at [layout_test::round $spacing] [layout_test::heads $past]
} -result {{} 0.180 {{M1 N_LD/Y 0.175 < 0.18}}}

# PD_D and PU_D in groups of their own, with the A link at the low level, so
# the column of the PU_D gate runs down past the PD_D diffusion. Moving PU_D
# left brings that column to Gat.d from the PD_D contact pad.
test layout-4.2 {poly column to Activ at Gat.d and 0.005 um closer} -body {
    set plan {
        groups {{PD_D} {{PU_D flip}} {F_D} {{H_D flip}} {PD_I PU_I} {{H_I flip}} {F_I}}
        links {A low A_N gap}
        pads {A {1 0} A_N {2 0}}
        gaps {1 0.0}
    }
    flsl::layout flsl_inv_1 $plan
    set shift [flsl::on_grid [expr {[template::rule Gat.d] - [layout_test::column_to_diffusion]}]]
    set at [layout_test::problems flsl_inv_1 [dict replace $plan gaps [list 1 $shift]]]
    set spacing [layout_test::column_to_diffusion]
    set past [layout_test::problems flsl_inv_1 [dict replace $plan gaps [list 1 [expr {$shift - 0.005}]]]]
    list $at [layout_test::round $spacing] [layout_test::heads $past]
} -result {{} 0.070 {{poly A to Activ 0.065}}}

# Links sit at fixed levels and the contacts between columns keep Metal1
# tighter than poly, so the plans tried gave no GatPoly case past the limit.
# The committed nand2 has its B_N gap link exactly Gat.b above the A_N header
# column, and a header 0.005 um wider raises that column by the same amount.
test layout-4.3 {B_N link to A_N header column at Gat.b and 0.005 um closer} -setup {
    set saved $sizing::W_NH
    set finger $template::finger_width
    set template::finger_width 0.305
} -body {
    set plan [layout_test::plan_of flsl_nand2_1]
    flsl::layout flsl_nand2_1 $plan
    lassign [dict get [flsl::levels] link_gap] l0 l1
    set nearest {}
    set link {}
    set poly [concat [layout_test::shapes_of poly] [layout_test::shapes_of pc]]
    foreach a $poly {
        if {[lindex $a 5] eq "B_N" && [layout_test::near [lindex $a 2] $l0] && [layout_test::near [lindex $a 4] $l1]} {
            foreach b [layout_test::shapes_of poly A_N] {
                set d [flsl::gap $a $b]
                if {$link eq "" || $d < $link} {set link $d}
            }
        }
        foreach b $poly {
            if {[lindex $a 5] eq [lindex $b 5]} continue
            set d [flsl::gap $a $b]
            if {$nearest eq "" || $d < $nearest} {set nearest $d}
        }
    }
    set sizing::W_NH [expr {$saved + 0.005}]
    set past [layout_test::problems flsl_nand2_1 $plan]
    list [layout_test::round $nearest] [layout_test::round $link] [layout_test::heads $past]
} -cleanup {
    set sizing::W_NH $saved
    set template::finger_width $finger
} -result {0.180 0.180 {{GatPoly A_N/B_N 0.175}}}

# PLAN CHECK ON DRAWN SHAPES
test layout-5.1 {Metal1 of two nets at M1.b} -body {
    set flsl::shapes {{metal1 0 0 0.16 1 A} {metal1 0.34 0 0.5 1 B}}
    flsl::check
} -result {}

test layout-5.2 {Metal1 of two nets 0.005 um inside M1.b} -body {
    set flsl::shapes {{metal1 0 0 0.16 1 A} {metal1 0.335 0 0.495 1 B}}
    layout_test::heads [flsl::check]
} -result {{M1 A/B 0.175 < 0.18}}

test layout-5.3 {the same pair in the opposite order} -body {
    set flsl::shapes {{metal1 0.335 0 0.495 1 B} {metal1 0 0 0.16 1 A}}
    set inside [layout_test::heads [flsl::check]]
    set flsl::shapes {{metal1 0.34 0 0.5 1 B} {metal1 0 0 0.16 1 A}}
    list $inside [flsl::check]
} -result {{{M1 B/A 0.175 < 0.18}} {}}

test layout-5.4 {touching Metal1 of one net} -body {
    set flsl::shapes {{metal1 0 0 0.16 1 A} {metal1 0.16 0 0.5 0.16 A}}
    flsl::check
} -result {}

test layout-5.5 {Metal1 corners count by their diagonal} -body {
    set flsl::shapes {{metal1 0 0 0.16 0.16 A} {metal1 0.268 0.304 0.5 0.5 B}}
    set at [flsl::check]
    set flsl::shapes {{metal1 0 0 0.16 0.16 A} {metal1 0.268 0.299 0.5 0.5 B}}
    list $at [llength [flsl::check]]
} -result {{} 1}

test layout-5.6 {signal line beside a supply rail at M1.e and inside it, both orders} -body {
    set result {}
    foreach y {0.44 0.435 0.42} {
        set rail {metal1 0 -0.22 2 0.22 VSS}
        set line [list metal1 0.5 $y 0.66 1.2 Y]
        set flsl::shapes [list $rail $line]
        lappend result [layout_test::heads [flsl::check]]
        set flsl::shapes [list $line $rail]
        lappend result [layout_test::heads [flsl::check]]
    }
    set result
} -result {{} {} {{M1 VSS/Y 0.215 < 0.22}} {{M1 Y/VSS 0.215 < 0.22}} {{M1 VSS/Y 0.200 < 0.22}} {{M1 Y/VSS 0.200 < 0.22}}}

test layout-5.7 {narrow supply stem keeps M1.b} -body {
    set flsl::shapes {{metal1 0 0 0.16 1 VDD} {metal1 0.34 0 0.5 1 Y}}
    flsl::check
} -result {}

test layout-5.8 {GatPoly of two inputs at Gat.b and inside it, both orders} -body {
    set result {}
    foreach x {0.31 0.305} {
        set a {poly 0 0 0.13 1 A}
        set b [list poly $x 0 [expr {$x + 0.13}] 1 B]
        set flsl::shapes [list $a $b]
        lappend result [layout_test::heads [flsl::check]]
        set flsl::shapes [list $b $a]
        lappend result [layout_test::heads [flsl::check]]
    }
    set result
} -result {{} {} {{GatPoly A/B 0.175}} {{GatPoly B/A 0.175}}}

test layout-5.9 {poly to Activ at Gat.d and inside it} -body {
    set result {}
    foreach y {1.07 1.065} {
        set flsl::shapes [list {ndiff 0 0 1 1 {}} [list poly 0.2 $y 0.33 2 A]]
        lappend result [layout_test::heads [flsl::check]]
    }
    set result
} -result {{} {{poly A to Activ 0.065}}}

test layout-5.10 {poly contact to Activ at Cnt.e and inside it} -body {
    set result {}
    foreach x {1.14 1.135} {
        set flsl::shapes [list [list pc $x 0 [expr {$x + 0.16}] 0.16 A] {pdiff 0 0 1 1 {}}]
        lappend result [layout_test::heads [flsl::check]]
    }
    set result
} -result {{} {{pc A to Activ 0.135}}}

test layout-5.11 {poly over Activ is a gate only with a transistor of its input} -body {
    set activ {ndiff 0 0 1 0.3 {}}
    set poly {poly 0.4 -0.18 0.53 0.48 A}
    set result {}
    foreach fet [list {nmos 0.4 0 0.53 0.3 A} {nmos 0.4 0 0.53 0.3 B} {nmos 0.4 0 0.53 0.2 A}] {
        set flsl::shapes [list $activ $poly $fet]
        lappend result [llength [flsl::check]]
    }
    set flsl::shapes [list $activ $poly]
    lappend result [layout_test::heads [flsl::check]]
} -result {0 1 1 {{poly A crosses Activ outside a gate}}}

test layout-5.12 {coordinate that is not a number} -body {
    set flsl::shapes {{metal1 0 0 0.16 x A} {metal1 0.34 0 0.5 1 B}}
    flsl::check
} -returnCodes error -match glob -result {*non-numeric*}

# STRIPS
test layout-6.1 {single device} -body {
    flsl::strip {role PD_D tree A upper Y lower N_LD}
} -result {{c Y} {g A} {c N_LD}}

test layout-6.2 {two devices in series} -body {
    flsl::strip {role PD_D tree {series A B} upper Y lower N_LD}
} -result {{c Y} {g A} {u PD_D_1} {g B} {c N_LD}}

test layout-6.3 {two devices in parallel with the lower node in the middle} -body {
    flsl::strip {role PU_D tree {parallel A B} upper N_HD lower Y} lower
} -result {{c N_HD} {g A} {c Y} {g B} {c N_HD}}

test layout-6.4 {two devices in parallel with the upper node in the middle} -body {
    flsl::strip {role PU_D tree {parallel A B} upper N_HD lower Y} upper
} -result {{c Y} {g A} {c N_HD} {g B} {c Y}}

test layout-6.5 {three devices in parallel alternate the outer and inner node} -body {
    flsl::strip {role PU_D tree {parallel A B C} upper N_HD lower Y}
} -result {{c N_HD} {g A} {c Y} {g B} {c N_HD} {g C} {c Y}}

test layout-6.6 {flip reverses the strip} -body {
    list [flsl::strip {role PD_D tree {series A B} upper Y lower N_LD} lower 1] \
        [flsl::strip {role PU_D tree {parallel A B} upper N_HD lower Y} upper 1]
} -result {{{c N_LD} {g B} {u PD_D_1} {g A} {c Y}} {{c Y} {g B} {c N_HD} {g A} {c Y}}}

test layout-6.7 {nested network without a gate order} -body {
    flsl::strip {role PD_D tree {parallel {series A B} C} upper Y lower N_LD}
} -returnCodes error -result {PD_D: a nested network needs a gate order in the plan}

namespace eval layout_test {
    variable aoi [dict create role PD_D tree {parallel {series A B} C} upper Y lower N_LD]
    variable aoi_devices [lmap device [circuit::devices {name aoi inputs {A B C} pulldown {parallel {series A B} C}}] {
        if {![string match XPD_D_* [dict get $device name]]} continue
        set device
    }]
}

test layout-6.8 {nested network in a given gate order} -body {
    list [flsl::strip_ordered $layout_test::aoi $layout_test::aoi_devices {A B C}] \
        [flsl::strip_ordered $layout_test::aoi $layout_test::aoi_devices {B A C} N_LD]
} -result {{{c Y} {g A} {u PD_D_1} {g B} {c N_LD} {g C} {c Y}} {{c N_LD} {g B} {u PD_D_1} {g A} {c Y} {g C} {c N_LD}}}

test layout-6.9 {gate order one gate short} -body {
    flsl::strip_ordered $layout_test::aoi $layout_test::aoi_devices {A B}
} -returnCodes error -result {PD_D: the order names 2 gates, the network has 3}

test layout-6.10 {gate order with a gate the network does not have} -body {
    flsl::strip_ordered $layout_test::aoi $layout_test::aoi_devices {A B D}
} -returnCodes error -result {PD_D: no device with gate D}

test layout-6.11 {gate order that leaves the network} -body {
    flsl::strip_ordered $layout_test::aoi $layout_test::aoi_devices {C B A} N_LD
} -returnCodes error -result {PD_D: gates C B A do not form a path through the network}

# PLAN ERRORS
test layout-7.1 {unknown group option} -body {
    set plan [layout_test::plan_of flsl_inv_1]
    dict set plan groups [lreplace [dict get $plan groups] 0 0 {{PD_D wide} PU_D}]
    flsl::layout flsl_inv_1 $plan
} -returnCodes error -result {PD_D: unknown option wide}

test layout-7.2 {pull-down flipped without its pull-up} -body {
    set plan [layout_test::plan_of flsl_nand2_1]
    dict set plan groups [lreplace [dict get $plan groups] 0 0 {{PD_D flip} PU_D}]
    flsl::layout flsl_nand2_1 $plan
} -returnCodes error -result {PD_D PU_D: gate orders differ (B A / A B)}

test layout-7.3 {pull-up flipped without its pull-down} -body {
    set plan [layout_test::plan_of flsl_nand2_1]
    dict set plan groups [lreplace [dict get $plan groups] 0 0 {PD_D {PU_D flip}}]
    flsl::layout flsl_nand2_1 $plan
} -returnCodes error -result {PD_D PU_D: gate orders differ (A B / B A)}

test layout-7.4 {two networks in one band of a group} -body {
    set plan [layout_test::plan_of flsl_inv_1]
    dict set plan groups [lreplace [dict get $plan groups] 0 0 {PD_D H_D}]
    flsl::layout flsl_inv_1 $plan
} -returnCodes error -result {two networks in the n band of one group}

test layout-7.5 {input without a link level} -body {
    set plan [layout_test::plan_of flsl_inv_1]
    dict unset plan links A_N
    flsl::layout flsl_inv_1 $plan
} -returnCodes error -result {flsl_inv_1: column 2 0 of A_N reaches neither a link to its pin nor the pin}

test layout-7.6 {unknown link level} -body {
    set plan [layout_test::plan_of flsl_inv_1]
    dict set plan links A_N middle
    flsl::layout flsl_inv_1 $plan
} -returnCodes error -result {flsl_inv_1: unknown link level middle}

test layout-7.7 {pad on a column the group does not have} -body {
    set plan [layout_test::plan_of flsl_inv_1]
    dict set plan pads A {0 5}
    flsl::layout flsl_inv_1 $plan
} -returnCodes error -result {flsl_inv_1: no column 0 5 for the pad of A}

test layout-7.8 {pad on a group that the input does not gate} -body {
    set plan [layout_test::plan_of flsl_inv_1]
    dict set plan pads A {1 0}
    flsl::layout flsl_inv_1 $plan
} -returnCodes error -result {flsl_inv_1: no column 1 0 for the pad of A}

test layout-7.9 {input without a pin pad} -body {
    set plan [layout_test::plan_of flsl_inv_1]
    dict unset plan pads A_N
    flsl::layout flsl_inv_1 $plan
} -returnCodes error -result {flsl_inv_1: input A_N has no pin pad}

test layout-7.10 {unknown stem target} -body {
    set plan [layout_test::plan_of flsl_inv_1]
    dict set plan targets {{0 n 0} nowhere}
    flsl::layout flsl_inv_1 $plan
} -returnCodes error -result {flsl_inv_1: unknown stem target nowhere}

test layout-7.11 {plan that names one leaf of two} -body {
    set plan [layout_test::plan_of flsl_nand2_1]
    dict set plan inputs A
    flsl::layout flsl_nand2_1 $plan
} -returnCodes error -result {flsl_nand2_1: the plan names 1 leaves, the pull-down has 2}

test layout-7.12 {cell without a circuit file} -body {
    flsl::layout flsl_unknown_1 [layout_test::plan_of flsl_inv_1]
} -returnCodes error -result "[file join $root cells flsl_unknown_1.tcl]: no such circuit file"

# The N band ends at 1.44 um and starts at 1.055 um, so 0.385 um is the widest
# header it holds. A finger is never wider than the template's finger width,
# so these tests raise that width to the header's.
test layout-7.13 {widest header the N band holds} -setup {
    set saved $sizing::W_NH
    set finger $template::finger_width
} -body {
    set sizing::W_NH 0.385
    set template::finger_width 0.385
    set result [catch {flsl::layout flsl_inv_1 [layout_test::plan_of flsl_inv_1]} message]
    list $result [string match "*N band*" $message]
} -cleanup {
    set sizing::W_NH $saved
    set template::finger_width $finger
} -result {0 0}

test layout-7.14 {header 0.005 um wider than the N band holds} -setup {
    set saved $sizing::W_NH
    set finger $template::finger_width
} -body {
    set sizing::W_NH 0.39
    set template::finger_width 0.39
    flsl::layout flsl_inv_1 [layout_test::plan_of flsl_inv_1]
} -cleanup {
    set sizing::W_NH $saved
    set template::finger_width $finger
} -returnCodes error -result {flsl_inv_1: H_D is 0.39 um wide, the N band ends at 1.44 um}

test layout-7.15 {header of 0.40 um} -setup {
    set saved $sizing::W_NH
    set finger $template::finger_width
} -body {
    set sizing::W_NH 0.40
    set template::finger_width 0.40
    flsl::layout flsl_nand2_1 [layout_test::plan_of flsl_nand2_1]
} -cleanup {
    set sizing::W_NH $saved
    set template::finger_width $finger
} -returnCodes error -result {flsl_nand2_1: H_D is 0.4 um wide, the N band ends at 1.44 um}

test layout-7.16 {functional devices of 1.2 um are drawn as four fingers each, as the netlist lists them} -setup {
    set saved [list $sizing::W_NL $sizing::W_PL]
} -body {
    set sizing::W_NL 1.2
    set sizing::W_PL 1.2
    flsl::layout flsl_inv_1 [layout_test::plan_of flsl_inv_1]
    set drawn [dict create]
    foreach shape [concat [layout_test::shapes_of nmos] [layout_test::shapes_of pmos]] {
        dict incr drawn [lindex $shape 0]/[lindex $shape 5]
    }
    set listed [dict create]
    foreach device [circuit::devices [layout_test::circuit_of flsl_inv_1]] {
        dict incr listed [expr {[dict get $device model] eq "sg13_lv_nmos" ? "nmos" : "pmos"}]/[dict get $device gate]
    }
    list [lsort -stride 2 [dict get $drawn]] [expr {[lsort -stride 2 $drawn] eq [lsort -stride 2 $listed]}] [flsl::check]
} -cleanup {
    lassign $saved sizing::W_NL sizing::W_PL
} -result {{nmos/A 5 nmos/A_N 5 pmos/A 5 pmos/A_N 5} 1 {}}

# PLAN COMPLETENESS
test layout-8.1 {plan without the F_I network} -body {
    set plan [layout_test::plan_of flsl_inv_1]
    dict set plan groups [lrange [dict get $plan groups] 0 end-1]
    flsl::layout flsl_inv_1 $plan
} -returnCodes error -match glob -result {flsl_inv_1: *F_I*}

test layout-8.2 {pad for an input the cell does not have} -body {
    set plan [layout_test::plan_of flsl_inv_1]
    dict set plan pads C {0 0}
    flsl::layout flsl_inv_1 $plan
} -returnCodes error -match glob -result {flsl_inv_1: *C*}

test layout-8.3 {link for an input the cell does not have} -body {
    set plan [layout_test::plan_of flsl_inv_1]
    dict set plan links C top
    flsl::layout flsl_inv_1 $plan
} -returnCodes error -match glob -result {flsl_inv_1: *C*}

test layout-8.4 {shape on a misspelt layer} -body {
    set flsl::shapes {{metall 0 0 0.16 1 A} {metal1 0.2 0 0.36 1 B}}
    flsl::check
} -returnCodes error -match glob -result {*metall*}

test layout-8.5 {no shapes} -body {
    set flsl::shapes {}
    flsl::check
} -returnCodes error -result {no shapes to check}

test layout-8.6 {a network drawn twice} -body {
    set plan [layout_test::plan_of flsl_inv_1]
    dict set plan groups [concat [dict get $plan groups] {{F_I}}]
    flsl::layout flsl_inv_1 $plan
} -returnCodes error -result {flsl_inv_1: the plan draws F_I twice}

test layout-8.7 {an unknown network} -body {
    set plan [layout_test::plan_of flsl_inv_1]
    dict set plan groups [concat [lrange [dict get $plan groups] 0 end-1] {{PX_D}}]
    flsl::layout flsl_inv_1 $plan
} -returnCodes error -result {flsl_inv_1: the plan names no network PX_D}

# DOUBLE HEIGHT
namespace eval layout_test {
    variable doubles {flsl_aoi21_1 flsl_oai21_1}

    # Runs a script with template numbers changed and puts them back.
    proc with_template {values script} {
        set saved {}
        foreach {name value} $values {
            lappend saved $name [set ::template::$name]
            set ::template::$name $value
        }
        try {
            uplevel 1 $script
        } finally {
            foreach {name value} $saved {set ::template::$name $value}
        }
    }

    proc crossing_lines {} {
        set lines {}
        foreach shape [shapes_of poly N_*] {
            lassign $shape layer x0 y0 x1 y1 net
            if {$y0 < $::template::row_height && $y1 > $::template::row_height} {
                lappend lines [list $net [round [expr {($x0 + $x1) / 2.0}]]]
            }
        }
        return [lsort -index 1 -real $lines]
    }
}

test layout-9.1 {double-height plan files lay out in plain tclsh} -body {
    lmap cell $layout_test::doubles {
        set width [source [file join $root layout $cell.tcl]]
        list [layout_test::round $width] [template::sites $width] [flsl::check] [flsl::check_access]
    }
} -result {{10.080 21 {} {}} {10.080 21 {} {}}}

test layout-9.2 {true inputs gate only the lower row, complements only the upper} -body {
    set wrong {}
    foreach cell $layout_test::doubles {
        flsl::layout $cell [layout_test::plan_of $cell]
        set count 0
        foreach shape [concat [layout_test::shapes_of nmos] [layout_test::shapes_of pmos]] {
            lassign $shape layer x0 y0 x1 y1 gate
            set upper [expr {$y0 > $::template::row_height}]
            if {$upper != [string match *_N $gate]} {lappend wrong "$cell $shape"}
            incr count
        }
        lappend wrong $count
    }
    set wrong
} -result {24 24}

test layout-9.3 {gates drawn per input match the netlist devices} -body {
    set differ {}
    foreach cell $layout_test::doubles {
        set drawn [dict create]
        flsl::layout $cell [layout_test::plan_of $cell]
        foreach shape [concat [layout_test::shapes_of nmos] [layout_test::shapes_of pmos]] {
            dict incr drawn [lindex $shape 0]/[lindex $shape 5]
        }
        set listed [dict create]
        foreach device [circuit::devices [layout_test::circuit_of $cell]] {
            dict incr listed [dict get $device model]/[dict get $device gate]
        }
        dict for {key count} $listed {
            lassign [split $key /] model gate
            set layer [expr {$model eq "sg13_lv_nmos" ? "nmos" : "pmos"}]
            if {![dict exists $drawn $layer/$gate] || [dict get $drawn $layer/$gate] != $count} {lappend differ "$cell $key"}
        }
    }
    set differ
} -result {}

test layout-9.4 {VSS is labelled on both outer rails and VDD on the middle one} -body {
    flsl::layout flsl_aoi21_1 [layout_test::plan_of flsl_aoi21_1]
    lmap label $flsl::labels {
        lassign $label net x0 y0 x1 y1
        if {$net ni {VDD VSS}} continue
        list $net [layout_test::round [expr {($y0 + $y1) / 2.0}]]
    }
} -result {{VSS 0.000} {VDD 3.780} {VSS 7.560}}

test layout-9.5 {the four crossings run under the middle rail at their places} -body {
    flsl::layout flsl_aoi21_1 [layout_test::plan_of flsl_aoi21_1]
    layout_test::crossing_lines
} -result {{N_HD 1.005} {N_LD 4.845} {N_LI 5.235} {N_HI 9.075}}

test layout-9.6 {crossing places and pad sides} -body {
    set places [flsl::crossing_places flsl_aoi21_1 {N_HD {2 left} N_LD {2 right} N_HI {4 left} N_LI {4 right}}]
    dict map {net place} $places {
        dict map {key value} $place {expr {$key eq "gap" ? $value : [layout_test::round $value]}}
    }
} -result {N_HD {gap 2 line 1.005 contact 0.92} N_LD {gap 2 line 1.395 contact 1.48} N_HI {gap 4 line 1.965 contact 1.88} N_LI {gap 4 line 2.355 contact 2.44}}

test layout-9.7 {a crossing given by a word, not a contact index} -body {
    flsl::crossing_places flsl_aoi21_1 {N_HD {two left} N_LD {2 right} N_HI {4 left} N_LI {4 right}}
} -returnCodes error -result {flsl_aoi21_1: crossing of N_HD must read {contact_index left|right}, not "two left"}

test layout-9.8 {a crossing on a side that does not exist} -body {
    flsl::crossing_places flsl_aoi21_1 {N_HD {2 up} N_LD {2 right} N_HI {4 left} N_LI {4 right}}
} -returnCodes error -match glob -result {flsl_aoi21_1: crossing of N_HD must read *}

test layout-9.9 {a cross-row net without a crossing} -body {
    flsl::crossing_places flsl_aoi21_1 {N_HD {2 left} N_LD {2 right} N_HI {4 left}}
} -returnCodes error -result {flsl_aoi21_1: no crossing for N_LI}

test layout-9.10 {a crossing of a net that stays in one row} -body {
    flsl::crossing_places flsl_aoi21_1 {N_HD {2 left} N_LD {2 right} N_HI {4 left} N_LI {4 right} Y {6 left}}
} -returnCodes error -result {flsl_aoi21_1: Y is not a cross-row net}

# The cut reaches 0.33 um from the left-out contact and the crossings sit
# 0.195 um from it, so a crossing's edge lies exactly Gat.d inside the cut.
test layout-9.11 {tie cut 0.005 um short of Gat.d around the crossings} -body {
    layout_test::with_template {tie_gap_half 0.325} {
        layout_test::heads [layout_test::problems flsl_aoi21_1 [layout_test::plan_of flsl_aoi21_1]]
    }
} -match glob -result {*poly N_HD to Activ 0.065*}

test layout-9.12 {crossing moved out of its cut onto the tie Activ} -body {
    layout_test::with_template {crossing_offset 0.40} {
        layout_test::heads [layout_test::problems flsl_aoi21_1 [layout_test::plan_of flsl_aoi21_1]]
    }
} -match glob -result {*poly N_HD crosses Activ outside a gate*}

test layout-9.13 {crossing 0.005 um further out, so Gat.d from the cut edge is 0.065 um} -body {
    layout_test::with_template {crossing_offset 0.20} {
        layout_test::heads [layout_test::problems flsl_aoi21_1 [layout_test::plan_of flsl_aoi21_1]]
    }
} -match glob -result {*poly N_HD to Activ 0.065*}

test layout-9.14 {tie piece between two gaps holds its contact at the template cut} -body {
    flsl::check_ties 10.08 {10 12}
} -result {{tie piece 5.370 to 5.670 has 0.0900 um2 of Activ, under Act.d}}

test layout-9.15 {tie piece between two gaps loses its contact 0.005 um past the cut} -body {
    layout_test::with_template {tie_gap_half 0.335} {
        lindex [flsl::check_ties 10.08 {10 12}] 0
    }
} -result {tie piece 5.375 to 5.665 holds no contact}

test layout-9.16 {gaps next to the edge contacts leave an edge piece under Act.d} -body {
    list [flsl::check_ties 10.08 {1}] [flsl::check_ties 10.08 {2}] [flsl::check_ties 10.08 {18}] [flsl::check_ties 10.08 {19}]
} -result {{{tie piece 0.000 to 0.390 has 0.1170 um2 of Activ, under Act.d}} {} {} {{tie piece 9.690 to 10.080 has 0.1170 um2 of Activ, under Act.d}}}

test layout-9.17 {gaps at the edge contacts lie outside the cell's inner contacts} -body {
    list [flsl::check_ties 10.08 {0}] [flsl::check_ties 10.08 {20}]
} -result {{{tie gap at contact 0 lies outside the 21 sites}} {{tie gap at contact 20 lies outside the 21 sites}}}

test layout-9.18 {the plan draws a network in the wrong row} -body {
    set plan [layout_test::plan_of flsl_aoi21_1]
    set upper [dict get $plan rows upper]
    set groups [dict get $upper groups]
    lset groups 0 {{H_I order {A1_N A2_N B1_N}}}
    dict set plan rows upper groups $groups
    flsl::layout flsl_aoi21_1 $plan
} -returnCodes error -result {flsl_aoi21_1: the plan draws H_I in the wrong row}

test layout-9.19 {a plan without its upper row} -body {
    set plan [layout_test::plan_of flsl_aoi21_1]
    dict unset plan rows upper
    flsl::layout flsl_aoi21_1 $plan
} -returnCodes error -result {flsl_aoi21_1: the plan has no upper row}

test layout-9.20 {a plan with a third row} -body {
    set plan [layout_test::plan_of flsl_aoi21_1]
    dict set plan rows middle {}
    flsl::layout flsl_aoi21_1 $plan
} -returnCodes error -result {flsl_aoi21_1: unknown row middle}

test layout-9.21 {an N band contact sent to the top wire} -body {
    set plan [layout_test::plan_of flsl_aoi21_1]
    dict set plan rows lower targets {0 n 0} top_wire
    flsl::layout flsl_aoi21_1 $plan
} -returnCodes error -result {flsl_aoi21_1: only a P band contact reaches the top wire}

test layout-9.22 {a cross-row net with no contact on either track of a row} -body {
    set plan [layout_test::plan_of flsl_aoi21_1]
    dict set plan rows upper targets {2 n 0} {}
    flsl::layout flsl_aoi21_1 $plan
} -returnCodes error -result {flsl_aoi21_1: N_LI reaches neither track of the row that its crossing joins}

test layout-9.23 {the top wire of Y holds two access points on one rectangle} -body {
    flsl::layout flsl_aoi21_1 [layout_test::plan_of flsl_aoi21_1]
    set found {}
    foreach label $flsl::labels {
        lassign $label net x0 y0 x1 y1
        if {$net eq "Y"} {lappend found [layout_test::round $y0] [layout_test::round $y1] [llength [template::access_points $x0 $y0 $x1 $y1]]}
    }
    set found
} -result {2.415 2.625 2}

# DEVICE SIZES
namespace eval layout_test {
    variable sizes {W_NL W_PL W_NH W_PF L_NL L_PL L_NH L_PF}

    # Problems of every cell's committed plan at one size point, empty when
    # every plan lays out. The sizing namespace is restored afterwards.
    proc at_sizes {values {cells {}}} {
        variable sizes
        if {$cells eq ""} {set cells [concat $::layout_test::cells $::layout_test::doubles]}
        set saved {}
        foreach name $sizes {lappend saved $name [set ::sizing::$name]}
        set result {}
        try {
            dict for {name value} $values {set ::sizing::$name $value}
            foreach cell $cells {
                if {[catch {flsl::layout $cell [plan_of $cell]} message]} {
                    lappend result $cell [llength [split $message \n]]
                }
            }
        } finally {
            dict for {name value} $saved {set ::sizing::$name $value}
        }
        return $result
    }
}

test layout-10.1 {gate to contact pitch grows with the channel length} -body {
    lmap pair {{0.30 0.13} {0.30 1.0} {0.15 0.13} {0.15 0.50}} {
        layout_test::round [flsl::gate_to_contact {*}$pair]
    }
} -result {0.255 0.690 0.285 0.470}

test layout-10.2 {a header of L = 0.20 um is drawn 0.20 um long with end caps as wide} -setup {
    set saved $sizing::L_NH
} -body {
    set sizing::L_NH 0.20
    flsl::layout flsl_inv_1 [layout_test::plan_of flsl_inv_1]
    set found {}
    foreach shape [layout_test::shapes_of nmos] {
        lassign $shape layer x0 y0 x1 y1 gate
        lappend found [layout_test::round [expr {$x1 - $x0}]]
    }
    set caps 0
    foreach shape [layout_test::shapes_of poly] {
        lassign $shape layer x0 y0 x1 y1
        if {abs($x1 - $x0 - 0.20) < 1e-9} {incr caps}
    }
    list [lsort $found] $caps [flsl::check]
} -cleanup {
    set sizing::L_NH $saved
} -result {{0.130 0.130 0.200 0.200} 2 {}}

# Every cell must lay out at the corners of the sizing grid (widths 0.15 to
# 2.4 um, lengths 0.13 to 1.0 um). Only the inverter's plan has an
# arrangement for headers and footers drawn as fingers, so the wide corners
# are refused for the other cells today.
test layout-10.3 {every plan at the least sizes} -body {
    layout_test::at_sizes {W_NL 0.15 W_PL 0.15 W_NH 0.15 W_PF 0.15 L_NL 0.13 L_PL 0.13 L_NH 0.13 L_PF 0.13}
} -result {}

test layout-10.4 {every plan at W_NH = W_PF = 2.4 um and L_NH = 1.0 um} -constraints knownMiss -body {
    layout_test::at_sizes {W_NH 2.4 W_PF 2.4 L_NH 1.0}
} -result {}

test layout-10.5 {every plan at W_NH = W_PF = 1.2 um and L_NH = 1.0 um} -constraints knownMiss -body {
    layout_test::at_sizes {W_NH 1.2 W_PF 1.2 L_NH 1.0}
} -result {}

test layout-10.6 {every plan at L_NH = 1.0 um with the present widths} -body {
    layout_test::at_sizes {L_NH 1.0}
} -result {}

test layout-10.7 {every plan at L_NH = 0.15 um, one grid step above the least length} -body {
    layout_test::at_sizes {L_NH 0.15}
} -result {}

test layout-10.14 {the inverter at the corners of the sizing grid} -body {
    set refused {}
    foreach point {
        {W_NL 0.15 W_PL 0.15 W_NH 0.15 W_PF 0.15 L_NL 0.13 L_PL 0.13 L_NH 0.13 L_PF 0.13}
        {W_NH 2.4 W_PF 2.4 L_NH 1.0}
        {W_NH 1.2 W_PF 1.2 L_NH 1.0}
        {W_NL 2.4 W_PL 2.4 W_NH 2.4 W_PF 2.4 L_NL 1.0 L_PL 1.0 L_NH 1.0 L_PF 1.0}
        {W_NL 2.4 W_PL 0.15 W_NH 0.15 W_PF 2.4 L_NL 0.13 L_PL 1.0 L_NH 1.0 L_PF 0.13}
    } {
        if {[layout_test::at_sizes $point flsl_inv_1] ne ""} {lappend refused $point}
    }
    set refused
} -result {}

test layout-10.15 {headers one grid step past the finger width take the fingered arrangement} -setup {
    set saved $sizing::W_NH
} -body {
    set widths {}
    foreach width [list $template::finger_width [expr {$template::finger_width + 0.005}]] {
        set sizing::W_NH $width
        lappend widths [layout_test::round [flsl::layout flsl_inv_1 [layout_test::plan_of flsl_inv_1]]] \
            [llength [layout_test::shapes_of nmos A_N]]
    }
    set widths
} -cleanup {
    set sizing::W_NH $saved
} -result {6.240 2 9.600 3}

test layout-10.18 {pin bars that meet at a long header move the later group} -setup {
    set saved $sizing::L_NH
} -body {
    set sizing::L_NH 0.65
    set plan [layout_test::plan_of flsl_nor2_1]
    set width [flsl::layout flsl_nor2_1 $plan]
    set bars {}
    foreach label $flsl::labels {
        lassign $label net x0 y0 x1 y1
        if {$net in {A_N B_N}} {lappend bars [list $x0 $x1]}
    }
    set bars [lsort -real -index 0 $bars]
    list [expr {[lindex $bars 1 0] - [lindex $bars 0 1] >= [template::rule M1.b] - 1e-9}] [flsl::check]
} -cleanup {
    set sizing::L_NH $saved
} -result {1 {}}

test layout-10.19 {a problem other than two pin bars is not searched away} -body {
    flsl::bar_group {{GatPoly A/B 0.100: poly 0 0 1 1 A | poly 1.1 0 2 1 B}} {pads {A {0 0} B {1 0}}}
} -result {}

test layout-10.20 {two pin bars 0.14 um apart move the right one's group by 0.04 um} -body {
    lassign [flsl::bar_group {{M1 B/A 0.140 < 0.18: metal1 7.005 2.835 9.945 3.045 B | metal1 6.095 2.835 6.865 3.045 A}} {pads {A {1 0} B {{3 1} {4 1}}}}] group push
    list $group [format %.3f $push]
} -result {3 0.040}

test layout-10.21 {the same bars given in the other order} -body {
    lassign [flsl::bar_group {{M1 A/B 0.140 < 0.18: metal1 6.095 2.835 6.865 3.045 A | metal1 7.005 2.835 9.945 3.045 B}} {pads {A {1 0} B {{3 1} {4 1}}}}] group push
    list $group [format %.3f $push]
} -result {3 0.040}

test layout-10.22 {fingers share the end contacts of a strip that ends on terminals} -body {
    set strip [flsl::fingered {role H_D upper VDD lower N_HD} {{c VDD} {g A} {u H_D_1} {g B} {c N_HD}} {0.3 0.25 0.2}]
    list [dict get $strip items] [dict get $strip origins] [dict get $strip widths]
} -result {{{c VDD} {g A} {u H_D_1} {g B} {c N_HD} {g B} {u H_D_1_f2} {g A} {c VDD} {g A} {u H_D_1_f3} {g B} {c N_HD}} {0 1 2 3 4 3 2 1 0 1 2 3 4} {{} 0.3 {} 0.3 {} 0.25 {} 0.25 {} 0.2 {} 0.2 {}}}

test layout-10.23 {a strip that ends on an inner node drawn as fingers} -body {
    flsl::fingered {role H_D upper VDD lower N_HD} {{c N_HD} {g C} {c H_D_1} {g A} {c VDD} {g B} {c H_D_1}} {0.3 0.3}
} -returnCodes error -result {H_D: a strip that ends on an inner node cannot be drawn as fingers}

test layout-10.24 {the same strip as one finger} -body {
    dict get [flsl::fingered {role H_D upper VDD lower N_HD} {{c N_HD} {g C} {c H_D_1} {g A} {c VDD} {g B} {c H_D_1}} {0.3}] items
} -result {{c N_HD} {g C} {c H_D_1} {g A} {c VDD} {g B} {c H_D_1}}

test layout-10.25 {a column of gates of one length is one piece} -body {
    flsl::column_pieces 0.22 3.56 {{0.065 0.875 1.385 1.355} {0.065 1.895 2.405 2.375}}
} -result {{0.065 0.22 3.56}}

test layout-10.26 {a long N gate widens the column below it and up to the P gate} -body {
    flsl::column_pieces 0.22 3.56 {{0.25 0.875 1.385 1.355} {0.065 1.895 2.405 2.375}}
} -result {{0.25 0.22 1.895} {0.065 1.895 3.56}}

test layout-10.27 {the same gates given in the other order} -body {
    flsl::column_pieces 0.22 3.56 {{0.065 1.895 2.405 2.375} {0.25 0.875 1.385 1.355}}
} -result {{0.25 0.22 1.895} {0.065 1.895 3.56}}

test layout-10.28 {a long P gate widens the gap Gat.d above the N contact pads and the column above it} -body {
    flsl::column_pieces 0.22 3.56 {{0.065 0.875 1.385 1.355} {0.5 1.895 2.405 2.375}}
} -result {{0.065 0.22 1.425} {0.5 1.425 3.56}}

test layout-10.16 {a riser on a group that holds a functional network} -body {
    set plan [layout_test::plan_of flsl_inv_1]
    dict set plan risers {0 left}
    flsl::layout flsl_inv_1 $plan
} -returnCodes error -result {flsl_inv_1: group 0 takes a riser but holds no header or footer alone}

test layout-10.17 {a riser on a side that does not exist} -body {
    set plan [layout_test::plan_of flsl_inv_1]
    dict set plan risers {1 up}
    flsl::layout flsl_inv_1 $plan
} -returnCodes error -result {flsl_inv_1: the riser of group 1 must be left or right, not up}

test layout-10.8 {every plan at L_NH = 0.5 um} -body {
    layout_test::at_sizes {L_NH 0.5}
} -result {}

test layout-10.9 {the double-height plans at every length of 0.2 um and 1.0 um} -body {
    set refused {}
    foreach length {0.2 1.0} {
        foreach name {L_NL L_PL L_NH L_PF} {
            foreach {cell count} [layout_test::at_sizes [list $name $length] $layout_test::doubles] {
                lappend refused "$name $length $cell"
            }
        }
    }
    set refused
} -result {}

# Crossing places found by the generator for the committed plans.
test layout-10.10 {crossings of the committed double-height plans} -body {
    lmap cell $layout_test::doubles {
        flsl::layout $cell [layout_test::plan_of $cell]
        layout_test::crossing_lines
    }
} -result {{{N_HD 1.005} {N_LD 4.845} {N_LI 5.235} {N_HI 9.075}} {{N_HI 1.005} {N_LI 4.845} {N_LD 5.235} {N_HD 9.075}}}

test layout-10.11 {a crossing given with groups that are not a pair} -body {
    set plan [layout_test::plan_of flsl_aoi21_1]
    dict set plan crossings N_LD {left after 0}
    flsl::layout flsl_aoi21_1 $plan
} -returnCodes error -result {flsl_aoi21_1: crossing of N_LD must read {left|right after {lower_group upper_group}}, not "left after 0"}

test layout-10.12 {two crossings on one side of a gap} -body {
    set plan [layout_test::plan_of flsl_aoi21_1]
    dict set plan crossings N_LI {left after {0 1}}
    flsl::layout flsl_aoi21_1 $plan
} -returnCodes error -result {flsl_aoi21_1: two crossings on the left of the gap after groups 0 1}

test layout-10.13 {a crossing before the first group is -1, not less} -body {
    set plan [layout_test::plan_of flsl_aoi21_1]
    dict set plan crossings N_HD {left after {-2 -1}}
    flsl::layout flsl_aoi21_1 $plan
} -returnCodes error -match glob -result {flsl_aoi21_1: crossing of N_HD must read *}

# TOP AND BOTTOM TRACKS
namespace eval layout_test {

    # Stems and wires of each net on the top and bottom tracks, as
    # {track net stems wires}. A stem ends on the far edge of the track and
    # starts outside it, a wire covers exactly the height of the track.
    proc track_use {} {
        set levels [flsl::levels]
        set rows {}
        foreach track {bottom top} {
            lassign [dict get $levels ${track}_track] t0 t1
            set count [dict create]
            foreach shape [shapes_of metal1] {
                lassign $shape layer x0 y0 x1 y1 net
                if {[near $y0 $t0] && [near $y1 $t1]} {
                    dict incr count [list $net wires]
                } elseif {$track eq "top" ? [near $y1 $t1] && $y0 < $t0 : [near $y0 $t0] && $y1 > $t1} {
                    dict incr count [list $net stems]
                }
            }
            foreach net [lsort -unique [lmap key [dict keys $count] {lindex $key 0}]] {
                set stems [expr {[dict exists $count [list $net stems]] ? [dict get $count [list $net stems]] : 0}]
                set wires [expr {[dict exists $count [list $net wires]] ? [dict get $count [list $net wires]] : 0}]
                lappend rows [list $track $net $stems $wires]
            }
        }
        return $rows
    }
}

test layout-20.1 {stems of one net on a track are joined by one wire} -body {
    lmap cell $layout_test::cells {
        flsl::layout $cell [layout_test::plan_of $cell]
        list $cell [layout_test::track_use]
    }
} -result {{flsl_inv_1 {{bottom N_LD 2 1} {bottom N_LI 2 1} {top N_HD 2 1} {top N_HI 2 1}}} {flsl_nand2_1 {{bottom N_LD 2 1} {bottom N_LI 3 1} {bottom VDD 2 1} {top N_HD 3 1} {top N_HI 2 1} {top N_LI 2 1}}} {flsl_nor2_1 {{bottom N_LD 3 1} {bottom N_LI 2 1} {bottom VDD 2 1} {top N_HD 2 1} {top N_HI 3 1} {top N_LD 2 1}}}}

# No committed plan has a lone stem on the top or bottom track, so the
# inverter plan is given one of each. The H_D supply contact also goes down
# to the bottom track, as in the nand2 plan, and the F_I ground contact also
# goes up to the top track. A wire drawn for a lone stem would lie inside the
# stem, so only the shape list shows it.
test layout-20.2 {a lone stem on the top or bottom track draws no wire} -body {
    set plan [layout_test::plan_of flsl_inv_1]
    dict set plan targets {{2 n 2} {vdd bottom} {5 p 2} {vss top}}
    flsl::layout flsl_inv_1 $plan
    lsearch -all -inline -index 1 -regexp [layout_test::track_use] {^V(DD|SS)$}
} -result {{bottom VDD 1 0} {top VSS 1 0}}

cleanupTests
