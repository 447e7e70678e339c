# Width and channel length in um of each device role, set by the sizing study
namespace eval sizing {
    variable W_NL   0.15   ;# functional NMOS
    variable L_NL   0.13
    variable W_PL   0.15   ;# functional PMOS
    variable L_PL   0.13
    variable W_NH   0.30   ;# NMOS headers
    variable L_NH   0.50
    variable W_PF   0.60   ;# PMOS footers
    variable L_PF   0.13
}
