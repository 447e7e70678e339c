* complements before their inputs are not in the cell port order
.subckt swapped A_N A Y Y_N VDD VSS
X0 Y A n_ld VSS sg13_lv_nmos w=0.15u l=0.13u
X1 Y_N A_N n_li VSS sg13_lv_nmos w=0.15u l=0.13u
.ends
