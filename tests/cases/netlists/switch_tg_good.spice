* switch_tg in the form that signoff extract writes
.subckt switch_tg A B EN ENB VDD VSS
X0 B ENB A VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X1 B EN A VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw0 A B 9.4606e-16
.ends switch_tg
