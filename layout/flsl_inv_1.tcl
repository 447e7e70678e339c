source [file join [file dirname [info script]] flsl.tcl]

flsl::build flsl_inv_1 {
    groups {
        {PD_D PU_D}
        {F_D}
        {{H_D flip}}
        {PD_I PU_I}
        {{H_I flip}}
        {F_I}
    }
    links {A top A_N gap}
    pads {A {0 0} A_N {1 0}}
    gaps {1 0.03}
}
