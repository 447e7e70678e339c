* the B pair gates twice the area of the A pairs
.subckt light A A_N Y Y_N VDD VSS
X0 Y A n_ld VSS sg13_lv_nmos w=0.15u l=0.13u
X1 Y_N A_N n_li VSS sg13_lv_nmos w=0.15u l=0.13u
Cw0 A VSS 3f
Cw1 A_N VSS 3f
.ends
.subckt heavy A B A_N B_N Y Y_N VDD VSS
X0 Y A n_ld VSS sg13_lv_nmos w=0.15u l=0.13u
X1 Y B n_ld VSS sg13_lv_nmos w=0.3u l=0.13u
X2 Y_N A_N n_li VSS sg13_lv_nmos w=0.15u l=0.13u
X3 Y_N B_N n_li VSS sg13_lv_nmos w=0.15u l=0.13u m=2
Cw0 A B 1f
Cw1 B_N VSS 1f
.ends
