source [file join [file dirname [info script]] flsl.tcl]

flsl::build flsl_nor2_1 {
    groups {
        {{PD_D mid_upper} PU_D}
        {{H_D flip}}
        {F_D}
        {PD_I PU_I}
        {F_I}
        {H_I}
    }
    targets {
        {2 p 0} {bottom top}
        {2 p 4} top
        {5 n 0} bottom
        {5 n 4} {vdd bottom}
    }
    links {
        A top
        B bottom
        A_N {{gaplow {1 1} {2 0} {3 0}}}
        B_N {{low {1 0} {3 1}}}
    }
    pads {B {0 1} A {4 0} A_N {2 0} B_N {{2 1} {3 1}}}
    gaps {2 0.42}
    fingered {
        targets {
            {1 n 4} under
            {2 p 2} top
            {4 p 4} top
            {5 n 0} bottom
            {5 n 4} bottom
        }
        risers {1 {right under} 2 right 4 right 5 right}
        jogs {N_HI 4}
        links auto
        pads {B 0 A 5 A_N {2 3} B_N {2 3}}
    }
}
