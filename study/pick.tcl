# Acceptance and picks of the sizing study.
namespace eval pick {
    # A chain regenerates when both levels of its last measured stage lie at
    # least margin * VDD away from VDD/2 and neither is worse than halfway
    # along the chain. Levels are fractions of VDD; slack (a fraction of VDD)
    # is the numerical noise allowed in the second test. Unsolved levels do
    # not regenerate.
    proc regenerates {levels margin {slack 0.001}} {
        # levels whose operating point was not solved show nothing
        if {[dict exists $levels unsolved]} {return 0}
        foreach name {low_end high_end low_mid high_mid} {
            if {![dict exists $levels $name]} {error "chain levels have no $name"}
            set value [dict get $levels $name]
            if {![string is double -strict $value]} {error "chain level $name is no number (\"$value\")"}
        }
        dict with levels {}
        return [expr {$low_end <= 0.5 - $margin + 1e-12 && $high_end >= 0.5 + $margin - 1e-12
            && $low_end <= $low_mid + $slack && $high_end >= $high_mid - $slack}]
    }

    # Least value of key among the rows whose accepted field is 1, as that
    # row. Rows are dicts; the first of equal values wins. A refused row
    # need not have the key.
    proc least {rows key what} {
        set best ""
        foreach row $rows {
            if {![dict exists $row accepted]} {error "$what row without accepted: $row"}
            if {![dict get $row accepted]} continue
            if {![dict exists $row $key]} {error "$what row without $key: $row"}
            set value [dict get $row $key]
            if {![string is double -strict $value]} {error "$what row with no number for $key: $row"}
            if {$best eq "" || $value < [dict get $best $key]} {set best $row}
        }
        return $best
    }

    # The accepted row with the lowest t_min, equal ones going to the least
    # ldp; "" when no row is accepted.
    proc coldest {rows what} {
        set best ""
        foreach row $rows {
            foreach key {t_min ldp accepted} {
                if {![dict exists $row $key]} {error "$what row without $key: $row"}
            }
            if {![dict get $row accepted]} continue
            foreach key {t_min ldp} {
                if {![string is double -strict [dict get $row $key]]} {error "$what row with no number for $key: $row"}
            }
            if {$best eq "" || [dict get $row t_min] < [dict get $best t_min]
                    || ([dict get $row t_min] == [dict get $best t_min] && [dict get $row ldp] < [dict get $best ldp])} {
                set best $row
            }
        }
        return $best
    }

    proc vopt {rows t_lim} {
        set best [least $rows ldp supply]
        if {$best eq ""} {
            error "no supply of the sweep regenerates at ss, 0.9 times the supply and T_lim = $t_lim C"
        }
        return $best
    }

    # T_min by bisection over temps (warmest first), taking temperatures
    # warmer than a pass to pass and colder than a failure to fail. T_lim,
    # one of temps, is tried first, then the warmest where T_lim fails.
    # test is a command prefix called with a temperature, returning 0 or 1.
    # Returns t_min ("" when the warmest fails) and at_t_lim.
    proc bisect {temps t_lim test} {
        set temps [lsort -real -decreasing $temps]
        set at [lsearch -real $temps $t_lim]
        if {$at < 0} {error "T_lim = $t_lim C is not one of the temperatures [join $temps {, }]"}
        set first [{*}$test $t_lim]
        if {$first} {
            set low $at
            set high [expr {[llength $temps] - 1}]
        } elseif {$at == 0 || ![{*}$test [lindex $temps 0]]} {
            return [dict create t_min "" at_t_lim 0]
        } else {
            set low 0
            set high [expr {$at - 1}]
        }
        while {$low < $high} {
            set mid [expr {($low + $high + 1) / 2}]
            if {[{*}$test [lindex $temps $mid]]} {set low $mid} else {set high [expr {$mid - 1}]}
        }
        return [dict create t_min [lindex $temps $low] at_t_lim $first]
    }

    # T_min: the lowest temperature of the list, scanned from the warmest,
    # down to which every chain regenerates; "" when the warmest fails.
    # test is a command prefix called with a temperature, returning 0 or 1.
    proc tmin {temps test} {
        set found ""
        foreach temp [lsort -real -decreasing $temps] {
            if {![{*}$test $temp]} break
            set found $temp
        }
        return $found
    }
}
