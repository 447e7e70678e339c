# Acceptance and picks of the sizing study.
namespace eval pick {
    # A chain regenerates when both levels of its last measured stage lie at
    # least margin * VDD away from VDD/2 and neither is worse than halfway
    # along the chain. Levels are fractions of VDD; slack (a fraction of VDD)
    # is the numerical noise allowed in the second test.
    proc regenerates {levels margin {slack 0.001}} {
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
    # row. Rows are dicts; the first of equal values wins.
    proc least {rows key what} {
        set best ""
        foreach row $rows {
            if {![dict exists $row $key] || ![dict exists $row accepted]} {error "$what row without $key or accepted: $row"}
            if {![dict get $row accepted]} continue
            set value [dict get $row $key]
            if {![string is double -strict $value]} {error "$what row with no number for $key: $row"}
            if {$best eq "" || $value < [dict get $best $key]} {set best $row}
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
