* the complement pin gates nothing
.subckt open A A_N Y Y_N VDD VSS
X0 Y A n_ld VSS sg13_lv_nmos w=0.15u l=0.13u
Cw0 A_N VSS 1f
.ends
