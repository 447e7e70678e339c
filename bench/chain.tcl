source [file join [file dirname [file dirname [file normalize [info script]]]] scripts chain.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts circuit.tcl]

namespace eval chainbench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable kit ihp-sg13g2
    variable library {flsl_inv_1 flsl_nand2_1 flsl_nor2_1 flsl_aoi21_1 flsl_oai21_1}

    # WEAKEST INPUT STATES
    # cell, switching input, held inputs
    variable weakest {
        flsl_inv_1   A  {}
        flsl_nand2_1 A  {B 1}
        flsl_nor2_1  A  {B 0}
        flsl_aoi21_1 A1 {A2 1 B1 0}
        flsl_oai21_1 A1 {A2 0 B1 1}
    }

    variable required {cell netlist vdd temp directory options}
    variable defaults {
        stages     20
        fanout     3
        first      5
        last       15
        middle     10
        samples    200
        band       1e-3
        extensions 3
        divisions  30
        points     2
        hold       3
        ramp       0.1
    }
    variable processes {tt ss ff sf fs}
    variable figures {
        low_end high_end low_mid high_mid regen_low regen_high
        tpd_fall tpd_rise t_f t_r t_delay settled
    }

    # CONFIGURATION
    proc configure {config} {
        variable required
        variable defaults
        variable processes

        foreach key $required {
            if {![dict exists $config $key]} {
                error "chain bench configuration has no $key"
            }
        }
        set known [concat $required [dict keys $defaults] process header delay]
        foreach key [dict keys $config] {
            if {$key ni $known} {
                error "unknown chain bench key \"$key\""
            }
        }
        set config [dict merge $defaults $config]

        state [dict get $config cell]
        if {[dict exists $config header]} {
            if {![file isfile [dict get $config header]]} {
                error "[dict get $config header]: no such header"
            }
        } elseif {![dict exists $config process]} {
            error "chain bench configuration has neither process nor header"
        } elseif {[dict get $config process] ni $processes} {
            error "unknown process \"[dict get $config process]\", expected one of: [join $processes {, }]"
        }
        foreach key {vdd band divisions hold ramp points} {
            Positive $config $key
        }
        if {[dict exists $config delay]} {
            Positive $config delay
        }
        if {![string is double -strict [dict get $config temp]]} {
            error "chain bench temp must be a number, not \"[dict get $config temp]\""
        }
        foreach key {stages fanout samples first last middle} {
            set value [dict get $config $key]
            if {![string is integer -strict $value] || $value < 1} {
                error "chain bench $key must be a positive integer, not \"$value\""
            }
        }
        set extensions [dict get $config extensions]
        if {![string is integer -strict $extensions] || $extensions < 0} {
            error "chain bench extensions must be a whole number, not \"$extensions\""
        }
        dict with config {}
        if {$first > $last || $last >= $stages || $middle >= $stages} {
            error "chain bench stages $first to $last and middle stage $middle do not fit $stages stages"
        }
        if {$band >= 1} {
            error "chain bench band $band is not a fraction of VDD"
        }
        chain::check_options $options
        return $config
    }

    # table lookup
    proc state {cell} {
        variable weakest
        foreach {name input held} $weakest {
            if {$name eq $cell} {
                return [list $input $held]
            }
        }
        error "no weakest input state for cell \"$cell\""
    }

    proc Positive {config key} {
        set value [dict get $config $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "chain bench $key must be a positive number, not \"$value\""
        }
    }

    # NETLISTS
    # SPICE number in SI units
    proc value {text} {
        set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
        if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?$} $text -> number scale]} {
            error "not a SPICE number: \"$text\""
        }
        if {$scale eq ""} {
            return [expr {double($number)}]
        }
        return [expr {$number * [dict get $scales [string tolower $scale]]}]
    }

    # ports, devices and capacitors of each subcircuit
    proc subcircuits {text source} {
        set text [regsub -all {\n\+} $text " "]
        set result [dict create]
        set inside ""
        set number 0
        foreach line [split $text \n] {
            incr number
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "*"} {
                continue
            }
            set words [regexp -all -inline {\S+} $line]
            set first [string tolower [lindex $words 0]]
            if {$first eq ".subckt"} {
                if {$inside ne ""} {
                    error "$source:$number: .subckt inside $inside"
                }
                set inside [lindex $words 1]
                if {$inside eq "" || [dict exists $result $inside]} {
                    error "$source:$number: subcircuit \"$inside\" without a name or given twice"
                }
                dict set result $inside [dict create ports [lrange $words 2 end] devices {} capacitors {}]
                continue
            }
            if {$inside eq ""} {
                continue
            }
            if {$first eq ".ends"} {
                set inside ""
                continue
            }
            switch -glob -- $first {
                x* {
                    if {[llength $words] < 6 || ![string match sg13_lv_* [lindex $words 5]]} {
                        error "$source:$number: unparsed device line \"$line\""
                    }
                    set sizes {w "" l "" m 1}
                    foreach word [lrange $words 6 end] {
                        if {[regexp -nocase {^(w|l|m)=(\S+)$} $word -> key number_text]} {
                            dict set sizes [string tolower $key] [value $number_text]
                        }
                    }
                    if {[dict get $sizes w] eq "" || [dict get $sizes l] eq ""} {
                        error "$source:$number: device without w or l \"$line\""
                    }
                    dict with result $inside {
                        lappend devices [list [lindex $words 2] \
                            [dict get $sizes w] [dict get $sizes l] [dict get $sizes m]]
                    }
                }
                c* {
                    if {[llength $words] != 4} {
                        error "$source:$number: unparsed capacitor line \"$line\""
                    }
                    dict with result $inside {
                        lappend capacitors [list [lindex $words 1] [lindex $words 2] [value [lindex $words 3]]]
                    }
                }
                default {
                    error "$source:$number: unparsed line \"$line\""
                }
            }
        }
        if {$inside ne ""} {
            error "$source: subcircuit $inside has no .ends"
        }
        return $result
    }

    # netlist files, or CELL.spice of every library cell in a folder
    proc netlists {config} {
        variable library
        set given [dict get $config netlist]
        if {[llength $given] == 1 && [file isdirectory [lindex $given 0]]} {
            set files [lmap cell $library {file join [lindex $given 0] $cell.spice}]
        } else {
            set files $given
        }
        if {[llength $files] == 0} {
            error "chain bench netlist names no file"
        }
        set circuits [dict create]
        foreach file $files {
            set file [file normalize $file]
            if {![file isfile $file]} {
                error "$file: no such netlist"
            }
            if {[regexp {\s} $file]} {
                error "$file: ngspice cannot include a path with white space"
            }
            set channel [open $file r]
            set text [read $channel]
            close $channel
            dict for {name circuit} [subcircuits $text $file] {
                if {[dict exists $circuits $name]} {
                    error "$file: subcircuit $name given twice"
                }
                dict set circuits $name $circuit
            }
        }
        foreach cell $library {
            if {![dict exists $circuits $cell]} {
                error "no subcircuit $cell in [join $files {, }]"
            }
        }
        return [dict create files [lmap file $files {file normalize $file}] circuits $circuits]
    }

    # gate area in um2 per net
    proc gate_areas {circuit} {
        set areas [dict create]
        foreach device [dict get $circuit devices] {
            lassign $device gate w l m
            set area [expr {$w * $l * $m * 1e12}]
            if {[dict exists $areas $gate]} {
                set area [expr {$area + [dict get $areas $gate]}]
            }
            dict set areas $gate $area
        }
        return $areas
    }

    # wiring capacitance in F per net
    proc wiring {circuit} {
        set result [dict create]
        foreach capacitor [dict get $circuit capacitors] {
            lassign $capacitor a b farad
            foreach net [list $a $b] {
                set total $farad
                if {[dict exists $result $net]} {
                    set total [expr {$total + [dict get $result $net]}]
                }
                dict set result $net $total
            }
        }
        return $result
    }

    # LOAD PIN
    # largest gate area, then most wiring, then first given
    proc heaviest {circuits cells} {
        set best {}
        foreach cell $cells {
            set circuit [dict get $circuits $cell]
            set areas [gate_areas $circuit]
            set wires [wiring $circuit]
            foreach input [Inputs $circuit $cell] {
                set area 0.0
                set wire 0.0
                foreach pin [list $input ${input}_N] {
                    if {![dict exists $areas $pin]} {
                        error "$cell: pin $pin gates no device"
                    }
                    set area [expr {$area + [dict get $areas $pin]}]
                    if {[dict exists $wires $pin]} {
                        set wire [expr {$wire + [dict get $wires $pin]}]
                    }
                }
                set candidate [list $cell $input $area $wire]
                if {$best eq "" || [Heavier $candidate $best]} {
                    set best $candidate
                }
            }
        }
        if {$best eq ""} {
            error "no input pin to load with"
        }
        return $best
    }

    # areas within 1 ppm are equal
    proc Heavier {a b} {
        lassign $a - - area wire
        lassign $b - - best_area best_wire
        if {abs($area - $best_area) > 1e-6 * max($area, $best_area)} {
            return [expr {$area > $best_area}]
        }
        return [expr {$wire > $best_wire}]
    }

    # true inputs, checked against the port order
    proc Inputs {circuit cell} {
        set ports [dict get $circuit ports]
        set count [expr {([llength $ports] - 4) / 2}]
        set inputs [lrange $ports 0 [expr {$count - 1}]]
        set expected [concat $inputs [lmap input $inputs {string cat $input _N}] Y Y_N VDD VSS]
        if {$count < 1 || $ports ne $expected} {
            error "$cell: ports \"$ports\" are not inputs, complements, Y Y_N VDD VSS"
        }
        return $inputs
    }

    # WEAKEST STATE RULE
    # A state scores the devices in series of the eight networks that carry
    # the four output edges, parallel conducting branches counting as one
    # over the sum of their inverse counts. The highest score is the weakest.
    # Ties go to the first input, then to the first held state in a binary
    # count with the first held input as the high bit.
    proc rank {circuit {candidates {}}} {
        set inputs [dict get $circuit inputs]
        if {[llength $candidates] == 0} {
            set candidates $inputs
        }
        set networks [dict create]
        foreach network [circuit::networks $circuit] {
            dict set networks [dict get $network role] $network
        }
        set best {}
        foreach input $candidates {
            set others [lsearch -all -inline -exact -not $inputs $input]
            set count [llength $others]
            for {set code 0} {$code < (1 << $count)} {incr code} {
                set held [dict create]
                set index 0
                foreach other $others {
                    dict set held $other [expr {($code >> ($count - 1 - $index)) & 1}]
                    incr index
                }
                set score [Score $networks $input $held]
                if {$score eq ""} {
                    continue
                }
                if {$best eq "" || $score > [lindex $best 2] + 1e-9} {
                    set best [list $input $held $score]
                }
            }
        }
        if {$best eq ""} {
            error "[dict get $circuit name]: no state of [join $candidates {, }] switches every output network"
        }
        return $best
    }

    # score of one state, empty where it does not switch
    proc Score {networks input held} {
        set score 0.0
        foreach {level roles} {1 {PD_D F_D PU_I H_I} 0 {PU_D H_D PD_I F_I}} {
            set values [dict merge $held [dict create $input $level]]
            foreach role $roles {
                set network [dict get $networks $role]
                set on [Stack [dict get $network tree] [dict get $network type] $values]
                set off [Stack [dict get $network tree] [dict get $network type] \
                    [dict replace $values $input [expr {1 - $level}]]]
                if {$on eq "" || $off ne ""} {
                    return ""
                }
                set score [expr {$score + $on}]
            }
        }
        return $score
    }

    # series count, empty where off
    proc Stack {tree type values} {
        if {[circuit::IsLeaf $tree]} {
            set name $tree
            set complement [regsub {_N$} $name "" name]
            set level [dict get $values $name]
            if {$complement} {
                set level [expr {1 - $level}]
            }
            set on [expr {$type eq "nmos" ? $level : 1 - $level}]
            return [expr {$on ? 1.0 : ""}]
        }
        set members [lmap member [lrange $tree 1 end] {Stack $member $type $values}]
        if {[lindex $tree 0] eq "series"} {
            if {"" in $members} {
                return ""
            }
            return [tcl::mathop::+ {*}$members]
        }
        set conducting [lsearch -all -inline -exact -not $members ""]
        if {[llength $conducting] == 0} {
            return ""
        }
        return [expr {1.0 / [tcl::mathop::+ {*}[lmap count $conducting {expr {1.0 / $count}}]]}]
    }

    # held inputs of a load pin
    proc held_for {circuit input} {
        if {$input ni [dict get $circuit inputs]} {
            error "[dict get $circuit name] has no input $input"
        }
        return [lindex [rank $circuit [list $input]] 1]
    }

    proc circuit_of {cell} {
        variable root
        return [circuit::read [file join $root cells $cell.tcl]]
    }

    # SETUP
    proc setup {config} {
        variable library

        set found [netlists $config]
        set circuits [dict get $found circuits]
        set cell [dict get $config cell]
        lassign [state $cell] input held
        lassign [heaviest $circuits $library] load pin area wire
        return [dict create \
            files [dict get $found files] \
            cell $cell input $input held $held ports [dict get $circuits $cell ports] \
            load $load pin $pin load_held [held_for [circuit_of $load] $pin] \
            load_ports [dict get $circuits $load ports] load_area $area load_wiring $wire]
    }

    # instance with its pin pair and held inputs
    proc Instance {name cell ports input held net net_n y y_n} {
        set nodes {}
        foreach port $ports {
            if {$port eq $input} {
                lappend nodes $net
            } elseif {$port eq "${input}_N"} {
                lappend nodes $net_n
            } elseif {$port eq "Y"} {
                lappend nodes $y
            } elseif {$port eq "Y_N"} {
                lappend nodes $y_n
            } elseif {$port eq "VDD"} {
                lappend nodes vdd
            } elseif {$port eq "VSS"} {
                lappend nodes 0
            } elseif {[dict exists $held $port]} {
                lappend nodes [expr {[dict get $held $port] ? "hi" : "lo"}]
            } elseif {[regexp {^(.*)_N$} $port -> base] && [dict exists $held $base]} {
                lappend nodes [expr {[dict get $held $base] ? "lo" : "hi"}]
            } else {
                error "$cell: port $port is neither switched nor held"
            }
        }
        return "$name [join $nodes] $cell"
    }

    # DECK
    proc Header {config} {
        variable kit
        set lines {}
        if {[dict exists $config header]} {
            lappend lines ".include [file normalize [dict get $config header]]"
        } else {
            if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
                error "PDK_ROOT is not set"
            }
            set models [file join $::env(PDK_ROOT) $kit libs.tech ngspice models cornerMOSlv.lib]
            if {![file isfile $models]} {
                error "$models: no such file"
            }
            lappend lines ".lib $models mos_[dict get $config process]"
            lappend lines ".temp [dict get $config temp]"
        }
        return $lines
    }

    # Title, models, netlists and options of every deck of the bench and of
    # the study's chain levels.
    proc Preamble {config setup title {extra ""}} {
        set lines [list "* $title"]
        lappend lines {*}[Header $config]
        foreach file [dict get $setup files] {
            lappend lines ".include $file"
        }
        lappend lines [string trimright ".options [dict get $config options] $extra"]
        return $lines
    }

    proc Number {value} {
        return [format %.9g $value]
    }

    # y0 rises on edge 1, yn0 falls, every stage inverts
    proc falls {rail stage edge} {
        set rising_input [expr {($rail eq "y") == ($edge == 1)}]
        return [expr {$rising_input == ($stage % 2 == 1)}]
    }

    # waveforms for the settle test and the paper's delay
    proc vectors {config} {
        set last [dict get $config stages]
        set middle [dict get $config middle]
        set previous [expr {$middle - 1}]
        set next [expr {$middle + 1}]
        return [list v(y$last) v(yn$last) \
            v(y$previous) v(xs$middle.n_ld) v(y$middle) v(xs$next.n_hd) \
            v(yn$previous) v(xs$middle.n_li) v(yn$middle) v(xs$next.n_hi)]
    }

    proc measure_names {config} {
        set names {}
        foreach edge {1 2} {
            foreach rail {y yn} {
                for {set stage [dict get $config first]} {$stage <= [dict get $config last]} {incr stage} {
                    lappend names d$rail${stage}_$edge
                }
            }
        }
        foreach stage [list [dict get $config middle] [dict get $config stages]] {
            foreach rail {y yn} {
                lappend names level_$rail${stage}_1 level_$rail${stage}_2
            }
        }
        return $names
    }

    # plan: stages, t1, t2 (empty for one edge), tend, tmax, ramp
    proc deck {config setup plan {measures 1} {data chain.data} {vectors {}}} {
        set vdd [dict get $config vdd]
        set half [Number [expr {$vdd / 2.0}]]
        set stages [dict get $plan stages]
        set fanout [dict get $config fanout]
        dict with plan {}
        set cell [dict get $setup cell]

        set lines [Preamble $config $setup "$stages-stage $cell chain, fanout $fanout"]
        lappend lines ""

        # SOURCES
        set a [Number $t1]
        set b [Number [expr {$t1 + $ramp}]]
        set rise "0 0 $a 0 $b $vdd"
        set fall "0 $vdd $a $vdd $b 0"
        if {$t2 ne ""} {
            set c [Number $t2]
            set d [Number [expr {$t2 + $ramp}]]
            append rise " $c $vdd $d 0"
            append fall " $c 0 $d $vdd"
        }
        lappend lines "VDD vdd 0 $vdd"
        lappend lines "VHI hi 0 $vdd"
        lappend lines "VLO lo 0 0"
        lappend lines "VIN y0 0 pwl($rise)"
        lappend lines "VIN_N yn0 0 pwl($fall)"
        lappend lines ""

        # STAGES
        # One stage more than measured, so that the last measured stage is
        # loaded like the others.
        for {set stage 1} {$stage <= $stages + 1} {incr stage} {
            set previous [expr {$stage - 1}]
            lappend lines [Instance Xs$stage $cell [dict get $setup ports] [dict get $setup input] \
                [dict get $setup held] y$previous yn$previous y$stage yn$stage]
            for {set load 1} {$load < $fanout} {incr load} {
                lappend lines [Instance Xl${stage}_$load [dict get $setup load] [dict get $setup load_ports] \
                    [dict get $setup pin] [dict get $setup load_held] y$stage yn$stage \
                    ly${stage}_$load lyn${stage}_$load]
            }
        }
        lappend lines ""

        # MEASURES
        if {$measures} {
            set times [list [Number $t1] [Number $t2]]
            for {set edge 1} {$edge <= 2} {incr edge} {
                set at [lindex $times [expr {$edge - 1}]]
                foreach rail {y yn} {
                    for {set stage [dict get $config first]} {$stage <= [dict get $config last]} {incr stage} {
                        set previous [expr {$stage - 1}]
                        lappend lines [join [list .measure tran d$rail${stage}_$edge \
                            trig v($rail$previous) val=$half td=$at cross=1 \
                            targ v($rail$stage) val=$half td=$at cross=1]]
                    }
                }
            }
            foreach stage [list [dict get $config middle] $stages] {
                foreach rail {y yn} {
                    lappend lines ".measure tran level_$rail${stage}_1 find v($rail$stage) at=[Number $t2]"
                    lappend lines ".measure tran level_$rail${stage}_2 find v($rail$stage) at=[Number $tend]"
                }
            }
        }
        lappend lines ""

        # In batch mode ngspice runs a .tran line once more after the control
        # section when the deck has measures, so the analysis is started here.
        # A run stops after a count of time points, points times the span
        # over the maximum step, and prints the time that it reached.
        set step [Number $tmax]
        lappend lines .control
        lappend lines "set wr_vecnames"
        lappend lines "set wr_singlescale"
        lappend lines "stop after [limit $config $plan]"
        lappend lines "tran $step [Number $tend] 0 $step"
        lappend lines "rusage time"
        lappend lines "let chain_last = time\[length(time) - 1\]"
        lappend lines "print chain_last"
        lappend lines "wrdata $data [join $vectors]"
        lappend lines .endc
        lappend lines .end
        return [join $lines \n]\n
    }

    # time points allowed to a run of the plan
    proc limit {config plan} {
        return [expr {int(ceil([dict get $config points] * [dict get $plan tend] / [dict get $plan tmax]))}]
    }

    # WAVEFORMS
    # wrdata with a header of vector names
    proc waveforms {file names} {
        if {![file isfile $file]} {
            error "$file: no waveform file"
        }
        set channel [open $file r]
        set text [read $channel]
        close $channel
        if {$text ne "" && [string index $text end] ne "\n"} {
            error "$file: last line cut short"
        }
        set lines [split [string trimright $text \n] \n]
        set header [regexp -all -inline {\S+} [lindex $lines 0]]
        set expected [concat time $names]
        if {[string tolower $header] ne [string tolower $expected]} {
            error "$file: columns \"$header\", expected \"$expected\""
        }
        set columns [llength $expected]
        set data [dict create time {}]
        foreach name $names {
            dict set data $name {}
        }
        set number 1
        set previous -Inf
        foreach line [lrange $lines 1 end] {
            incr number
            set values [regexp -all -inline {\S+} $line]
            if {[llength $values] != $columns} {
                error "$file:$number: [llength $values] columns, expected $columns"
            }
            foreach value $values {
                if {![string is double -strict $value]} {
                    error "$file:$number: not a number \"$value\""
                }
            }
            if {[lindex $values 0] < $previous} {
                error "$file:$number: time goes back"
            }
            set previous [lindex $values 0]
            foreach name $expected value $values {
                dict lappend data $name $value
            }
        }
        if {[llength [dict get $data time]] < 2} {
            error "$file: fewer than two samples"
        }
        return $data
    }

    # SETTLE TEST
    proc settled {values count band} {
        if {[llength $values] < $count} {
            return 0
        }
        set tail [lrange $values end-[expr {$count - 1}] end]
        set low [tcl::mathfunc::min {*}$tail]
        set high [tcl::mathfunc::max {*}$tail]
        return [expr {$high - $low <= $band}]
    }

    # samples with start < time <= stop
    proc window {times values start stop} {
        set result {}
        foreach time $times value $values {
            if {$time > $start && $time <= $stop} {
                lappend result $value
            }
        }
        return $result
    }

    # CROSSINGS
    # first crossing after start, straight lines between samples
    proc crossing {times a b direction start {stop Inf}} {
        if {$direction ni {up down}} {
            error "crossing direction must be up or down, not \"$direction\""
        }
        if {[llength $a] != [llength $times] || [llength $b] != [llength $times]} {
            error "waveforms of [llength $a] and [llength $b] samples against [llength $times] times"
        }
        set sign [expr {$direction eq "up" ? 1.0 : -1.0}]
        set previous ""
        foreach time $times x $a y $b {
            if {$time < $start} {
                continue
            }
            if {$time > $stop} {
                break
            }
            set d [expr {$sign * ($x - $y)}]
            if {$previous ne ""} {
                lassign $previous before_time before
                if {$before < 0 && $d >= 0} {
                    return [expr {$before_time + ($time - $before_time) * (-$before) / ($d - $before)}]
                }
            }
            set previous [list $time $d]
        }
        error "no $direction crossing between [Number $start] s and [Number [expr {min($stop, [lindex $times end])}]] s"
    }

    # RUNS
    # measures and analysis time of a log
    # A run of a plan must reach its end before its measures are read.
    proc read_log {text expected {config {}} {plan {}}} {
        if {[dict size $plan] > 0} {
            set tend [dict get $plan tend]
            if {![regexp {chain_last\s*=\s*(\S+)} $text -> last] || ![string is double -strict $last]} {
                error "no end time in the ngspice output, the run is cut short"
            }
            # ngspice prints the end time to 6 digits
            if {$last < $tend * (1 - 1e-5)} {
                error "[dict get $config cell] chain stopped at its limit of [limit $config $plan] time points,\
                    at [Number $last] s of [Number $tend] s"
            }
        }
        if {[llength $expected] > 0} {
            set results [chain::parse $text $expected]
        } else {
            set results {}
            foreach line [split $text \n] {
                if {[regexp -nocase {error|failed} $line]} {
                    error "ngspice reported \"[string trim $line]\""
                }
            }
        }
        if {![regexp {Total analysis time \(seconds\) = (\S+)} $text -> seconds]
            || ![string is double -strict $seconds]} {
            error "no analysis time in the ngspice output, the run is cut short"
        }
        return [dict create results $results seconds $seconds]
    }

    proc Run {config plan deck name expected} {
        set folder [file join [dict get $config directory] $name]
        set log [chain::ngspice $deck $folder chain]
        set channel [open $log r]
        set text [read $channel]
        close $channel
        if {[catch {read_log $text $expected $config $plan} found]} {
            error "$found, see $log"
        }
        return [dict merge $found [dict create folder $folder log $log]]
    }

    # Mean stage delay from a short chain of four stages and the end stage:
    # half the time from stage 2 to stage 4, a falling and a rising stage
    # driven by stages like themselves. Both are rising crossings, which keep
    # their order even where a stage passes VDD/2 before its slow input does.
    # The run is ten times longer each time until stage 4 has crossed.
    proc estimate {config setup} {
        set tend 1e-2
        set half [expr {[dict get $config vdd] / 2.0}]
        set vectors {v(y2) v(y4)}
        for {set attempt 1} {$attempt <= [dict get $config extensions] + 1} {incr attempt} {
            set t1 [expr {$tend / 100.0}]
            set plan [dict create stages 4 t1 $t1 t2 "" tend $tend tmax [expr {$tend / 1000.0}] \
                ramp [expr {$tend / 1e5}]]
            set deck [deck $config $setup $plan 0 estimate.data $vectors]
            set run [Run $config $plan $deck estimate$attempt {}]
            set data [waveforms [file join [dict get $run folder] estimate.data] $vectors]
            set times [dict get $data time]
            set level [lrepeat [llength $times] $half]
            if {![catch {
                set second [crossing $times [dict get $data v(y2)] $level up $t1]
                set fourth [crossing $times [dict get $data v(y4)] $level up $second]
            }]} {
                return [dict create delay [expr {($fourth - $second) / 2.0}] seconds [dict get $run seconds]]
            }
            set tend [expr {$tend * 10}]
        }
        error "[dict get $config cell] chain: stage 4 had not passed VDD/2 [Number [expr {$tend / 10}]] s after the edge"
    }

    # step from the stage delay, holds in chain delays
    proc plan {config delay hold} {
        set tmax [expr {$delay / [dict get $config divisions]}]
        set t1 [expr {1.5 * [dict get $config samples] * $tmax}]
        set span [expr {$hold * ([dict get $config stages] + 1) * $delay}]
        return [dict create stages [dict get $config stages] t1 $t1 t2 [expr {$t1 + $span}] \
            tend [expr {$t1 + 2 * $span}] tmax $tmax ramp [expr {[dict get $config ramp] * $delay}]]
    }

    # failed settle windows of the last stage
    proc unsettled {config plan data} {
        set last [dict get $config stages]
        set count [dict get $config samples]
        set band [expr {[dict get $config band] * [dict get $config vdd]}]
        set times [dict get $data time]
        dict with plan {}
        set failed {}
        foreach start [list -Inf $t1 $t2] stop [list $t1 $t2 $tend] {
            foreach rail [list y$last yn$last] {
                set values [window $times [dict get $data v($rail)] $start $stop]
                if {![settled $values $count $band]} {
                    lappend failed "$rail before [Number $stop] s"
                }
            }
        }
        return $failed
    }

    # FIGURES
    proc worse_low {a b} {
        return [expr {max($a, $b)}]
    }

    proc worse_high {a b} {
        return [expr {min($a, $b)}]
    }

    proc mean {values} {
        return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    }

    # paper's delay at the middle stage
    proc paper {config plan data} {
        set middle [dict get $config middle]
        set previous [expr {$middle - 1}]
        set next [expr {$middle + 1}]
        set times [dict get $data time]
        set edges [list [dict get $plan t1] [dict get $plan t2] [dict get $plan tend]]
        set result {}
        foreach {name rail footer header} {t_f y n_ld n_hd t_r yn n_li n_hi} {
            # edge on which this rail's input rises
            set edge [expr {[falls $rail $middle 1] ? 1 : 2}]
            set start [lindex $edges [expr {$edge - 1}]]
            set stop [lindex $edges $edge]
            set input [dict get $data v($rail$previous)]
            set output [dict get $data v($rail$middle)]
            set from [crossing $times $input [dict get $data v(xs$middle.$footer)] up $start $stop]
            set to [crossing $times $output [dict get $data v(xs$next.$header)] down $from $stop]
            dict set result $name [expr {$to - $from}]
        }
        return $result
    }

    # levels over VDD, worse of Y and Y_N
    proc level_figures {config results} {
        set vdd [dict get $config vdd]
        set figures [dict create]
        foreach {key stage} [list end [dict get $config stages] mid [dict get $config middle]] {
            set lows {}
            set highs {}
            foreach rail {y yn} {
                foreach edge {1 2} {
                    set level [expr {[dict get $results level_$rail${stage}_$edge] / $vdd}]
                    # low after an edge where the stage fell
                    if {[falls $rail $stage $edge]} {
                        lappend lows $level
                    } else {
                        lappend highs $level
                    }
                }
            }
            dict set figures low_$key [worse_low {*}$lows]
            dict set figures high_$key [worse_high {*}$highs]
        }
        dict set figures regen_low [expr {[dict get $figures low_mid] - [dict get $figures low_end]}]
        dict set figures regen_high [expr {[dict get $figures high_end] - [dict get $figures high_mid]}]
        return $figures
    }

    proc figures {config plan results data} {
        set figures [level_figures $config $results]

        set fall {}
        set rise {}
        foreach edge {1 2} {
            foreach rail {y yn} {
                for {set stage [dict get $config first]} {$stage <= [dict get $config last]} {incr stage} {
                    set delay [dict get $results d$rail${stage}_$edge]
                    if {[falls $rail $stage $edge]} {
                        lappend fall $delay
                    } else {
                        lappend rise $delay
                    }
                }
            }
        }
        dict set figures tpd_fall [mean $fall]
        dict set figures tpd_rise [mean $rise]

        set paper [paper $config $plan $data]
        dict set figures t_f [dict get $paper t_f]
        dict set figures t_r [dict get $paper t_r]
        dict set figures t_delay [expr {([dict get $paper t_f] + [dict get $paper t_r]) / 2.0}]
        dict set figures settled 1
        return $figures
    }

    # CHAIN
    proc detail {config} {
        set config [configure $config]
        file mkdir [dict get $config directory]
        set setup [setup $config]

        set seconds 0.0
        if {[dict exists $config delay]} {
            set delay [dict get $config delay]
        } else {
            set estimate [estimate $config $setup]
            set delay [dict get $estimate delay]
            set seconds [dict get $estimate seconds]
        }

        set hold [dict get $config hold]
        set vectors [vectors $config]
        set expected [measure_names $config]
        set runs {}
        for {set attempt 1} {$attempt <= [dict get $config extensions] + 1} {incr attempt} {
            set plan [plan $config $delay $hold]
            set run [Run $config $plan [deck $config $setup $plan 1 chain.data $vectors] chain$attempt $expected]
            set seconds [expr {$seconds + [dict get $run seconds]}]
            lappend runs [dict get $run folder]
            set file [file join [dict get $run folder] chain.data]
            set data [waveforms $file $vectors]
            set failed [unsettled $config $plan $data]
            if {[llength $failed] == 0} {
                set results [dict get $run results]
                return [dict create \
                    figures [figures $config $plan $results $data] \
                    results $results plan $plan delay $delay hold $hold \
                    data $file vectors $vectors runs $runs seconds $seconds \
                    load [list [dict get $setup load] [dict get $setup pin]]]
            }
            set hold [expr {2 * $hold}]
        }
        error "[dict get $config cell] chain did not settle with holds of up to [Number [expr {$hold / 2}]]\
            chain delays ([llength $runs] runs): the last [dict get $config samples] samples of\
            [join $failed {, }] spread over more than [dict get $config band] of VDD"
    }

    proc run {config} {
        return [dict get [detail $config] figures]
    }

    # LEAKAGE
    # Power that one cell draws from all its sources, its pin pair held at
    # levels in volts (y_low, y_high, yn_low, yn_high), which come from a
    # chain run when none are given. Each state has its own supply, held
    # input and pin sources, and its power is the sum of V * I delivered by
    # them; the share of the input sources (switched and held, their gate
    # current) is given apart as inputs_high and inputs_low.
    proc leakage {config {levels {}}} {
        set config [configure $config]
        file mkdir [dict get $config directory]
        set setup [setup $config]
        if {[dict size $levels] == 0} {
            set levels [levels $config [dict get [detail $config] results]]
        }
        foreach key {y_low y_high yn_low yn_high} {
            if {![dict exists $levels $key] || ![string is double -strict [dict get $levels $key]]} {
                error "leakage needs the level $key as a number"
            }
        }
        set vdd [dict get $config vdd]
        set cell [dict get $setup cell]
        set lines [Preamble $config $setup "$cell leakage"]
        set sources {}
        foreach {state input input_n} {high y_high yn_low low y_low yn_high} {
            set values [dict create vdd $vdd hi $vdd lo 0 a [dict get $levels $input] an [dict get $levels $input_n]]
            dict for {node value} $values {
                lappend lines "V${node}_$state ${node}_$state 0 [Number $value]"
                lappend sources $state $node $value
            }
            set line [Instance X$state $cell [dict get $setup ports] [dict get $setup input] \
                [dict get $setup held] a_$state an_$state y_$state yn_$state]
            lappend lines [join [lmap word $line {
                expr {$word in {vdd hi lo} ? "${word}_$state" : $word}
            }]]
        }
        set printed [lmap {state node value} $sources {string cat i(v${node}_$state)}]
        lappend lines .control op "print [join $printed]" "rusage time" .endc .end
        set folder [file join [dict get $config directory] leakage]
        set log [chain::ngspice [join $lines \n]\n $folder leakage]
        set channel [open $log r]
        set text [read $channel]
        close $channel
        set currents [dict create]
        foreach line [split $text \n] {
            if {[regexp -nocase {error|failed} $line]} {
                error "ngspice reported \"[string trim $line]\", see $log"
            }
            if {[regexp {^(i\(v\S+\))\s*=\s*(\S+)$} [string trim $line] -> name current]} {
                if {![string is double -strict $current]} {
                    error "$name has no number (\"$current\"), see $log"
                }
                if {[dict exists $currents $name]} {
                    error "$name given twice, see $log"
                }
                dict set currents $name $current
            }
        }
        set result [dict create power_high 0.0 power_low 0.0 inputs_high 0.0 inputs_low 0.0]
        foreach {state node value} $sources {
            set name i(v${node}_$state)
            if {![dict exists $currents $name]} {
                error "$name missing from the ngspice output, see $log"
            }
            # ngspice gives the current into the positive node of a source
            set power [expr {-$value * [dict get $currents $name]}]
            dict set result power_$state [expr {[dict get $result power_$state] + $power}]
            if {$node ne "vdd"} {
                dict set result inputs_$state [expr {[dict get $result inputs_$state] + $power}]
            }
        }
        dict set result power_mean [expr {([dict get $result power_high] + [dict get $result power_low]) / 2.0}]
        return $result
    }

    # settled levels of the last stage in volts
    proc levels {config results} {
        set stage [dict get $config stages]
        set result [dict create]
        foreach rail {y yn} {
            set values [list [dict get $results level_$rail${stage}_1] [dict get $results level_$rail${stage}_2]]
            dict set result ${rail}_low [tcl::mathfunc::min {*}$values]
            dict set result ${rail}_high [tcl::mathfunc::max {*}$values]
        }
        return $result
    }

    # SIGNOFF COMMAND
    proc main {arguments} {
        variable root
        variable figures
        if {[llength $arguments] != 1} {
            error "usage: tclsh bench/chain.tcl CELL, run by signoff"
        }
        set missing {}
        foreach name {CORNER PROCESS VDD TEMP HEADER NETLIST DIR} {
            if {![info exists ::env(SIGNOFF_$name)]} {
                lappend missing SIGNOFF_$name
            }
        }
        if {[llength $missing] > 0} {
            error "not run by signoff, [join $missing {, }] not set"
        }
        set config [dict create \
            cell [lindex $arguments 0] \
            netlist [list $::env(SIGNOFF_NETLIST)] \
            header $::env(SIGNOFF_HEADER) \
            vdd $::env(SIGNOFF_VDD) \
            temp $::env(SIGNOFF_TEMP) \
            directory [file join $::env(SIGNOFF_DIR) chain] \
            options [chain::options [file join $root signoff flsl.toml]]]
        set result [run $config]
        foreach name $figures {
            puts "$name = [format %.6g [dict get $result $name]]"
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {chainbench::main $::argv} message]} {
        puts stderr "chain bench: $message"
        exit 1
    }
}
