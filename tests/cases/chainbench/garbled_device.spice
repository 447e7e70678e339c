* a device line without its bulk and model
.subckt broken A A_N Y Y_N VDD VSS
X0 Y A n_ld
.ends
