# One job of the sizing study, run in its own process and run folder:
#   tclsh study/job.tcl build SIZES
#   tclsh study/job.tcl levels CELL SIZES PROCESS VDD TEMP FOLDER
#   tclsh study/job.tcl chain CELL SIZES PROCESS VDD TEMP FOLDER
# It prints one Tcl dict on its last line.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study point.tcl]
source [file join $root bench chain.tcl]

namespace eval job {
    # Chain configuration of one cell at one size point.
    proc config {cell sizes process vdd temp folder} {
        set netlists [point::build $sizes]
        return [dict create cell $cell netlist [dict values $netlists] process $process vdd $vdd temp $temp \
            directory $folder options [chain::options [file join $::root signoff flsl.toml]] \
            fanout $::limits::fanout stages $::limits::stages]
    }

    # DC levels of the chain in both input states, as fractions of VDD: the
    # worse of Y and Y_N at the last measured stage and at the middle one.
    proc levels {config} {
        set config [chainbench::configure $config]
        set setup [chainbench::setup $config]
        set vdd [dict get $config vdd]
        set stages [dict get $config stages]
        set middle [dict get $config middle]
        # KLU solves the operating point of a chain twice as fast; the levels
        # agree with the default solver's within 0.2 mV
        set lines [chainbench::Preamble $config $setup "[dict get $setup cell] chain levels" klu]
        lappend lines "VDD vdd 0 $vdd" "VHI hi 0 $vdd" "VLO lo 0 0"
        set printed {}
        foreach state {0 1} {
            lappend lines "VIN$state s${state}_y0 0 [expr {$state ? $vdd : 0}]"
            lappend lines "VIN_N$state s${state}_yn0 0 [expr {$state ? 0 : $vdd}]"
            for {set stage 1} {$stage <= $stages + 1} {incr stage} {
                set previous [expr {$stage - 1}]
                lappend lines [chainbench::Instance Xs${state}_$stage [dict get $setup cell] [dict get $setup ports] \
                    [dict get $setup input] [dict get $setup held] s${state}_y$previous s${state}_yn$previous \
                    s${state}_y$stage s${state}_yn$stage]
                for {set load 1} {$load < [dict get $config fanout]} {incr load} {
                    lappend lines [chainbench::Instance Xl${state}_${stage}_$load [dict get $setup load] \
                        [dict get $setup load_ports] [dict get $setup pin] [dict get $setup load_held] \
                        s${state}_y$stage s${state}_yn$stage s${state}_ly${stage}_$load s${state}_lyn${stage}_$load]
                }
            }
            foreach stage [list $middle $stages] {
                foreach rail {y yn} {lappend printed v(s${state}_$rail$stage)}
            }
            # every stage inverts; starting from the ideal levels spares the
            # operating point a long gmin stepping
            set nodes {}
            for {set stage 1} {$stage <= $stages + 1} {incr stage} {
                set high [expr {($stage + $state) % 2 == 1}]
                lappend nodes "v(s${state}_y$stage)=[expr {$high ? $vdd : 0}]" "v(s${state}_yn$stage)=[expr {$high ? 0 : $vdd}]"
            }
            lappend lines ".nodeset [join $nodes]"
        }
        lappend lines .control op "print [join $printed]" .endc .end
        # A levels run whose folder holds the same deck and its output is not
        # run again, so that a step of the study can be restarted.
        set deck [join $lines \n]\n
        set folder [file join [dict get $config directory] levels]
        set log [file join $folder levels.log]
        if {![file isfile $log] || [point::read_file [file join $folder levels.cir]] ne $deck} {
            file delete -force [dict get $config directory]
            set log [chain::ngspice $deck $folder levels]
        }
        set channel [open $log r]
        set text [read $channel]
        close $channel
        if {[catch {read_levels $text $vdd $stages $middle} result]} {
            error "$result, see $log"
        }
        return $result
    }

    # Levels over VDD from the output of a levels run of a chain of stages.
    proc read_levels {text vdd stages middle} {
        set printed {}
        foreach state {0 1} {
            foreach stage [list $middle $stages] {
                foreach rail {y yn} {lappend printed v(s${state}_$rail$stage)}
            }
        }
        # Where gmin and source stepping both fail, ngspice takes the end of a
        # short transient as the operating point, which for these chains is
        # not settled, so the levels stay unsolved.
        if {[regexp {source stepping failed} $text] && [regexp {Transient op finished} $text]} {
            return [dict create unsolved "gmin and source stepping failed"]
        }
        set values [dict create]
        foreach line [split $text \n] {
            if {[regexp {^Warning: (Dynamic gmin|True gmin) stepping failed} [string trim $line]]} continue
            if {[regexp -nocase {error|failed} $line]} {error "ngspice reported \"[string trim $line]\""}
            if {[regexp {^(v\(\S+\))\s*=\s*(\S+)$} [string trim $line] -> name value]} {
                if {![string is double -strict $value]} {error "$name has no number (\"$value\")"}
                dict set values $name [expr {$value / $vdd}]
            }
        }
        foreach name $printed {
            if {![dict exists $values $name]} {error "$name missing from the ngspice output"}
        }
        set result [dict create]
        foreach {key stage} [list end $stages mid $middle] {
            set lows {}
            set highs {}
            foreach state {0 1} {
                foreach rail {y yn} {
                    set value [dict get $values v(s${state}_$rail$stage)]
                    if {$value < 0.5} {lappend lows $value} else {lappend highs $value}
                }
            }
            if {[llength $lows] != 2 || [llength $highs] != 2} {
                # a collapsed stage reads both rails on one side of VDD/2
                set all [concat $lows $highs]
                set lows [lsort -real $all]
                set highs $lows
            }
            dict set result low_$key [tcl::mathfunc::max {*}$lows]
            dict set result high_$key [tcl::mathfunc::min {*}$highs]
        }
        return $result
    }
}

source [file join $root study limits.tcl]
source [file join $root study pick.tcl]

namespace eval job {
    # The tt chain of a point: its figures and leakage, or why there are
    # none. A folder that holds the result of a finished chain job gives it
    # again, so that a step can be restarted; any other folder is emptied
    # and run again.
    proc chain {config folder} {
        set saved [file join $folder result.txt]
        if {[file isfile $saved]} {
            return [string trim [point::read_file $saved]]
        }
        file delete -force $folder
        if {[catch {chainbench::detail [dict merge $config {extensions 1}]} detail]} {
            # a chain that does not settle, or stops at its count of time
            # points, is a result of the study, not a failed job
            if {[string match "*did not settle*" $detail]} {
                set result [dict create unsettled $detail]
            } elseif {[string match "*stopped at its limit*" $detail]} {
                set result [dict create stopped $detail]
            } elseif {[string match "ngspice exited with*" $detail]
                    || [string match "ngspice did not run: child killed*" $detail]} {
                # a run that crashed or was ended from outside
                set result [dict create failed $detail]
            } else {
                error $detail
            }
        } else {
            set levels [chainbench::levels [chainbench::configure $config] [dict get $detail results]]
            set power [chainbench::leakage $config $levels]
            set result [dict merge [dict get $detail figures] $power]
        }
        set channel [open $saved w]
        puts $channel $result
        close $channel
        return $result
    }
}

namespace eval job {
    # The cells in the order they are tried at each temperature, the
    # double-height ones first because they fail first.
    variable order {flsl_aoi21_1 flsl_oai21_1 flsl_nand2_1 flsl_nor2_1 flsl_inv_1}

    # Whether every chain regenerates at ss, vdd and temp; the first cell that
    # does not ends the test.
    proc all_regenerate {sizes vdd temp folder} {
        variable order
        foreach cell $order {
            set config [config $cell $sizes ss $vdd $temp [file join $folder $cell-[format %g $temp]]]
            set levels [levels $config]
            if {![pick::regenerates $levels $::limits::margin]} {
                return [list 0 $cell $levels]
            }
        }
        return [list 1 "" {}]
    }

    # T_min in steps of t_steps from 25 C down to t_least, by bisection over
    # the steps, with whether the point regenerates at T_lim.
    proc tmin {sizes vdd folder} {
        set temps {}
        for {set t 25} {$t >= $::limits::t_least} {incr t -$::limits::t_steps} {lappend temps $t}
        return [pick::bisect $temps $::limits::t_lim [list apply {{sizes vdd folder temp} {
            lindex [job::all_regenerate $sizes $vdd $temp $folder] 0
        }} $sizes $vdd $folder]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {
        set arguments [lassign $argv kind]
        switch -- $kind {
            build {
                lassign $arguments sizes
                puts [point::build $sizes]
            }
            levels - chain {
                lassign $arguments cell sizes process vdd temp folder
                set config [job::config $cell $sizes $process $vdd $temp $folder]
                if {$kind eq "levels"} {
                    puts [job::levels $config]
                } else {
                    puts [job::chain $config $folder]
                }
            }
            tmin {
                lassign $arguments sizes vdd folder
                puts [job::tmin $sizes $vdd $folder]
            }
            default {error "unknown job $kind, expected build, levels, chain or tmin"}
        }
    } message]} {
        puts stderr "study job: $message"
        exit 1
    }
}
