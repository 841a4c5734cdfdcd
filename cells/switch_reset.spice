* switch_reset: top-plate reset switch S1 and its copy on the replica
.subckt switch_reset A B EN ENB VDD VSS
XMN A EN B VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMP A ENB B VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2
.ends
