# Limits of the sizing study, fixed before any sweep and not moved after it.
namespace eval limits {
    variable t_lim      0      ;# C, temperature down to which a point must regenerate at ss
    variable fanout     3      ;# FLSL inputs on every stage output, the next stage counted
    variable margin     0.20   ;# each level at least this fraction of VDD away from VDD/2
    variable supply_low 0.9    ;# acceptance at ss runs at this fraction of the candidate supply
    variable stages     20
    variable vdd_sweep  {0.20 1.20 0.05}   ;# V, first, last and step of the LDP sweep
    variable t_steps    5      ;# C, step of the measured T_min, down to t_least
    variable t_least    -40
}
