source [file join [file dirname [info script]] flsl.tcl]

flsl::build flsl_nand2_1 {
    groups {
        {PD_D PU_D}
        {F_D}
        {H_D}
        {{PD_I mid_upper flip} {PU_I flip}}
        {{H_I flip}}
        {F_I}
    }
    targets {
        {2 n 0} bottom
        {2 n 4} {vdd bottom}
        {5 p 0} {bottom top}
        {5 p 4} top
    }
    links {A top B bottom A_N low B_N gap}
    pads {B {0 1} B_N {1 1} A_N {3 1} A {5 0}}
    fingered {
        targets {
            {1 p 4} top
            {2 n 0} bottom
            {2 n 4} bottom
            {4 n 4} under
            {5 p 2} top
        }
        risers {1 right 2 right 4 {right under} 5 right}
        jogs {N_HD 1}
        links auto
        pads {B 0 B_N {2 3} A_N {2 3} A 5}
    }
}
