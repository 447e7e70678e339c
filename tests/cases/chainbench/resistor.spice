* an element the reader does not know
.subckt wired A A_N Y Y_N VDD VSS
X0 Y A n_ld VSS sg13_lv_nmos w=0.15u l=0.13u
R0 A A_N 10
.ends
