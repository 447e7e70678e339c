namespace eval chain {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable kit ihp-sg13g2
    variable cell flsl_inv_1
    variable ramp 1e-6
    variable kinds {crossings op end}
    variable keys {stages vdd temp options tmax tend edge_at measures}

    # ngspice ignores an .options name it does not know without a message,
    # so names outside this list are refused before the run.
    variable known {
        abstol chgtol cshunt gmin gminsteps itl1 itl2 itl4 itl6 maxord
        method pivrel pivtol reltol rshunt srcsteps trtol vntol xmu
    }
    variable methods {gear trap trapezoidal}

    # SIGNOFF OPTIONS
    proc options {file} {
        if {[catch {open $file r} channel]} {
            error "$file: cannot open ($channel)"
        }
        try {
            set lines [split [read $channel] \n]
        } finally {
            close $channel
        }

        set inside 0
        set seen 0
        set number 0
        foreach line $lines {
            incr number
            set line [string trim $line]
            if {[string index $line 0] eq "\["} {
                set inside [regexp {^\[\s*spice\s*\]\s*(#.*)?$} $line]
                incr seen $inside
                continue
            }
            if {!$inside || ![regexp {^options\s*=} $line]} {
                continue
            }
            if {![regexp {^options\s*=\s*"([^"\\]*)"\s*(#.*)?$} $line -> value]} {
                error "$file:$number: cannot parse options line \"$line\""
            }
            return $value
        }
        if {!$seen} {
            error "$file: no \[spice\] table"
        }
        error "$file: no options key in \[spice\]"
    }

    # Options with the value of one name multiplied by factor.
    proc scale {options name factor} {
        set found 0
        set result {}
        foreach word $options {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value] && [string equal -nocase $key $name]} {
                if {![string is double -strict $value]} {
                    error "option $name has no number (\"$value\")"
                }
                set word $key=[format %.6g [expr {$value * $factor}]]
                incr found
            }
            lappend result $word
        }
        if {$found != 1} {
            error "option $name is given $found times in \"$options\""
        }
        return [join $result]
    }

    # CONFIGURATION
    proc Check {config} {
        variable keys
        variable kinds

        foreach key $keys {
            if {![dict exists $config $key]} {
                error "chain configuration has no $key"
            }
        }
        dict with config {}
        if {![string is integer -strict $stages] || $stages < 1} {
            error "chain stages must be a positive integer, not \"$stages\""
        }
        foreach key {vdd tmax tend edge_at} {
            set value [dict get $config $key]
            if {![string is double -strict $value] || $value <= 0} {
                error "chain $key must be a positive number, not \"$value\""
            }
        }
        if {![string is double -strict $temp]} {
            error "chain temp must be a number, not \"$temp\""
        }
        if {$edge_at >= $tend} {
            error "chain edge_at $edge_at is not before tend $tend"
        }
        if {[llength $measures] == 0} {
            error "chain configuration asks for no measures"
        }
        foreach kind $measures {
            if {$kind ni $kinds} {
                error "unknown chain measure \"$kind\", expected one of: [join $kinds {, }]"
            }
        }
        check_options $options
    }

    proc check_options {options} {
        variable known
        variable methods

        set names {}
        foreach word $options {
            if {![regexp {^([A-Za-z0-9_]+)=(\S+)$} $word -> name value]} {
                error "simulator option \"$word\" is not name=value"
            }
            if {[string tolower $name] ni $known} {
                error "unknown simulator option \"$name\""
            }
            if {[string equal -nocase $name method] && [string tolower $value] ni $methods} {
                error "unknown integration method \"$value\""
            }
            lappend names [string tolower $name]
        }
        if {"gmin" ni $names || "method" ni $names} {
            error "simulator options must set gmin and method"
        }
    }

    proc Netlist {config} {
        variable root
        variable cell
        if {[dict exists $config netlist]} {
            set netlist [file normalize [dict get $config netlist]]
        } else {
            set netlist [file join $root cells $cell.spice]
        }
        if {![file isfile $netlist]} {
            error "$netlist: no such netlist"
        }
        if {[regexp {\s} $netlist]} {
            error "$netlist: ngspice cannot include a path with white space"
        }
        return $netlist
    }

    # Measure names of a deck, in deck order.
    proc names {config} {
        Check $config
        set names {}
        if {"crossings" in [dict get $config measures]} {
            for {set stage 1} {$stage <= [dict get $config stages]} {incr stage} {
                lappend names cross$stage
            }
        }
        if {"op" in [dict get $config measures]} {
            lappend names y_op yn_op
        }
        if {"end" in [dict get $config measures]} {
            lappend names y_end yn_end
        }
        return $names
    }

    # DECK
    proc deck {config} {
        variable cell
        variable ramp

        Check $config
        set netlist [Netlist $config]
        dict with config {}
        set half [format %.9g [expr {$vdd / 2.0}]]
        set rise [format %.9g [expr {$edge_at + $ramp}]]

        set lines [list "* $stages-stage $cell chain"]
        lappend lines ".lib cornerMOSlv.lib mos_tt"
        lappend lines ".include $netlist"
        lappend lines ".options $options"
        lappend lines ".temp $temp"
        lappend lines ""

        # SOURCES
        lappend lines "VDD vdd 0 $vdd"
        lappend lines "VSS vss 0 0"
        lappend lines "VA y0 0 pwl(0 0 $edge_at 0 $rise $vdd)"
        lappend lines "VA_N yn0 0 pwl(0 $vdd $edge_at $vdd $rise 0)"
        lappend lines ""

        # STAGES
        # One stage more than measured, so that the last measured stage is
        # loaded like the others.
        for {set stage 1} {$stage <= $stages + 1} {incr stage} {
            set previous [expr {$stage - 1}]
            lappend lines "X$stage y$previous yn$previous y$stage yn$stage vdd vss $cell"
        }
        lappend lines ""

        # MEASURES
        lappend lines ".tran $tmax $tend 0 $tmax"
        if {"crossings" in $measures} {
            for {set stage 1} {$stage <= $stages} {incr stage} {
                lappend lines [join [list .measure tran cross$stage \
                    trig v(y0) val=$half rise=1 \
                    targ v(y$stage) val=$half td=$edge_at cross=1]]
            }
        }
        if {"op" in $measures} {
            lappend lines ".measure tran y_op find v(y$stages) at=0"
            lappend lines ".measure tran yn_op find v(yn$stages) at=0"
        }
        if {"end" in $measures} {
            lappend lines ".measure tran y_end find v(y$stages) at=$tend"
            lappend lines ".measure tran yn_end find v(yn$stages) at=$tend"
        }
        lappend lines ".end"
        return [join $lines \n]\n
    }

    # RUN
    proc run {config directory} {
        set deck [deck $config]
        set expected [names $config]
        set log [ngspice $deck $directory chain]
        set channel [open $log r]
        set text [read $channel]
        close $channel
        if {[catch {parse $text $expected} results]} {
            error "$results, see $log"
        }
        return $results
    }

    # One ngspice batch run of a deck in a fresh run folder, with the kit's
    # .spiceinit and one thread. Returns the path of the log.
    proc ngspice {deck directory name} {
        variable kit

        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
            error "PDK_ROOT is not set"
        }
        set init [file join $::env(PDK_ROOT) $kit libs.tech ngspice .spiceinit]
        if {![file isfile $init]} {
            error "$init: no such file"
        }
        set program [auto_execok ngspice]
        if {$program eq ""} {
            error "ngspice not found on PATH"
        }
        if {[file exists $directory]} {
            error "$directory: run folder exists already"
        }

        # RUN FOLDER
        file mkdir $directory
        file copy $init [file join $directory .spiceinit]
        set channel [open [file join $directory .spiceinit] a]
        puts $channel "set num_threads=1"
        close $channel
        set channel [open [file join $directory $name.cir] w]
        puts -nonewline $channel $deck
        close $channel

        # NGSPICE
        # ngspice reads .spiceinit from SPICE_USERINIT_DIR before its working
        # directory, and signoff sets that variable for its own benches, so
        # the run names its folder there as well as changing into it.
        set log [file join $directory $name.log]
        set here [pwd]
        cd $directory
        try {
            set status [catch {
                exec env PDK_ROOT=$::env(PDK_ROOT) PDK=$kit OMP_NUM_THREADS=1 \
                    SPICE_USERINIT_DIR=[pwd] {*}$program -b $name.cir >& $log
            } message options]
        } finally {
            cd $here
        }
        if {$status} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] eq "CHILDSTATUS"} {
                error "ngspice exited with [lindex $code 2], see $log"
            }
            error "ngspice did not run: $message"
        }
        return $log
    }

    # RESULTS
    proc parse {text expected} {
        foreach line [split $text \n] {
            if {[regexp -nocase {error|failed} $line]} {
                error "ngspice reported \"[string trim $line]\""
            }
        }

        set inside 0
        set closed 0
        set results [dict create]
        foreach line [split $text \n] {
            set line [string trim $line]
            if {!$inside} {
                set inside [regexp {^Measurements for Transient Analysis$} $line]
                continue
            }
            if {[string match "Total analysis time*" $line]} {
                set closed 1
                break
            }
            if {$line eq ""} {
                continue
            }
            if {![regexp {^(\w+)\s*=\s*(\S+)(\s+targ=\s*\S+\s+trig=\s*\S+)?$} $line -> name value]} {
                error "unparsed measure line \"$line\""
            }
            if {$name ni $expected} {
                error "unexpected measure $name"
            }
            if {[dict exists $results $name]} {
                error "measure $name given twice"
            }
            if {![string is double -strict $value]} {
                error "measure $name has no number (\"$value\")"
            }
            dict set results $name $value
        }
        if {!$inside} {
            error "no transient measurements in the ngspice output"
        }
        if {!$closed} {
            error "transient measurements end without the analysis time"
        }
        foreach name $expected {
            if {![dict exists $results $name]} {
                error "measure $name missing from the ngspice output"
            }
        }
        return $results
    }

    # COMPARISON
    # Relative change, taken against the larger magnitude.
    proc change {a b} {
        foreach value [list $a $b] {
            if {![string is double -strict $value]} {
                error "not a number: \"$value\""
            }
        }
        if {$a == $b} {
            return 0.0
        }
        return [expr {abs($a - $b) / max(abs($a), abs($b))}]
    }

    proc within {a b limit} {
        if {![string is double -strict $limit] || $limit <= 0} {
            error "limit must be a positive number, not \"$limit\""
        }
        return [expr {[change $a $b] < $limit}]
    }

    proc rising {values} {
        if {[llength $values] == 0} {
            error "no values"
        }
        set previous {}
        foreach value $values {
            if {![string is double -strict $value]} {
                error "not a number: \"$value\""
            }
            if {$previous ne "" && $value <= $previous} {
                return 0
            }
            set previous $value
        }
        return 1
    }
}
