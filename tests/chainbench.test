package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench chain.tcl]

proc case {name} {
    return [file join $::root tests cases chainbench $name]
}

proc read_case {name} {
    set channel [open [case $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc netlist_case {name} {
    set channel [open [case $name] r]
    set text [read $channel]
    close $channel
    return [chainbench::subcircuits $text $name]
}

# Every run gets its own folder under one scratch directory.
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

proc folder {name} {
    return [file join $::scratch $name]
}

set options [chain::options [file join $root signoff flsl.toml]]
set extracted [file join $root build extracted]
set base [dict create cell flsl_inv_1 netlist $extracted process tt vdd 0.30 temp 25 \
    directory [folder base] options $options]
set short [dict merge $base [dict create stages 4 first 2 last 3 middle 2]]

# CONFIGURATION
test chainbench-1.1 {defaults} -body {
    set config [chainbench::configure $base]
    lmap key {stages fanout first last middle samples band extensions} {dict get $config $key}
} -result {20 3 5 15 10 200 1e-3 3}

test chainbench-1.2 {missing key} -body {
    chainbench::configure [dict remove $base options]
} -returnCodes error -result {chain bench configuration has no options}

test chainbench-1.3 {unknown key} -body {
    chainbench::configure [dict replace $base stage 20]
} -returnCodes error -result {unknown chain bench key "stage"}

test chainbench-1.4 {unknown process} -body {
    chainbench::configure [dict replace $base process xx]
} -returnCodes error -result {unknown process "xx", expected one of: tt, ss, ff, sf, fs}

test chainbench-1.5 {neither process nor header} -body {
    chainbench::configure [dict remove $base process]
} -returnCodes error -result {chain bench configuration has neither process nor header}

test chainbench-1.6 {cell without a weakest state} -body {
    chainbench::configure [dict replace $base cell flsl_nand3_1]
} -returnCodes error -result {no weakest input state for cell "flsl_nand3_1"}

test chainbench-1.7 {middle stage past the measured stages} -body {
    chainbench::configure [dict replace $base middle 20]
} -returnCodes error -result {chain bench stages 5 to 15 and middle stage 20 do not fit 20 stages}

test chainbench-1.8 {last delay stage on the last stage} -body {
    chainbench::configure [dict replace $base last 20]
} -returnCodes error -result {chain bench stages 5 to 20 and middle stage 10 do not fit 20 stages}

test chainbench-1.9 {band of a whole VDD} -body {
    chainbench::configure [dict replace $base band 1]
} -returnCodes error -result {chain bench band 1 is not a fraction of VDD}

test chainbench-1.10 {no fanout} -body {
    chainbench::configure [dict replace $base fanout 0]
} -returnCodes error -result {chain bench fanout must be a positive integer, not "0"}

test chainbench-1.11 {options without gmin} -body {
    chainbench::configure [dict replace $base options {method=gear abstol=1e-16}]
} -returnCodes error -result {simulator options must set gmin and method}

test chainbench-1.12 {stage delay of no time} -body {
    chainbench::configure [dict replace $base delay 0]
} -returnCodes error -result {chain bench delay must be a positive number, not "0"}

test chainbench-1.13 {header that is not there} -body {
    chainbench::configure [dict replace $base header [case no_header.spice]]
} -returnCodes error -match glob -result {*no_header.spice: no such header}

# WEAKEST STATES
foreach cell $chainbench::library {
    test chainbench-2.[incr number] "table against the circuit file of $cell" -body {
        lrange [chainbench::rank [chainbench::circuit_of $cell]] 0 1
    } -result [chainbench::state $cell]
}

test chainbench-2.6 {weakest input last in the order} -body {
    chainbench::rank [circuit::read [case weakest.tcl]]
} -result {A {C 0 B 1} 16.0}

test chainbench-2.7 {weakest input first in the order} -body {
    chainbench::rank [chainbench::circuit_of flsl_aoi21_1]
} -result {A1 {A2 1 B1 0} 16.0}

test chainbench-2.8 {tie goes to the first input} -body {
    chainbench::rank [circuit::read [case tie.tcl]]
} -result {B {A 1} 12.0}

# One of A1 and A2 low leaves a two-device stack in the pull-up, both low
# leave two parallel devices.
test chainbench-2.9 {weaker held state later in the count} -body {
    chainbench::held_for [chainbench::circuit_of flsl_aoi21_1] B1
} -result {A1 0 A2 1}

test chainbench-2.10 {held inputs of the load pin} -body {
    list [chainbench::held_for [chainbench::circuit_of flsl_nor2_1] B] \
        [chainbench::held_for [chainbench::circuit_of flsl_nand2_1] B]
} -result {{A 0} {A 1}}

test chainbench-2.11 {load pin the cell does not have} -body {
    chainbench::held_for [chainbench::circuit_of flsl_inv_1] B
} -returnCodes error -result {flsl_inv_1 has no input B}

# NETLISTS
test chainbench-3.1 {SPICE numbers} -body {
    lmap text {0.3u 27f 0.102p 1.5meg 2 1e-3} {format %.4g [chainbench::value $text]}
} -result {3e-07 2.7e-14 1.02e-13 1.5e+06 2 0.001}

test chainbench-3.2 {SPICE number with a wrong scale} -body {
    chainbench::value 0.3x
} -returnCodes error -result {not a SPICE number: "0.3x"}

test chainbench-3.3 {gate areas with a multiplier} -body {
    set areas [chainbench::gate_areas [dict get [netlist_case area.spice] heavy]]
    lmap pin {A B A_N B_N} {format %.4f [dict get $areas $pin]}
} -result {0.0195 0.0390 0.0195 0.0390}

test chainbench-3.4 {larger gate area wins in both orders} -body {
    set circuits [netlist_case area.spice]
    list [lrange [chainbench::heaviest $circuits {light heavy}] 0 1] \
        [lrange [chainbench::heaviest $circuits {heavy light}] 0 1]
} -result {{heavy B} {heavy B}}

test chainbench-3.5 {equal areas, more wiring wins in both orders} -body {
    set circuits [netlist_case wiring.spice]
    list [lrange [chainbench::heaviest $circuits {quiet busy}] 0 1] \
        [lrange [chainbench::heaviest $circuits {busy quiet}] 0 1]
} -result {{busy A} {busy A}}

test chainbench-3.6 {complement pin that gates nothing} -body {
    chainbench::heaviest [netlist_case no_gate.spice] open
} -returnCodes error -result {open: pin A_N gates no device}

test chainbench-3.7 {device line without its model} -body {
    netlist_case garbled_device.spice
} -returnCodes error -result {garbled_device.spice:3: unparsed device line "X0 Y A n_ld"}

test chainbench-3.8 {subcircuit without .ends} -body {
    netlist_case no_ends.spice
} -returnCodes error -result {no_ends.spice: subcircuit open has no .ends}

test chainbench-3.9 {element the reader does not know} -body {
    netlist_case resistor.spice
} -returnCodes error -result {resistor.spice:4: unparsed line "R0 A A_N 10"}

test chainbench-3.10 {ports out of the cell order} -body {
    chainbench::heaviest [netlist_case ports.spice] swapped
} -returnCodes error -result {swapped: ports "A_N A Y Y_N VDD VSS" are not inputs, complements, Y Y_N VDD VSS}

test chainbench-3.11 {netlist folder without the library} -body {
    chainbench::netlists [dict replace $base netlist [case ""]]
} -returnCodes error -match glob -result {*flsl_inv_1.spice: no such netlist}

test chainbench-3.12 {netlist file without the library cells} -body {
    chainbench::netlists [dict replace $base netlist [list [case area.spice]]]
} -returnCodes error -match glob -result {no subcircuit flsl_inv_1 in *area.spice}

test chainbench-3.13 {cell given twice} -body {
    chainbench::netlists [dict replace $base netlist [list [case area.spice] [case area.spice]]]
} -returnCodes error -match glob -result {*area.spice: subcircuit light given twice}

# SETTLE TEST
test chainbench-4.1 {step just past the count} -body {
    chainbench::settled {0.6 0.5 0.5 0.5 0.5} 4 1e-3
} -result 1

test chainbench-4.2 {step just inside the count} -body {
    chainbench::settled {0.5 0.6 0.5 0.5 0.5} 4 1e-3
} -result 0

# The values are exact in binary, so the spread equals the band exactly.
test chainbench-4.3 {spread of exactly the band} -body {
    chainbench::settled {0.5 0.5009765625 0.5 0.5} 4 0.0009765625
} -result 1

test chainbench-4.4 {spread just past the band} -body {
    chainbench::settled {0.5 0.500977 0.5 0.5} 4 0.0009765625
} -result 0

test chainbench-4.5 {fewer samples than the count} -body {
    chainbench::settled {0.5 0.5 0.5} 4 1e-3
} -result 0

test chainbench-4.6 {window after one time up to another} -body {
    chainbench::window {0 1 2 3 4} {a b c d e} 1 3
} -result {c d}

# CROSSINGS
set times {0 1 2 3}
set flat {1.5 1.5 1.5 1.5}

test chainbench-5.1 {rising waveform through a flat one, both orders} -body {
    list [chainbench::crossing $times {0 1 2 3} $flat up 0] \
        [chainbench::crossing $times $flat {0 1 2 3} down 0]
} -result {1.5 1.5}

test chainbench-5.2 {falling waveform through a flat one, both orders} -body {
    list [chainbench::crossing $times {3 2 1 0} $flat down 0] \
        [chainbench::crossing $times $flat {3 2 1 0} up 0]
} -result {1.5 1.5}

test chainbench-5.3 {two moving waveforms} -body {
    chainbench::crossing $times {0 1 2 3} {2 2 1 1} up 0
} -result 1.5

test chainbench-5.4 {crossing on the last sample} -body {
    chainbench::crossing $times {0 1 2 3} {3 3 3 3} up 0
} -result 3.0

test chainbench-5.5 {crossing just after the last sample} -body {
    chainbench::crossing $times {0 1 2 3} {3.01 3.01 3.01 3.01} up 0
} -returnCodes error -result {no up crossing between 0 s and 3 s}

test chainbench-5.6 {crossing just before the start} -body {
    chainbench::crossing $times {0 1 2 3} {0.99 0.99 0.99 0.99} up 1
} -returnCodes error -result {no up crossing between 1 s and 3 s}

test chainbench-5.7 {crossing after the window} -body {
    chainbench::crossing $times {0 1 2 3} $flat up 0 1
} -returnCodes error -result {no up crossing between 0 s and 1 s}

test chainbench-5.8 {first of two crossings} -body {
    chainbench::crossing {0 1 2 3 4} {0 2 0 2 0} {1 1 1 1 1} up 0
} -result 0.5

test chainbench-5.9 {waveforms of other lengths} -body {
    chainbench::crossing $times {0 1 2} $flat up 0
} -returnCodes error -result {waveforms of 3 and 4 samples against 4 times}

test chainbench-5.10 {unknown direction} -body {
    chainbench::crossing $times {0 1 2 3} $flat across 0
} -returnCodes error -result {crossing direction must be up or down, not "across"}

# LEVELS
# At stage 4 Y is high after edge 1 and low after edge 2, Y_N the reverse.
proc levels {y_low yn_low y_high yn_high} {
    set results [dict create]
    foreach stage {2 4} {
        dict set results level_y${stage}_1 $y_high
        dict set results level_y${stage}_2 $y_low
        dict set results level_yn${stage}_1 $yn_low
        dict set results level_yn${stage}_2 $yn_high
    }
    set figures [chainbench::level_figures [chainbench::configure $::short] $results]
    return [lmap key {low_end high_end} {format %.4f [dict get $figures $key]}]
}

test chainbench-6.1 {worse low level, Y worse and Y_N worse} -body {
    list [levels 0.06 0.03 0.27 0.27] [levels 0.03 0.06 0.27 0.27]
} -result {{0.2000 0.9000} {0.2000 0.9000}}

test chainbench-6.2 {worse high level, Y worse and Y_N worse} -body {
    list [levels 0.03 0.03 0.24 0.27] [levels 0.03 0.03 0.27 0.24]
} -result {{0.1000 0.8000} {0.1000 0.8000}}

test chainbench-6.3 {worse of two in both orders} -body {
    list [chainbench::worse_low 0.1 0.2] [chainbench::worse_low 0.2 0.1] \
        [chainbench::worse_high 0.8 0.9] [chainbench::worse_high 0.9 0.8]
} -result {0.2 0.2 0.8 0.8}

test chainbench-6.4 {regeneration margins} -body {
    set results [dict create level_y2_1 0.28 level_y2_2 0.02 level_yn2_1 0.02 level_yn2_2 0.28 \
        level_y4_1 0.27 level_y4_2 0.03 level_yn4_1 0.03 level_yn4_2 0.27]
    set figures [chainbench::level_figures [chainbench::configure $short] $results]
    lmap key {regen_low regen_high} {format %.4f [dict get $figures $key]}
} -result {-0.0333 -0.0333}

test chainbench-6.5 {stages whose output falls} -body {
    lmap {rail stage edge} {y 1 1 y 2 1 y 1 2 yn 1 1 yn 2 1 yn 2 2} {chainbench::falls $rail $stage $edge}
} -result {1 0 0 0 1 0}

# NGSPICE OUTPUT
set names [chainbench::measure_names [chainbench::configure $short]]

test chainbench-7.1 {measures read} -body {
    set found [chainbench::read_log [read_case good.out] $names]
    list [dict size [dict get $found results]] [dict get $found results level_yn4_2] [dict get $found seconds]
} -result {16 2.832998e-01 41.0372}

test chainbench-7.2 {garbled measure} -body {
    chainbench::read_log [read_case garbled.out] $names
} -returnCodes error -result {measure level_y2_2 has no number ("2.998816e-0x")}

test chainbench-7.3 {output cut short in the measures} -body {
    chainbench::read_log [read_case truncated.out] $names
} -returnCodes error -result {transient measurements end without the analysis time}

test chainbench-7.4 {missing measure} -body {
    chainbench::read_log [read_case missing.out] $names
} -returnCodes error -result {measure level_y4_1 missing from the ngspice output}

test chainbench-7.5 {no analysis time} -body {
    chainbench::read_log [read_case no_time.out] {}
} -returnCodes error -result {no analysis time in the ngspice output, the run is cut short}

# A plan of 3 ms at a 10 us maximum step allows 600 time points by default.
set limit_plan {stages 4 t1 1e-3 t2 2e-3 tend 3e-3 tmax 1e-5 ramp 1e-5}

test chainbench-7.6 {a run that reached the end of its plan, and one cut 0.1 us short at the limit} -body {
    set config [chainbench::configure $short]
    set good [read_case good.out]
    list [dict get [chainbench::read_log "${good}chain_last = 3.000000e-03\n" $names $config $limit_plan] seconds] \
        [catch {chainbench::read_log "${good}chain_last = 2.999900e-03\n" $names $config $limit_plan} message] $message
} -result {41.0372 1 {flsl_inv_1 chain stopped at its limit of 600 time points, at 0.0029999 s of 0.003 s}}

test chainbench-7.7 {a run without its end time, and one with a garbled end time} -body {
    set config [chainbench::configure $short]
    list [catch {chainbench::read_log [read_case good.out] $names $config $limit_plan} a] $a \
        [catch {chainbench::read_log "[read_case good.out]chain_last = 3.0e-0x\n" $names $config $limit_plan} b] $b
} -result {1 {no end time in the ngspice output, the run is cut short} 1 {no end time in the ngspice output, the run is cut short}}

test chainbench-7.8 {the limit of a plan, and a limit that is no number} -body {
    list [chainbench::limit [chainbench::configure $short] $limit_plan] \
        [chainbench::limit [chainbench::configure [dict merge $short {points 1.5}]] $limit_plan] \
        [catch {chainbench::configure [dict merge $short {points x}]} message] $message
} -match glob -result {600 450 1 *points*}

set vectors [chainbench::vectors [chainbench::configure $short]]

test chainbench-7.6 {waveforms read} -body {
    set data [chainbench::waveforms [case good.data] $vectors]
    list [dict get $data time] [dict get $data v(xs3.n_hi)]
} -result {{0.000000000000e+00 1.000000000000e-05 2.000000000000e-05} {2.900000000000e-01 2.900000000000e-01 2.900000000000e-01}}

test chainbench-7.7 {waveform file without a column} -body {
    chainbench::waveforms [case missing_column.data] $vectors
} -returnCodes error -match glob -result {*missing_column.data: columns "time v(y4) * v(y2) v(yn1) *", expected "time v(y4) * v(y2) v(xs3.n_hd) v(yn1) *"}

test chainbench-7.8 {waveform file cut short} -body {
    chainbench::waveforms [case truncated.data] $vectors
} -returnCodes error -match glob -result {*truncated.data: last line cut short}

test chainbench-7.9 {waveform file with a garbled number} -body {
    chainbench::waveforms [case garbled.data] $vectors
} -returnCodes error -match glob -result {*garbled.data:3: not a number "2.83OOOOOOOOOOe-01"}

# SIGNOFF COMMAND
test chainbench-8.1 {command without a cell} -body {
    chainbench::main {}
} -returnCodes error -result {usage: tclsh bench/chain.tcl CELL, run by signoff}

test chainbench-8.2 {command outside signoff} -setup {
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
} -body {
    chainbench::main flsl_inv_1
} -cleanup {
    array set env $saved
} -returnCodes error -result {not run by signoff, SIGNOFF_CORNER, SIGNOFF_PROCESS, SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR not set}

# EXTRACTED NETLISTS
# The chain runs on the netlists of signoff extract, which are built here
# when they are missing or older than the layouts.
proc stale {} {
    foreach cell $chainbench::library {
        set netlist [file join $::extracted $cell.spice]
        set layout [file join $::root build gds $cell.gds]
        if {![file isfile $netlist] || ![file isfile $layout] || [file mtime $netlist] < [file mtime $layout]} {
            return 1
        }
    }
    return 0
}

test chainbench-9.1 {extracted netlists present} -body {
    if {[stale]} {
        set here [pwd]
        cd $root
        try {
            exec make layout >@ stdout 2>@ stderr
            exec signoff extract signoff/flsl.toml >@ stdout 2>@ stderr
        } finally {
            cd $here
        }
    }
    stale
} -result 0

test chainbench-9.2 {load pin at the committed sizes} -body {
    set setup [chainbench::setup [chainbench::configure $base]]
    list [dict get $setup load] [dict get $setup pin] [format %.4f [dict get $setup load_area]] \
        [dict get $setup load_held]
} -result {flsl_aoi21_1 A1 0.5340 {A2 1 B1 0}}

test chainbench-9.3 {deck of a short chain} -body {
    set config [chainbench::configure $short]
    set plan [dict create stages 4 t1 1e-3 t2 2e-3 tend 3e-3 tmax 1e-5 ramp 1e-5]
    set deck [chainbench::deck $config [chainbench::setup $config] $plan]
    lmap line [split $deck \n] {
        if {![regexp {^(X[sl][12]|V|tran|\.measure tran (dy2_1|level_y4_2))} $line]} continue
        set line
    }
} -result [list \
    {VDD vdd 0 0.30} \
    {VHI hi 0 0.30} \
    {VLO lo 0 0} \
    {VIN y0 0 pwl(0 0 0.001 0 0.00101 0.30 0.002 0.30 0.00201 0)} \
    {VIN_N yn0 0 pwl(0 0.30 0.001 0.30 0.00101 0 0.002 0 0.00201 0.30)} \
    {Xs1 y0 yn0 y1 yn1 vdd 0 flsl_inv_1} \
    {Xl1_1 y1 hi lo yn1 lo hi ly1_1 lyn1_1 vdd 0 flsl_aoi21_1} \
    {Xl1_2 y1 hi lo yn1 lo hi ly1_2 lyn1_2 vdd 0 flsl_aoi21_1} \
    {Xs2 y1 yn1 y2 yn2 vdd 0 flsl_inv_1} \
    {Xl2_1 y2 hi lo yn2 lo hi ly2_1 lyn2_1 vdd 0 flsl_aoi21_1} \
    {Xl2_2 y2 hi lo yn2 lo hi ly2_2 lyn2_2 vdd 0 flsl_aoi21_1} \
    {.measure tran dy2_1 trig v(y1) val=0.15 td=0.001 cross=1 targ v(y2) val=0.15 td=0.001 cross=1} \
    {.measure tran level_y4_2 find v(y4) at=0.003} \
    {tran 1e-05 0.003 0 1e-05}]

test chainbench-9.4 {held inputs of a three-input stage} -body {
    set config [chainbench::configure [dict replace $short cell flsl_oai21_1]]
    set plan [dict create stages 4 t1 1e-3 t2 2e-3 tend 3e-3 tmax 1e-5 ramp 1e-5]
    set deck [chainbench::deck $config [chainbench::setup $config] $plan]
    lsearch -inline -glob [split $deck \n] {Xs3 *}
} -result {Xs3 y2 lo hi yn2 hi lo y3 yn3 vdd 0 flsl_oai21_1}

# CHAIN RUNS
test chainbench-10.1 {ngspice not on PATH} -setup {
    set saved $env(PATH)
    set env(PATH) [folder empty]
    array unset ::auto_execs
} -body {
    chainbench::run [dict replace $short directory [folder no_ngspice]]
} -cleanup {
    set env(PATH) $saved
    array unset ::auto_execs
} -returnCodes error -result {ngspice not found on PATH}

# The chain runs here use 10 stages, half the devices of the bench's 20-stage
# chain, held for four chain delays after each edge (the levels of this chain
# settle in the window of that hold, not of a shorter one); the benches of
# signoff/flsl.toml run the 20-stage chains.
set ten [dict merge $base [dict create stages 10 first 3 last 7 middle 5 hold 4 directory [folder ten]]]

# The tighter runs judge stage delays only, so they and their reference are
# held for two chain delays, which keeps the switching of the last stage out
# of the settle windows, with the settle band widened to half of VDD, and
# keep the reference's stage delay estimate, so that only the tolerance or
# the step changes. At the tenfold smaller step such a run takes about four
# times the time steps of one 20-stage chain, on half the devices.
set quick [dict merge $ten [dict create hold 2 band 0.5 extensions 0]]

test chainbench-10.2 {inverter chain} -body {
    set chain [chainbench::detail $ten]
    dict keys [dict get $chain figures]
} -result {low_end high_end low_mid high_mid regen_low regen_high tpd_fall tpd_rise t_f t_r t_delay settled}

test chainbench-10.3 {levels of the inverter chain} -body {
    set figures [dict get $chain figures]
    list [expr {[dict get $figures low_end] < 0.30}] [expr {[dict get $figures high_end] > 0.70}] \
        [dict get $figures settled] [llength [dict get $chain runs]]
} -result {1 1 1 1}

# Stage delays, both rails and both edges, and the paper's delays of two runs
# that differ by 1 % or more, with the change.
proc moved {a b} {
    set result {}
    set names [lsearch -all -inline -glob [dict keys [dict get $a results]] d*]
    foreach name $names {
        set x [dict get $a results $name]
        set y [dict get $b results $name]
        if {![chain::within $x $y 0.01]} {
            lappend result $name [format %.3f%% [expr {100 * [chain::change $x $y]}]]
        }
    }
    foreach name {t_f t_r} {
        set x [dict get $a figures $name]
        set y [dict get $b figures $name]
        if {![chain::within $x $y 0.01]} {
            lappend result $name [format %.3f%% [expr {100 * [chain::change $x $y]}]]
        }
    }
    return $result
}

test chainbench-10.4 {stage delays with tolerances lowered 10 times} -body {
    set reference [chainbench::detail [dict replace $quick directory [folder reference] delay [dict get $chain delay]]]
    set options [chain::scale [dict get $quick options] abstol 0.1]
    set options [chain::scale $options chgtol 0.1]
    set tolerance_run [chainbench::detail [dict replace $quick options $options \
        directory [folder tolerance] delay [dict get $chain delay]]]
    list [llength [lsearch -all -glob [dict keys [dict get $reference results]] d*]] [moved $reference $tolerance_run]
} -result {20 {}}

test chainbench-10.5 {stage delays with the maximum step lowered 10 times} -body {
    set divisions [expr {10 * [dict get [chainbench::configure $quick] divisions]}]
    set step_run [chainbench::detail [dict replace $quick divisions $divisions \
        directory [folder step] delay [dict get $chain delay]]]
    moved $reference $step_run
} -result {}

# The second reading interpolates with parabolas apart from the bench's
# straight lines.
test chainbench-10.6 {paper's delay read again from the waveforms} -body {
    set plan [dict get $chain plan]
    set middle [dict get [chainbench::configure $ten] middle]
    set start [dict get $plan t[expr {[chainbench::falls y $middle 1] ? 1 : 2}]]
    set output [exec python3 [file join $root bench paper_delay.py] [dict get $chain data] \
        $start [dict get $plan tend] v(y[expr {$middle - 1}]) v(xs$middle.n_ld) \
        v(y$middle) v(xs[expr {$middle + 1}].n_hd)]
    if {![regexp {^t_f = (\S+)$} $output -> again]} {
        error "unparsed output \"$output\""
    }
    chain::within [dict get $chain figures t_f] $again 0.02
} -result 1

test chainbench-10.7 {leakage at the settled levels} -body {
    set levels [chainbench::levels [chainbench::configure $ten] [dict get $chain results]]
    set power [chainbench::leakage [dict replace $base directory [folder leakage]] $levels]
    list [expr {[dict get $power power_high] > 0}] [expr {[dict get $power power_low] > 0}] \
        [expr {abs([dict get $power power_mean] - ([dict get $power power_high] + [dict get $power power_low]) / 2) < 1e-20}]
} -result {1 1 1}

# A second reading of the leakage: the same cell and levels in a deck written
# here, with one supply for all of it, and the power summed from the source
# currents that ngspice prints for an operating point.
proc source_power {cell ports levels vdd} {
    global extracted
    set lines [list "* $cell power from its source currents" ".lib $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt" \
        ".temp 25" ".include $extracted/$cell.spice" ".options gmin=1e-18 abstol=1e-16"]
    lappend lines "vsup sup 0 $vdd" "vpin pin 0 [dict get $levels pin]" "vpinn pinn 0 [dict get $levels pinn]"
    lappend lines "xcell $ports $cell" .control op "print i(vsup) i(vpin) i(vpinn)" .endc .end
    set directory [folder sources_$cell]
    file mkdir $directory
    set channel [open $directory/sources.cir w]
    puts $channel [join $lines \n]
    close $channel
    file copy $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $directory/.spiceinit
    set here [pwd]
    cd $directory
    try {
        set text [exec env PDK_ROOT=$::env(PDK_ROOT) PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$directory OMP_NUM_THREADS=1 ngspice -b sources.cir 2>@1]
    } finally {
        cd $here
    }
    set power 0.0
    set found 0
    foreach {name value} {vsup sup vpin pin vpinn pinn} {
        set volts [expr {$name eq "vsup" ? $vdd : [dict get $levels $value]}]
        if {![regexp "i\\($name\\) = (\\S+)" $text -> current]} {error "no current of $name"}
        set power [expr {$power - $volts * $current}]
        incr found
    }
    return $power
}

test chainbench-10.8 {inverter leakage against the sum of the source currents of a separate operating point} -body {
    set levels {y_low 0.004 y_high 0.28 yn_low 0.006 yn_high 0.29}
    set power [chainbench::leakage [dict replace $base directory [folder leakage_sources]] $levels]
    # state high: A at y_high, A_N at yn_low
    set summed [source_power flsl_inv_1 {pin pinn y yn sup 0} {pin 0.28 pinn 0.006} 0.30]
    list [chain::within [dict get $power power_high] $summed 0.01] [expr {[dict get $power inputs_high] > 0}] \
        [expr {[dict get $power inputs_high] < [dict get $power power_high]}]
} -result {1 1 1}

test chainbench-10.9 {run folder in use} -body {
    chainbench::run $ten
} -returnCodes error -match glob -result {*ten/estimate1: run folder exists already}

test chainbench-10.11 {chain stopped at its limit of time points} -body {
    chainbench::run [dict replace $short directory [folder stopped] points 0.1 delay [dict get $chain delay]]
} -returnCodes error -match glob -result {flsl_inv_1 chain stopped at its limit of * time points, at * s of * s, see *chain1/chain.log}

test chainbench-10.10 {chain that never settles} -body {
    chainbench::run [dict replace $short directory [folder unsettled] band 1e-12 extensions 0 \
        delay [dict get $chain delay]]
} -returnCodes error -match glob -result {flsl_inv_1 chain did not settle with holds of up to 3 chain delays (1 runs): the last 200 samples of * spread over more than 1e-12 of VDD}

# CHAINS BELOW T_LIM
# A known miss is listed but not run unless asked for with -constraints knownMiss.
testConstraint knownMiss [expr {"knownMiss" in [tcltest::configure -constraints]}]

# At the map's point with 0.30 um footers, one step narrower than the chosen
# ones, the chain operating points of the study put every cell's chain out of
# regeneration at ss, 0.27 V and -40 C:
# flsl_inv_1 and flsl_nor2_1 collapse, and the other three leave no solved
# operating point (doc/sizing.rst, Operating range). The transient chain
# runs below have not been run; they are the -40 C runs of the chain bench,
# listed as misses.
foreach {number cell} {1 flsl_inv_1 2 flsl_nand2_1 3 flsl_nor2_1 4 flsl_aoi21_1 5 flsl_oai21_1} {
    test chainbench-11.$number "$cell chain regenerates at ss, 0.27 V and -40 C" -constraints knownMiss -body {
        set figures [chainbench::run [dict create cell $cell netlist $extracted process ss vdd 0.27 temp -40 \
            directory [folder cold_$cell] options $options]]
        dict with figures {}
        expr {$low_end <= 0.30 && $high_end >= 0.70 && $regen_low >= -0.001 && $regen_high >= -0.001}
    } -result 1
}

file delete -force $scratch
cleanupTests
