package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts chain.tcl]

proc case {name} {
    return [file join $::root tests cases spice $name]
}

proc read_case {name} {
    set channel [open [case $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Every run gets its own folder under one scratch directory.
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

proc folder {name} {
    return [file join $::scratch $name]
}

# Measures of other that differ from base by 1 % or more, with the change.
proc moved {base other names} {
    set result {}
    foreach name $names {
        set a [dict get $base $name]
        set b [dict get $other $name]
        if {![chain::within $a $b 0.01]} {
            lappend result $name [format %.3f%% [expr {100 * [chain::change $a $b]}]]
        }
    }
    return $result
}

# CHAIN SETTINGS
set stages 10
set tmax 10e-6

# From a first base run: stage 10 crossed 0.551 ms after the input edge,
# and its low level was still 1.8 % above the operating point at 1.5 ms and
# 0.07 % above it at 3 ms.
set tend 3e-3

set settings [dict create stages $stages vdd 0.30 temp 25 options {} \
    tmax $tmax tend $tend edge_at 10e-6 measures {crossings op end}]
set crossings {}
for {set stage 1} {$stage <= $stages} {incr stage} {
    lappend crossings cross$stage
}
set levels {y_end yn_end}

# SIGNOFF OPTIONS
test spice-1.1 {options from the signoff configuration} -body {
    set options [chain::options [file join $root signoff flsl.toml]]
    dict set settings options $options
    set names [lmap word $options {lindex [split $word =] 0}]
    lmap name {gmin method abstol chgtol} {expr {$name in $names}}
} -result {1 1 1 1}

test spice-1.2 {options from [spice], not from other tables} -body {
    chain::options [case options.toml]
} -result {gmin=1e-18 method=gear}

test spice-1.3 {no [spice] table} -body {
    chain::options [case no_table.toml]
} -returnCodes error -match glob -result {*no_table.toml: no \[spice\] table}

test spice-1.4 {[spice] table without options} -body {
    chain::options [case no_options.toml]
} -returnCodes error -match glob -result {*no_options.toml: no options key in \[spice\]}

test spice-1.5 {options value not a string} -body {
    chain::options [case garbled_options.toml]
} -returnCodes error -match glob -result {*garbled_options.toml:2: cannot parse options line*}

test spice-1.6 {missing configuration file} -body {
    chain::options [case no_such.toml]
} -returnCodes error -match glob -result {*no_such.toml: cannot open*}

# OPTION SCALING
test spice-2.1 {one value scaled} -body {
    chain::scale {gmin=1e-18 method=gear} gmin 1e-3
} -result {gmin=1e-21 method=gear}

test spice-2.2 {name not in the options} -body {
    chain::scale {gmin=1e-18 method=gear} abstol 0.1
} -returnCodes error -result {option abstol is given 0 times in "gmin=1e-18 method=gear"}

test spice-2.3 {name given twice} -body {
    chain::scale {gmin=1e-18 gmin=1e-17} gmin 0.1
} -returnCodes error -result {option gmin is given 2 times in "gmin=1e-18 gmin=1e-17"}

test spice-2.4 {value not a number} -body {
    chain::scale {gmin=small} gmin 0.1
} -returnCodes error -result {option gmin has no number ("small")}

# DECK
test spice-3.1 {each stage drives the next, one unmeasured load} -body {
    set deck [chain::deck [dict replace $settings stages 2 options {gmin=1e-18 method=gear}]]
    lmap line [split $deck \n] {
        if {![string match X* $line] && ![string match .measure* $line]} continue
        set line
    }
} -result [list \
    {X1 y0 yn0 y1 yn1 vdd vss flsl_inv_1} \
    {X2 y1 yn1 y2 yn2 vdd vss flsl_inv_1} \
    {X3 y2 yn2 y3 yn3 vdd vss flsl_inv_1} \
    {.measure tran cross1 trig v(y0) val=0.15 rise=1 targ v(y1) val=0.15 td=10e-6 cross=1} \
    {.measure tran cross2 trig v(y0) val=0.15 rise=1 targ v(y2) val=0.15 td=10e-6 cross=1} \
    {.measure tran y_op find v(y2) at=0} \
    {.measure tran yn_op find v(yn2) at=0} \
    {.measure tran y_end find v(y2) at=3e-3} \
    {.measure tran yn_end find v(yn2) at=3e-3}]

test spice-3.2 {missing key} -body {
    chain::deck [dict remove $settings tend]
} -returnCodes error -result {chain configuration has no tend}

test spice-3.3 {stages not a number} -body {
    chain::deck [dict replace $settings stages ten]
} -returnCodes error -result {chain stages must be a positive integer, not "ten"}

test spice-3.4 {edge after the end} -body {
    chain::deck [dict replace $settings edge_at 4e-3]
} -returnCodes error -result {chain edge_at 4e-3 is not before tend 3e-3}

test spice-3.5 {unknown measure} -body {
    chain::deck [dict replace $settings measures {crossings slew}]
} -returnCodes error -result {unknown chain measure "slew", expected one of: crossings, op, end}

test spice-3.6 {option name that ngspice would ignore} -body {
    chain::deck [dict replace $settings options {gmin=1e-18 nonsense=1}]
} -returnCodes error -result {unknown simulator option "nonsense"}

test spice-3.7 {option without a value} -body {
    chain::deck [dict replace $settings options {gmin=1e-18 klu}]
} -returnCodes error -result {simulator option "klu" is not name=value}

test spice-3.8 {unknown integration method} -body {
    chain::deck [dict replace $settings options {method=euler}]
} -returnCodes error -result {unknown integration method "euler"}

test spice-3.9 {options without gmin} -body {
    chain::deck [dict replace $settings options {method=gear abstol=1e-16}]
} -returnCodes error -result {simulator options must set gmin and method}

test spice-3.10 {missing netlist} -body {
    chain::deck [dict replace $settings netlist [case no_such.spice]]
} -returnCodes error -match glob -result {*no_such.spice: no such netlist}

# NGSPICE OUTPUT
set names {cross1 cross2 y_op yn_op}

test spice-4.1 {measures read} -body {
    chain::parse [read_case good.out] $names
} -result {cross1 3.933628e-06 cross2 5.012471e-05 y_op 2.891386e-01 yn_op 2.065384e-03}

test spice-4.2 {failed measure} -body {
    chain::parse [read_case failed.out] $names
} -returnCodes error -result {ngspice reported ".measure tran yn_op find v(yn2) at=0 failed!"}

test spice-4.3 {missing measure} -body {
    chain::parse [read_case missing.out] $names
} -returnCodes error -result {measure yn_op missing from the ngspice output}

test spice-4.4 {measure given twice} -body {
    chain::parse [read_case twice.out] $names
} -returnCodes error -result {measure y_op given twice}

test spice-4.5 {garbled value} -body {
    chain::parse [read_case garbled.out] $names
} -returnCodes error -result {measure y_op has no number ("2.891386e-0x")}

test spice-4.6 {unparsed line} -body {
    chain::parse [read_case unparsed.out] $names
} -returnCodes error -match glob -result {unparsed measure line "cross1 *"}

test spice-4.7 {measure not asked for} -body {
    chain::parse [read_case unexpected.out] $names
} -returnCodes error -result {unexpected measure meas_extra}

test spice-4.8 {no measurement section} -body {
    chain::parse [read_case no_section.out] $names
} -returnCodes error -result {no transient measurements in the ngspice output}

test spice-4.9 {truncated output} -body {
    chain::parse [read_case truncated.out] $names
} -returnCodes error -result {transient measurements end without the analysis time}

# COMPARISON
test spice-5.1 {0.99 % apart passes} -body {
    list [chain::within 100 99.01 0.01] [chain::within 99.01 100 0.01]
} -result {1 1}

test spice-5.2 {1.01 % apart fails} -body {
    list [chain::within 100 98.99 0.01] [chain::within 98.99 100 0.01]
} -result {0 0}

test spice-5.3 {change taken against the larger value} -body {
    list [format %.4f [chain::change 2.0 1.0]] [format %.4f [chain::change 1.0 2.0]]
} -result {0.5000 0.5000}

test spice-5.4 {value not a number} -body {
    chain::within 1.0 one 0.01
} -returnCodes error -result {not a number: "one"}

test spice-5.5 {limit not positive} -body {
    chain::within 1.0 1.0 0
} -returnCodes error -result {limit must be a positive number, not "0"}

test spice-5.6 {rising and falling pairs} -body {
    list [chain::rising {1e-6 2e-6}] [chain::rising {2e-6 1e-6}] [chain::rising {1e-6 1e-6}]
} -result {1 0 0}

test spice-5.7 {one fall inside a longer list} -body {
    chain::rising {1 2 4 3 5}
} -result 0

test spice-5.8 {rising list with a word} -body {
    chain::rising {1 2 three}
} -returnCodes error -result {not a number: "three"}

# RUN ERRORS
test spice-6.1 {ngspice error line} -body {
    chain::run [dict replace $settings stages 2 tend 100e-6 options {gmin=tiny method=gear}] [folder bad_gmin]
} -returnCodes error -match glob -result {ngspice reported "Error: bad type given for option gmin*"*}

test spice-6.2 {ngspice exits with an error} -body {
    chain::run [dict replace $settings stages 2 tend 100e-6 netlist [case bad_model.spice]] [folder bad_model]
} -returnCodes error -match glob -result {ngspice exited with 1, see *}

test spice-6.3 {crossing after the end of the run} -body {
    chain::run [dict replace $settings tend 100e-6 measures crossings] [folder short]
} -returnCodes error -match glob -result {ngspice reported "Error: measure  cross*"*}

test spice-6.4 {run folder in use} -body {
    file mkdir [folder used]
    chain::run $settings [folder used]
} -returnCodes error -match glob -result {*used: run folder exists already}

test spice-6.5 {PDK_ROOT not set} -setup {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    chain::run $settings [folder no_kit]
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -result {PDK_ROOT is not set}

test spice-6.6 {kit not under PDK_ROOT} -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [folder nokit]
} -body {
    chain::run $settings [folder no_init]
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {*nokit/ihp-sg13g2/libs.tech/ngspice/.spiceinit: no such file}

# auto_execok keeps what it found, so its cache is cleared on both sides.
test spice-6.7 {ngspice not on PATH} -setup {
    set saved $env(PATH)
    set env(PATH) [folder empty]
    array unset ::auto_execs
} -body {
    chain::run $settings [folder no_ngspice]
} -cleanup {
    set env(PATH) $saved
    array unset ::auto_execs
} -returnCodes error -result {ngspice not found on PATH}

# CHAIN
# The base run sets the reference for the three runs with tighter settings.
test spice-7.1 {base run} -body {
    set base [chain::run $settings [folder base]]
    dict keys $base
} -result [list {*}$crossings y_op yn_op y_end yn_end]

test spice-7.2 {crossing times grow with stage} -body {
    chain::rising [lmap name $crossings {dict get $base $name}]
} -result 1

# The two rails are the same circuit with swapped inputs, so after the edge
# Y must settle where Y_N sat at the operating point, and Y_N where Y sat.
test spice-7.3 {settled levels match the operating point} -body {
    list [chain::within [dict get $base y_end] [dict get $base yn_op] 0.01] \
        [chain::within [dict get $base yn_end] [dict get $base y_op] 0.01]
} -result {1 1}

test spice-7.4 {gmin lowered 1000 times} -body {
    set options [chain::scale [dict get $settings options] gmin 1e-3]
    set run [chain::run [dict replace $settings options $options] [folder gmin]]
    moved $base $run [concat $crossings $levels]
} -result {}

test spice-7.5 {abstol and chgtol lowered 10 times} -body {
    set options [chain::scale [dict get $settings options] abstol 0.1]
    set options [chain::scale $options chgtol 0.1]
    set tolerance_run [chain::run [dict replace $settings options $options] [folder tolerance]]
    moved $base $tolerance_run [concat $crossings $levels]
} -result {}

test spice-7.6 {maximum step lowered 10 times} -body {
    set step_run [chain::run [dict replace $settings tmax [expr {$tmax / 10}]] [folder step]]
    moved $base $step_run [concat $crossings $levels]
} -result {}

file delete -force $scratch
cleanupTests
