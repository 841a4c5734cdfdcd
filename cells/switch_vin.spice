* switch_vin: input sampling gate
.subckt switch_vin A B EN ENB VDD VSS
XMN A EN B VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15
XMP A ENB B VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=1
.ends
