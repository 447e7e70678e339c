package require tcltest
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
# The generator tests hold their expected values at the start sizes.
set ::env(FLSL_SIZING) [file join $root tests cases start_sizes.tcl]
source [file join $root scripts circuit.tcl]
set cases [file join $root tests cases circuit]

proc read_case {name} {
    global cases
    return [circuit::read [file join $cases $name.tcl]]
}

proc network_of {circuit role} {
    foreach network [circuit::networks $circuit] {
        if {[dict get $network role] eq $role} {
            return $network
        }
    }
    error "no network $role"
}

proc device_of {devices name} {
    foreach device $devices {
        if {[dict get $device name] eq $name} {
            return [list [dict get $device drain] [dict get $device gate] [dict get $device source]]
        }
    }
    error "no device $name"
}

# COMMITTED CIRCUITS
test circuit-1.1 {inverter circuit file} -body {
    circuit::read [file join $root cells flsl_inv_1.tcl]
} -result {name flsl_inv_1 inputs A pulldown A}

test circuit-1.2 {nand2 circuit file} -body {
    circuit::read [file join $root cells flsl_nand2_1.tcl]
} -result {name flsl_nand2_1 inputs {A B} pulldown {series A B}}

test circuit-1.3 {continuation lines, comments and braced leaves} -body {
    read_case oai21
} -result {name oai21 inputs {A1 A2 B1} pulldown {series {parallel A1 A2} B1}}

test circuit-1.4 {network in an extra pair of braces} -body {
    read_case nested_braces
} -result {name nested_braces inputs {A B} pulldown {series A B}}

# READ ERRORS
test circuit-2.1 {missing file} -body {
    read_case no_such_cell
} -returnCodes error -match glob -result {*no_such_cell.tcl: no such circuit file}

test circuit-2.2 {unclosed brace} -body {
    read_case garbled
} -returnCodes error -match glob -result {*garbled.tcl line 3: Tcl syntax error*}

test circuit-2.3 {characters after a close-brace} -body {
    read_case extra_characters
} -returnCodes error -match glob -result {*extra_characters.tcl line 3: Tcl syntax error, extra characters after close-brace}

test circuit-2.4 {leaf that is not an input} -body {
    read_case unknown_leaf
} -returnCodes error -match glob -result {*unknown_leaf.tcl: leaf C is not an input}

test circuit-2.5 {input not used in the network} -body {
    read_case unused_input
} -returnCodes error -match glob -result {*unused_input.tcl: input B is not used in the pulldown network}

test circuit-2.6 {duplicate input} -body {
    read_case duplicate_input
} -returnCodes error -match glob -result {*duplicate_input.tcl line 2: duplicate input A}

test circuit-2.7 {series with one member} -body {
    read_case one_member_series
} -returnCodes error -match glob -result {*one_member_series.tcl: malformed network "series A", series needs at least two members}

test circuit-2.8 {nested parallel with one member} -body {
    read_case one_member_parallel
} -returnCodes error -match glob -result {*one_member_parallel.tcl: malformed network "parallel A", parallel needs at least two members}

test circuit-2.9 {unknown keyword} -body {
    read_case unknown_keyword
} -returnCodes error -match glob -result {*unknown_keyword.tcl: malformed network "chain A B", unknown keyword "chain"}

test circuit-2.10 {unknown command} -body {
    read_case unknown_command
} -returnCodes error -match glob -result {*unknown_command.tcl line 3: unknown command set}

test circuit-2.11 {command given twice} -body {
    read_case given_twice
} -returnCodes error -match glob -result {*given_twice.tcl line 4: command inputs given twice}

test circuit-2.12 {missing command} -body {
    read_case missing_pulldown
} -returnCodes error -match glob -result {*missing_pulldown.tcl: missing command pulldown}

test circuit-2.13 {empty input list} -body {
    read_case empty_inputs
} -returnCodes error -match glob -result {*empty_inputs.tcl line 2: empty input list}

test circuit-2.14 {input name with the complement suffix} -setup {
    set channel [file tempfile file bad_name.tcl]
    puts $channel "cell bad_name\ninputs A A_N\npulldown {series A A_N}"
    close $channel
} -body {
    circuit::read $file
} -cleanup {
    file delete $file
} -returnCodes error -match glob -result {*bad_name*.tcl line 2: bad input name "A_N", letters and digits only}

test circuit-2.15 {input name taken by a port} -body {
    set channel [file tempfile file reserved.tcl]
    puts $channel "cell reserved\ninputs A Y\npulldown {series A Y}"
    close $channel
    circuit::read $file
} -cleanup {
    file delete $file
} -returnCodes error -match glob -result {*reserved*.tcl line 2: input name Y is reserved}

test circuit-2.16 {file that is not a regular file} -body {
    circuit::read $cases
} -returnCodes error -match glob -result {*circuit: no such circuit file}

# DERIVED NETWORKS
test circuit-3.1 {nand2 networks in table order} -body {
    set nand2 [circuit::read [file join $root cells flsl_nand2_1.tcl]]
    set rows {}
    foreach network [circuit::networks $nand2] {
        dict with network {}
        lappend rows [list $role $type $upper $lower $tree]
    }
    join $rows \n
} -result [join {
    {PD_D nmos Y N_LD {series A B}}
    {PU_D pmos N_HD Y {parallel A B}}
    {H_D nmos VDD N_HD {parallel A_N B_N}}
    {F_D pmos N_LD VSS {series A_N B_N}}
    {PD_I nmos Y_N N_LI {parallel A_N B_N}}
    {PU_I pmos N_HI Y_N {series A_N B_N}}
    {H_I nmos VDD N_HI {series A B}}
    {F_I pmos N_LI VSS {parallel A B}}
} \n]

test circuit-3.2 {nand2 inverted pull-up is a series of the complements} -body {
    dict get [network_of [circuit::read [file join $root cells flsl_nand2_1.tcl]] PU_I] tree
} -result {series A_N B_N}

test circuit-3.3 {nand2 direct header is a parallel of the complements} -body {
    dict get [network_of [circuit::read [file join $root cells flsl_nand2_1.tcl]] H_D] tree
} -result {parallel A_N B_N}

test circuit-3.4 {dual keeps member order at every level} -body {
    dict get [network_of [read_case aoi21] PU_D] tree
} -result {series {parallel A1 A2} B1}

test circuit-3.5 {networks fail on a circuit with a leaf that is not an input} -body {
    circuit::networks {name x inputs {A B} pulldown {series A C}}
} -returnCodes error -result {leaf C is not an input}

# DEVICES
test circuit-4.1 {inverter device list} -body {
    set rows {}
    foreach device [circuit::devices [circuit::read [file join $root cells flsl_inv_1.tcl]]] {
        dict with device {}
        lappend rows "$name $drain $gate $source $bulk $model"
    }
    join $rows \n
} -result [join {
    {XPD_D_A Y A N_LD VSS sg13_lv_nmos}
    {XPU_D_A N_HD A Y VDD sg13_lv_pmos}
    {XH_D_A_N VDD A_N N_HD VSS sg13_lv_nmos}
    {XF_D_A_N N_LD A_N VSS VDD sg13_lv_pmos}
    {XPD_I_A_N Y_N A_N N_LI VSS sg13_lv_nmos}
    {XPU_I_A_N N_HI A_N Y_N VDD sg13_lv_pmos}
    {XH_I_A VDD A N_HI VSS sg13_lv_nmos}
    {XF_I_A N_LI A VSS VDD sg13_lv_pmos}
} \n]

test circuit-4.2 {nand2 series chains run from the upper terminal down} -body {
    set devices [circuit::devices [circuit::read [file join $root cells flsl_nand2_1.tcl]]]
    lmap name {XPD_D_A XPD_D_B XF_D_A_N XF_D_B_N XPU_I_A_N XPU_I_B_N XH_I_A XH_I_B} {
        device_of $devices $name
    }
} -result {{Y A PD_D_1} {PD_D_1 B N_LD} {N_LD A_N F_D_1} {F_D_1 B_N VSS} {N_HI A_N PU_I_1} {PU_I_1 B_N Y_N} {VDD A H_I_1} {H_I_1 B N_HI}}

test circuit-4.3 {inner nodes numbered in the order met going down} -body {
    set circuit {name x inputs {A1 A2 B1 B2} pulldown {series {parallel {series A1 A2} B1} B2}}
    set devices [circuit::devices $circuit]
    lmap name {XPD_D_A1 XPD_D_A2 XPD_D_B1 XPD_D_B2} {device_of $devices $name}
} -result {{Y A1 PD_D_1} {PD_D_1 A2 PD_D_2} {Y B1 PD_D_2} {PD_D_2 B2 N_LD}}

test circuit-4.4 {three-member series with a nested series} -body {
    set circuit {name x inputs {A B C D E} pulldown {series A {parallel {series B C} D} E}}
    set devices [circuit::devices $circuit]
    lmap name {XPD_D_A XPD_D_B XPD_D_C XPD_D_D XPD_D_E} {device_of $devices $name}
} -result {{Y A PD_D_1} {PD_D_1 B PD_D_2} {PD_D_2 C PD_D_3} {PD_D_1 D PD_D_3} {PD_D_3 E N_LD}}

test circuit-4.5 {oai21 has 24 devices and one inner node in each network} -body {
    set devices [circuit::devices [read_case oai21]]
    set nodes {}
    foreach device $devices {
        foreach terminal {drain source} {
            if {[regexp {^[A-Z]+_[DI]_[0-9]+$} [dict get $device $terminal]]} {
                dict set nodes [dict get $device $terminal] 1
            }
        }
    }
    list [llength $devices] [lsort [dict keys $nodes]]
} -result {24 {F_D_1 F_I_1 H_D_1 H_I_1 PD_D_1 PD_I_1 PU_D_1 PU_I_1}}

test circuit-4.6 {widths and lengths by role from sizing} -body {
    set sizes {W_NL 0.1 W_PL 0.2 W_NH 0.3 W_PF 0.25 L_NL 0.5 L_PL 0.6 L_NH 0.7 L_PF 0.8}
    lmap device [circuit::devices [circuit::read [file join $root cells flsl_inv_1.tcl]] $sizes] {
        list [dict get $device w] [dict get $device l]
    }
} -result {{0.1 0.5} {0.2 0.6} {0.3 0.7} {0.25 0.8} {0.1 0.5} {0.2 0.6} {0.3 0.7} {0.25 0.8}}

test circuit-4.7 {default widths come from the sizing namespace} -body {
    set device [lindex [circuit::devices [circuit::read [file join $root cells flsl_inv_1.tcl]]] 2]
    expr {[dict get $device w] == $::sizing::W_NH && [dict get $device l] == $::sizing::L_NH}
} -result 1

test circuit-4.8 {an input repeated in one network stops device naming} -body {
    circuit::devices [read_case repeated_leaf]
} -returnCodes error -result {repeated_leaf: device name XPD_D_A repeats, gate A appears twice in network PD_D}

test circuit-4.9 {missing sizing value} -setup {
    set saved $::sizing::W_PF
    unset ::sizing::W_PF
} -body {
    circuit::sizes
} -cleanup {
    set ::sizing::W_PF $saved
} -returnCodes error -result {sizing: W_PF is not set}

test circuit-4.10 {non-numeric sizing value} -setup {
    set saved $::sizing::W_NL
    set ::sizing::W_NL 0.15x
} -body {
    circuit::sizes
} -cleanup {
    set ::sizing::W_NL $saved
} -returnCodes error -result {sizing: W_NL = "0.15x" is not a positive width}

test circuit-4.11 {zero sizing value} -setup {
    set saved $::sizing::W_NH
    set ::sizing::W_NH 0
} -body {
    circuit::sizes
} -cleanup {
    set ::sizing::W_NH $saved
} -returnCodes error -result {sizing: W_NH = "0" is not a positive width}

# FINGERS
test circuit-4.14 {a device as wide as a finger stays one finger} -body {
    list [circuit::fingers 0.15] [circuit::fingers $::template::finger_width]
} -result {0.15 0.3}

test circuit-4.15 {one grid step past the finger width splits into two, the wider first} -body {
    circuit::fingers [expr {$::template::finger_width + 0.005}]
} -result {0.155 0.15}

test circuit-4.16 {fingers split on the 5 nm grid} -body {
    list [circuit::fingers 0.65] [circuit::fingers 2.4]
} -result {{0.22 0.215 0.215} {0.3 0.3 0.3 0.3 0.3 0.3 0.3 0.3}}

test circuit-4.17 {a width off the 5 nm grid} -body {
    circuit::fingers 0.3001
} -returnCodes error -result {width 0.3001 um is off the 0.005 um grid}

test circuit-4.18 {every finger of a series network is a whole stack with its own inner node} -body {
    set sizes {W_NL 0.15 W_PL 0.15 W_NH 0.6 W_PF 0.3 L_NL 0.13 L_PL 0.13 L_NH 0.13 L_PF 0.13}
    set stacks {}
    foreach device [circuit::devices [circuit::read [file join $root cells flsl_nand2_1.tcl]] $sizes] {
        if {[string match XH_I_* [dict get $device name]]} {
            lappend stacks [list [dict get $device name] [dict get $device drain] [dict get $device source] [dict get $device w] [dict get $device finger]]
        }
    }
    set stacks
} -result {{XH_I_A VDD H_I_1 0.3 0} {XH_I_B H_I_1 N_HI 0.3 0} {XH_I_A_f2 VDD H_I_1_f2 0.3 1} {XH_I_B_f2 H_I_1_f2 N_HI 0.3 1}}

test circuit-4.12 {missing length} -setup {
    set saved $::sizing::L_NH
    unset ::sizing::L_NH
} -body {
    circuit::sizes
} -cleanup {
    set ::sizing::L_NH $saved
} -returnCodes error -result {sizing: L_NH is not set}

test circuit-4.13 {negative length} -setup {
    set saved $::sizing::L_PF
    set ::sizing::L_PF -0.13
} -body {
    circuit::sizes
} -cleanup {
    set ::sizing::L_PF $saved
} -returnCodes error -result {sizing: L_PF = "-0.13" is not a positive length}

# PORTS
test circuit-5.1 {inverter ports} -body {
    circuit::ports [circuit::read [file join $root cells flsl_inv_1.tcl]]
} -result {A A_N Y Y_N VDD VSS}

test circuit-5.2 {aoi21 ports} -body {
    circuit::ports [read_case aoi21]
} -result {A1 A2 B1 A1_N A2_N B1_N Y Y_N VDD VSS}

unset ::env(FLSL_SIZING)
cleanupTests
