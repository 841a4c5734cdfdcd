* switch_tg with a line that is no device
.subckt switch_tg A B EN ENB VDD VSS
X0 B ENB A VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
%%% 12 pieces
X1 B EN A VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends switch_tg
