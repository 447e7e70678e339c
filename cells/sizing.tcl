# Transistor widths in um, set by the sizing study
namespace eval sizing {
    variable length 0.13
    variable W_NL   0.15   ;# functional NMOS
    variable W_PL   0.15   ;# functional PMOS
    variable W_NH   0.30   ;# NMOS headers
    variable W_PF   0.30   ;# PMOS footers
}
