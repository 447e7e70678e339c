source [file join [file dirname [info script]] flsl.tcl]

flsl::build flsl_aoi21_1 {
    inputs {A1 A2 B1}
    rows {
        lower {
            groups {
                {{PD_D order {A2 A1 B1} start N_LD} {PU_D order {A2 A1 B1}}}
                {{F_I order {B1 A1 A2} start VSS}}
                {{H_I order {A2 A1 B1} start N_HI}}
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
                B1 {{gap {0 2} {1 0}} {top {1 0} {2 2}}}
                A1 {{low {0 1} {1 1}} {high {1 1} {2 1}}}
                A2 {{bottom {0 0} {1 2}} {gap {1 2} {2 0}}}
            }
            pads {A1 {1 1} A2 {0 0} B1 {1 0}}
        }
        upper {
            groups {
                {{H_D order {B1_N A1_N A2_N} start N_HD}}
                {{F_D order {A2_N A1_N B1_N} start VSS}}
                {{PD_I order {B1_N A1_N A2_N} start N_LI} {PU_I order {B1_N A1_N A2_N} start Y_N}}
            }
            targets {
                {0 n 2} bottom
                {0 n 6} bottom
                {2 n 2} bottom
                {2 n 6} bottom
            }
            links {
                A2_N {{gap {0 2} {1 0}} {bottom {1 0} {2 2}}}
                A1_N {{high {0 1} {1 1}} {low {1 1} {2 1}}}
                B1_N {{top {0 0} {1 2}} {gap {1 2} {2 0}}}
            }
            pads {A1_N {2 1} A2_N {2 2} B1_N {1 2}}
        }
    }
    crossings {
        N_HD {left after {-1 -1}}
        N_LD {left after {0 1}}
        N_LI {right after {0 1}}
        N_HI {right after {2 2}}
    }
    fingered {
        rows {
            lower {
                groups {
                    {{PD_D order {A2 A1 B1} start N_LD} {PU_D order {A2 A1 B1}}}
                    {{F_I order {B1 A1 A2} start VSS}}
                    {{H_I order {A2 A1 B1} start N_HI}}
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
                pads {A1 {0 1 2} A2 {0 1 2} B1 {0 1 2}}
            }
            upper {
                groups {
                    {{H_D order {B1_N A1_N A2_N} start N_HD}}
                    {{F_D order {A2_N A1_N B1_N} start VSS}}
                    {{PD_I order {B1_N A1_N A2_N} start N_LI} {PU_I order {B1_N A1_N A2_N} start Y_N}}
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
                pads {A1_N {0 1 2} A2_N {0 1 2} B1_N {0 1 2}}
            }
        }
    }
}
