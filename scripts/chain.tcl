namespace eval chain {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable kit ihp-sg13g2
    variable cell flsl_inv_1
    variable ramp 1e-6
    variable kinds {crossings op end}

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
        foreach line $lines {
            set line [string trim $line]
            if {[regexp {^\[\[?\s*([^]\s]+)\s*\]\]?} $line -> table]} {
                set inside [expr {$table eq "spice" && ![string match {\[\[*} $line]}]
                incr seen $inside
                continue
            }
            if {$inside && [regexp {^options\s*=\s*"([^"\\]*)"\s*(#.*)?$} $line -> value]} {
                return $value
            }
            if {$inside && [regexp {^options\s*=} $line]} {
                error "$file: cannot parse \"$line\" in \[spice\]"
            }
        }
        if {!$seen} {
            error "$file: no \[spice\] table"
        }
        error "$file: no options key in \[spice\]"
    }

    # DECK
    proc deck {config} {
        variable root
        variable cell
        variable ramp

        Check $config
        dict with config {}
        set half [expr {$vdd / 2.0}]
        set schematic [file join $root cells $cell.spice]
        if {![file isfile $schematic]} {
            error "$schematic: no such schematic"
        }

        set lines {}
        lappend lines "* $stages-stage $cell chain"
        lappend lines ".lib cornerMOSlv.lib mos_tt"
        lappend lines ".include $schematic"
        lappend lines ".options $options"
        lappend lines ".temp $temp"
        lappend lines ""

        # SOURCES
        set rise [expr {$edge_at + $ramp}]
        lappend lines "VDD vdd 0 $vdd"
        lappend lines "VSS vss 0 0"
        lappend lines "VA y0 0 pwl(0 0 $edge_at 0 $rise $vdd)"
        lappend lines "VA_N yn0 0 pwl(0 $vdd $edge_at $vdd $rise 0)"
        lappend lines ""

        # STAGES
        # The last measured stage drives one more inverter so that it is
        # loaded like every other stage.
        for {set stage 1} {$stage <= $stages + 1} {incr stage} {
            set previous [expr {$stage - 1}]
            lappend lines "X$stage y$previous yn$previous y$stage yn$stage vdd vss $cell"
        }
        lappend lines ""

        # MEASURES
        lappend lines ".tran $tmax $tend 0 $tmax"
        set trigger "trig v(y0) val=$half rise=1"
        if {"crossings" in $measures} {
            for {set stage 1} {$stage <= $stages} {incr stage} {
                lappend lines ".measure tran cross$stage $trigger targ v(y$stage) val=$half td=$edge_at cross=1"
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

    # Names of the measures a deck writes, in deck order.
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

    proc Check {config} {
        variable kinds
        foreach key {stages vdd temp options tmax tend edge_at measures} {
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
    }

    # RUN
    proc run {config directory} {
        variable kit

        set deck [deck $config]
        set expected [names $config]
        if {![info exists ::env(PDK_ROOT)]} {
            error "PDK_ROOT is not set"
        }
        set models [file join $::env(PDK_ROOT) $kit libs.tech ngspice]
        set init [file join $models .spiceinit]
        if {![file isfile $init]} {
            error "$init: no such file"
        }
        if {[file exists $directory]} {
            error "$directory: run folder exists already"
        }
        set ngspice [auto_execok ngspice]
        if {$ngspice eq ""} {
            error "ngspice not found on PATH"
        }

        # RUN FOLDER
        file mkdir $directory
        file copy $init [file join $directory .spiceinit]
        set channel [open [file join $directory .spiceinit] a]
        puts $channel "set num_threads=1"
        close $channel
        set channel [open [file join $directory chain.cir] w]
        puts -nonewline $channel $deck
        close $channel

        # NGSPICE
        # ngspice reads .spiceinit from its working directory only, so the
        # run changes into the run folder and back.
        set log [file join $directory chain.log]
        set here [pwd]
        cd $directory
        try {
            set status [catch {
                exec env PDK_ROOT=$::env(PDK_ROOT) PDK=$kit OMP_NUM_THREADS=1 \
                    {*}$ngspice -b chain.cir >& $log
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

        # RESULTS
        set channel [open $log r]
        set text [read $channel]
        close $channel
        foreach line [split $text \n] {
            if {[regexp -nocase {error} $line]} {
                error "ngspice reported \"[string trim $line]\", see $log"
            }
            if {[regexp -nocase {failed} $line]} {
                error "ngspice measure failed: \"[string trim $line]\", see $log"
            }
        }
        set results [dict create]
        foreach line [split $text \n] {
            if {![regexp {^\s*(\w+)\s+=\s+(\S+)} $line -> name value]} {
                continue
            }
            if {$name ni $expected} {
                continue
            }
            if {[dict exists $results $name]} {
                error "measure $name given twice, see $log"
            }
            if {![string is double -strict $value]} {
                error "measure $name has no number (\"$value\"), see $log"
            }
            dict set results $name $value
        }
        foreach name $expected {
            if {![dict exists $results $name]} {
                error "measure $name missing from the output, see $log"
            }
        }
        return $results
    }

    # COMPARISON
    # True when a and b differ by no more than the fraction limit of the
    # larger magnitude.
    proc within {a b limit} {
        foreach value [list $a $b $limit] {
            if {![string is double -strict $value]} {
                error "not a number: \"$value\""
            }
        }
        set scale [expr {max(abs($a), abs($b))}]
        return [expr {abs($a - $b) <= $limit * $scale}]
    }
}
