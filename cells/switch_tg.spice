* switch_tg: bottom-plate transmission gate
.subckt switch_tg A B EN ENB VDD VSS
XMN A EN B VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XMP A ENB B VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15
.ends
