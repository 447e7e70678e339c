* equal gate areas, the second cell's A pair has more wiring
.subckt quiet A A_N Y Y_N VDD VSS
X0 Y A n_ld VSS sg13_lv_nmos w=0.15u l=0.13u
X1 Y_N A_N n_li VSS sg13_lv_nmos w=0.15u l=0.13u
Cw0 A VSS 1f
Cw1 A_N Y 1f
.ends
.subckt busy A A_N Y Y_N VDD VSS
X0 Y A n_ld VSS sg13_lv_nmos w=0.15u l=0.13u
X1 Y_N A_N n_li VSS sg13_lv_nmos w=0.15u l=0.13u
Cw0 A VSS 1f
Cw1 A_N Y 1f
Cw2 A_N VDD 0.5f
.ends
