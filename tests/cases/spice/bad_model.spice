.subckt flsl_inv_1 A A_N Y Y_N VDD VSS
XPD_D_A Y A N_LD VSS no_such_nmos w=0.15u l=0.13u ng=1 m=1
XPU_D_A N_HD A Y VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XH_D_A_N VDD A_N N_HD VSS no_such_nmos w=0.3u l=0.13u ng=1 m=1
XF_D_A_N N_LD A_N VSS VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XPD_I_A_N Y_N A_N N_LI VSS no_such_nmos w=0.15u l=0.13u ng=1 m=1
XPU_I_A_N N_HI A_N Y_N VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XH_I_A VDD A N_HI VSS no_such_nmos w=0.3u l=0.13u ng=1 m=1
XF_I_A N_LI A VSS VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
.ends
