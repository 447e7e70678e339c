package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout flsl.tcl]
source [file join $root layout route.tcl]

namespace eval route_test {
    variable gat_b [template::rule Gat.b]
    variable gat_d [template::rule Gat.d]

    # link levels of the generator by short name
    proc level {name} {
        return [concat [list $name] [dict get [flsl::levels] link_$name]]
    }

    proc levels {args} {
        return [lmap name $args {level $name}]
    }

    variable all [levels bottom low gaplow gap high top]

    # GEOMETRY OF A ROW
    # Groups {pattern fingers band} from left to right, placed as the
    # generator places a strip of 0.30 um devices with 0.13 um gates. Each
    # finger repeats the pattern, every other copy reversed, with its gates in
    # series and a contact at each end that it shares with the next finger.
    # Band n or p is one band, and np is a column through both. Returns the
    # columns and the Activ.
    proc row {groups} {
        set levels [flsl::levels]
        set to_contact [flsl::gate_to_contact 0.30 0.13]
        set to_gate [expr {0.13 + [template::rule Gat.b]}]
        set cap [template::rule Gat.c]
        set n [dict get $levels n_base]
        set p [dict get $levels p_base]
        set columns {}
        set activ {}
        set x 0.5
        set index 0
        foreach group $groups {
            lassign $group pattern fingers band
            switch -- $band {
                n {set y0 [expr {$n - $cap}]; set y1 [expr {$n + 0.30 + $cap}]}
                p {set y0 [expr {$p - $cap}]; set y1 [expr {$p + 0.30 + $cap}]}
                np {set y0 [expr {$n - $cap}]; set y1 [expr {$p + 0.30 + $cap}]}
            }
            set first $x
            set column 0
            for {set finger 0} {$finger < $fingers} {incr finger} {
                set gates [expr {$finger % 2 ? [lreverse $pattern] : $pattern}]
                set x [expr {$x + $to_contact}]
                set k 0
                foreach input $gates {
                    if {$k > 0} {set x [expr {$x + $to_gate}]}
                    lappend columns [list $input [list $index $column] [grid $x] 0.065 [grid $y0] [grid $y1]]
                    incr column
                    incr k
                }
                set x [expr {$x + $to_contact}]
            }
            foreach band_base [list $n $p] name {n p} {
                if {[string first $name $band] < 0} continue
                lappend activ [list activ [grid [expr {$first - 0.15}]] $band_base \
                    [grid [expr {$x + 0.15}]] [grid [expr {$band_base + 0.30}]] {}]
            }
            set x [expr {$x + 0.51}]
            incr index
        }
        return [list $columns $activ]
    }

    proc grid {x} {
        return [format %.3f [flsl::on_grid $x]]
    }

    # tie Activ along both rails of a row
    proc ties {width} {
        set half [expr {$template::tap_height / 2.0}]
        set top $template::row_height
        return [list [list activ 0 -$half $width $half {}] [list activ 0 [expr {$top - $half}] $width [expr {$top + $half}] {}]]
    }

    # every column of an input is a pad candidate, left to right
    proc all_pads {columns} {
        set pads [dict create]
        foreach column [lsort -real -index 2 $columns] {
            dict lappend pads [lindex $column 0] [lindex $column 1]
        }
        return $pads
    }

    # INDEPENDENT CHECK
    # Draws the result as rectangles {input kind x0 y0 x1 y1} and lists what
    # breaks Gat.b between inputs and foreign poly, Gat.d between new poly and
    # Activ, or leaves a column unjoined.
    proc drawn {result columns levels {pad {2.79 3.09}}} {
        set named [dict create]
        foreach entry $levels {dict set named [lindex $entry 0] [lrange $entry 1 2]}
        set shapes {}
        dict for {input routed} $result {
            foreach link [dict get $routed links] {
                lassign $link level x0 x1
                lassign [dict get $named $level] y0 y1
                lappend shapes [list $input link [expr {$x0 - 0.065}] $y0 [expr {$x1 + 0.065}] $y1]
            }
            dict for {id extent} [dict get $routed extents] {
                set column [lsearch -inline -index 1 -exact $columns $id]
                lassign $column - - x half b0 b1
                lassign $extent y0 y1
                lappend shapes [list $input column [expr {$x - $half}] $y0 [expr {$x + $half}] $y1]
                if {$y0 < $b0} {lappend shapes [list $input extension [expr {$x - $half}] $y0 [expr {$x + $half}] $b0]}
                if {$y1 > $b1} {lappend shapes [list $input extension [expr {$x - $half}] $b1 [expr {$x + $half}] $y1]}
                if {$y0 > $b0 + 1e-9 || $y1 < $b1 - 1e-9} {lappend shapes [list $input shrunk $x $y0 $x $y1]}
            }
            set column [lsearch -inline -index 1 -exact $columns [dict get $routed pad]]
            set x [lindex $column 2]
            lappend shapes [list $input pad [expr {$x - 0.15}] [lindex $pad 0] [expr {$x + 0.15}] [lindex $pad 1]]
        }
        return $shapes
    }

    proc distance {a b} {
        lassign $a - - ax0 ay0 ax1 ay1
        lassign $b - - bx0 by0 bx1 by1
        set dx [expr {max(0.0, $bx0 - $ax1, $ax0 - $bx1)}]
        set dy [expr {max(0.0, $by0 - $ay1, $ay0 - $by1)}]
        return [expr {sqrt($dx * $dx + $dy * $dy)}]
    }

    proc problems {shapes obstacles} {
        variable gat_b
        variable gat_d
        set found {}
        set poly [lsearch -all -inline -index 1 -not -regexp $shapes {^(extension|shrunk)$}]
        foreach obstacle $obstacles {
            lassign $obstacle layer x0 y0 x1 y1 net
            if {$layer eq "poly"} {lappend poly [list $net foreign $x0 $y0 $x1 $y1]}
        }
        set count [llength $poly]
        for {set i 0} {$i < $count} {incr i} {
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                set a [lindex $poly $i]
                set b [lindex $poly $j]
                if {[lindex $a 0] eq [lindex $b 0]} continue
                if {[distance $a $b] < $gat_b - 1e-6} {lappend found "Gat.b [format %.3f [distance $a $b]]: $a | $b"}
            }
        }
        foreach shape [lsearch -all -inline -index 1 -regexp $shapes {^(link|pad|extension)$}] {
            foreach obstacle $obstacles {
                lassign $obstacle layer x0 y0 x1 y1
                if {$layer ne "activ"} continue
                set activ [list - activ $x0 $y0 $x1 $y1]
                if {[distance $shape $activ] < $gat_d - 1e-6} {lappend found "Gat.d [format %.3f [distance $shape $activ]]: $shape | $activ"}
            }
        }
        foreach shape [lsearch -all -inline -index 1 -exact $shapes shrunk] {
            lappend found "column smaller than its base: $shape"
        }
        return [concat $found [unjoined $shapes]]
    }

    # Columns of an input that reach neither its pad nor, through links and
    # columns that touch, a column that does.
    proc unjoined {shapes} {
        set found {}
        foreach input [lsort -unique [lmap shape $shapes {lindex $shape 0}]] {
            set own [lsearch -all -inline -index 1 -regexp [lsearch -all -inline -index 0 -exact $shapes $input] {^(link|column|pad)$}]
            set reached [lsearch -all -index 1 -exact $own pad]
            set grew 1
            while {$grew} {
                set grew 0
                for {set i 0} {$i < [llength $own]} {incr i} {
                    if {$i in $reached} continue
                    foreach k $reached {
                        if {[distance [lindex $own $i] [lindex $own $k]] == 0} {
                            lappend reached $i
                            set grew 1
                            break
                        }
                    }
                }
            }
            for {set i 0} {$i < [llength $own]} {incr i} {
                if {$i ni $reached} {lappend found "unjoined: [lindex $own $i]"}
            }
        }
        return $found
    }

    # Sides of the band below or above y, of the links of an input that run
    # across a column of another input.
    proc crossing_sides {result columns levels y} {
        set named [dict create]
        foreach entry $levels {dict set named [lindex $entry 0] [lrange $entry 1 2]}
        set sides {}
        dict for {input routed} $result {
            set found {}
            foreach link [dict get $routed links] {
                lassign $link level x0 x1
                foreach column $columns {
                    if {[lindex $column 0] ne $input && [lindex $column 2] > $x0 && [lindex $column 2] < $x1} {
                        lappend found [expr {[lindex [dict get $named $level] 0] > $y ? "above" : "below"}]
                    }
                }
            }
            lappend sides $input [lsort -unique $found]
        }
        return $sides
    }

    # Columns, Activ and ties of a row of groups, with every column a pad candidate.
    proc case {groups} {
        lassign [row $groups] columns activ
        set width [expr {[tcl::mathfunc::max {*}[lmap column $columns {lindex $column 2}]] + 0.5}]
        return [list $columns [all_pads $columns] [concat $activ [ties $width]]]
    }
}

# DEFAULTS
test route-1.1 {default spacings and pad are the kit's rules and the generator's pad} -body {
    list [expr {[dict get $flsl::route::defaults gat_b] == [template::rule Gat.b]}] \
        [expr {[dict get $flsl::route::defaults gat_d] == [template::rule Gat.d]}] \
        [expr {[dict get $flsl::route::defaults pad] eq [dict get [flsl::levels] pad_poly]}]
} -result {1 1 1}

# INTERLEAVED INPUTS
# A B B A A B B A: the arcs of A that run across B's columns and those of B
# that run across A's would cross each other on one side of the band.
test route-2.1 {two interleaved inputs in the N band cross the other's columns from opposite sides} -body {
    lassign [route_test::case {{{A B} 4 n}}] columns pads obstacles
    set result [flsl::route::links $columns $route_test::all $pads $obstacles]
    list [route_test::crossing_sides $result $columns $route_test::all 1.2] \
        [route_test::problems [route_test::drawn $result $columns $route_test::all] $obstacles]
} -result {{A below B above} {}}

test route-2.2 {two interleaved inputs in the N band, links and pads} -body {
    lassign [route_test::case {{{A B} 4 n}}] columns pads obstacles
    set result [flsl::route::links $columns $route_test::all $pads $obstacles]
    dict map {input routed} $result {dict remove $routed extents}
} -result {A {links {{bottom 0.755 3.525}} pad {0 0}} B {links {{low 1.065 1.575} {gap 1.575 2.705} {low 2.705 3.215}} pad {0 2}}}

test route-2.3 {extents of the interleaved inputs hold their bases, links and pads} -body {
    lassign [route_test::case {{{A B} 4 n}}] columns pads obstacles
    dict get [flsl::route::links $columns $route_test::all $pads $obstacles] B extents
} -result {{0 1} {0.53 1.535} {0 2} {0.53 3.09} {0 5} {0.53 1.845} {0 6} {0.53 1.535}}

test route-2.4 {three inputs a b c c b a a b c c b a in the P band, two levels above and four below} -body {
    set levels [route_test::levels high top gap gaplow low bottom]
    lassign [route_test::case {{{a b c} 4 p}}] columns pads obstacles
    set result [flsl::route::links $columns $levels $pads $obstacles]
    list [dict keys $result] [route_test::problems [route_test::drawn $result $columns $levels] $obstacles]
} -result {{a b c} {}}

test route-2.5 {the route does not depend on the order of the column entries} -body {
    set levels [route_test::levels high top gap gaplow low bottom]
    lassign [route_test::case {{{a b c} 4 p}}] columns pads obstacles
    set forward [flsl::route::links $columns $levels $pads $obstacles]
    set backward [flsl::route::links [lreverse $columns] $levels $pads $obstacles]
    lmap input {a b c} {
        expr {[dict get $forward $input links] eq [dict get $backward $input links]
            && [dict get $forward $input pad] eq [dict get $backward $input pad]}
    }
} -result {1 1 1}

test route-2.6 {the independent check finds a link moved onto the level of another input} -body {
    lassign [route_test::case {{{A B} 4 n}}] columns pads obstacles
    set result [flsl::route::links $columns $route_test::all $pads $obstacles]
    dict set result B links {{low 1.065 1.575} {bottom 1.575 2.705} {low 2.705 3.215}}
    dict set result B extents {0 2} {0.22 3.09}
    dict set result B extents {0 5} {0.22 1.845}
    lmap problem [route_test::problems [route_test::drawn $result $columns $route_test::all] $obstacles] {
        list [lindex $problem 0] {*}[regexp -all -inline {[AB] [a-z]+} $problem]
    }
} -result {{Gat.b {A link} {B link}} {Gat.b {A link} {B column}} {Gat.b {A link} {B column}} {Gat.b {A column} {B link}} {Gat.b {A column} {B link}}}

# NO ROUTE
test route-3.1 {a column of another input across every level leaves an arc no level} -body {
    set columns {{A a0 0.5 0.065 0.875 1.535} {B b0 1.0 0.065 0.0 3.78} {A a1 1.5 0.065 0.875 1.535}}
    flsl::route::links $columns $route_test::all {A a0 B b0} {}
} -returnCodes error -result {no poly route: arc of A from column a0 to column a1 clears no level}

test route-3.2 {interleaved inputs with one level between them find no route} -body {
    lassign [route_test::case {{{A B} 2 n}}] columns pads obstacles
    flsl::route::links $columns [route_test::levels bottom] $pads $obstacles
} -returnCodes error -result {no poly route: arc of B from column {0 1} to column {0 2} could not be placed, search ended after 1 nodes}

test route-3.3 {a foreign poly line between two columns blocks every level} -body {
    set columns {{A a0 0.5 0.065 0.875 1.535} {A a1 1.5 0.065 0.875 1.535}}
    flsl::route::links $columns $route_test::all {A a0} {{poly 0.92 -0.2 1.08 4.0 N_HD}}
} -returnCodes error -result {no poly route: arc of A from column a0 to column a1 clears no level}

test route-3.4 {poly of the input's own net is no obstacle} -body {
    set columns {{A a0 0.5 0.065 0.875 1.535} {A a1 1.5 0.065 0.875 1.535}}
    dict get [flsl::route::links $columns $route_test::all {A a0} {{poly 0.92 -0.2 1.08 4.0 A}}] A links
} -result {{bottom 0.5 1.5}}

test route-3.5 {a pad that no candidate can take} -body {
    set columns {{A a0 0.5 0.065 0.875 1.535} {B b0 0.8 0.065 2.5 3.3}}
    flsl::route::links $columns {} {A a0 B b0} {}
} -returnCodes error -result {no poly route: pad of A clears no candidate}

# NODE LIMIT
test route-4.1 {the three-input case takes 20 nodes for 12 variables} -body {
    set levels [route_test::levels high top gap gaplow low bottom]
    lassign [route_test::case {{{a b c} 4 p}}] columns pads obstacles
    flsl::route::links $columns $levels $pads $obstacles
    list [llength $flsl::route::vars] $flsl::route::nodes
} -result {12 20}

test route-4.2 {the three-input case within exactly its node count} -body {
    set levels [route_test::levels high top gap gaplow low bottom]
    lassign [route_test::case {{{a b c} 4 p}}] columns pads obstacles
    flsl::route::links $columns $levels $pads $obstacles
    set used $flsl::route::nodes
    dict keys [flsl::route::links $columns $levels $pads $obstacles [list limit $used]]
} -result {a b c}

test route-4.3 {the three-input case with one node fewer} -body {
    set levels [route_test::levels high top gap gaplow low bottom]
    lassign [route_test::case {{{a b c} 4 p}}] columns pads obstacles
    flsl::route::links $columns $levels $pads $obstacles
    set used $flsl::route::nodes
    flsl::route::links $columns $levels $pads $obstacles [list limit [expr {$used - 1}]]
} -returnCodes error -result {no poly route: node limit 19 reached, arc of c from column {0 8} to column {0 9} could not be placed last}

# LINK SPACING
# The columns of A come down from above to their link at 0.84, those of B up
# from below to their link at 0.53 + shift, so only the two links and the
# columns that reach them meet, all drawn by the router. Any other choice of
# the two levels crosses a column.
namespace eval route_test {
    proc stacked {shift} {
        set columns {{A a0 0.5 0.065 1.2 1.5} {A a1 1.5 0.065 1.2 1.5} {B b0 0.0 0.065 0.0 0.2} {B b1 2.0 0.065 0.0 0.2}}
        set levels [list {up 0.84 0.97} [list low [expr {0.53 + $shift}] [expr {0.66 + $shift}]]]
        return [flsl::route::links $columns $levels {A a0 B b0} {}]
    }

    # The link of A ends at 1.565, and B's column b0 starts at 1.745 - shift
    # and runs past the level.
    proc beside {shift} {
        set xb [expr {1.81 - $shift}]
        set columns [list {A a0 0.5 0.065 0.875 1.535} {A a1 1.5 0.065 0.875 1.535} \
            [list B b0 $xb 0.065 0.875 1.535] [list B b1 [expr {$xb + 1.0}] 0.065 0.875 1.535]]
        return [flsl::route::links $columns {{middle 1.0 1.13}} {A a0 B b1} {}]
    }
}

test route-5.1 {links of two inputs one above the other exactly Gat.b apart} -body {
    lmap {input routed} [route_test::stacked 0.0] {dict get $routed links}
} -result {{{up 0.5 1.5}} {{low 0.0 2.0}}}

test route-5.2 {links of two inputs one above the other 0.005 um under Gat.b} -body {
    route_test::stacked 0.005
} -returnCodes error -result {no poly route: arc of A from column a0 to column a1 could not be placed, search ended after 4 nodes}

test route-5.3 {a link end exactly Gat.b from a column of another input} -body {
    lmap {input routed} [route_test::beside 0.0] {dict get $routed links}
} -result {{{middle 0.5 1.5}} {{middle 1.81 2.81}}}

test route-5.4 {a link end 0.005 um under Gat.b from a column of another input} -body {
    route_test::beside 0.005
} -returnCodes error -result {no poly route: arc of A from column a0 to column a1 clears no level}

# PADS
# With one level a side, A must run below and B above, so a pad of A under
# B's arc from column {0 2} to {0 5} would cross it.
test route-6.1 {the only free pad candidate listed second} -body {
    lassign [route_test::case {{{A B} 4 n}}] columns pads obstacles
    set result [flsl::route::links $columns [route_test::levels gap bottom] {A {{0 3} {0 0}} B {{0 5}}} $obstacles]
    list [dict get $result A pad] [route_test::problems [route_test::drawn $result $columns [route_test::levels gap bottom]] $obstacles]
} -result {{0 0} {}}

test route-6.2 {the only free pad candidate listed first} -body {
    lassign [route_test::case {{{A B} 4 n}}] columns pads obstacles
    set result [flsl::route::links $columns [route_test::levels gap bottom] {A {{0 0} {0 3}} B {{0 5}}} $obstacles]
    dict get $result A pad
} -result {0 0}

test route-6.3 {no free pad candidate} -body {
    lassign [route_test::case {{{A B} 4 n}}] columns pads obstacles
    flsl::route::links $columns [route_test::levels gap bottom] {A {{0 3} {0 4}} B {{0 5}}} $obstacles
} -returnCodes error -result {no poly route: arc of A from column {0 4} to column {0 7} could not be placed, search ended after 3 nodes}

# PAD SPACING
# A has a column at x = 0.5 and one at 3.0 um, B one column a given gap
# right of A's first.
namespace eval route_test {
    proc spaced {space gap {order {}}} {
        set columns [list {A a0 0.5 0.065 0.875 1.535} {A a1 3.0 0.065 0.875 1.535} \
            [list B b0 [expr {0.5 + $gap}] 0.065 0.875 1.535]]
        set pads [dict create A {a0 a1} B b0]
        if {$order eq "reversed"} {set pads [dict create B b0 A {a1 a0}]}
        set result [flsl::route::links $columns [levels bottom gap] $pads {} [dict create pad_space $space]]
        return [list [dict get $result A pad] [dict get $result B pad]]
    }
}

test route-6.4 {pads of two inputs exactly the pad spacing apart} -body {
    route_test::spaced 0.96 0.96
} -result {a0 b0}

test route-6.5 {pads of two inputs 0.005 um closer than the pad spacing} -body {
    route_test::spaced 0.96 0.955
} -result {a1 b0}

test route-6.6 {the same pads with the inputs and candidates given in the other order} -body {
    list [route_test::spaced 0.96 0.96 reversed] [route_test::spaced 0.96 0.955 reversed]
} -result {{a1 b0} {a1 b0}}

test route-6.7 {no pad spacing} -body {
    route_test::spaced 0 0.5
} -result {a0 b0}

test route-6.8 {a negative pad spacing} -body {
    route_test::spaced -0.1 0.96
} -returnCodes error -result {option pad_space must not be negative}

# PIN ARCS AND METAL1 ON THE PIN TRACK
# B's first column reaches above the only level, so A's two columns on
# either side of it can be joined only through their pads and the pin track.
# B's pad goes on its second column, 1.5 um right of A's last.
namespace eval route_test {
    proc interleaved {options} {
        set columns {{A a0 0.5 0.065 0.875 1.535} {B b0 1.5 0.065 0.875 3.6} {A a1 2.5 0.065 0.875 1.535} {B b1 4.0 0.065 0.875 1.535}}
        return [flsl::route::links $columns [levels top] {A {a0 a1} B {b0 b1}} {} $options]
    }
}

test route-6.9 {without pin arcs the interleaved case finds no route} -body {
    route_test::interleaved {}
} -returnCodes error -match glob -result {no poly route: *}

test route-6.10 {with pin arcs A is joined by pads on both columns} -body {
    set result [route_test::interleaved {pin_arcs 1}]
    list [dict get $result A links] [dict get $result A extents] [dict get $result B pad]
} -result {{{pin 0.5 2.5}} {a0 {0.875 3.09} a1 {0.875 3.09}} b1}

test route-6.11 {a pin arc keeps half the pad spacing from the other input's pad, and 0.005 um more fails} -body {
    list [catch {route_test::interleaved {pin_arcs 1 pad_space 1.5}}] [catch {route_test::interleaved {pin_arcs 1 pad_space 1.505}}]
} -result {0 1}

test route-6.12 {a pad exactly M1.b from another net's Metal1 on the pin track} -body {
    set columns {{A a0 0.5 0.065 0.875 1.535} {A a1 1.5 0.065 0.875 1.535}}
    set obstacles [list {metal 0.81 2.835 0.97 3.78 VDD}]
    dict get [flsl::route::links $columns [route_test::levels gap] {A {a0 a1}} $obstacles] A pad
} -result {a0}

test route-6.13 {the same Metal1 0.005 um closer takes the other pad} -body {
    set columns {{A a0 0.5 0.065 0.875 1.535} {A a1 1.5 0.065 0.875 1.535}}
    set obstacles [list {metal 0.805 2.835 0.965 3.78 VDD}]
    dict get [flsl::route::links $columns [route_test::levels gap] {A {a0 a1}} $obstacles] A pad
} -result {a1}

test route-6.14 {Metal1 of the input's own net is no obstacle} -body {
    set columns {{A a0 0.5 0.065 0.875 1.535} {A a1 1.5 0.065 0.875 1.535}}
    set obstacles [list {metal 0.5 2.835 0.9 3.045 A}]
    dict get [flsl::route::links $columns [route_test::levels gap] {A {a0 a1}} $obstacles] A pad
} -result {a0}

test route-6.15 {a pin arc option that is not 0 or 1} -body {
    route_test::interleaved {pin_arcs yes}
} -returnCodes error -result {option pin_arcs must be 0 or 1, not "yes"}

# LEVEL ORDER BY NESTING
# With ranks, an arc over the columns of k other inputs tries the levels k
# steps out first.
namespace eval route_test {
    # A joins a0 and a1 with nothing between, and a1 and a2 over B's column,
    # whose pad keeps A's second arc off the level high.
    proc nested {options} {
        set columns {{A a0 0.5 0.065 0.875 1.535} {A a1 1.5 0.065 0.875 1.535} {B b0 2.5 0.065 0.875 1.535}
            {A a2 3.5 0.065 0.875 1.535}}
        set result [flsl::route::links $columns [levels top high gap] {A a0 B b0} {} $options]
        return [dict get $result A links]
    }
}

test route-6.16 {an arc over no other input takes the innermost level first} -body {
    route_test::nested {ranks {gap 0 high 1 top 2}}
} -result {{gap 0.5 1.5} {top 1.5 3.5}}

test route-6.17 {the same columns without ranks take the levels in the order given} -body {
    route_test::nested {}
} -result {{top 0.5 3.5}}

test route-6.18 {ranks that name no level} -body {
    route_test::nested {ranks {gap 0 middle 1}}
} -returnCodes error -result {option ranks names no link level middle}

test route-6.19 {a rank that is no count} -body {
    route_test::nested {ranks {gap 0 high one}}
} -returnCodes error -result {rank of level high must be a count, not "one"}

# LEVEL CHOICE AND FORBIDDEN ZONES
namespace eval route_test {
    proc single {levels {options {}}} {
        set columns {{A a0 0.5 0.065 0.875 1.535} {A a1 1.5 0.065 0.875 1.535}}
        return [dict get [flsl::route::links $columns [levels {*}$levels] {A a0} {} $options] A links]
    }
}

test route-7.1 {the first level given is taken} -body {
    list [route_test::single {gap bottom}] [route_test::single {bottom gap}]
} -result {{{gap 0.5 1.5}} {{bottom 0.5 1.5}}}

test route-7.2 {a forbidden crossing of the only level above takes the level below} -body {
    route_test::single {gap bottom} {forbid {{gap 1.0}}}
} -result {{bottom 0.5 1.5}}

test route-7.3 {a forbidden x on the drawn end of the link does not block it} -body {
    route_test::single {gap bottom} {forbid {{gap 1.565} {gap 0.435}}}
} -result {{gap 0.5 1.5}}

test route-7.4 {a forbidden x 0.005 um inside the drawn end blocks it} -body {
    route_test::single {gap bottom} {forbid {{gap 1.56}}}
} -result {{bottom 0.5 1.5}}

test route-7.5 {forbidding both levels leaves no route} -body {
    route_test::single {gap bottom} {forbid {{gap 1.0} {bottom 1.0}}}
} -returnCodes error -result {no poly route: arc of A from column a0 to column a1 clears no level}

test route-7.6 {links of one input at one level are drawn as one} -body {
    set columns {{A a2 2.5 0.065 0.875 1.535} {A a0 0.5 0.065 0.875 1.535} {A a1 1.5 0.065 0.875 1.535}}
    flsl::route::links $columns [route_test::levels bottom] {A a1} {}
} -result {A {links {{bottom 0.5 2.5}} extents {a0 {0.22 1.535} a1 {0.22 3.09} a2 {0.22 1.535}} pad a1}}

test route-7.7 {a pad range given as an option} -body {
    flsl::route::links {{A a0 0.5 0.065 0.875 1.535}} {} {A a0} {} {pad {0.0 0.3}}
} -result {A {links {} extents {a0 {0.0 1.535}} pad a0}}

# ACTIV
# The N band Activ runs from 1.055 to 1.355 under both columns.
namespace eval route_test {
    proc over_activ {y0 y1} {
        set columns {{A a0 0.5 0.065 0.875 1.535} {A a1 1.5 0.065 0.875 1.535}}
        set obstacles {{activ 0.35 1.055 1.65 1.355 {}}}
        return [dict get [flsl::route::links $columns [list [list near $y0 $y1] [level bottom]] {A a0} $obstacles] A links]
    }
}

test route-8.1 {a link exactly Gat.d above the Activ} -body {
    route_test::over_activ 1.425 1.555
} -result {{near 0.5 1.5}}

test route-8.2 {a link 0.005 um under Gat.d above the Activ} -body {
    route_test::over_activ 1.42 1.55
} -result {{bottom 0.5 1.5}}

test route-8.3 {a link across the Activ} -body {
    route_test::over_activ 1.15 1.28
} -result {{bottom 0.5 1.5}}

test route-8.4 {a column extension to the pad exactly Gat.d beside Activ} -body {
    set columns {{A a0 0.5 0.065 0.875 1.535}}
    dict get [flsl::route::links $columns {} {A a0} {{activ 0.635 2.0 1.0 2.3 {}}}] A extents
} -result {a0 {0.875 3.09}}

test route-8.5 {a column extension to the pad 0.005 um under Gat.d beside Activ} -body {
    set columns {{A a0 0.5 0.065 0.875 1.535}}
    flsl::route::links $columns {} {A a0} {{activ 0.63 2.0 1.0 2.3 {}}}
} -returnCodes error -result {no poly route: pad of A clears no candidate}

test route-8.6 {Activ that only a column's own base crosses is not judged} -body {
    set columns {{A a0 0.5 0.065 0.875 1.535} {A a1 1.5 0.065 0.875 1.535}}
    set obstacles {{activ 0.45 1.055 0.55 1.355 {}}}
    dict get [flsl::route::links $columns [list {near 1.38 1.51} [route_test::level bottom]] {A a0} $obstacles] A links
} -result {{near 0.5 1.5}}

test route-8.7 {the same Activ moved off the column blocks the level} -body {
    set columns {{A a0 0.5 0.065 0.875 1.535} {A a1 1.5 0.065 0.875 1.535}}
    set obstacles {{activ 0.95 1.055 1.05 1.355 {}}}
    dict get [flsl::route::links $columns [list {near 1.38 1.51} [route_test::level bottom]] {A a0} $obstacles] A links
} -result {{bottom 0.5 1.5}}

# SEARCH ORDER
# The columns of A come down from above to their level, those of B up from
# below, so the arcs of A and B cannot take one level. An Activ island beside
# B's column at x = 1.5 keeps B off the up level. A prefers the low level, so
# taking A first would need a step back, and five variables take exactly
# five nodes only if B's arcs, with one level left each, come first. B's
# first column lies right of A's in the first case and left of it in the
# second.
namespace eval route_test {
    proc fewest {b0} {
        set columns [list {A a0 0.0 0.065 1.2 1.5} {A a1 2.0 0.065 1.2 1.5} \
            [list B b0 $b0 0.065 0.0 0.2] {B b1 1.5 0.065 0.0 0.2} {B b2 2.5 0.065 0.0 0.2}]
        set levels {{low 0.53 0.66} {up 0.84 0.97}}
        set result [flsl::route::links $columns $levels {A a0 B b2} {{activ 1.3 0.74 1.4 0.76 {}}}]
        return [list [dict get $result A links] [dict get $result B links] $flsl::route::nodes]
    }
}

test route-9.1 {the arcs with fewer levels left are placed first, though they start right of the other} -body {
    route_test::fewest 0.5
} -result {{{up 0.0 2.0}} {{low 0.5 2.5}} 5}

test route-9.2 {the arcs with fewer levels left are placed first, starting left of the other} -body {
    route_test::fewest -0.4
} -result {{{up 0.0 2.0}} {{low -0.4 2.5}} 5}

# GARBLED INPUT
test route-10.1 {a column with a non-numeric x} -body {
    flsl::route::links {{A a0 0.5 0.065 0.875 1.535} {A a1 1,5 0.065 0.875 1.535}} $route_test::all {A a0} {}
} -returnCodes error -result {column a1 of A: x "1,5" is not a number}

test route-10.2 {a column with a field missing} -body {
    flsl::route::links {{A a0 0.5 0.065 0.875 1.535} {A a1 1.5 0.875 1.535}} $route_test::all {A a0} {}
} -returnCodes error -result {column entry must read {input id x half y0 y1}, not "A a1 1.5 0.875 1.535"}

test route-10.3 {an input with no pad candidate} -body {
    flsl::route::links {{A a0 0.5 0.065 0.875 1.535} {B b0 1.5 0.065 0.875 1.535}} $route_test::all {A a0} {}
} -returnCodes error -result {input B has no pad candidate}

test route-10.4 {an input with an empty candidate list} -body {
    flsl::route::links {{A a0 0.5 0.065 0.875 1.535}} $route_test::all {A {}} {}
} -returnCodes error -result {input A has no pad candidate}

test route-10.5 {a pad candidate of another input} -body {
    flsl::route::links {{A a0 0.5 0.065 0.875 1.535} {B b0 1.5 0.065 0.875 1.535}} $route_test::all {A b0 B b0} {}
} -returnCodes error -result {pad candidate b0 of A is no column of A}

test route-10.6 {a column id given twice} -body {
    flsl::route::links {{A a0 0.5 0.065 0.875 1.535} {B a0 1.5 0.065 0.875 1.535}} $route_test::all {A a0} {}
} -returnCodes error -result {column a0 is given twice}

test route-10.7 {an unknown option} -body {
    flsl::route::links {{A a0 0.5 0.065 0.875 1.535}} $route_test::all {A a0} {} {gat_c 0.18}
} -returnCodes error -result {unknown option gat_c, expected one of gat_b, gat_d, pad, limit, forbid, pad_space, pin_arcs, m1_b, ranks, search, sweep}

test route-10.8 {a node limit that is no count} -body {
    flsl::route::links {{A a0 0.5 0.065 0.875 1.535}} $route_test::all {A a0} {} {limit 1e3}
} -returnCodes error -result {option limit must be a positive count, not "1e3"}

test route-10.9 {a forbid entry at an unknown level} -body {
    flsl::route::links {{A a0 0.5 0.065 0.875 1.535}} $route_test::all {A a0} {} {forbid {{middle 1.0}}}
} -returnCodes error -result {forbid entry "middle 1.0" names no link level}

test route-10.10 {an obstacle on an unknown layer} -body {
    flsl::route::links {{A a0 0.5 0.065 0.875 1.535}} $route_test::all {A a0} {{metal1 0 0 1 1 VSS}}
} -returnCodes error -result {obstacle layer must be poly, activ or metal, not metal1}

test route-10.11 {a level that runs downwards} -body {
    flsl::route::links {{A a0 0.5 0.065 0.875 1.535}} {{low 0.66 0.53}} {A a0} {}
} -returnCodes error -result {level low must run upwards, not "low 0.66 0.53"}

test route-10.12 {pads that are no dict} -body {
    flsl::route::links {{A a0 0.5 0.065 0.875 1.535}} $route_test::all {A} {}
} -returnCodes error -result {pads must be a dict, not "A"}

test route-10.13 {pads for an input without columns} -body {
    flsl::route::links {{A a0 0.5 0.065 0.875 1.535}} $route_test::all {A a0 C c0} {}
} -returnCodes error -result {pads name C, which has no column}

test route-10.14 {a pad candidate listed twice} -body {
    flsl::route::links {{A a0 0.5 0.065 0.875 1.535}} $route_test::all {A {a0 a0}} {}
} -returnCodes error -result {pad candidates of A name a column twice}

test route-10.15 {no columns} -body {
    flsl::route::links {} $route_test::all {} {}
} -returnCodes error -result {no columns to join}

test route-10.16 {a column with an infinite half width} -body {
    flsl::route::links {{A a0 0.5 Inf 0.875 1.535}} $route_test::all {A a0} {}
} -returnCodes error -result {column a0 of A: half "Inf" is not a number}

# SIZE
# A two-input row in the group order of the nand2 plan, with its headers and
# footers drawn as ten fingers each, has 84 columns, 21 for each input.
test route-11.1 {a nand2 row with ten-finger headers and footers routes within a second} -body {
    lassign [route_test::case {{{A B} 1 np} {{A_N B_N} 10 p} {{A_N B_N} 10 n} {{B_N A_N} 1 np} {{B A} 10 n} {{A B} 10 p}}] columns pads obstacles
    set start [clock milliseconds]
    set result [flsl::route::links $columns $route_test::all $pads $obstacles]
    set elapsed [expr {[clock milliseconds] - $start}]
    list [llength $columns] [expr {$elapsed < 1000 ? "in time" : "$elapsed ms"}] \
        [route_test::problems [route_test::drawn $result $columns $route_test::all] $obstacles]
} -result {84 {in time} {}}

# SWEEP
namespace eval route_test {

    # a b c c b a through both bands, then a b c c b a in the P band at the
    # given pitch, with the space between the groups holding crossings, so
    # that no link above the P band may run across its middle. Returns the
    # columns, pads, Activ and ties, the forbid entries and the x of the
    # last column.
    proc zone_case {pitch} {
        set columns {}
        set x 0.8
        foreach input {a b c c b a} k {0 1 2 3 4 5} {
            lappend columns [list $input [list 0 $k] [grid $x] 0.065 0.875 2.555]
            set x [expr {$x + $pitch}]
        }
        set middle [grid [expr {$x - $pitch / 2.0 + 0.3}]]
        set x [expr {$x + 0.6}]
        foreach input {a b c c b a} k {0 1 2 3 4 5} {
            lappend columns [list $input [list 1 $k] [grid $x] 0.065 1.895 2.555]
            set x [expr {$x + $pitch}]
        }
        set last [grid [expr {$x - $pitch}]]
        set activ [list [list activ 0.5 1.055 [grid [expr {$middle - 0.4}]] 1.355 {}] \
            [list activ 0.5 2.075 [grid [expr {$last + 0.3}]] 2.375 {}]]
        set forbid [lmap level {high over top} {list $level $middle}]
        return [list $columns [all_pads $columns] [concat $activ [ties [expr {$last + 1.0}]]] $forbid $last]
    }

    variable seven [levels bottom low gaplow gap high over top]

    # The case with a tail of one input 0.6 um right of the last column,
    # which is then that input's only pad candidate.
    proc with_tail {case input} {
        lassign $case columns pads obstacles forbid last
        lappend columns [list $input {2 0} [grid [expr {$last + 0.6}]] 0.065 2.79 3.09]
        dict set pads $input {{2 0}}
        return [list $columns $pads $obstacles $forbid $last]
    }
}

test route-12.1 {the sweep routes the three-input case, and the independent check finds nothing} -body {
    set levels [route_test::levels high top gap gaplow low bottom]
    lassign [route_test::case {{{a b c} 4 p}}] columns pads obstacles
    set result [flsl::route::links $columns $levels $pads $obstacles {search sweep}]
    list [dict keys $result] [route_test::problems [route_test::drawn $result $columns $levels] $obstacles]
} -result {{a b c} {}}

test route-12.2 {the sweep's route does not depend on the order of the column entries} -body {
    set levels [route_test::levels high top gap gaplow low bottom]
    lassign [route_test::case {{{a b c} 4 p}}] columns pads obstacles
    set forward [flsl::route::links $columns $levels $pads $obstacles {search sweep}]
    set backward [flsl::route::links [lreverse $columns] $levels $pads $obstacles {search sweep}]
    lmap input {a b c} {
        expr {[dict get $forward $input links] eq [dict get $backward $input links]
            && [dict get $forward $input pad] eq [dict get $backward $input pad]}
    }
} -result {1 1 1}

# Both groups end on a, so the links alternate sides from the space with
# the crossings, where they must run below the bands, and every column of c
# lies between the two links of a and b above. c has no place for its pad.
test route-12.3 {two groups of two fingers with crossings between them leave c no pad, with or without pin arcs} -body {
    lassign [route_test::zone_case 0.4] columns pads obstacles forbid
    lmap pins {0 1} {
        catch {flsl::route::links $columns $route_test::seven $pads $obstacles [list forbid $forbid pad_space 0.96 pin_arcs $pins search sweep]} message
        string match "no poly route: *, sweep ended after * nodes" $message
    }
} -result {1 1}

test route-12.4 {a tail column of c right of the second group takes c's pad} -body {
    lassign [route_test::with_tail [route_test::zone_case 0.4] c] columns pads obstacles forbid
    set result [flsl::route::links $columns $route_test::seven $pads $obstacles [list forbid $forbid pad_space 0.96 search sweep]]
    list [dict get $result c pad] [lindex [dict get $result c links] end] \
        [route_test::problems [route_test::drawn $result $columns $route_test::seven] $obstacles]
} -result {{2 0} {bottom 1.600 6.400} {}}

test route-12.5 {a tail of a or of b gives no route} -body {
    lmap input {a b} {
        lassign [route_test::with_tail [route_test::zone_case 0.4] $input] columns pads obstacles forbid
        catch {flsl::route::links $columns $route_test::seven $pads $obstacles [list forbid $forbid pad_space 0.96 search sweep]}
    }
} -result {1 1}

test route-12.6 {the sweep within exactly its node count, and one node fewer} -body {
    lassign [route_test::with_tail [route_test::zone_case 0.4] c] columns pads obstacles forbid
    set options [list forbid $forbid pad_space 0.96 search sweep]
    flsl::route::links $columns $route_test::seven $pads $obstacles $options
    set used $flsl::route::swept
    set at [dict keys [flsl::route::links $columns $route_test::seven $pads $obstacles [concat $options sweep $used]]]
    catch {flsl::route::links $columns $route_test::seven $pads $obstacles [concat $options sweep [expr {$used - 1}]]} message
    list $at [string match "no poly route: sweep node limit [expr {$used - 1}] reached at *" $message]
} -result {{a b c} 1}

test route-12.7 {a search that is neither fewest nor sweep} -body {
    flsl::route::links {{A a0 0.5 0.065 0.875 1.535}} $route_test::all {A a0} {} {search exhaustive}
} -returnCodes error -result {option search must be fewest or sweep, not "exhaustive"}

test route-12.8 {a sweep node limit of none} -body {
    flsl::route::links {{A a0 0.5 0.065 0.875 1.535}} $route_test::all {A a0} {} {sweep 0}
} -returnCodes error -result {option sweep must be a positive count, not "0"}

cleanupTests
