set flsl_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $flsl_root tech template.tcl]
# FLSL_SIZING names another sizing file, as the tests do to hold their
# expected values at the start sizes.
source [expr {[info exists ::env(FLSL_SIZING)] ? $::env(FLSL_SIZING) : [file join $flsl_root cells sizing.tcl]}]
source [file join $flsl_root scripts circuit.tcl]
source [file join $flsl_root layout route.tcl]

namespace eval flsl {
    variable shapes {}
    variable labels {}
    variable width 0
    variable height 0

    # VERTICAL PLAN
    # Every level follows from the template and the widths. The N and P bands hold
    # the device strips. The route tracks above the P band and below the N band
    # carry the rail-like nodes N_HD, N_HI (top) and N_LD, N_LI (bottom), the gap
    # between the bands carries the outputs, and poly links join the gate columns
    # of one input at five levels.
    proc levels {} {
        set r [dict create]
        set rail [expr {$template::rail_width / 2.0}]
        set wide [template::rule M1.e]
        dict set r rail_half $rail
        dict set r bottom_track [list [expr {$rail + $wide}] [expr {$rail + $wide + 0.16}]]
        dict set r under_track {0.78 0.94}
        dict set r n_base 1.055
        dict set r p_base 2.075
        dict set r gap_wire {1.575 1.785}
        dict set r top_wire {2.415 2.625}
        dict set r gap_low_track {1.465 1.625}
        dict set r gap_high_track {1.805 1.965}
        dict set r top_track {2.485 2.645}
        dict set r pin_track {2.835 3.045}
        dict set r pad_poly {2.79 3.09}
        dict set r pad_cont {2.86 3.02}
        dict set r link_top {3.43 3.56}
        dict set r link_high {2.735 2.865}
        dict set r link_over {3.07 3.2}
        dict set r link_bottom {0.22 0.35}
        dict set r link_low {0.53 0.66}
        dict set r link_gap {1.715 1.845}
        dict set r link_gaplow {1.585 1.715}
        return $r
    }

    proc width_of {role} {
        switch -glob -- $role {
            PD_* {return $sizing::W_NL}
            PU_* {return $sizing::W_PL}
            H_*  {return $sizing::W_NH}
            F_*  {return $sizing::W_PF}
        }
        error "unknown role $role"
    }

    proc length_of {role} {
        switch -glob -- $role {
            PD_* {return $sizing::L_NL}
            PU_* {return $sizing::L_PL}
            H_*  {return $sizing::L_NH}
            F_*  {return $sizing::L_PF}
        }
        error "unknown role $role"
    }

    # Gate centre to contact centre: Cnt.f beside a full-width device, Gat.d from
    # the gate's end cap to the contact's Activ pad beside a narrow one.
    proc gate_to_contact {w {l 0.13}} {
        set half_cont [expr {$template::cont_size / 2.0}]
        set half_gate [expr {$l / 2.0}]
        if {$w >= 0.30 - 1e-9} {
            return [expr {$half_cont + [template::rule Cnt.f] + $half_gate}]
        }
        return [expr {$half_cont + [template::rule Cnt.c] + [template::rule Gat.d] + $half_gate}]
    }

    proc on_grid {x} {
        return [expr {round($x / 0.005) * 0.005}]
    }

    proc add {layer x1 y1 x2 y2 {net ""}} {
        variable shapes
        lappend shapes [list $layer [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2] $net]
    }

    # STRIPS
    # A strip is the left-to-right list of a network's terminals and gates:
    # {c NET} contacted node, {u NET} node between series gates, {g INPUT} gate.
    proc strip {network {mid lower} {flip 0}} {
        set tree [dict get $network tree]
        set upper [dict get $network upper]
        set lower [dict get $network lower]
        set role [dict get $network role]
        if {[llength $tree] == 1} {
            set items [list [list c $upper] [list g $tree] [list c $lower]]
        } else {
            set kind [lindex $tree 0]
            set members [lrange $tree 1 end]
            foreach member $members {
                if {[llength $member] != 1} {
                    error "$role: a nested network needs a gate order in the plan"
                }
            }
            if {$kind eq "series"} {
                set items [list [list c $upper]]
                set k 0
                foreach member $members {
                    if {$k > 0} {lappend items [list u ${role}_$k]}
                    lappend items [list g $member]
                    incr k
                }
                lappend items [list c $lower]
            } else {
                if {$mid eq "lower"} {
                    set outer $upper
                    set inner $lower
                } else {
                    set outer $lower
                    set inner $upper
                }
                set items [list [list c $outer]]
                set k 0
                foreach member $members {
                    lappend items [list g $member]
                    lappend items [list c [expr {$k % 2 == 0 ? $inner : $outer}]]
                    incr k
                }
            }
        }
        if {$flip} {
            set items [lreverse $items]
        }
        return $items
    }

    # A strip from an explicit gate order: the devices are walked from a start
    # terminal, each gate taking the strip to its device's other terminal. A node
    # inside the network that the strip meets once needs no contact.
    proc strip_ordered {network devices order {start ""}} {
        set role [dict get $network role]
        set ends [list [dict get $network upper] [dict get $network lower]]
        if {[llength $order] != [llength $devices]} {
            error "$role: the order names [llength $order] gates, the network has [llength $devices]"
        }
        set by_gate [dict create]
        foreach device $devices {
            dict set by_gate [dict get $device gate] [list [dict get $device drain] [dict get $device source]]
        }
        set first [lindex $order 0]
        if {![dict exists $by_gate $first]} {error "$role: no device with gate $first"}
        set candidates [expr {$start ne "" ? [list $start] : [dict get $by_gate $first]}]
        set path ""
        foreach node $candidates {
            set nodes [list $node]
            set ok 1
            foreach gate $order {
                if {![dict exists $by_gate $gate]} {error "$role: no device with gate $gate"}
                lassign [dict get $by_gate $gate] a b
                if {$node eq $a} {
                    set node $b
                } elseif {$node eq $b} {
                    set node $a
                } else {
                    set ok 0
                    break
                }
                lappend nodes $node
            }
            if {$ok} {
                set path $nodes
                break
            }
        }
        if {$path eq ""} {error "$role: gates $order do not form a path through the network"}
        set items {}
        foreach node $path gate [concat $order {{}}] {
            set count [llength [lsearch -all -exact $path $node]]
            if {$node ni $ends && $count == 1} {
                lappend items [list u $node]
            } else {
                lappend items [list c $node]
            }
            if {$gate ne ""} {lappend items [list g $gate]}
        }
        return $items
    }

    # FINGERS
    # A network with several fingers repeats its strip, every other copy
    # reversed, so that neighbouring copies meet on an end item of the strip.
    # Inner nodes of a copy after the first take the finger's suffix, as in
    # the schematic. Copies that meet on a terminal share its contact. Copies
    # that meet on an inner node meet on two nets, and the Activ breaks
    # there. That slot holds {b LEFT RIGHT}, the last contact of one island
    # and the first contact of the next. Each item keeps the index of the
    # item it copies (origin) and each gate its finger's width.
    proc fingered {network items widths} {
        set ends [list [dict get $network upper] [dict get $network lower]]
        set count [llength $items]
        set result {}
        set origins {}
        set gate_widths {}
        set finger 0
        foreach width $widths {
            set suffix [expr {$finger == 0 ? "" : "_f[expr {$finger + 1}]"}]
            set indices {}
            for {set i 0} {$i < $count} {incr i} {lappend indices $i}
            if {$finger % 2} {set indices [lreverse $indices]}
            if {$finger > 0} {
                set name [lindex $items [lindex $indices 0] 1]
                if {$name ni $ends} {
                    lset result end [list b [lindex $result end 1] $name$suffix]
                }
                set indices [lrange $indices 1 end]
            }
            foreach i $indices {
                lassign [lindex $items $i] kind name
                if {$kind ne "g" && $name ni $ends} {append name $suffix}
                lappend result [list $kind $name]
                lappend origins $i
                lappend gate_widths [expr {$kind eq "g" ? $width : ""}]
            }
            incr finger
        }
        return [dict create items $result origins $origins widths $gate_widths fingers [llength $widths]]
    }

    # Offset of each contact of a break from its slot. The contacts keep
    # their Activ pads, and the two islands keep Act.b between them.
    proc break_half {} {
        return [expr {$template::cont_size / 2.0 + [template::rule Cnt.c] + [template::rule Act.b] / 2.0}]
    }

    # Column number, counted over the gates of the first finger, of the gate
    # whose copy is item i.
    proc base_column {items origins i} {
        set origin [lindex $origins $i]
        set count 0
        for {set j 0} {$j < [llength $items]} {incr j} {
            if {[lindex $origins $j] == $origin} break
            if {[lindex $items $j 0] eq "g"} {incr count}
        }
        return $count
    }

    # Plan columns {group column} with every finger that copies them. A column
    # that the input does not have is passed on for the caller to refuse.
    proc finger_columns {members extents origin} {
        set result {}
        foreach m $members {
            lassign $m group column
            set found 0
            dict for {key extent} $extents {
                if {[lindex $key 0] != $group} continue
                if {[dict exists $origin $key] && [dict get $origin $key] == $column && $key ni $result} {
                    lappend result $key
                    set found 1
                }
            }
            if {!$found && $m ni $result} {lappend result $m}
        }
        return $result
    }

    # Items {first last} of each island of a strip, left to right. A break
    # ends one island and starts the next.
    proc islands {items} {
        set result {}
        set start 0
        for {set i 1} {$i < [llength $items] - 1} {incr i} {
            if {[lindex $items $i 0] eq "b"} {
                lappend result [list $start $i]
                set start $i
            }
        }
        lappend result [list $start [expr {[llength $items] - 1}]]
        return $result
    }

    # X of the contact of item i that faces item j. A break has one contact
    # on each side of its slot.
    proc contact_x {items abs i j} {
        set x [lindex $abs $i]
        if {[lindex $items $i 0] ne "b"} {return $x}
        return [expr {$j < $i ? $x - [break_half] : $x + [break_half]}]
    }

    # Width of the gate at or next to item i of a strip.
    # A contact between two gates takes the narrower one's, so that a contact
    # beside a narrow finger keeps its Activ pad.
    proc width_at {strip i} {
        set widths [dict get $strip widths]
        if {[lindex $widths $i] ne ""} {return [lindex $widths $i]}
        set near {}
        foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
            if {$j >= 0 && $j < [llength $widths] && [lindex $widths $j] ne ""} {lappend near [lindex $widths $j]}
        }
        if {[llength $near]} {return [tcl::mathfunc::min {*}$near]}
        return [dict get $strip w]
    }

    proc gates {items} {
        set result {}
        foreach item $items {
            if {[lindex $item 0] eq "g"} {lappend result [lindex $item 1]}
        }
        return $result
    }

    # GROUPS
    # A group is one network in one band, or a pull-down and pull-up pair that
    # share their gate columns as in a CMOS gate.
    proc build_group {networks devices spec} {
        set group [dict create roles {} strips {}]
        foreach part $spec {
            set role [lindex $part 0]
            set options [lrange $part 1 end]
            set mid lower
            set flip 0
            set turn 0
            set order {}
            set start ""
            for {set k 0} {$k < [llength $options]} {incr k} {
                set option [lindex $options $k]
                switch -- $option {
                    flip {set flip 1}
                    turn {set turn 1}
                    mid_upper {set mid upper}
                    mid_lower {set mid lower}
                    order {set order [lindex $options [incr k]]}
                    start {set start [lindex $options [incr k]]}
                    default {error "$role: unknown option $option"}
                }
            }
            set network [dict get $networks $role]
            set type [dict get $network type]
            set band [expr {$type eq "nmos" ? "n" : "p"}]
            if {[dict exists $group strips $band]} {
                error "two networks in the $band band of one group"
            }
            if {[llength $order]} {
                set items [strip_ordered $network [dict get $devices $role] $order $start]
                if {$flip} {set items [lreverse $items]}
            } else {
                set items [strip $network $mid $flip]
            }
            # a turned strip runs the other way but keeps the plan's contact
            # and column numbers
            set count [llength $items]
            set numbers [dict create]
            set column 0
            for {set i 0} {$i < $count} {incr i} {
                if {[lindex $items $i 0] eq "g"} {dict set numbers $i $column; incr column}
            }
            set widths [circuit::fingers [width_of $role]]
            if {$turn} {
                set strip [fingered $network [lreverse $items] $widths]
                dict set strip origins [lmap o [dict get $strip origins] {expr {$count - 1 - $o}}]
                set items [lreverse $items]
            } else {
                set strip [fingered $network $items $widths]
            }
            dict set strip numbers $numbers
            dict set strip role $role
            dict set strip type $type
            dict set strip w [tcl::mathfunc::max {*}$widths]
            dict set strip l [length_of $role]
            dict set strip base [gates $items]
            dict set group strips $band $strip
            dict lappend group roles $role
        }
        set orders {}
        dict for {band strip} [dict get $group strips] {
            lappend orders [dict get $strip base]
        }
        if {[llength $orders] == 2 && [lindex $orders 0] ne [lindex $orders 1]} {
            error "[dict get $group roles]: gate orders differ ([lindex $orders 0] / [lindex $orders 1])"
        }
        dict set group gates [lindex $orders 0]
        return $group
    }

    # Slot positions relative to the group's first contact.
    proc place_group {group} {
        set strips [dict values [dict get $group strips]]
        set pad [expr {$template::cont_size / 2.0 + [template::rule Cnt.c]}]
        set count [tcl::mathfunc::max {*}[lmap s $strips {llength [dict get $s items]}]]
        set xs [list 0.0]
        set x 0.0
        for {set i 1} {$i < $count} {incr i} {
            set step 0.0
            foreach s $strips {
                if {$i == [llength [dict get $s items]]} {
                    # a strip with fewer fingers has ended; the next column of
                    # the other band keeps Gat.d from its last contact's Activ
                    foreach other $strips {
                        set next [lindex [dict get $other items] $i]
                        if {[lindex $next 0] eq "g"} {
                            set step [expr {max($step, 0.15 + [template::rule Gat.d] + [dict get $other l] / 2.0)}]
                        }
                    }
                }
                if {$i >= [llength [dict get $s items]]} continue
                set a [lindex [dict get $s items] [expr {$i - 1}]]
                set b [lindex [dict get $s items] $i]
                set node [expr {[lindex $a 0] eq "g" ? $b : $a}]
                set gate [expr {[lindex $a 0] eq "g" ? $i - 1 : $i}]
                set contact [gate_to_contact [width_at $s $gate] [dict get $s l]]
                switch -- [lindex $node 0] {
                    c {
                        # a contact with a pad keeps Gat.d from the wider gate too
                        set index [expr {$gate == $i ? $i - 1 : $i}]
                        set narrow [gate_to_contact [width_at $s $index] [dict get $s l]]
                        set step [expr {max($step, $contact, $narrow)}]
                    }
                    b {
                        # the gate also keeps Gat.d from the other island's Activ
                        set half [break_half]
                        set reach [expr {[dict get $s l] / 2.0 + [template::rule Gat.d] + $pad - $half}]
                        set step [expr {max($step, $contact + $half, $reach)}]
                    }
                    default {set step [expr {max($step, ([dict get $s l] + [template::rule Gat.b]) / 2.0)}]}
                }
            }
            set x [on_grid [expr {$x + $step}]]
            lappend xs $x
        }
        dict set group xs $xs
        return $group
    }

    # CELL
    # Plan keys: groups (group specs, left to right), inputs (the plan's names for
    # the leaves of the pull-down tree, in order; the circuit file decides which
    # input sits at each leaf), gaps (extra space before a group), targets (stem
    # targets of a contact other than its net's default), wide (contacts whose
    # stem is a 0.21 um pin stem), links (input -> levels, each for all columns or
    # for listed {group column} pairs) and pads (input -> {group column} pairs that
    # get a poly contact under the input's Metal1 pin).
    proc layout {cell plan} {
        variable shapes
        variable labels
        variable width
        variable height $template::row_height
        set shapes {}
        set labels {}
        set circuit [circuit::read [file join $::flsl_root cells $cell.tcl]]
        set networks [dict create]
        foreach n [circuit::networks $circuit] {
            dict set networks [dict get $n role] $n
        }
        set devices [dict create]
        foreach d [circuit::devices $circuit] {
            # a plan orders the first finger; the others repeat it
            if {[dict get $d finger] > 0} continue
            regexp {^X([A-Z]+_[DI])_} [dict get $d name] -> role
            dict lappend devices $role $d
        }
        set map [leaf_map $circuit $plan]
        if {[dict exists $plan fingered] && [fingered_ends]} {
            set plan [dict merge [dict remove $plan fingered] [dict get $plan fingered]]
        }
        if {[dict exists $plan rows]} {
            return [layout_double $cell $plan $map $networks $devices]
        }
        set plan [rename_plan $plan $map]
        set plan [turn_groups $plan [turned $cell $plan $networks $devices [dict keys $networks]]]

        # Two pin bars that meet move the group of the right one's first pad
        # away, 20 rounds at most; any other problem ends the search.
        for {set round 0} {$round < 20} {incr round} {
            set shapes {}
            set labels {}
            set right [row $cell $plan $networks $devices [dict keys $networks] {}]
            set sites [expr {int(ceil(($right - 1e-6) / $template::site_width))}]
            set width [on_grid [expr {$sites * $template::site_width}]]
            rails $width {VSS VDD}
            set problems [concat [check] [check_access]]
            set group [bar_group $problems $plan]
            if {$group eq ""} break
            set extra [plan_value $plan gaps]
            set old [expr {[dict exists $extra [lindex $group 0]] ? [dict get $extra [lindex $group 0]] : 0.0}]
            dict set extra [lindex $group 0] [on_grid [expr {$old + [lindex $group 1] + 0.0025}]]
            dict set plan gaps $extra
        }
        if {[llength $problems]} {
            error "$cell: layout plan breaks rules:\n[join $problems \n]"
        }
        return $width
    }

    # Group to move and by how much when the only problems are pin bars that
    # come within M1.b of each other, or "".
    proc bar_group {problems plan} {
        if {[llength $problems] == 0} {return ""}
        lassign [dict get [levels] pin_track] b0 b1
        set pads [plan_value $plan pads]
        set found ""
        foreach problem $problems {
            if {![regexp {^M1 [^:]*: (.*)$} $problem -> rest]} {return ""}
            set parts [split [string map {" | " "\x01"} $rest] "\x01"]
            lassign $parts a b
            set bars 0
            foreach shape [list $a $b] {
                lassign $shape layer x0 y0 x1 y1 net
                if {abs($y0 - $b0) < 1e-6 && abs($y1 - $b1) < 1e-6 && [dict exists $pads $net]} {incr bars}
            }
            if {$bars == 0} {return ""}
            set other_net [expr {$bars == 1}]
            if {$found ne ""} continue
            if {$other_net} {
                # a bar that meets another net's Metal1 on its track moves its group
                # right in 0.05 um steps
                set bar [expr {[dict exists $pads [lindex $a 5]] && abs([lindex $a 2] - $b0) < 1e-6 ? $a : $b}]
                set first [tcl::mathfunc::min {*}[lmap pad [pad_list [dict get $pads [lindex $bar 5]]] {lindex $pad 0}]]
                set found [list $first 0.05]
                continue
            }
            set later [expr {[lindex $a 1] > [lindex $b 1] ? $a : $b}]
            set earlier [expr {$later eq $a ? $b : $a}]
            set first [tcl::mathfunc::min {*}[lmap pad [pad_list [dict get $pads [lindex $later 5]]] {lindex $pad 0}]]
            set found [list $first [expr {[template::rule M1.b] - ([lindex $later 1] - [lindex $earlier 3])}]]
        }
        return $found
    }

    # Groups of one row with their slot positions, left to right.
    proc place_row {cell plan networks devices roles} {
        set groups {}
        set drawn {}
        foreach spec [dict get $plan groups] {
            foreach part $spec {
                set role [lindex $part 0]
                if {![dict exists $networks $role]} {error "$cell: the plan names no network $role"}
                if {$role ni $roles} {error "$cell: the plan draws $role in the wrong row"}
                if {$role in $drawn} {error "$cell: the plan draws $role twice"}
                lappend drawn $role
            }
            lappend groups [place_group [build_group $networks $devices $spec]]
        }
        foreach role $roles {
            if {$role ni $drawn} {error "$cell: the plan leaves out $role"}
        }
        set extra [plan_value $plan gaps]
        set x 0.26
        set placed {}
        set index 0
        foreach group $groups {
            lassign [riser_of $cell $group $index [plan_value $plan risers]] riser riser_track
            if {$index > 0} {
                set previous [lindex $placed end]
                set shared 0
                foreach band [dict keys [dict get $group strips]] {
                    if {[dict exists $previous strips $band]} {set shared 1}
                }
                set space [expr {$shared ? 0.51 : 0.39}]
                set x [expr {[lindex [dict get $previous abs] end] + $space}]
                if {[dict get $previous riser] eq "right"} {
                    set x [expr {max($x, [dict get $previous riser_x] + $::flsl::riser_space)}]
                }
            }
            if {$riser eq "left"} {
                set x [expr {$x + $::flsl::riser_space}]
            }
            if {[dict exists $extra $index]} {
                set x [expr {$x + [dict get $extra $index]}]
            }
            set abs {}
            foreach rel [dict get $group xs] {
                lappend abs [on_grid [expr {$x + $rel}]]
            }
            dict set group abs $abs
            dict set group riser $riser
            dict set group riser_track $riser_track
            if {$riser eq "left"} {
                dict set group riser_x [on_grid [expr {[lindex $abs 0] - $::flsl::riser_space}]]
            } elseif {$riser eq "right"} {
                dict set group riser_x [on_grid [expr {[lindex $abs end] + $::flsl::riser_space}]]
            }
            lappend placed $group
            incr index
        }
        return $placed
    }

    # RISERS
    # In a header drawn as fingers the VDD and N_H contacts alternate, so the
    # plan joins VDD on the bottom track and a riser beside the group takes it
    # to its rail. A footer's VSS joins on the top track in the same way. The
    # plan's risers key gives the group and the side. A plan may hold a
    # second arrangement (fingered) for cells whose headers or footers are
    # drawn as more than one finger.
    variable riser_space 0.44
    variable route_mode {}
    variable turned_mode {}

    proc riser_of {cell group index risers} {
        if {![dict exists $risers $index]} {return {"" ""}}
        lassign [dict get $risers $index] side track
        set roles [dict get $group roles]
        if {[llength $roles] != 1 || ![string match {[HF]_*} [lindex $roles 0]]} {
            error "$cell: group $index takes a riser but holds no header or footer alone"
        }
        if {$side ni {left right}} {error "$cell: the riser of group $index must be left or right, not $side"}
        set header [string match H_* [lindex $roles 0]]
        set allowed [expr {$header ? {bottom under} : {top}}]
        if {$track eq ""} {set track [lindex $allowed 0]}
        if {$track ni $allowed} {
            error "$cell: the riser of group $index starts on the [join $allowed { or }] track, not $track"
        }
        return [list $side $track]
    }

    proc fingered_ends {} {
        foreach name {W_NL W_PL W_NH W_PF} {
            if {[llength [circuit::fingers [set ::sizing::$name]]] > 1} {return 1}
        }
        return 0
    }

    # ROW
    # Draws the groups of one row with their stems, tracks, poly and pins, and
    # returns the row's right end. Roles are the networks the row must draw.
    # Options: double (a row of a double-height cell, whose footers take their
    # N_L node to the top track) and crossings (net -> contact x of the GatPoly
    # crossing that the net's top track must reach).
    # With routed links a group's strips may run either way, because with an
    # even finger count a group's two ends read alike and the next group's
    # order must follow them. The groups are turned in every combination,
    # fewest turned groups first, until the links of the row route; the turns
    # are then fixed in the plan before any crossing or pin bar is placed.
    proc row {cell plan networks devices roles options} {
        return [row_once $cell $plan $networks $devices $roles $options]
    }

    proc turned {cell plan networks devices roles {double 0}} {
        variable shapes
        variable labels
        variable route_mode
        variable turned_mode {}
        if {[plan_value $plan links] ne "auto"} {return 0}
        set count [llength [dict get $plan groups]]
        set combos {}
        for {set mask 0} {$mask < (1 << $count)} {incr mask} {
            set bits 0
            for {set m $mask} {$m} {set m [expr {$m & ($m - 1)}]} {incr bits}
            lappend combos [list $bits $mask]
        }
        if {$double} {
            # each space that will hold crossings is drawn as wide as the
            # crossing search makes it at least, over the least space of
            # 0.39 um that the row leaves between two groups
            set extra [expr {[zone_space] - 0.39}]
            set gaps [plan_value $plan gaps]
            foreach index [plan_value $plan zones] {
                if {$index < 0 || $index + 1 >= $count} continue
                set old [expr {[dict exists $gaps [expr {$index + 1}]] ? [dict get $gaps [expr {$index + 1}]] : 0.0}]
                dict set gaps [expr {$index + 1}] [on_grid [expr {$old + $extra}]]
            }
            dict set plan gaps $gaps
        }
        set saved [list $shapes $labels]
        set first ""
        set routed ""
        try {
            foreach combo [lsort -integer -index 0 $combos] {
                set mask [lindex $combo 1]
                set shapes {}
                set labels {}
                set tried [turn_groups $plan $mask]
                # a row of a double-height cell must also draw clean without
                # its crossings, which come later
                set options [expr {$double ? {double 1} : {route_only 1}}]
                if {![catch {row_once $cell $tried $networks $devices $roles $options} result options]} {
                    if {!$double || [llength [concat [check] [check_access]]] == 0} {
                        set turned_mode $route_mode
                        return $mask
                    }
                    if {$routed eq ""} {
                        set routed $mask
                        set routed_mode $route_mode
                    }
                    continue
                }
                if {![string match "*: no poly route*" $result]} {
                    return -options $options $result
                }
                if {$first eq ""} {set first $result}
            }
        } finally {
            lassign $saved shapes labels
        }
        if {$routed ne ""} {
            set turned_mode $routed_mode
            return $routed
        }
        error $first
    }

    # Least space between the end contacts of two groups that a gap of
    # crossings takes: the outer edges of both crossing pads, with Gat.b
    # on either side.
    proc zone_space {} {
        set pad [expr {$template::crossing_offset - $template::crossing_width / 2.0 + $template::cont_size + 2 * [template::rule Cnt.d]}]
        return [expr {2 * ($pad + [template::rule Gat.b])}]
    }

    proc turn_groups {plan mask} {
        set groups {}
        set index 0
        foreach spec [dict get $plan groups] {
            if {($mask >> $index) & 1} {set spec [lmap part $spec {concat $part turn}]}
            lappend groups $spec
            incr index
        }
        return [dict replace $plan groups $groups]
    }

    # No link above the P band runs across the space between two groups that
    # a crossing lies in; the crossing search keeps the crossing clear of the
    # columns beside it.
    proc zone_forbid {plan placed} {
        set forbid {}
        foreach index [plan_value $plan zones] {
            if {$index < 0 || $index + 1 >= [llength $placed]} continue
            set x [expr {([lindex [dict get [lindex $placed $index] abs] end] + [lindex [dict get [lindex $placed [expr {$index + 1}]] abs] 0]) / 2.0}]
            lappend forbid [list high $x] [list over $x] [list top $x]
        }
        return $forbid
    }

    proc row_once {cell plan networks devices roles options} {
        variable labels
        set double [expr {[dict exists $options double] && [dict get $options double]}]
        set crossings [expr {[dict exists $options crossings] ? [dict get $options crossings] : {}}]
        set lv [levels]

        set placed [place_row $cell $plan $networks $devices $roles]
        set last [lindex $placed end]
        set right [expr {[lindex [dict get $last abs] end] + 0.26}]
        if {[dict get $last riser] eq "right"} {
            set right [expr {max($right, [dict get $last riser_x] + 0.26)}]
        }
        # a tail, where the route takes one, lies right of the last group's
        # Activ and of its riser
        set tail_x [on_grid [expr {[lindex [dict get $last abs] end] + 0.30}]]
        if {[dict get $last riser] eq "right"} {
            set tail_x [on_grid [expr {max($tail_x, [dict get $last riser_x] + 0.39)}]]
        }

        set nb [dict get $lv n_base]
        set pb [dict get $lv p_base]
        set top_limit [lindex $template::nmos_activ_y 1]
        set targets_of [plan_value $plan targets]
        set wide [plan_value $plan wide]

        # devices, contacts and gate columns
        set columns {}
        set column_origin [dict create]
        set stems {}
        set gindex 0
        foreach group $placed {
            set abs [dict get $group abs]
            dict for {band s} [dict get $group strips] {
                set base [expr {$band eq "n" ? $nb : $pb}]
                set w [dict get $s w]
                set tall [expr {max($w, 0.30)}]
                if {$band eq "n" && $base + $tall > $top_limit + 1e-9} {
                    error "$cell: [dict get $s role] is $w um wide, the N band ends at $top_limit um"
                }
                set items [dict get $s items]
                set origins [dict get $s origins]
                set gate_widths [dict get $s widths]
                set diff [expr {$band eq "n" ? "ndiff" : "pdiff"}]
                set fet [expr {$band eq "n" ? "nmos" : "pmos"}]
                set cont [expr {$band eq "n" ? "ndc" : "pdc"}]
                set uniform [expr {[llength [lsort -unique [lsearch -all -inline -not $gate_widths ""]]] == 1}]
                if {$uniform} {
                    foreach island [islands $items] {
                        lassign $island i0 i1
                        set x0 [contact_x $items $abs $i0 [expr {$i0 + 1}]]
                        set x1 [contact_x $items $abs $i1 [expr {$i1 - 1}]]
                        if {$w >= 0.30 - 1e-9} {
                            add $diff [expr {$x0 - 0.15}] $base [expr {$x1 + 0.15}] [expr {$base + $w}]
                        } else {
                            add $diff $x0 $base $x1 [expr {$base + $w}]
                        }
                    }
                } else {
                    # fingers of unequal width, each its own Activ between its contacts
                    for {set i 1} {$i < [llength $items] - 1} {incr i} {
                        set gw [lindex $gate_widths $i]
                        if {$gw eq ""} continue
                        set before [expr {$i - 1}]
                        set after [expr {$i + 1}]
                        set x0 [contact_x $items $abs $before $i]
                        set x1 [contact_x $items $abs $after $i]
                        if {$gw >= 0.30 - 1e-9 && ($before == 0 || [lindex $items $before 0] eq "b")} {set x0 [expr {$x0 - 0.15}]}
                        if {$gw >= 0.30 - 1e-9 && ($after == [llength $items] - 1 || [lindex $items $after 0] eq "b")} {set x1 [expr {$x1 + 0.15}]}
                        add $diff $x0 $base $x1 [expr {$base + $gw}]
                    }
                }
                set i 0
                set column 0
                set seen [dict create]
                set copies [dict create]
                foreach item $items origin $origins {
                    if {[lindex $item 0] ni {c b}} continue
                    set key [list $gindex $band $origin]
                    dict incr copies $key [expr {[lindex $item 0] eq "b" ? 2 : 1}]
                }
                foreach item $items {
                    set xi [lindex $abs $i]
                    lassign $item kind name
                    if {$kind in {c b}} {
                        # a break holds the last contact of one island and the first of the next
                        if {$kind eq "c"} {
                            set contacts [list [list $xi $name [width_at $s $i]]]
                        } else {
                            set contacts {}
                            foreach j [list [expr {$i - 1}] [expr {$i + 1}]] net [lrange $item 1 2] {
                                lappend contacts [list [contact_x $items $abs $i $j] $net [lindex $gate_widths $j]]
                            }
                        }
                        set key [list $gindex $band [lindex $origins $i]]
                        foreach contact $contacts {
                            lassign $contact xc net near
                            if {$near < 0.30 - 1e-9} {
                                add $diff [expr {$xc - 0.15}] $base [expr {$xc + 0.15}] [expr {$base + max($near, 0.30)}]
                            }
                            add $cont [expr {$xc - 0.08}] [expr {$base + 0.07}] [expr {$xc + 0.08}] [expr {$base + 0.23}] $net
                            add metal1 [expr {$xc - 0.13}] [expr {$base + 0.07}] [expr {$xc + 0.13}] [expr {$base + 0.23}] $net
                            set copy [expr {[dict exists $seen $key] ? [dict get $seen $key] : 0}]
                            dict set seen $key [expr {$copy + 1}]
                            set targets [targets_of_copy $targets_of $key $copy [dict get $copies $key] \
                                [default_targets $net $band $double]]
                            set half [expr {$key in $wide ? 0.105 : 0.08}]
                            # a supply that rises beside its group keeps a track of that group
                            set tag [expr {[dict get $group riser] ne "" && $net in {VDD VSS} ? $gindex : ""}]
                            foreach target $targets {
                                lappend stems [list $net $target $xc $band [expr {$base + 0.07}] [expr {$base + 0.23}] $half $tag]
                            }
                        }
                    } elseif {$kind eq "g"} {
                        set gw [lindex $gate_widths $i]
                        set half [expr {[dict get $s l] / 2.0}]
                        add $fet [expr {$xi - $half}] $base [expr {$xi + $half}] [expr {$base + $gw}] $name
                        set cap0 [expr {$base - [template::rule Gat.c]}]
                        set cap1 [expr {$base + $gw + [template::rule Gat.c]}]
                        set activ_top [expr {$base + max($gw, 0.30)}]
                        dict lappend columns $name [list $xi $cap0 $cap1 $gindex $column [list [list $half $cap0 $cap1 $activ_top]]]
                        dict set column_origin [list $gindex $column] [dict get $s numbers [lindex $origins $i]]
                        incr column
                    }
                    incr i
                }
            }
            incr gindex
        }
        set columns [merge_columns $columns]

        # metal stems, tracks and output wires
        set tracks [dict create]
        foreach stem $stems {
            lassign $stem net target xi band c0 c1 half tag
            set pin_stem [expr {$half > 0.08}]
            switch -- $target {
                top    {set y0 $c0; set y1 [lindex [dict get $lv top_track] 1]}
                bottom {set y0 [lindex [dict get $lv bottom_track] 0]; set y1 $c1}
                under {
                    if {$band ne "n"} {error "$cell: only an N band contact reaches the under track"}
                    set y0 [lindex [dict get $lv under_track] 0]; set y1 $c1
                }
                vdd    {set y0 $c0; set y1 $template::row_height}
                vss    {set y0 0.0; set y1 $c1}
                gap - gap_low - gap_high {
                    lassign [dict get $lv [expr {$target eq "gap" ? "gap_wire" : "${target}_track"}]] g0 g1
                    if {$band eq "n"} {set y0 $c0; set y1 $g1} else {set y0 $g0; set y1 $c1}
                }
                top_wire {
                    # as wide as the contact's Metal1, which leaves no notch
                    # under the wire
                    if {$band ne "p"} {error "$cell: only a P band contact reaches the top wire"}
                    set y0 $c0; set y1 [lindex [dict get $lv top_wire] 1]
                    set half 0.13
                }
                default {error "$cell: unknown stem target $target"}
            }
            if {$pin_stem} {
                # a pin stem reaches the Metal1 grid lines beside its ends
                set y0 [expr {min($y0, $c0 - 0.01)}]
                set y1 [expr {max($y1, $c1 + 0.01)}]
                lappend labels [list $net [expr {$xi - $half}] $y0 [expr {$xi + $half}] $y1]
            }
            add metal1 [expr {$xi - $half}] $y0 [expr {$xi + $half}] $y1 $net
            if {$target ni {vdd vss}} {
                dict lappend tracks [concat [list $target $net] $tag] $xi
            }
        }
        set gindex 0
        foreach group $placed {
            if {[dict get $group riser] ne ""} {
                set xr [dict get $group riser_x]
                set track [dict get $group riser_track]
                if {[string match H_* [lindex [dict get $group roles] 0]]} {
                    add metal1 [expr {$xr - 0.08}] [lindex [dict get $lv ${track}_track] 0] [expr {$xr + 0.08}] $template::row_height VDD
                    dict lappend tracks [list $track VDD $gindex] $xr
                } else {
                    add metal1 [expr {$xr - 0.08}] 0 [expr {$xr + 0.08}] [lindex [dict get $lv top_track] 1] VSS
                    dict lappend tracks [list top VSS $gindex] $xr
                }
            }
            incr gindex
        }

        # a crossing's pad joins its net's top track, reached from the bottom
        # track by a riser where the net runs there only
        variable shapes
        set movable {}
        dict for {net xc} $crossings {
            lassign [dict get $lv top_track] t0 t1
            if {[dict exists $tracks [list top $net]]} {
                dict lappend tracks [list top $net] $xc
            } elseif {[dict exists $tracks [list bottom $net]]} {
                add metal1 [expr {$xc - 0.08}] [lindex [dict get $lv bottom_track] 0] [expr {$xc + 0.08}] $t1 $net
                lappend movable [lindex $shapes end]
                dict lappend tracks [list bottom $net] $xc
            } else {
                error "$cell: $net reaches neither track of the row that its crossing joins"
            }
            add metal1 [expr {$xc - 0.13}] $t0 [expr {$xc + 0.13}] $t1 $net
            lappend movable [lindex $shapes end]
        }
        # a top-track net that passes a footer whose VSS rises on the top
        # track runs on the pin track over that footer
        lassign [dict get $lv top_track] t0 t1
        lassign [dict get $lv pin_track] b0 b1
        dict for {net gi} [plan_value $plan jogs] {
            if {[llength $gi] != 1 || ![string is integer -strict $gi] || $gi < 0 || $gi >= [llength $placed]} {
                error "$cell: the jog of $net must name one group, not \"$gi\""
            }
            if {![dict exists $tracks [list top VSS $gi]]} {
                error "$cell: group $gi has no VSS on the top track for $net to pass over"
            }
            if {![dict exists $tracks [list top $net]]} {error "$cell: $net has no top track to leave"}
            set own [dict get $tracks [list top VSS $gi]]
            set reach [expr {0.08 + [template::rule M1.b] + 0.08}]
            set jl [on_grid [expr {[tcl::mathfunc::min {*}$own] - $reach}]]
            set jr [on_grid [expr {[tcl::mathfunc::max {*}$own] + $reach}]]
            set xs [dict get $tracks [list top $net]]
            set before [lmap x $xs {expr {$x < $jl ? $x : [continue]}}]
            set after [lmap x $xs {expr {$x > $jr ? $x : [continue]}}]
            if {[llength $before] + [llength $after] != [llength $xs] || ![llength $before] || ![llength $after]} {
                error "$cell: $net does not pass over group $gi on the top track"
            }
            dict set tracks [list top $net] [concat $before $jl]
            dict set tracks [list top $net jog] [concat $jr $after]
            foreach x [list $jl $jr] {
                add metal1 [expr {$x - 0.08}] $t0 [expr {$x + 0.08}] $b1 $net
            }
            add metal1 [expr {$jl - 0.08}] $b0 [expr {$jr + 0.08}] $b1 $net
        }

        # tracks first, so that the wires sized for pin access see them
        set wires {}
        dict for {key xs} $tracks {
            lassign $key track net
            set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.08}]
            set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.08}]
            if {$track in {gap top_wire}} {
                lappend wires $track $net $x0 $x1
            } elseif {$x1 - $x0 > 0.17} {
                lassign [dict get $lv ${track}_track] y0 y1
                add metal1 $x0 $y0 $x1 $y1 $net
            }
        }
        # a wire is sized past a crossing's pad or riser, which the crossing
        # search then moves clear of it
        foreach {track net x0 x1} $wires {
            lassign [dict get $lv [expr {$track eq "gap" ? "gap_wire" : $track}]] y0 y1
            lassign [access_span $x0 $x1 $y0 $y1 $net $movable] x0 x1
            add metal1 $x0 $y0 $x1 $y1 $net
            set labels [linsert $labels 0 [list $net $x0 $y0 $x1 $y1]]
        }

        # poly: columns, links and pin pads
        set links [plan_value $plan links]
        set pads [plan_value $plan pads]
        set cores [dict create]
        foreach key {links pads} {
            if {[plan_value $plan $key] eq "auto"} continue
            foreach input [dict keys [plan_value $plan $key]] {
                if {![dict exists $columns $input]} {error "$cell: $key name $input, which gates nothing in the cell"}
            }
        }
        set auto [expr {$links eq "auto"}]
        set tail ""
        if {$auto} {
            set settings [dict create forbid [zone_forbid $plan $placed]]
            if {$double} {
                dict set settings tail [list $tail_x [llength $placed]]
                if {[plan_value $plan route] ne ""} {dict set settings mode [plan_value $plan route]}
            }
            set routed [route_row $cell $columns $pads $column_origin $lv $settings]
            if {[dict exists $options route_only]} {return $routed}
            variable route_mode
            if {[dict exists $route_mode tail]} {
                # the tail is a column of its input that gates nothing
                set tail [dict get $route_mode tail]
                lassign [dict get $lv pad_poly] p0 p1
                dict lappend columns $tail [list $tail_x $p0 $p1 [llength $placed] 0 [list [list 0.065 $p0 $p1 $p0]]]
                set right [expr {max($right, $tail_x + 0.26)}]
            }
            set links {}
        }
        dict for {input cols} $columns {
            set joined [dict create]
            set entries [expr {[dict exists $links $input] ? [dict get $links $input] : {}}]
            set padded [expr {[dict exists $pads $input] ? [pad_list [dict get $pads $input]] : {}}]
            set extents [dict create]
            set halves [dict create]
            foreach col $cols {
                lassign $col xi ylo yhi gi ci gates
                dict set extents [list $gi $ci] [list $xi $ylo $yhi]
                dict set halves [list $gi $ci] $gates
            }
            if {$auto} {
                # links as routed, each joining the columns it spans
                set found [dict get $routed $input]
                set k 0
                foreach link [dict get $found links] {
                    lassign $link level x0 x1
                    if {$level eq "pin"} {
                        # pads at both ends joined on the pin track
                        lassign [dict get $lv pad_poly] l0 l1
                        lassign [dict get $lv pad_cont] c0 c1
                        lassign [dict get $lv pin_track] b0 b1
                        foreach x [list $x0 $x1] {
                            add poly [expr {$x - 0.15}] $l0 [expr {$x + 0.15}] $l1 $input
                            add pc [expr {$x - 0.08}] $c0 [expr {$x + 0.08}] $c1 $input
                        }
                        add metal1 [expr {$x0 - 0.13}] $b0 [expr {$x1 + 0.13}] $b1 $input
                    } else {
                        lassign [dict get $lv link_$level] l0 l1
                        add poly [expr {$x0 - 0.065}] $l0 [expr {$x1 + 0.065}] $l1 $input
                    }
                    dict for {m extent} $extents {
                        lassign $extent xi ylo yhi
                        if {$xi < $x0 - 1e-6 || $xi > $x1 + 1e-6} continue
                        # a pin arc joins only the columns at its ends
                        if {$level eq "pin" && abs($xi - $x0) > 1e-6 && abs($xi - $x1) > 1e-6} continue
                        dict set extents $m [list $xi [expr {min($ylo, $l0)}] [expr {max($yhi, $l1)}]]
                        dict lappend joined $m link$k
                    }
                    incr k
                }
                set padded [list [dict get $found pad]]
            }
            set k 0
            foreach entry $entries {
                set level [lindex $entry 0]
                if {![dict exists $lv link_$level]} {error "$cell: unknown link level $level"}
                set members [expr {[llength $entry] > 1 ? [lrange $entry 1 end] : [dict keys $extents]}]
                set members [finger_columns $members $extents $column_origin]
                lassign [dict get $lv link_$level] l0 l1
                set xs {}
                foreach m $members {
                    if {![dict exists $extents $m]} {error "$cell: $input has no column $m"}
                    lassign [dict get $extents $m] xi ylo yhi
                    dict set extents $m [list $xi [expr {min($ylo, $l0)}] [expr {max($yhi, $l1)}]]
                    lappend xs $xi
                    dict lappend joined $m link$k
                }
                add poly [expr {[tcl::mathfunc::min {*}$xs] - 0.065}] $l0 [expr {[tcl::mathfunc::max {*}$xs] + 0.065}] $l1 $input
                incr k
            }
            lassign [dict get $lv pad_poly] p0 p1
            lassign [dict get $lv pad_cont] c0 c1
            lassign [dict get $lv pin_track] b0 b1
            set bar {}
            if {!$auto} {set padded [finger_columns $padded $extents $column_origin]}
            foreach m $padded {
                if {![dict exists $extents $m]} {error "$cell: no column $m for the pad of $input"}
                lassign [dict get $extents $m] xi ylo yhi
                dict set extents $m [list $xi $ylo [expr {max($yhi, $p1)}]]
                add poly [expr {$xi - 0.15}] $p0 [expr {$xi + 0.15}] $p1 $input
                add pc [expr {$xi - 0.08}] $c0 [expr {$xi + 0.08}] $c1 $input
                lappend bar [expr {$xi - 0.13}] [expr {$xi + 0.13}]
                dict lappend joined $m pin
            }
            dict for {m extent} $extents {
                lassign $extent xi ylo yhi
                foreach piece [column_pieces $ylo $yhi [dict get $halves $m]] {
                    lassign $piece half y0 y1
                    add poly [expr {$xi - $half}] $y0 [expr {$xi + $half}] $y1 $input
                }
            }
            if {[llength $bar] == 0} {error "$cell: input $input has no pin pad"}
            dict set cores $input [list [tcl::mathfunc::min {*}$bar] [tcl::mathfunc::max {*}$bar]]
            connected $cell $input $joined [dict keys $extents]
        }

        # pin bars: each keeps clear of the other pads' Metal1 while it grows to
        # two access points
        lassign [dict get $lv pin_track] b0 b1
        variable shapes
        set base $shapes
        dict for {input core} $cores {
            dict for {other span} $cores {
                if {$other ne $input} {lappend shapes [list metal1 {*}[lrange $span 0 0] $b0 [lindex $span 1] $b1 $other]}
            }
            lassign [access_span {*}$core $b0 $b1 $input] x0 x1
            set shapes $base
            add metal1 $x0 $b0 $x1 $b1 $input
            set base $shapes
            dict set cores $input [list $x0 $x1]
            lappend labels [list $input $x0 $b0 $x1 $b1]
            if {$input eq $tail} {set right [expr {max($right, $x1 + 0.13)}]}
        }
        return $right
    }

    # ROUTED LINKS
    # A plan with links auto leaves the poly links to the router: every
    # input's columns are joined left to right at levels it chooses, and its pad
    # goes on one of the columns that the plan's pads name (any column of the
    # input where the plan names none). The Activ drawn so far is an
    # obstacle.
    proc route_row {cell columns pads origin lv options} {
        variable shapes
        set entries {}
        dict for {input cols} $columns {
            foreach col $cols {
                lassign $col xi ylo yhi gi ci gates
                set half [tcl::mathfunc::max {*}[lmap gate $gates {lindex $gate 0}]]
                lappend entries [list $input [list $gi $ci] $xi $half $ylo $yhi]
            }
        }
        set candidates [dict create]
        dict for {input cols} $columns {
            set ids [lmap col $cols {list [lindex $col 3] [lindex $col 4]}]
            if {[dict exists $pads $input]} {
                # a bare group index stands for every column of the input there
                set extents [dict create]
                foreach col $cols {dict set extents [list [lindex $col 3] [lindex $col 4]] [lrange $col 0 2]}
                set named {}
                foreach entry [dict get $pads $input] {
                    if {[string is integer -strict $entry]} {
                        lappend named {*}[lmap id $ids {expr {[lindex $id 0] == $entry ? $id : [continue]}}]
                    } else {
                        lappend named {*}[finger_columns [list $entry] $extents $origin]
                    }
                }
                set ids {}
                foreach id $named {if {$id ni $ids} {lappend ids $id}}
            }
            dict set candidates $input $ids
        }
        set levels {}
        foreach name {top bottom low high gap gaplow over} {
            lappend levels [concat $name [dict get $lv link_$name]]
        }
        set obstacles {}
        lassign [dict get $lv pin_track] b0 b1
        foreach shape $shapes {
            lassign $shape layer x0 y0 x1 y1 net
            if {$layer in {ndiff pdiff}} {
                lappend obstacles [list activ $x0 $y0 $x1 $y1 ""]
            } elseif {$layer eq "metal1" && $y0 < $b1 && $y1 > $b0} {
                lappend obstacles [list metal $x0 $y0 $x1 $y1 $net]
            }
        }
        set forbid [expr {[dict exists $options forbid] ? [dict get $options forbid] : {}}]
        # two M2 pitches between pads of different inputs leave room for two
        # pin bars of two access points each
        set pad_space [expr {2 * $template::m2_pitch}]
        set common [dict create pad [dict get $lv pad_poly] forbid $forbid pad_space $pad_space \
            ranks {gap 0 gaplow 0 low 1 high 1 bottom 2 over 2 top 3}]

        # pin arcs only where poly alone finds no route, and a tail only
        # where neither does
        variable route_mode
        set modes {{pins 0} {pins 1}}
        if {[dict exists $options tail]} {
            dict set common search sweep
            foreach input [lsort [dict keys $columns]] {lappend modes [list pins 0 tail $input]}
            if {[dict exists $options mode] && [dict get $options mode] in $modes} {
                set modes [linsert [lsearch -all -inline -exact -not $modes [dict get $options mode]] 0 [dict get $options mode]]
            }
        }
        set message ""
        foreach mode $modes {
            set tried $entries
            set pads_of $candidates
            set settings [dict merge $common [dict create pin_arcs [dict get $mode pins]]]
            if {[dict exists $mode tail]} {
                lassign [dict get $options tail] x group
                set input [dict get $mode tail]
                lassign [dict get $lv pad_poly] p0 p1
                lappend tried [list $input [list $group 0] $x 0.065 $p0 $p1]
                dict set pads_of $input [list [list $group 0]]
            }
            if {![catch {route::links $tried $levels $pads_of $obstacles $settings} result]} {
                set route_mode $mode
                return $result
            }
            if {![string match "no poly route*" $result]} {error "$cell: $result"}
            if {$mode eq {pins 1}} {set message $result}
        }
        error "$cell: $message"
    }

    # RAILS AND TIES
    # Rails alternate from VSS at y = 0, one a row line. Gaps (contact indices)
    # cut the ties of the middle rail.
    proc rails {width nets {gaps {}}} {
        variable labels
        set rh [expr {$template::rail_width / 2.0}]
        set th [expr {$template::tap_height / 2.0}]
        set sites [template::sites $width]
        set line 0
        foreach net $nets {
            set y [expr {$line * $template::row_height}]
            add metal1 0 [expr {$y - $rh}] $width [expr {$y + $rh}] $net
            lappend labels [list $net 0 [expr {$y - $rh}] $width [expr {$y + $rh}]]
            set diffusion [expr {$net eq "VSS" ? "psd" : "nsd"}]
            set contact [expr {$net eq "VSS" ? "psc" : "nsc"}]
            set cut [expr {$line == 1 ? $gaps : {}}]
            foreach piece [tie_pieces $width $cut] {
                lassign $piece p0 p1
                add $diffusion $p0 [expr {$y - $th}] $p1 [expr {$y + $th}]
            }
            for {set k 0} {$k < $sites} {incr k} {
                if {$k in $cut} continue
                set cx [expr {$template::tap_cont_x0 + $k * $template::site_width}]
                add $contact [expr {$cx - 0.08}] [expr {$y - 0.08}] [expr {$cx + 0.08}] [expr {$y + 0.08}] $net
            }
            incr line
        }
        if {[llength $nets] == 2} {
            lassign $template::nwell_y n0 n1
        } else {
            lassign $template::double_nwell_y n0 n1
        }
        add nwell -$template::nwell_overhang $n0 [expr {$width + $template::nwell_overhang}] $n1
    }

    # Pieces {x0} {x1} of a tie strip across the cell with the gaps cut out.
    proc tie_pieces {width gaps} {
        set pieces {}
        set x 0.0
        foreach k [lsort -integer $gaps] {
            set xc [expr {$template::tap_cont_x0 + $k * $template::site_width}]
            set cut0 [expr {$xc - $template::tie_gap_half}]
            if {$cut0 > $x + 1e-6} {lappend pieces [list $x $cut0]}
            set x [expr {max($x, $xc + $template::tie_gap_half)}]
        }
        if {$width > $x + 1e-6} {lappend pieces [list $x $width]}
        return $pieces
    }

    # DOUBLE HEIGHT
    # Plan keys: inputs as for one row, rows (lower and upper, each a one-row
    # plan) and crossings (net -> {gap side}: the GatPoly line of the net runs
    # under the middle rail through the tie gap at contact index gap, left or
    # right of the left-out contact). The lower row holds every device that a
    # true input gates, the upper row, drawn as a lower row and mirrored about
    # the middle rail, every device that a complement gates.
    variable row_roles {lower {PD_D PU_D H_I F_I} upper {PD_I PU_I H_D F_D}}

    proc layout_double {cell plan map networks devices} {
        variable width
        variable height $template::double_height
        set rows [plan_value $plan rows]
        foreach key [dict keys $rows] {
            if {$key ni {lower upper}} {error "$cell: unknown row $key"}
        }
        foreach key {lower upper} {
            if {![dict exists $rows $key]} {error "$cell: the plan has no $key row"}
        }
        set crossings [plan_value $plan crossings]
        if {[lsearch -exact [concat {*}[dict values $crossings]] after] >= 0} {
            # each row knows the groups that its crossings lie between
            foreach key {lower upper} k {0 1} {
                set zones {}
                dict for {net spec} $crossings {
                    set index [lindex $spec 2 $k]
                    if {[string is integer -strict $index] && $index ni $zones} {lappend zones $index}
                }
                dict set rows $key zones $zones
            }
        }
        # turns of the routed rows, fixed before the crossings are placed
        variable row_roles
        variable turned_mode
        foreach key {lower upper} {
            set row [dict get $rows $key]
            set mask [turned $cell [rename_plan $row $map] $networks $devices [dict get $row_roles $key] 1]
            dict set rows $key [turn_groups $row $mask]
            if {$turned_mode ne ""} {dict set rows $key route $turned_mode}
        }
        if {[lsearch -exact [concat {*}[dict values $crossings]] after] >= 0} {
            lassign [place_crossings $cell $rows $crossings $map $networks $devices] places rows
        } else {
            set places [crossing_places $cell $crossings]
        }
        set problems [draw_double $cell $rows $map $networks $devices $places]
        if {[llength $problems]} {
            error "$cell: layout plan breaks rules:\n[join $problems \n]"
        }
        return $width
    }

    # Draws both rows, the rails and the crossings, and returns the rule
    # problems of the whole cell.
    proc draw_double {cell rows map networks devices places} {
        variable shapes
        variable labels
        variable width
        variable height
        variable row_roles
        set contacts [dict create]
        dict for {net place} $places {dict set contacts $net [dict get $place contact]}
        set rights {}
        set drawn {}
        foreach key {lower upper} {
            set shapes {}
            set labels {}
            lappend rights [row $cell [rename_plan [dict get $rows $key] $map] $networks $devices \
                [dict get $row_roles $key] [dict create double 1 crossings $contacts]]
            if {$key eq "upper"} {
                set shapes [lmap s $shapes {mirror $s $height}]
                set labels [lmap l $labels {
                    lassign $l net x0 y0 x1 y1
                    list $net $x0 [on_grid [expr {$height - $y1}]] $x1 [on_grid [expr {$height - $y0}]]
                }]
            }
            lappend drawn $shapes $labels
        }
        lassign $drawn lower_shapes lower_labels upper_shapes upper_labels
        set shapes [concat $lower_shapes $upper_shapes]
        set labels [concat $lower_labels $upper_labels]
        set pad [expr {$template::cont_size / 2.0 + [template::rule Cnt.d]}]
        dict for {net place} $places {
            lappend rights [expr {max([dict get $place line], [dict get $place contact] + $pad) + 0.26}]
        }
        set right [tcl::mathfunc::max {*}$rights]
        set gaps [lsort -unique -integer [lmap place [dict values $places] {dict get $place gap}]]
        # two whole contacts beyond the last gap keep the edge piece above Act.d
        set sites [expr {max(int(ceil(($right - 1e-6) / $template::site_width)), [lindex $gaps end] + 3)}]
        set width [on_grid [expr {$sites * $template::site_width}]]

        rails $width {VSS VDD VSS} $gaps
        dict for {net place} $places {
            draw_crossing $net $place $height
        }
        return [concat [check] [check_access] [check_ties $width $gaps]]
    }

    # AUTOMATIC CROSSING PLACES
    # A crossing given as {side after {A B}} lies between groups A and A + 1 of
    # the lower row and between groups B and B + 1 of the upper row (-1 for the
    # row's start). Crossings with the same groups share one tie gap, one on
    # each side of it. Gaps are taken left to right, each as far left as the
    # groups before it allow, and the groups after it move right until the
    # rule check finds nothing between a crossing and its neighbours, for 40
    # rounds at most.
    variable placed_crossings {}

    proc place_crossings {cell rows crossings map networks devices} {
        variable placed_crossings
        variable row_roles
        set key [list $cell $rows $crossings [lmap name {W_NL L_NL W_PL L_PL W_NH L_NH W_PF L_PF} {set ::sizing::$name}] \
            $template::tie_gap_half $template::crossing_offset $template::crossing_width $template::finger_width]
        if {[dict exists $placed_crossings $key]} {return [dict get $placed_crossings $key]}

        # zones in the order given
        foreach net {N_HD N_LD N_HI N_LI} {
            if {![dict exists $crossings $net]} {error "$cell: no crossing for $net"}
        }
        set zones [dict create]
        dict for {net spec} $crossings {
            if {$net ni {N_HD N_LD N_HI N_LI}} {error "$cell: $net is not a cross-row net"}
            lassign $spec side word after
            if {[llength $spec] != 3 || $side ni {left right} || $word ne "after" || [llength $after] != 2
                    || ![string is integer -strict [lindex $after 0]] || ![string is integer -strict [lindex $after 1]]
                    || [lindex $after 0] < -1 || [lindex $after 1] < -1} {
                error "$cell: crossing of $net must read {left|right after {lower_group upper_group}}, not \"$spec\""
            }
            if {[dict exists $zones $after $side]} {
                error "$cell: two crossings on the $side of the gap after groups $after"
            }
            dict set zones $after $side $net
        }

        set plans [dict create]
        foreach row {lower upper} {
            dict set plans $row [rename_plan [dict get $rows $row] $map]
        }
        set ks [dict create]
        set margins [dict create]
        dict for {after sides} $zones {
            dict set ks $after 2
            foreach row {lower upper} {
                dict set margins $after $row {-0.5 -0.5}
            }
        }
        set pitch $template::site_width
        set seen {}
        for {set round 0} {$round < 40} {incr round} {
            # gaps and group shifts from the present margins
            set placed [dict create]
            foreach row {lower upper} {
                dict set placed $row [place_row $cell [dict get $plans $row] $networks $devices [dict get $row_roles $row]]
            }
            set previous -100
            dict for {after sides} $zones {
                set k [expr {max([dict get $ks $after], 2, $previous + 2)}]
                foreach row {lower upper} index $after {
                    if {$index < 0} continue
                    set left [lindex [dict get [lindex [dict get $placed $row] $index] abs] end]
                    set need [expr {$left + [lindex [dict get $margins $after $row] 0]}]
                    set k [expr {max($k, int(ceil(($need - $template::tap_cont_x0) / $pitch - 1e-6)))}]
                }
                dict set ks $after $k
                set xc [expr {$template::tap_cont_x0 + $k * $pitch}]
                foreach row {lower upper} index $after {
                    set groups [dict get $placed $row]
                    if {$index + 1 >= [llength $groups]} continue
                    set first [lindex [dict get [lindex $groups [expr {$index + 1}]] abs] 0]
                    set need [expr {$xc + [lindex [dict get $margins $after $row] 1] - $first}]
                    if {$need > 1e-6} {
                        set plan [dict get $plans $row]
                        set extra [plan_value $plan gaps]
                        set group [expr {$index + 1}]
                        set old [expr {[dict exists $extra $group] ? [dict get $extra $group] : 0.0}]
                        dict set extra $group [on_grid [expr {$old + $need + 0.0025}]]
                        dict set plans $row gaps $extra
                        dict set placed $row [place_row $cell [dict get $plans $row] $networks $devices [dict get $row_roles $row]]
                    }
                }
                set previous $k
            }

            # crossings as placed, and what the rule check finds next to them
            set spec [dict create]
            dict for {after sides} $zones {
                dict for {side net} $sides {dict set spec $net [list [dict get $ks $after] $side]}
            }
            set places [crossing_places $cell $spec]
            set named [dict create]
            foreach row {lower upper} {
                dict set named $row [dict get $rows $row]
                if {[dict exists [dict get $plans $row] gaps]} {
                    dict set named $row gaps [dict get $plans $row gaps]
                }
            }
            set problems [draw_double $cell $named $map $networks $devices $places]
            set moved 0
            set stepped {}
            set pushes [dict create]
            foreach problem $problems {
                set found [crossing_problem $problem $places]
                if {$found eq ""} continue
                lassign $found net row centre line push
                set after [zone_of $zones $net]
                set index [lindex $after [expr {$row eq "lower" ? 0 : 1}]]
                set side [crossing_side $centre $line $index [dict get $placed $row]]
                if {$side eq "left"} {
                    if {$after ni $stepped} {
                        dict set ks $after [expr {[dict get $ks $after] + 1}]
                        lappend stepped $after
                    }
                } else {
                    set old [expr {[dict exists $pushes $after $row] ? [dict get $pushes $after $row] : 0.0}]
                    dict set pushes $after $row [expr {max($old, $push, 0.005)}]
                }
                set moved 1
            }
            dict for {after byrow} $pushes {
                if {$after in $stepped} continue
                dict for {row push} $byrow {
                    set margin [dict get $margins $after $row]
                    lset margin 1 [expr {[lindex $margin 1] + $push}]
                    dict set margins $after $row $margin
                }
            }
            set result [list $places $named]
            if {!$moved} {
                dict set placed_crossings $key $result
                return $result
            }
            # a round that ends where an earlier one did will not get further
            set state [list $ks $margins]
            if {$state in $seen} break
            lappend seen $state
        }
        # the rule check of the last places tells what is left
        return $result
    }

    # Side of a crossing on which a shape lies, from the shape's centre: a
    # shape of the group after the crossing moves with that group, and a
    # crossing after a row's last group has only that row's shapes on its
    # left, a tail among them.
    proc crossing_side {centre line index groups} {
        set last [expr {$index + 1 >= [llength $groups]}]
        set left_end [expr {$index < 0 ? -1e9 : $last ? 1e9 : [lindex [dict get [lindex $groups $index] abs] end] + 0.3}]
        set right_start [expr {$last ? 1e9 : [lindex [dict get [lindex $groups [expr {$index + 1}]] abs] 0] - 0.3}]
        return [expr {$centre >= $right_start ? "right" : $centre <= $left_end ? "left" : $centre < $line ? "left" : "right"}]
    }

    proc zone_of {zones net} {
        dict for {after sides} $zones {
            if {$net in [dict values $sides]} {return $after}
        }
        error "no zone holds $net"
    }

    # Net, row, centre of the other shape, crossing line and the push that
    # would clear the other shape to the right, for a problem between a
    # crossing and a shape of another net, or "" for any other problem. Poly and poly
    # contacts of a cross-row net belong only to its crossing, and so does its
    # Metal1 that lies within a pad's reach of the crossing contact (the pad
    # and a riser). A track that runs past the contact is the net's, not the
    # crossing's.
    proc crossing_problem {problem places} {
        if {![regexp {^(M1|GatPoly|poly|pc) [^:]*: (.*)$} $problem -> kind rest]} {return ""}
        set parts [split [string map {" | " "\x01"} $rest] "\x01"]
        if {[llength $parts] != 2} {return ""}
        lassign $parts a b
        foreach {mine other} [list $a $b $b $a] {
            lassign $mine layer x0 y0 x1 y1 net
            if {![dict exists $places $net]} continue
            set contact [dict get $places $net contact]
            set line [dict get $places $net line]
            if {$layer eq "metal1" && ($x0 < $contact - 0.131 || $x1 > $contact + 0.131)} continue
            if {$layer ni {metal1 poly pc}} continue
            lassign $other olayer ox0 oy0 ox1 oy1
            # the tie under the middle rail is cut for the crossing, not moved
            if {$olayer in {psd nsd}} {return ""}
            set row [expr {($oy0 + $oy1) / 2.0 < $::template::row_height ? "lower" : "upper"}]
            set limit [expr {$layer eq "pc" ? [template::rule Cnt.e] : $kind eq "M1" ? [template::rule M1.b] : [template::rule Gat.b]}]
            if {$kind in {poly pc} && $layer eq "poly"} {set limit [template::rule Gat.d]}
            return [list $net $row [expr {($ox0 + $ox1) / 2.0}] $line [expr {$x1 + $limit - $ox0}]]
        }
        return ""
    }

    proc mirror {shape height} {
        lassign $shape layer x0 y0 x1 y1 net
        return [list $layer $x0 [on_grid [expr {$height - $y1}]] $x1 [on_grid [expr {$height - $y0}]] $net]
    }

    # Line and contact x of each crossing. A crossing's pad lies on the side
    # of its line away from the gap centre, so that the pads of the two
    # crossings of one gap keep Gat.b.
    proc crossing_places {cell crossings} {
        set places [dict create]
        foreach net {N_HD N_LD N_HI N_LI} {
            if {![dict exists $crossings $net]} {error "$cell: no crossing for $net"}
        }
        dict for {net spec} $crossings {
            if {$net ni {N_HD N_LD N_HI N_LI}} {error "$cell: $net is not a cross-row net"}
            if {[llength $spec] != 2 || ![string is integer -strict [lindex $spec 0]] || [lindex $spec 1] ni {left right}} {
                error "$cell: crossing of $net must read {contact_index left|right}, not \"$spec\""
            }
            lassign $spec gap side
            set xc [expr {$template::tap_cont_x0 + $gap * $template::site_width}]
            set sign [expr {$side eq "left" ? -1 : 1}]
            set line [on_grid [expr {$xc + $sign * $template::crossing_offset}]]
            set half [expr {$template::crossing_width / 2.0}]
            set pad [expr {$template::cont_size + 2 * [template::rule Cnt.d]}]
            set contact [on_grid [expr {$line + $sign * ($pad / 2.0 - $half)}]]
            dict set places $net [dict create gap $gap line $line contact $contact]
        }
        return $places
    }

    proc draw_crossing {net place height} {
        set lv [levels]
        lassign [dict get $lv top_track] t0 t1
        set centre [expr {($t0 + $t1) / 2.0}]
        set half [expr {$template::crossing_width / 2.0}]
        set pad [expr {($template::cont_size + 2 * [template::rule Cnt.d]) / 2.0}]
        set cont [expr {$template::cont_size / 2.0}]
        set line [dict get $place line]
        set contact [dict get $place contact]
        add poly [expr {$line - $half}] [expr {$centre - $pad}] [expr {$line + $half}] [expr {$height - $centre + $pad}] $net
        foreach y [list $centre [expr {$height - $centre}]] {
            add poly [expr {$contact - $pad}] [expr {$y - $pad}] [expr {$contact + $pad}] [expr {$y + $pad}] $net
            add pc [expr {$contact - $cont}] [expr {$y - $cont}] [expr {$contact + $cont}] [expr {$y + $cont}] $net
        }
    }

    # Every piece of the middle tie keeps a contact inside its Activ and the
    # least Activ area, and every gap lies inside the cell.
    proc check_ties {width gaps} {
        set problems {}
        set sites [template::sites $width]
        set enclosure [template::rule Cnt.c]
        set half [expr {$template::cont_size / 2.0}]
        foreach k $gaps {
            if {$k < 1 || $k > $sites - 2} {lappend problems "tie gap at contact $k lies outside the $sites sites"}
        }
        foreach piece [tie_pieces $width $gaps] {
            lassign $piece x0 x1
            set held 0
            for {set k 0} {$k < $sites} {incr k} {
                if {$k in $gaps} continue
                set cx [expr {$template::tap_cont_x0 + $k * $template::site_width}]
                if {$cx - $half - $enclosure >= $x0 - 1e-6 && $cx + $half + $enclosure <= $x1 + 1e-6} {set held 1}
            }
            if {!$held} {
                lappend problems [format "tie piece %.3f to %.3f holds no contact" $x0 $x1]
            }
            set area [expr {($x1 - $x0) * $template::tap_height}]
            if {$area < [template::rule Act.d] - 1e-9} {
                lappend problems [format "tie piece %.3f to %.3f has %.4f um2 of Activ, under Act.d" $x0 $x1 $area]
            }
        }
        return $problems
    }

    proc plan_value {plan key} {
        return [expr {[dict exists $plan $key] ? [dict get $plan $key] : {}}]
    }

    # A single {group column} pair or a list of them.
    proc pad_list {value} {
        if {[llength $value] == 2 && [string is integer -strict [lindex $value 0]]} {
            return [list $value]
        }
        return $value
    }

    proc leaves {tree} {
        if {[llength $tree] == 1} {return [list $tree]}
        set result {}
        foreach member [lrange $tree 1 end] {
            lappend result {*}[leaves $member]
        }
        return $result
    }

    proc leaf_map {circuit plan} {
        set found [leaves [dict get $circuit pulldown]]
        set names [expr {[dict exists $plan inputs] ? [dict get $plan inputs] : $found}]
        if {[llength $names] != [llength $found]} {
            error "[dict get $circuit name]: the plan names [llength $names] leaves, the pull-down has [llength $found]"
        }
        set map [dict create]
        foreach name $names leaf $found {
            dict set map $name $leaf
            dict set map ${name}_N ${leaf}_N
        }
        return $map
    }

    proc rename_plan {plan map} {
        set rename {{name} {upvar 1 map map; expr {[dict exists $map $name] ? [dict get $map $name] : $name}}}
        foreach key {links pads} {
            if {![dict exists $plan $key] || [dict get $plan $key] eq "auto"} continue
            set renamed [dict create]
            dict for {input value} [dict get $plan $key] {
                dict set renamed [apply $rename $input] $value
            }
            dict set plan $key $renamed
        }
        set groups {}
        foreach spec [dict get $plan groups] {
            set parts {}
            foreach part $spec {
                set k [lsearch -exact $part order]
                if {$k >= 0} {
                    set order {}
                    foreach gate [lindex $part [expr {$k + 1}]] {lappend order [apply $rename $gate]}
                    lset part [expr {$k + 1}] $order
                }
                lappend parts $part
            }
            lappend groups $parts
        }
        dict set plan groups $groups
        return $plan
    }

    # Every column of an input must reach its pin through links and the pin bar.
    proc connected {cell input joined members} {
        set reach [dict create pin 1]
        set grew 1
        while {$grew} {
            set grew 0
            dict for {m via} $joined {
                set touches 0
                foreach v $via {if {[dict exists $reach $v] || [dict exists $reach $m]} {set touches 1}}
                if {$touches} {
                    foreach v [concat $via [list $m]] {
                        if {![dict exists $reach $v]} {dict set reach $v 1; set grew 1}
                    }
                }
            }
        }
        foreach m $members {
            if {![dict exists $reach $m]} {error "$cell: column $m of $input reaches neither a link to its pin nor the pin"}
        }
    }

    proc check_access {} {
        variable labels
        set problems {}
        foreach l $labels {
            lassign $l net x0 y0 x1 y1
            if {$net in {VDD VSS}} continue
            set points [template::access_points $x0 $y0 $x1 $y1]
            if {[llength $points] < $template::min_access} {
                lappend problems "pin $net holds [llength $points] access points"
            }
        }
        return $problems
    }

    # Targets of one copy of a contact {group band origin}. A key with a
    # fourth word names one copy, counted from the left from 0, or the last
    # one (end), and comes before the key of all copies.
    proc targets_of_copy {targets key copy count default} {
        foreach name [list $copy [expr {$copy == $count - 1 ? "end" : ""}]] {
            if {$name ne "" && [dict exists $targets [concat $key $name]]} {
                return [dict get $targets [concat $key $name]]
            }
        }
        if {[dict exists $targets $key]} {return [dict get $targets $key]}
        return $default
    }

    proc default_targets {net {band n} {double 0}} {
        switch -- $net {
            N_HD - N_HI {return top}
            N_LD - N_LI {return [expr {$double && $band eq "p" ? "top" : "bottom"}]}
            VDD {return vdd}
            VSS {return vss}
            default {return gap}
        }
    }

    # Pieces {half y0 y1} of a gate column, from gates {half cap0 cap1
    # activ_top}. Each gate and its end caps keep the gate's length, so that
    # no channel grows. The column beyond a gate is as wide as that gate, and
    # between two gates as wide as the longer one, so that a link never meets
    # an end cap in a GatPoly notch.
    proc column_pieces {ylo yhi gates} {
        set gates [lsort -real -index 1 $gates]
        set pieces [list [list [lindex $gates 0 0] $ylo [lindex $gates 0 1]]]
        set previous {}
        foreach gate $gates {
            lassign $gate half y0 y1
            if {$previous ne ""} {
                lassign $previous before - top activ
                if {$half > $before} {
                    # the wider part keeps Gat.d above the lower band's contact pads
                    set step [expr {max($top, $activ + [template::rule Gat.d])}]
                    lappend pieces [list $before $top $step] [list $half $step $y0]
                } else {
                    lappend pieces [list $before $top $y0]
                }
            }
            lappend pieces [list $half $y0 $y1]
            set previous $gate
        }
        lappend pieces [list [lindex $previous 0] [lindex $previous 2] $yhi]

        # pieces of one width merge, and empty ones drop
        set merged {}
        foreach piece $pieces {
            lassign $piece half y0 y1
            if {$y1 <= $y0 + 1e-9} continue
            if {[llength $merged] && abs([lindex $merged end 0] - $half) < 1e-9} {
                lset merged end 2 $y1
            } else {
                lappend merged $piece
            }
        }
        return $merged
    }

    proc merge_columns {columns} {
        set result [dict create]
        dict for {input cols} $columns {
            set merged [dict create]
            foreach col $cols {
                lassign $col xi ylo yhi gi ci gates
                set key [list $gi $ci]
                if {[dict exists $merged $key]} {
                    lassign [dict get $merged $key] x0 a b - - before
                    dict set merged $key [list $xi [expr {min($a, $ylo)}] [expr {max($b, $yhi)}] $gi $ci [concat $before $gates]]
                } else {
                    dict set merged $key $col
                }
            }
            dict set result $input [dict values $merged]
        }
        return $result
    }

    # Span around x0..x1 that holds two Metal1 access points at height y0..y1:
    # the shortest one that keeps M1.b from the Metal1 of other nets drawn so far.
    proc access_span {x0 x1 y0 y1 net {ignored {}}} {
        variable shapes
        set pitch $template::m2_pitch
        set reach [expr {$template::via1_size / 2.0 + $template::via1_end}]
        set candidates {}
        set k0 [expr {int(floor($x0 / $pitch)) - 2}]
        for {set k $k0} {$k <= $k0 + 6} {incr k} {
            if {$k < 1} continue
            set a [on_grid [expr {min($x0, $k * $pitch - $reach)}]]
            set b [on_grid [expr {max($x1, ($k + 1) * $pitch + $reach)}]]
            lappend candidates [list [expr {$b - $a}] $a $b]
        }
        set candidates [lsort -real -index 0 $candidates]
        foreach candidate $candidates {
            lassign $candidate length a b
            set bar [list metal1 $a $y0 $b $y1 $net]
            set clear 1
            foreach s $shapes {
                if {[lindex $s 0] ne "metal1" || [lindex $s 5] eq $net || $s in $ignored} continue
                if {[gap $bar $s] < [template::rule M1.b] - 1e-6} {set clear 0; break}
            }
            if {$clear} {return [list $a $b]}
        }
        return [lrange [lindex $candidates 0] 1 2]
    }

    # RULE CHECK OF THE PLAN
    # Spacing between shapes of different nets, as drawn, before Magic sees them.
    proc gap {a b} {
        lassign $a l ax0 ay0 ax1 ay1
        lassign $b l bx0 by0 bx1 by1
        set dx [expr {max(0.0, max($bx0 - $ax1, $ax0 - $bx1))}]
        set dy [expr {max(0.0, max($by0 - $ay1, $ay0 - $by1))}]
        return [expr {hypot($dx, $dy)}]
    }

    proc line_width {s} {
        lassign $s l x0 y0 x1 y1
        return [expr {min($x1 - $x0, $y1 - $y0)}]
    }

    # Index pairs {i j} of shapes whose x extents come within reach of each
    # other, ordered by i and then by j. With one list each pair comes once,
    # with i < j. Shapes are binned by x, so that a row of a few thousand
    # shapes is not checked pair by pair.
    proc near_pairs {reach firsts args} {
        set same [expr {[llength $args] == 0}]
        set seconds [expr {$same ? $firsts : [lindex $args 0]}]
        set size 1.0
        set j 0
        foreach s $seconds {
            lassign $s - x0 - x1
            for {set k [expr {int(floor($x0 / $size))}]} {$k <= int(floor($x1 / $size))} {incr k} {lappend bin($k) $j}
            incr j
        }
        set pairs {}
        set i 0
        foreach s $firsts {
            lassign $s - x0 - x1
            set found {}
            for {set k [expr {int(floor(($x0 - $reach) / $size))}]} {$k <= int(floor(($x1 + $reach) / $size))} {incr k} {
                if {![info exists bin($k)]} continue
                foreach j $bin($k) {
                    if {!$same || $j > $i} {dict set found $j 1}
                }
            }
            foreach j [lsort -integer [dict keys $found]] {lappend pairs [list $i $j]}
            incr i
        }
        return $pairs
    }

    proc check {} {
        variable shapes
        set problems {}
        set metal {}
        set poly {}
        set activ {}
        if {[llength $shapes] == 0} {error "no shapes to check"}
        foreach s $shapes {
            foreach value [lrange $s 1 4] {
                if {![string is double -strict $value]} {error "non-numeric coordinate in [list $s]"}
            }
            switch -- [lindex $s 0] {
                metal1 {lappend metal $s}
                poly - pc {lappend poly $s}
                ndiff - pdiff - psd - nsd {lappend activ $s}
                nmos - pmos - ndc - pdc - psc - nsc - nwell {}
                default {error "unknown layer [lindex $s 0] in [list $s]"}
            }
        }
        foreach pair [near_pairs [template::rule M1.e] $metal] {
            lassign $pair i j
            set a [lindex $metal $i]
            set b [lindex $metal $j]
            if {[lindex $a 5] eq [lindex $b 5]} continue
            set limit [template::rule M1.b]
            if {[lindex $a 5] in {VDD VSS} || [lindex $b 5] in {VDD VSS}} {
                if {[line_width $a] > 0.3 || [line_width $b] > 0.3} {
                    set limit [template::rule M1.e]
                }
            }
            set d [gap $a $b]
            if {$d < $limit - 1e-6} {
                lappend problems "M1 [lindex $a 5]/[lindex $b 5] [format %.3f $d] < $limit: $a | $b"
            }
        }
        foreach pair [near_pairs [template::rule Gat.b] $poly] {
            lassign $pair i j
            set a [lindex $poly $i]
            set b [lindex $poly $j]
            if {[lindex $a 5] eq [lindex $b 5]} continue
            set d [gap $a $b]
            if {$d < [template::rule Gat.b] - 1e-6} {
                lappend problems "GatPoly [lindex $a 5]/[lindex $b 5] [format %.3f $d]: $a | $b"
            }
        }
        # Activ shapes that touch are one region, and separate regions keep Act.b
        foreach pair [near_pairs [template::rule Act.b] $activ] {
            lassign $pair i j
            set a [lindex $activ $i]
            set b [lindex $activ $j]
            set d [gap $a $b]
            if {$d > 1e-6 && $d < [template::rule Act.b] - 1e-6} {
                lappend problems "Activ [format %.3f $d] < [template::rule Act.b]: $a | $b"
            }
        }
        # poly that gates nothing keeps Gat.d from every Activ, a poly contact Cnt.e,
        # and poly over Activ is a drawn transistor of the same input
        set fets {}
        foreach s $shapes {
            if {[lindex $s 0] in {nmos pmos}} {lappend fets $s}
        }
        foreach pair [near_pairs [expr {max([template::rule Gat.d], [template::rule Cnt.e])}] $poly $activ] {
            lassign $pair i j
            set p [lindex $poly $i]
            set a [lindex $activ $j]
            set d [gap $p $a]
            if {$d == 0} {
                lassign $p l px0 py0 px1 py1 input
                lassign $a l ax0 ay0 ax1 ay1
                set ix0 [expr {max($px0, $ax0)}]; set ix1 [expr {min($px1, $ax1)}]
                set iy0 [expr {max($py0, $ay0)}]; set iy1 [expr {min($py1, $ay1)}]
                if {$ix1 - $ix0 < 1e-6 || $iy1 - $iy0 < 1e-6} continue
                set covered 0
                foreach f $fets {
                    lassign $f l fx0 fy0 fx1 fy1 fin
                    if {$fin eq $input && $fx0 <= $ix0 + 1e-6 && $fx1 >= $ix1 - 1e-6 && $fy0 <= $iy0 + 1e-6 && $fy1 >= $iy1 - 1e-6} {set covered 1}
                }
                if {!$covered} {lappend problems "poly $input crosses Activ outside a gate: $p | $a"}
            } else {
                set limit [expr {[lindex $p 0] eq "pc" ? [template::rule Cnt.e] : [template::rule Gat.d]}]
                if {$d < $limit - 1e-6} {
                    lappend problems "[lindex $p 0] [lindex $p 5] to Activ [format %.3f $d]: $p | $a"
                }
            }
        }
        return $problems
    }

    # MAGIC
    proc draw {cell} {
        variable shapes
        variable labels
        variable width
        variable height
        set order {nwell poly ndiff pdiff psd nsd nmos pmos ndc pdc pc psc nsc metal1}
        foreach layer $order {
            foreach s $shapes {
                lassign $s l x1 y1 x2 y2
                if {$l ne $layer} continue
                magic::box ${x1}um ${y1}um ${x2}um ${y2}um
                magic::paint $l
            }
        }
        set circuit [circuit::read [file join $::flsl_root cells $cell.tcl]]
        set index 1
        set inputs [dict get $circuit inputs]
        foreach pin [circuit::ports $circuit] {
            set found {}
            foreach l $labels {
                if {[lindex $l 0] eq $pin} {lappend found $l}
            }
            if {$found eq ""} {error "$cell: port $pin has no pin shape"}
            # a signal takes its first shape; every rail of a supply is labelled
            if {$pin ni {VDD VSS}} {set found [lrange $found 0 0]}
            foreach shape $found {
                lassign $shape name x1 y1 x2 y2
                magic::box ${x1}um ${y1}um ${x2}um ${y2}um
                magic::label $pin FreeSans 0.1 0 0 0 c metal1
                magic::port make $index
                switch -- $pin {
                    VDD {magic::port class inout; magic::port use power; magic::port shape abutment}
                    VSS {magic::port class inout; magic::port use ground; magic::port shape abutment}
                    Y - Y_N {magic::port class output; magic::port use signal}
                    default {magic::port class input; magic::port use signal}
                }
            }
            incr index
        }
        set double [expr {$height > $template::row_height + 1e-6}]
        magic::property LEFclass CORE
        magic::property LEFsite [expr {$double ? $template::double_site : $template::site_name}]
        magic::property LEFsymmetry "X Y"
        magic::property FIXED_BBOX [format "0 0 %.3f %.3f" $width $height]
    }
}

# BUILD
# Inside Magic the layout is painted and written as GDS, LEF and .mag under
# build/; in a plain Tcl shell only the geometry and its rule check run.
proc flsl::build {cell plan} {
    set width [flsl::layout $cell $plan]
    if {[info commands ::magic::box] eq "" && [info commands ::box] eq ""} {
        return $width
    }
    set out [expr {[info exists ::env(FLSL_BUILD)] ? $::env(FLSL_BUILD) : [file join $::flsl_root build]}]
    foreach sub {mag gds lef} {file mkdir [file join $out $sub]}
    magic::drc off
    magic::snap internal
    magic::cellname rename (UNNAMED) $cell
    flsl::draw $cell
    cd [file join $out mag]
    magic::save $cell
    magic::gds write [file join $out gds $cell.gds]
    magic::lef write [file join $out lef $cell.lef]
    return $width
}
