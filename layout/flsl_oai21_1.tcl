source [file join [file dirname [info script]] flsl.tcl]

flsl::build flsl_oai21_1 {
    inputs {A1 A2 B1}
    rows {
        lower {
            groups {
                {{H_I order {B1 A1 A2} start N_HI}}
                {{F_I order {A2 A1 B1} start VSS}}
                {{PD_D order {B1 A1 A2} start N_LD} {PU_D order {B1 A1 A2} start Y}}
            }
            targets {
                {0 n 2} bottom
                {0 n 6} bottom
                {2 n 2} bottom
                {2 n 6} bottom
            }
            links {
                A2 {{gap {0 2} {1 0}} {bottom {1 0} {2 2}}}
                A1 {{high {0 1} {1 1}} {low {1 1} {2 1}}}
                B1 {{top {0 0} {1 2}} {gap {1 2} {2 0}}}
            }
            pads {A1 {2 1} A2 {2 2} B1 {1 2}}
        }
        upper {
            groups {
                {{PD_I order {A2_N A1_N B1_N} start N_LI} {PU_I order {A2_N A1_N B1_N}}}
                {{F_D order {B1_N A1_N A2_N} start VSS}}
                {{H_D order {A2_N A1_N B1_N} start N_HD}}
            }
            targets {
                {0 n 4} gap_low
                {0 p 6} {gap_low top_wire}
                {0 p 0} gap_high
                {0 p 4} gap_high
                {1 p 2} gap_high
                {1 p 6} gap_high
                {2 n 0} bottom
                {2 n 6} {bottom top}
            }
            links {
                B1_N {{gap {0 2} {1 0}} {top {1 0} {2 2}}}
                A1_N {{low {0 1} {1 1}} {high {1 1} {2 1}}}
                A2_N {{bottom {0 0} {1 2}} {gap {1 2} {2 0}}}
            }
            pads {A1_N {1 1} A2_N {0 0} B1_N {1 0}}
        }
    }
    crossings {
        N_HI {left after {-1 -1}}
        N_LI {left after {1 0}}
        N_LD {right after {1 0}}
        N_HD {right after {2 2}}
    }
    fingered {
        rows {
            lower {
                groups {
                    {{H_I order {B1 A1 A2} start N_HI}}
                    {{F_I order {A2 A1 B1} start VSS}}
                    {{PD_D order {B1 A1 A2} start N_LD} {PU_D order {B1 A1 A2} start Y}}
                }
                targets {
                    {0 n 2} gap_high
                    {0 n 6} gap_high
                    {0 n 4} under
                    {2 n 2} under
                    {2 n 6} under
                }
                risers {0 {right under}}
                links auto
                pads {A1 {0 1 2} A2 {0 1 2} B1 {0 1 2}}
            }
            upper {
                groups {
                    {{PD_I order {A2_N A1_N B1_N} start N_LI} {PU_I order {A2_N A1_N B1_N}}}
                    {{F_D order {B1_N A1_N A2_N} start VSS}}
                    {{H_D order {A2_N A1_N B1_N} start N_HD}}
                }
                targets {
                    {0 n 4} gap_low
                    {0 p 6} gap_low
                    {0 p 6 end} {gap_low top_wire}
                    {0 p 0} gap_high
                    {0 p 4} gap_high
                    {1 p 2} gap_high
                    {1 p 6} gap_high
                    {2 n 4} under
                }
                risers {2 {left under}}
                links auto
                pads {A1_N {0 1 2} A2_N {0 1 2} B1_N {0 1 2}}
            }
        }
    }
}
