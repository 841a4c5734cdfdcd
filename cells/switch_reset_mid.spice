* switch_reset_mid: top-plate reset switch S1 and its copy, for slices whose mirror tap lies near mid-rail
.subckt switch_reset_mid A B EN ENB VDD VSS
XMN A EN B VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15
XMP A ENB B VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2
.ends
