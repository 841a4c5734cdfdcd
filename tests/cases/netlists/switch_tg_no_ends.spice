* switch_tg, extracted by Magic, cut off
.subckt switch_tg A B EN ENB VDD VSS
X0 B ENB A VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
