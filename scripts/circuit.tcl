# Sizing and the template must land in ::sizing and ::template even when this
# file is sourced from a proc
# FLSL_SIZING names another sizing file, as the tests do to hold their
# expected values at the start sizes.
uplevel #0 [list source [expr {[info exists ::env(FLSL_SIZING)] ? $::env(FLSL_SIZING)
    : [file join [file dirname [file dirname [file normalize [info script]]]] cells sizing.tcl]}]]
if {[info commands ::template::rule] eq ""} {
    uplevel #0 [list source [file join [file dirname [file dirname [file normalize [info script]]]] tech template.tcl]]
}

namespace eval circuit {

    # NETWORK TABLE
    # role, device type, upper and lower terminal, dual of the pull-down, complement inputs
    variable table {
        PD_D nmos Y     N_LD 0 0
        PU_D pmos N_HD  Y    1 0
        H_D  nmos VDD   N_HD 1 1
        F_D  pmos N_LD  VSS  0 1
        PD_I nmos Y_N   N_LI 1 1
        PU_I pmos N_HI  Y_N  0 1
        H_I  nmos VDD   N_HI 0 0
        F_I  pmos N_LI  VSS  1 0
    }
    variable width_of {PD W_NL PU W_PL H W_NH F W_PF}
    variable length_of {PD L_NL PU L_PL H L_NH F L_PF}
    variable model_of {nmos sg13_lv_nmos pmos sg13_lv_pmos}
    variable bulk_of  {nmos VSS pmos VDD}
    variable reserved {Y VDD VSS series parallel}
    variable commands {cell inputs pulldown}
    variable found {}

    # READER
    proc read {file} {
        variable commands
        variable found

        if {![file isfile $file]} {
            error "$file: no such circuit file"
        }
        set channel [open $file r]
        fconfigure $channel -encoding utf-8
        set script [::read $channel]
        close $channel

        set child [interp create -safe]
        set found [dict create]
        try {
            Isolate $child
            foreach command $commands {
                $child alias $command [namespace current]::Record $command
            }
            Evaluate $child $file $script
        } finally {
            interp delete $child
        }

        foreach command $commands {
            if {![dict exists $found $command]} {
                error "$file: missing command $command"
            }
        }
        set circuit [dict create \
            name     [dict get $found cell] \
            inputs   [dict get $found inputs] \
            pulldown [Normalize [dict get $found pulldown]]]
        if {[catch {check $circuit} message]} {
            error "$file: $message"
        }
        return $circuit
    }

    # Hide every command and drop every namespace, so the file sees only the
    # three aliases added afterwards.
    proc Isolate {child} {
        foreach command [$child eval {info commands}] {
            $child hide $command
        }
        foreach space [$child invokehidden namespace children ::] {
            $child invokehidden namespace delete $space
        }
    }

    # Commands are run one at a time so that an error can give its line.
    proc Evaluate {child file script} {
        set line 0
        set start 1
        set chunk ""
        foreach text [split $script \n] {
            incr line
            append chunk $text \n
            if {![info complete $chunk]} {
                continue
            }
            if {[catch {$child eval $chunk} message options]} {
                set code [dict get $options -errorcode]
                if {[lindex $code 0] eq "CIRCUIT"} {
                    error "$file line $start: $message"
                } elseif {[lrange $code 0 2] eq {TCL LOOKUP COMMAND}} {
                    error "$file line $start: unknown command [lindex $code 3]"
                } elseif {$code eq "NONE"} {
                    error "$file line $start: Tcl syntax error, $message"
                } else {
                    error "$file line $start: Tcl error, $message"
                }
            }
            set chunk ""
            set start [expr {$line + 1}]
        }
        if {[string trim $chunk] ne ""} {
            error "$file line $start: Tcl syntax error, unclosed brace, bracket or quote"
        }
    }

    proc Fail {message} {
        return -code error -errorcode CIRCUIT $message
    }

    proc Record {command args} {
        variable found
        variable reserved

        if {[dict exists $found $command]} {
            Fail "command $command given twice"
        }
        switch -- $command {
            cell {
                if {[llength $args] != 1} {
                    Fail "cell takes exactly one name"
                }
                if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} [lindex $args 0]]} {
                    Fail "bad cell name \"[lindex $args 0]\""
                }
                dict set found cell [lindex $args 0]
            }
            inputs {
                if {[llength $args] == 0} {
                    Fail "empty input list"
                }
                foreach input $args {
                    if {![regexp {^[A-Za-z][A-Za-z0-9]*$} $input]} {
                        Fail "bad input name \"$input\", letters and digits only"
                    }
                    if {$input in $reserved} {
                        Fail "input name $input is reserved"
                    }
                    if {[llength [lsearch -exact -all $args $input]] > 1} {
                        Fail "duplicate input $input"
                    }
                }
                dict set found inputs $args
            }
            pulldown {
                if {[llength $args] != 1} {
                    Fail "pulldown takes exactly one network"
                }
                dict set found pulldown [lindex $args 0]
            }
        }
    }

    # NETWORK CHECKS
    proc IsLeaf {tree} {
        return [expr {[llength $tree] == 1 && [lindex $tree 0] eq $tree}]
    }

    proc Normalize {tree} {
        if {[catch {llength $tree}]} {
            return $tree
        }
        set tree [string trim $tree]
        if {[llength $tree] == 1 && [lindex $tree 0] ne $tree} {
            return [Normalize [lindex $tree 0]]
        }
        if {[llength $tree] < 2} {
            return $tree
        }
        set result [list [lindex $tree 0]]
        foreach member [lrange $tree 1 end] {
            lappend result [Normalize $member]
        }
        return $result
    }

    proc Leaves {tree} {
        if {[catch {llength $tree} count]} {
            error "malformed network \"$tree\""
        }
        if {$count == 0} {
            error "empty network"
        }
        if {[IsLeaf $tree]} {
            return [list $tree]
        }
        set kind [lindex $tree 0]
        if {$kind ni {series parallel}} {
            error "malformed network \"$tree\", unknown keyword \"$kind\""
        }
        if {$count < 3} {
            error "malformed network \"$tree\", $kind needs at least two members"
        }
        set leaves {}
        foreach member [lrange $tree 1 end] {
            lappend leaves {*}[Leaves $member]
        }
        return $leaves
    }

    proc check {circuit} {
        foreach key {name inputs pulldown} {
            if {![dict exists $circuit $key]} {
                error "circuit has no $key"
            }
        }
        set inputs [dict get $circuit inputs]
        set leaves [Leaves [dict get $circuit pulldown]]
        foreach leaf $leaves {
            if {$leaf ni $inputs} {
                error "leaf $leaf is not an input"
            }
        }
        foreach input $inputs {
            if {$input ni $leaves} {
                error "input $input is not used in the pulldown network"
            }
        }
        return $circuit
    }

    # DERIVED NETWORKS
    proc Dual {tree} {
        if {[IsLeaf $tree]} {
            return $tree
        }
        set result [list [expr {[lindex $tree 0] eq "series" ? "parallel" : "series"}]]
        foreach member [lrange $tree 1 end] {
            lappend result [Dual $member]
        }
        return $result
    }

    proc Complement {tree} {
        if {[IsLeaf $tree]} {
            return ${tree}_N
        }
        set result [list [lindex $tree 0]]
        foreach member [lrange $tree 1 end] {
            lappend result [Complement $member]
        }
        return $result
    }

    proc networks {circuit} {
        variable table
        check $circuit
        set pulldown [dict get $circuit pulldown]
        set result {}
        foreach {role type upper lower dual complement} $table {
            set tree $pulldown
            if {$dual} {
                set tree [Dual $tree]
            }
            if {$complement} {
                set tree [Complement $tree]
            }
            lappend result [dict create role $role type $type upper $upper lower $lower tree $tree]
        }
        return $result
    }

    # DEVICES
    proc sizes {} {
        set result [dict create]
        foreach name {W_NL L_NL W_PL L_PL W_NH L_NH W_PF L_PF} {
            if {![info exists ::sizing::$name]} {
                error "sizing: $name is not set"
            }
            set value [set ::sizing::$name]
            if {![string is double -strict $value] || $value <= 0} {
                set kind [expr {[string index $name 0] eq "W" ? "width" : "length"}]
                error "sizing: $name = \"$value\" is not a positive $kind"
            }
            dict set result $name $value
        }
        return $result
    }

    proc InnerNodes {tree} {
        if {[IsLeaf $tree]} {
            return 0
        }
        set members [lrange $tree 1 end]
        set count [expr {[lindex $tree 0] eq "series" ? [llength $members] - 1 : 0}]
        foreach member $members {
            incr count [InnerNodes $member]
        }
        return $count
    }

    # Returns gate, drain and source of each device between upper and lower.
    # Inner nodes are numbered in the order they are met going down.
    proc Expand {tree upper lower role counterName} {
        upvar 1 $counterName counter
        if {[IsLeaf $tree]} {
            return [list [list $tree $upper $lower]]
        }
        set members [lrange $tree 1 end]
        set result {}
        if {[lindex $tree 0] eq "parallel"} {
            foreach member $members {
                lappend result {*}[Expand $member $upper $lower $role counter]
            }
            return $result
        }
        set top $upper
        foreach member [lrange $members 0 end-1] {
            set junction [expr {$counter + [InnerNodes $member] + 1}]
            set node ${role}_$junction
            lappend result {*}[Expand $member $top $node $role counter]
            set counter $junction
            set top $node
        }
        lappend result {*}[Expand [lindex $members end] $top $lower $role counter]
        return $result
    }

    proc devices {circuit {sizes {}}} {
        variable width_of
        variable length_of
        variable model_of
        variable bulk_of

        if {[dict size $sizes] == 0} {
            set sizes [sizes]
        }
        set result {}
        set seen [dict create]
        foreach network [networks $circuit] {
            dict with network {}
            set group [lindex [split $role _] 0]
            set width [dict get $sizes [dict get $width_of $group]]
            set length [dict get $sizes [dict get $length_of $group]]
            set counter 0
            set stack [Expand $tree $upper $lower $role counter]
            set finger 0
            foreach piece [fingers $width] {
                # every finger after the first is a whole copy of the network
                # with its own inner nodes
                set suffix [expr {$finger == 0 ? "" : "_f[expr {$finger + 1}]"}]
                foreach device $stack {
                    lassign $device gate drain source
                    set name X${role}_$gate$suffix
                    if {[dict exists $seen $name]} {
                        error "[dict get $circuit name]: device name $name repeats, gate $gate appears twice in network $role"
                    }
                    dict set seen $name 1
                    set nodes {}
                    foreach node [list $drain $source] {
                        if {[regexp "^${role}_\\d+\$" $node]} {append node $suffix}
                        lappend nodes $node
                    }
                    lassign $nodes drain source
                    lappend result [dict create name $name drain $drain gate $gate source $source \
                        bulk [dict get $bulk_of $type] model [dict get $model_of $type] \
                        w $piece l $length finger $finger]
                }
                incr finger
            }
        }
        return $result
    }

    # Finger widths of a device: as few fingers as keep each within the
    # template's finger width, split on the 5 nm grid, wider ones first.
    proc fingers {width} {
        set limit $::template::finger_width
        set count [expr {max(1, int(ceil($width / $limit - 1e-9)))}]
        set units [expr {int(round($width / 0.005))}]
        if {abs($units * 0.005 - $width) > 1e-9} {
            error "width $width um is off the 0.005 um grid"
        }
        set base [expr {$units / $count}]
        set extra [expr {$units % $count}]
        set result {}
        for {set k 0} {$k < $count} {incr k} {
            set piece [expr {($base + ($k < $extra ? 1 : 0)) * 0.005}]
            lappend result [expr {double([format %.3f $piece])}]
        }
        return $result
    }

    # PORTS
    proc ports {circuit} {
        set inputs [dict get $circuit inputs]
        set result $inputs
        foreach input $inputs {
            lappend result ${input}_N
        }
        lappend result Y Y_N VDD VSS
        return $result
    }
}
