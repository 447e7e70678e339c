namespace eval flsl::route {
    # Gat.b and Gat.d of the kit, and the pad's place under the pin track
    variable defaults {gat_b 0.18 gat_d 0.07 pad {2.79 3.09} limit 200000 forbid {} pad_space 0 pin_arcs 0 m1_b 0.18 ranks {} search fewest sweep 2000000}
    variable link_end 0.065   ;# a link runs this far past the centres it joins
    variable pad_half 0.15    ;# 0.30 um pad
    variable nodes 0
    variable swept 0

    # search state, shared by every level of the recursion
    variable vars {}
    variable sizes {}
    variable masks {}
    variable picks {}
    variable widths {}
    variable conflict
    variable limit 0
    variable blocked -1
    variable done 1000000000

    # GEOMETRY
    # Boxes are {x0 y0 x1 y1}, and spacing is the Euclidean distance between
    # two boxes, zero where they touch or overlap.
    proc gap {a b} {
        lassign $a ax0 ay0 ax1 ay1
        lassign $b bx0 by0 bx1 by1
        set dx [expr {$bx0 - $ax1 > $ax0 - $bx1 ? $bx0 - $ax1 : $ax0 - $bx1}]
        set dy [expr {$by0 - $ay1 > $ay0 - $by1 ? $by0 - $ay1 : $ay0 - $by1}]
        return [expr {sqrt(($dx > 0 ? $dx * $dx : 0.0) + ($dy > 0 ? $dy * $dy : 0.0))}]
    }

    # Square of a spacing limit less the tolerance, negative where nothing
    # can come closer. The sweeps compare squares inline, because max() is a
    # Tcl procedure in Tcl 8.6 and hypot() a command call, and these loops
    # run many thousand times.
    proc squared {limit} {
        set limit [expr {$limit - 1e-6}]
        return [expr {$limit > 0 ? $limit * $limit : -1.0}]
    }

    proc overlaps {a b} {
        lassign $a ax0 ay0 ax1 ay1
        lassign $b bx0 by0 bx1 by1
        return [expr {$ax0 < $bx1 - 1e-9 && $bx0 < $ax1 - 1e-9 && $ay0 < $by1 - 1e-9 && $by0 < $ay1 - 1e-9}]
    }

    # Pieces of box a outside box b.
    proc subtract {a b} {
        if {![overlaps $a $b]} {return [list $a]}
        lassign $a ax0 ay0 ax1 ay1
        lassign $b bx0 by0 bx1 by1
        set pieces {}
        if {$by0 > $ay0} {lappend pieces [list $ax0 $ay0 $ax1 $by0]}
        if {$by1 < $ay1} {lappend pieces [list $ax0 $by1 $ax1 $ay1]}
        set y0 [expr {max($ay0, $by0)}]
        set y1 [expr {min($ay1, $by1)}]
        if {$bx0 > $ax0} {lappend pieces [list $ax0 $y0 $bx0 $y1]}
        if {$bx1 < $ax1} {lappend pieces [list $bx1 $y0 $ax1 $y1]}
        return $pieces
    }

    proc hull {boxes} {
        lassign [lindex $boxes 0] x0 y0 x1 y1
        foreach box [lrange $boxes 1 end] {
            lassign $box bx0 by0 bx1 by1
            if {$bx0 < $x0} {set x0 $bx0}
            if {$by0 < $y0} {set y0 $by0}
            if {$bx1 > $x1} {set x1 $bx1}
            if {$by1 > $y1} {set y1 $by1}
        }
        return [list $x0 $y0 $x1 $y1]
    }

    proc base {column} {
        lassign $column input x half y0 y1
        return [list [expr {$x - $half}] $y0 [expr {$x + $half}] $y1]
    }

    # Parts of a column beyond its base that reach the band y0..y1.
    proc extension {column y0 y1} {
        lassign $column input x half b0 b1
        set parts {}
        if {$y0 < $b0} {lappend parts [list [expr {$x - $half}] $y0 [expr {$x + $half}] $b0]}
        if {$y1 > $b1} {lappend parts [list [expr {$x - $half}] $b1 [expr {$x + $half}] $y1]}
        return $parts
    }

    # Boxes sorted by left edge with the widest width, so that the boxes near
    # a span are found by bisection.
    proc index {boxes} {
        set boxes [lsort -real -index 0 $boxes]
        set widest 0.0
        foreach box $boxes {
            set width [expr {[lindex $box 2] - [lindex $box 0]}]
            if {$width > $widest} {set widest $width}
        }
        return [list $boxes [lmap box $boxes {lindex $box 0}] $widest]
    }

    proc near {index x0 x1 reach} {
        lassign $index boxes starts widest
        set first [lsearch -sorted -real -bisect $starts [expr {$x0 - $reach - $widest}]]
        set last [lsearch -sorted -real -bisect $starts [expr {$x1 + $reach}]]
        return [lrange $boxes [expr {$first < 0 ? 0 : $first}] $last]
    }

    # INPUT CHECKS
    # a decimal number, which leaves out Inf, NaN and hexadecimal
    proc number {value what} {
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "$what \"$value\" is not a number"
        }
        return $value
    }

    proc entries {value what} {
        if {![string is list $value]} {error "$what is not a list: $value"}
        return $value
    }

    proc read_levels {levels} {
        set result [dict create]
        foreach entry [entries $levels levels] {
            if {![string is list $entry] || [llength $entry] != 3} {error "level entry must read {name y0 y1}, not \"$entry\""}
            lassign $entry name y0 y1
            if {[dict exists $result $name]} {error "level $name is given twice"}
            if {[number $y1 "level $name top"] <= [number $y0 "level $name bottom"]} {
                error "level $name must run upwards, not \"$entry\""
            }
            dict set result $name [list $y0 $y1]
        }
        return $result
    }

    proc read_options {options levels} {
        variable defaults
        if {![string is list $options] || [llength $options] % 2} {error "options must be a dict, not \"$options\""}
        dict for {key value} $options {
            if {![dict exists $defaults $key]} {
                error "unknown option $key, expected one of [join [dict keys $defaults] {, }]"
            }
        }
        set options [dict merge $defaults $options]
        foreach key {gat_b gat_d pad_space m1_b} {
            if {[number [dict get $options $key] "option $key"] < 0} {error "option $key must not be negative"}
        }
        set count [dict get $options limit]
        if {![string is integer -strict $count] || $count < 1} {error "option limit must be a positive count, not \"$count\""}
        set count [dict get $options sweep]
        if {![string is integer -strict $count] || $count < 1} {error "option sweep must be a positive count, not \"$count\""}
        if {[dict get $options search] ni {fewest sweep}} {
            error "option search must be fewest or sweep, not \"[dict get $options search]\""
        }
        set ranks [dict get $options ranks]
        if {![string is list $ranks] || [llength $ranks] % 2} {error "option ranks must be a dict, not \"$ranks\""}
        dict for {name rank} $ranks {
            if {![dict exists $levels $name]} {error "option ranks names no link level $name"}
            if {![string is integer -strict $rank] || $rank < 0} {error "rank of level $name must be a count, not \"$rank\""}
        }
        if {[dict get $options pin_arcs] ni {0 1}} {error "option pin_arcs must be 0 or 1, not \"[dict get $options pin_arcs]\""}
        set pad [entries [dict get $options pad] "option pad"]
        if {[llength $pad] != 2} {error "option pad must read {y0 y1}, not \"$pad\""}
        lassign $pad p0 p1
        if {[number $p1 "pad top"] <= [number $p0 "pad bottom"]} {error "option pad must run upwards, not \"$pad\""}
        foreach entry [entries [dict get $options forbid] "option forbid"] {
            if {![string is list $entry] || [llength $entry] != 2} {error "forbid entry must read {level x}, not \"$entry\""}
            lassign $entry level x
            if {![dict exists $levels $level]} {error "forbid entry \"$entry\" names no link level"}
            number $x "forbid x at level $level"
        }
        return $options
    }

    proc read_columns {columns} {
        set result [dict create]
        if {[llength [entries $columns columns]] == 0} {error "no columns to join"}
        foreach entry $columns {
            if {![string is list $entry] || [llength $entry] != 6} {
                error "column entry must read {input id x half y0 y1}, not \"$entry\""
            }
            lassign $entry input id x half y0 y1
            if {[dict exists $result $id]} {error "column $id is given twice"}
            foreach name {x half y0 y1} {number [set $name] "column $id of $input: $name"}
            if {$half <= 0} {error "column $id of $input: half width $half is not positive"}
            if {$y1 <= $y0} {error "column $id of $input: extent $y0 to $y1 does not run upwards"}
            dict set result $id [list $input $x $half $y0 $y1]
        }
        return $result
    }

    proc read_obstacles {obstacles} {
        set poly {}
        set activ {}
        set metal {}
        foreach entry [entries $obstacles obstacles] {
            if {![string is list $entry] || [llength $entry] != 6} {
                error "obstacle entry must read {layer x0 y0 x1 y1 net}, not \"$entry\""
            }
            lassign $entry layer x0 y0 x1 y1 net
            foreach name {x0 y0 x1 y1} {number [set $name] "obstacle $name"}
            if {$x1 <= $x0 || $y1 <= $y0} {error "obstacle \"$entry\" is empty"}
            switch -- $layer {
                poly {lappend poly [list $x0 $y0 $x1 $y1 $net]}
                activ {lappend activ [list $x0 $y0 $x1 $y1]}
                metal {lappend metal [list $x0 $x1 $net]}
                default {error "obstacle layer must be poly, activ or metal, not $layer"}
            }
        }
        return [list $poly $activ $metal]
    }

    proc read_pads {pads owned columns} {
        if {![string is list $pads] || [llength $pads] % 2} {error "pads must be a dict, not \"$pads\""}
        dict for {input candidates} $pads {
            if {![dict exists $owned $input]} {error "pads name $input, which has no column"}
            foreach id [entries $candidates "pad candidates of $input"] {
                if {![dict exists $columns $id] || [lindex [dict get $columns $id] 0] ne $input} {
                    error "pad candidate $id of $input is no column of $input"
                }
            }
            if {[llength [lsort -unique $candidates]] != [llength $candidates]} {
                error "pad candidates of $input name a column twice"
            }
        }
        foreach input [dict keys $owned] {
            if {![dict exists $pads $input] || [llength [dict get $pads $input]] == 0} {
                error "input $input has no pad candidate"
            }
        }
    }

    # LINKS
    # Routes the poly links of every input and returns, per input, its links,
    # the final extent of each of its columns and the column of its pad.
    proc links {columns levels pads obstacles {options {}}} {
        variable link_end
        variable pad_half
        variable nodes 0
        set levels [read_levels $levels]
        set options [read_options $options $levels]
        set columns [read_columns $columns]
        lassign [read_obstacles $obstacles] polys activs metals
        set gat_b [dict get $options gat_b]
        set gat_d [dict get $options gat_d]
        lassign [dict get $options pad] p0 p1

        # columns of each input, left to right
        set owned [dict create]
        dict for {id column} $columns {
            dict lappend owned [lindex $column 0] [list $id [lindex $column 1]]
        }
        dict for {input pairs} $owned {
            dict set owned $input [lmap pair [lsort -real -index 1 $pairs] {lindex $pair 0}]
        }
        read_pads $pads $owned $columns

        # variables, each with the shapes that each of its values draws
        set vars {}
        set choices {}
        set shapes {}
        dict for {input ids} $owned {
            foreach a [lrange $ids 0 end-1] b [lrange $ids 1 end] {
                set ca [dict get $columns $a]
                set cb [dict get $columns $b]
                set xa [lindex $ca 1]
                set xb [lindex $cb 1]
                lappend vars [list arc $input $a $b $xa]
                set values [dict keys $levels]
                set ranks [dict get $options ranks]
                if {[dict size $ranks]} {
                    # an arc over the columns of k other inputs tries the
                    # levels k steps out from the bands first, then those
                    # further out, then those further in
                    set between [dict create]
                    dict for {id column} $columns {
                        set x [lindex $column 1]
                        if {[lindex $column 0] ne $input && $x > $xa && $x < $xb} {dict set between [lindex $column 0] 1}
                    }
                    set want [dict size $between]
                    set keyed {}
                    foreach name $values {
                        set rank [expr {[dict exists $ranks $name] ? [dict get $ranks $name] : 0}]
                        lappend keyed [list [expr {$rank >= $want ? $rank - $want : 100 + $want - $rank}] $name]
                    }
                    set values [lmap item [lsort -integer -index 0 $keyed] {lindex $item 1}]
                }
                set drawn_values [lmap name $values {
                    lassign [dict get $levels $name] y0 y1
                    set drawn [list [list [expr {$xa - $link_end}] $y0 [expr {$xb + $link_end}] $y1 [list $a $b]]]
                    foreach part [extension $ca $y0 $y1] {lappend drawn [concat $part [list [list $a]]]}
                    foreach part [extension $cb $y0 $y1] {lappend drawn [concat $part [list [list $b]]]}
                    set drawn
                }]
                if {[dict get $options pin_arcs]} {
                    # a pad on each column, joined by Metal1 on the pin track
                    lappend values pin
                    set drawn {}
                    foreach id [list $a $b] column [list $ca $cb] {
                        set x [lindex $column 1]
                        lappend drawn [list [expr {$x - $pad_half}] $p0 [expr {$x + $pad_half}] $p1 [list $id]]
                        foreach part [extension $column $p0 $p1] {lappend drawn [concat $part [list [list $id]]]}
                    }
                    lappend drawn_values $drawn
                }
                lappend choices $values
                lappend shapes $drawn_values
            }
            set candidates [dict get $pads $input]
            lappend vars [list pad $input {} {} [lindex [dict get $columns [lindex $ids 0]] 1]]
            lappend choices $candidates
            lappend shapes [lmap id $candidates {
                set column [dict get $columns $id]
                set x [lindex $column 1]
                set drawn [list [list [expr {$x - $pad_half}] $p0 [expr {$x + $pad_half}] $p1 [list $id]]]
                foreach part [extension $column $p0 $p1] {lappend drawn [concat $part [list [list $id]]]}
                set drawn
            }]
        }

        # fixed order, left to right by the first column, an arc before a pad
        set keyed {}
        foreach var $vars {
            lappend keyed [list [lindex $var 4] [expr {[lindex $var 0] eq "pad"}] [llength $keyed]]
        }
        set order [lmap item [lsort -real -index 0 [lsort -integer -index 1 $keyed]] {lindex $item 2}]
        set vars [lmap v $order {lindex $vars $v}]
        set choices [lmap v $order {lindex $choices $v}]
        set shapes [lmap v $order {lindex $shapes $v}]

        # values that break a rule on their own
        set barriers {}
        dict for {id column} $columns {
            lappend barriers [concat [base $column] [list [lindex $column 0]]]
        }
        set barriers [index [concat $barriers $polys]]
        set forbid [dict get $options forbid]
        set domains {}
        foreach var $vars values $choices drawn $shapes {
            lassign $var kind input
            set alive {}
            set j 0
            foreach value $values parts $drawn {
                set clear [expr {$kind ne "arc" || ![forbidden $value [lindex $parts 0] $forbid]}]
                foreach shape $parts {
                    if {!$clear} break
                    set clear [clear $shape $input $barriers $activs $columns $gat_b $gat_d]
                }
                if {$clear} {lappend alive $j}
                incr j
            }
            # the Metal1 of a pad or pin arc keeps M1.b from other nets on the pin track
            set m1_b [dict get $options m1_b]
            set alive [lmap j $alive {
                set value [lindex $values $j]
                set span {}
                if {$kind eq "pad"} {
                    set x [lindex [dict get $columns $value] 1]
                    set span [list [expr {$x - 0.13}] [expr {$x + 0.13}]]
                } elseif {$value eq "pin"} {
                    set span [list [expr {[lindex [dict get $columns [lindex $var 2]] 1] - 0.13}] [expr {[lindex [dict get $columns [lindex $var 3]] 1] + 0.13}]]
                }
                set free 1
                if {$span ne ""} {
                    lassign $span s0 s1
                    foreach metal $metals {
                        lassign $metal m0 m1 net
                        if {$net ne $input && $s0 < $m1 + $m1_b - 1e-6 && $m0 < $s1 + $m1_b - 1e-6} {set free 0; break}
                    }
                }
                expr {$free ? $j : [continue]}
            }]
            if {[llength $alive] == 0} {
                error "no poly route: [describe $var] clears no [expr {$kind eq "arc" ? "level" : "candidate"}]"
            }
            lappend domains $alive
        }

        # Metal1 on the pin track: a pad, or a pin arc from pad to pad, of one
        # input keeps half the pad spacing on each side clear of another's
        set conflicts [conflicts $vars $shapes $domains $gat_b]
        set half [expr {[dict get $options pad_space] / 2.0}]
        set metal {}
        set v 0
        foreach var $vars values $choices domain $domains {
            lassign $var kind input a b
            foreach j $domain {
                set value [lindex $values $j]
                if {$kind eq "pad"} {
                    set x [lindex [dict get $columns $value] 1]
                    lappend metal [list $v $j $input [expr {$x - $half}] [expr {$x + $half}]]
                } elseif {$value eq "pin"} {
                    set x0 [lindex [dict get $columns $a] 1]
                    set x1 [lindex [dict get $columns $b] 1]
                    lappend metal [list $v $j $input [expr {$x0 - $half}] [expr {$x1 + $half}]]
                }
            }
            incr v
        }
        foreach first $metal {
            lassign $first v j input x0 x1
            foreach second $metal {
                lassign $second w m other y0 y1
                if {$other eq $input} continue
                if {$x0 < $y1 - 1e-6 && $y0 < $x1 - 1e-6} {dict lappend conflicts $v,$j $w $m}
            }
        }

        if {[dict get $options search] eq "sweep"} {
            set places [lmap var $vars values $choices {
                expr {[lindex $var 0] eq "pad" ? [lmap id $values {lindex [dict get $columns $id] 1}] : [list [lindex $var 4]]}
            }]
            set solution [sweep $vars $choices $domains $conflicts $places [dict get $options sweep]]
            variable swept $nodes
        } else {
            set solution [solve $vars $choices $domains $conflicts [dict get $options limit]]
        }

        # extents of every column and the links of each level
        set result [dict create]
        dict for {input ids} $owned {
            set extents [dict create]
            foreach id $ids {
                dict set extents $id [lrange [dict get $columns $id] 3 4]
            }
            dict set result $input [dict create links {} extents $extents pad {}]
        }
        set spans [dict create]
        foreach var $vars value $solution {
            lassign $var kind input a b
            if {$kind eq "pad"} {
                dict set result $input pad $value
                set reached [list [list $value $p0 $p1]]
            } else {
                lassign [expr {$value eq "pin" ? [list $p0 $p1] : [dict get $levels $value]}] y0 y1
                set reached [list [list $a $y0 $y1] [list $b $y0 $y1]]
                dict lappend spans $input [list $value [lindex [dict get $columns $a] 1] [lindex [dict get $columns $b] 1]]
            }
            foreach item $reached {
                lassign $item id y0 y1
                lassign [dict get $result $input extents $id] e0 e1
                dict set result $input extents $id [list [expr {min($e0, $y0)}] [expr {max($e1, $y1)}]]
            }
        }
        set rank [dict create]
        foreach name [concat [dict keys $levels] pin] {dict set rank $name [dict size $rank]}
        dict for {input list} $spans {
            dict set result $input links [merge $list $rank]
        }
        return $result
    }

    # Links of one input as {level x0 x1}, those that touch at one level
    # drawn as one, ordered by x0 and then by level preference.
    proc merge {spans rank} {
        set merged {}
        set last [dict create]
        foreach span [lsort -real -index 1 $spans] {
            lassign $span level x0 x1
            if {[dict exists $last $level] && abs([lindex $merged [dict get $last $level] 2] - $x0) < 1e-9} {
                lset merged [dict get $last $level] 2 $x1
            } else {
                dict set last $level [llength $merged]
                lappend merged [list $level $x0 $x1]
            }
        }
        set keyed [lmap link $merged {list [dict get $rank [lindex $link 0]] $link}]
        return [lmap item [lsort -real -index {1 1} [lsort -integer -index 0 $keyed]] {lindex $item 1}]
    }

    # A shape of an input against the bases of other inputs' columns, foreign
    # poly and Activ. The Activ under the shape's own columns is cut away
    # first, because those columns gate it.
    proc clear {shape input barriers activs columns gat_b gat_d} {
        lassign $shape x0 y0 x1 y1 owners
        set limit [squared $gat_b]
        foreach box [near $barriers $x0 $x1 $gat_b] {
            lassign $box bx0 by0 bx1 by1 net
            if {$net eq $input} continue
            set dx [expr {$bx0 - $x1 > $x0 - $bx1 ? $bx0 - $x1 : $x0 - $bx1}]
            set dy [expr {$by0 - $y1 > $y0 - $by1 ? $by0 - $y1 : $y0 - $by1}]
            if {($dx > 0 ? $dx * $dx : 0.0) + ($dy > 0 ? $dy * $dy : 0.0) < $limit} {return 0}
        }
        set limit [squared $gat_d]
        set box [list $x0 $y0 $x1 $y1]
        foreach activ $activs {
            lassign $activ bx0 by0 bx1 by1
            set dx [expr {$bx0 - $x1 > $x0 - $bx1 ? $bx0 - $x1 : $x0 - $bx1}]
            set dy [expr {$by0 - $y1 > $y0 - $by1 ? $by0 - $y1 : $y0 - $by1}]
            if {($dx > 0 ? $dx * $dx : 0.0) + ($dy > 0 ? $dy * $dy : 0.0) >= $limit} continue
            set pieces [list $activ]
            foreach id $owners {
                set cut [base [dict get $columns $id]]
                set pieces [concat {*}[lmap piece $pieces {subtract $piece $cut}]]
            }
            foreach piece $pieces {
                if {[gap $box $piece] < $gat_d - 1e-6} {return 0}
            }
        }
        return 1
    }

    # A forbid entry {level x} keeps every link of that level from running
    # across x, which must lie strictly inside the drawn link to block it.
    proc forbidden {level link forbid} {
        lassign $link x0 y0 x1 y1
        foreach entry $forbid {
            lassign $entry name x
            if {$name eq $level && $x > $x0 + 1e-6 && $x < $x1 - 1e-6} {return 1}
        }
        return 0
    }

    proc describe {var} {
        lassign $var kind input a b
        if {$kind eq "pad"} {return "pad of $input"}
        return "arc of $input from column [list $a] to column [list $b]"
    }

    # CONFLICTS
    # Values are swept left to right by the left edge of their hull, so that
    # only values that come near each other are compared shape by shape.
    proc conflicts {vars shapes domains gat_b} {
        set items {}
        set v 0
        foreach var $vars drawn $shapes domain $domains {
            foreach j $domain {
                set boxes [lmap shape [lindex $drawn $j] {lrange $shape 0 3}]
                lappend items [list [lindex $var 1] $v $j [hull $boxes] $boxes]
            }
            incr v
        }
        set items [lsort -real -index {3 0} $items]
        set limit [squared $gat_b]
        set conflicts [dict create]
        set count [llength $items]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $items $i] input v j hull boxes
            lassign $hull hx0 hy0 hx1 hy1
            set reach [expr {$hx1 + $gat_b}]
            for {set k [expr {$i + 1}]} {$k < $count} {incr k} {
                lassign [lindex $items $k] other w m near others
                lassign $near nx0 ny0 nx1 ny1
                if {$nx0 >= $reach} break
                if {$other eq $input} continue
                set dx [expr {$nx0 - $hx1 > $hx0 - $nx1 ? $nx0 - $hx1 : $hx0 - $nx1}]
                set dy [expr {$ny0 - $hy1 > $hy0 - $ny1 ? $ny0 - $hy1 : $hy0 - $ny1}]
                if {($dx > 0 ? $dx * $dx : 0.0) + ($dy > 0 ? $dy * $dy : 0.0) >= $limit} continue
                set hit 0
                foreach a $boxes {
                    lassign $a ax0 ay0 ax1 ay1
                    foreach b $others {
                        lassign $b bx0 by0 bx1 by1
                        set dx [expr {$bx0 - $ax1 > $ax0 - $bx1 ? $bx0 - $ax1 : $ax0 - $bx1}]
                        set dy [expr {$by0 - $ay1 > $ay0 - $by1 ? $by0 - $ay1 : $ay0 - $by1}]
                        if {($dx > 0 ? $dx * $dx : 0.0) + ($dy > 0 ? $dy * $dy : 0.0) < $limit} {
                            set hit 1
                            break
                        }
                    }
                    if {$hit} break
                }
                if {$hit} {
                    dict lappend conflicts $v,$j $w $m
                    dict lappend conflicts $w,$m $v $j
                }
            }
        }
        return $conflicts
    }

    # SEARCH
    # Backtracking with forward checking. The next variable is the one with
    # the fewest values left, the first in the fixed order among equals, and
    # its values are tried in the order given. An assigned variable's size is
    # set to a count that no domain reaches, so that the least size always
    # picks an open variable.
    proc solve {vars choices domains conflicts count} {
        variable nodes 0
        variable sizes {}
        variable masks {}
        variable picks {}
        variable widths {}
        variable conflict
        variable limit $count
        variable blocked -1
        set [namespace current]::vars $vars
        # the values of one variable that a value excludes, as a mask
        array unset conflict
        dict for {key pairs} $conflicts {
            set cuts [dict create]
            foreach {w k} $pairs {
                dict set cuts $w [expr {([dict exists $cuts $w] ? [dict get $cuts $w] : 0) | (1 << $k)}]
            }
            set conflict($key) $cuts
        }
        foreach domain $domains values $choices {
            set mask 0
            foreach j $domain {set mask [expr {$mask | (1 << $j)}]}
            lappend masks $mask
            lappend sizes [llength $domain]
            lappend widths [llength $values]
            lappend picks -1
        }
        if {[llength $vars] && ![search]} {
            error "no poly route: [describe [lindex $vars $blocked]] could not be placed, search ended after $nodes nodes"
        }
        return [lmap values $choices j $picks {lindex $values $j}]
    }

    proc search {} {
        variable nodes
        variable sizes
        variable masks
        variable picks
        variable widths
        variable conflict
        variable limit
        variable blocked
        variable done
        # the sort is stable, so the first of the fewest comes first
        set v [lindex [lsort -integer -indices $sizes] 0]
        set least [lindex $sizes $v]
        if {$least == $done} {return 1}
        lset sizes $v $done
        set mask [lindex $masks $v]
        for {set j 0} {$j < [lindex $widths $v]} {incr j} {
            if {!(($mask >> $j) & 1)} continue
            if {[incr nodes] > $limit} {
                variable vars
                set last [expr {$blocked >= 0 ? $blocked : $v}]
                error "no poly route: node limit $limit reached, [describe [lindex $vars $last]] could not be placed last"
            }
            lset picks $v $j
            set trail {}
            set wiped -1
            if {[info exists conflict($v,$j)]} {
                foreach {w cut} $conflict($v,$j) {
                    if {[lindex $picks $w] >= 0} continue
                    set old [lindex $masks $w]
                    set removed [expr {$old & $cut}]
                    if {!$removed} continue
                    set size [lindex $sizes $w]
                    lappend trail $w $old $size
                    lset masks $w [expr {$old & ~$cut}]
                    while {$removed} {
                        set removed [expr {$removed & ($removed - 1)}]
                        incr size -1
                    }
                    lset sizes $w $size
                    if {$size == 0} {
                        set wiped $w
                        break
                    }
                }
            }
            if {$wiped < 0} {
                if {[search]} {return 1}
            } else {
                set blocked $wiped
            }
            foreach {w old size} $trail {
                lset masks $w $old
                lset sizes $w $size
            }
            lset picks $v -1
        }
        lset sizes $v $least
        return 0
    }

    # SWEEP
    # An exhaustive search in a fixed order, left to right: each arc is
    # decided at its left column, and each pad at each of its candidate
    # columns in turn, placed there or left for a later one. A value taken
    # removes the values it conflicts with from the variables still open, as
    # in the search above. Every value conflicts only with values near it,
    # so the decisions still to come depend only on the values left to the
    # open variables near the present one and on which inputs have their
    # pad. A state that failed once is not searched again, which bounds the
    # search by the number of such states.
    variable failed
    variable events {}
    variable frontier {}
    variable pad_vars {}
    variable furthest 0

    proc sweep {vars choices domains conflicts places count} {
        variable nodes 0
        variable picks {}
        variable masks {}
        variable limit $count
        variable failed
        variable events {}
        variable frontier {}
        variable pad_vars {}
        variable furthest 0
        variable conflict
        set [namespace current]::vars $vars
        array unset failed
        array unset conflict
        dict for {key pairs} $conflicts {set conflict($key) $pairs}

        # decisions sorted by x, an arc before a pad at one x
        set keyed {}
        set v 0
        foreach var $vars domain $domains xs $places {
            lappend picks -1
            set mask 0
            foreach j $domain {set mask [expr {$mask | (1 << $j)}]}
            lappend masks $mask
            if {[lindex $var 0] eq "pad"} {
                lappend pad_vars $v
                foreach j $domain {lappend keyed [list [lindex $xs $j] 1 $v $j]}
            } else {
                lappend keyed [list [lindex $xs 0] 0 $v $domain]
            }
            incr v
        }
        set events [lsort -real -index 0 [lsort -integer -index 1 $keyed]]
        set count [llength $events]

        # first and last event of each variable
        set first [dict create]
        set last [dict create]
        set i 0
        foreach event $events {
            set v [lindex $event 2]
            if {![dict exists $first $v]} {dict set first $v $i}
            dict set last $v $i
            incr i
        }

        # Variables still open at event i whose values a decision before it
        # may have removed, a pad also by being passed over. Their values
        # left, with the pads placed, are all that the decisions from event
        # i on depend on.
        set since [dict create]
        foreach v $pad_vars {
            if {[dict exists $first $v]} {dict set since $v [dict get $first $v]}
        }
        dict for {key pairs} $conflicts {
            set v [lindex [split $key ,] 0]
            if {![dict exists $first $v]} continue
            foreach {w m} $pairs {
                if {![dict exists $since $w] || [dict get $first $v] < [dict get $since $w]} {
                    dict set since $w [dict get $first $v]
                }
            }
        }
        set frontier [lrepeat [expr {$count + 1}] {}]
        dict for {w from} $since {
            if {![dict exists $last $w]} continue
            for {set i [expr {$from + 1}]} {$i <= [dict get $last $w]} {incr i} {
                lset frontier $i [concat [lindex $frontier $i] $w]
            }
        }
        set frontier [lmap open $frontier {lsort -integer $open}]
        if {[lsearch -exact $masks 0] >= 0} {
            set var [lindex $vars [lsearch -exact $masks 0]]
            error "no poly route: [describe $var] could not be placed, sweep ended after 0 nodes"
        }
        if {![Sweep 0]} {
            set var [lindex $vars [lindex $events [expr {min($furthest, $count - 1)}] 2]]
            error "no poly route: [describe $var] could not be placed, sweep ended after $nodes nodes"
        }
        return [lmap values $choices j $picks {lindex $values $j}]
    }

    # Takes value j of variable v and removes what it excludes from the open
    # variables. Returns the trail to undo, or -1 after undoing it where an
    # open variable is left without values.
    proc Take {v j} {
        variable picks
        variable masks
        variable conflict
        lset picks $v $j
        set trail {}
        if {[info exists conflict($v,$j)]} {
            foreach {w m} $conflict($v,$j) {
                if {[lindex $picks $w] >= 0} continue
                set old [lindex $masks $w]
                if {!(($old >> $m) & 1)} continue
                lappend trail $w $old
                set new [expr {$old & ~(1 << $m)}]
                lset masks $w $new
                if {$new == 0} {
                    Undo $v $trail
                    return -1
                }
            }
        }
        return $trail
    }

    proc Undo {v trail} {
        variable picks
        variable masks
        for {set k [expr {[llength $trail] - 2}]} {$k >= 0} {incr k -2} {
            lset masks [lindex $trail $k] [lindex $trail [expr {$k + 1}]]
        }
        lset picks $v -1
    }

    proc Sweep {i} {
        variable events
        variable picks
        variable masks
        variable failed
        variable frontier
        variable pad_vars
        variable nodes
        variable limit
        variable furthest
        if {$i == [llength $events]} {return 1}
        if {$i > $furthest} {set furthest $i}
        set key $i
        foreach v [lindex $frontier $i] {
            append key , [expr {[lindex $picks $v] >= 0 ? "+" : [lindex $masks $v]}]
        }
        foreach v $pad_vars {append key [expr {[lindex $picks $v] < 0 ? "." : "+"}]}
        if {[info exists failed($key)]} {return 0}
        lassign [lindex $events $i] x pad v values
        set next [expr {$i + 1}]
        if {$pad} {
            # a pad already placed leaves its later candidates
            if {[lindex $picks $v] >= 0} {
                if {[Sweep $next]} {return 1}
                set failed($key) 1
                return 0
            }
            set values [list $values]
        }
        foreach j $values {
            if {!(([lindex $masks $v] >> $j) & 1)} continue
            if {[incr nodes] > $limit} {
                variable vars
                error "no poly route: sweep node limit $limit reached at [describe [lindex $vars $v]]"
            }
            set trail [Take $v $j]
            if {$trail eq "-1"} continue
            if {[Sweep $next]} {return 1}
            Undo $v $trail
        }
        # a pad may still go on a later candidate
        if {$pad} {
            set mask [lindex $masks $v]
            set rest [expr {$mask & ~(1 << $values)}]
            if {$rest} {
                lset masks $v $rest
                if {[Sweep $next]} {return 1}
                lset masks $v $mask
            }
        }
        set failed($key) 1
        return 0
    }
}
