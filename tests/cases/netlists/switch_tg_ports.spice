* switch_tg with its ports in another order
.subckt switch_tg B A EN ENB VDD VSS
X0 B ENB A VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
X1 B EN A VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends switch_tg
