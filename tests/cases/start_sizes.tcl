# The sizes that the generator tests are written for: the start sizes of the
# library, with 0.30/0.13 um headers and footers, not the sizes that
# cells/sizing.tcl commits. The test files name it in FLSL_SIZING, so that
# their expected widths, device lists and shapes do not follow the study.
namespace eval sizing {
    variable W_NL   0.15   ;# functional NMOS
    variable L_NL   0.13
    variable W_PL   0.15   ;# functional PMOS
    variable L_PL   0.13
    variable W_NH   0.30   ;# NMOS headers
    variable L_NH   0.13
    variable W_PF   0.30   ;# PMOS footers
    variable L_PF   0.13
}
