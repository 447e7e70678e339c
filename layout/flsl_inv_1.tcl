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
    fingered {
        groups {
            {H_D}
            {PD_D PU_D}
            {F_D}
            {H_I}
            {PD_I PU_I}
            {F_I}
        }
        targets {
            {0 n 0} bottom
            {2 p 2} top
            {3 n 0} bottom
            {5 p 2} top
        }
        risers {0 left 2 right 3 left 5 right}
        links {A bottom A_N top}
        pads {A {1 0} A_N {4 0}}
        gaps {2 0.2 5 0.2}
    }
}
