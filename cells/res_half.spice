* res_half: half unit of the reference string
.subckt res_half A B VSS
XR1 A B VSS sky130_fd_pr__res_xhigh_po_2p85 L=12.13
.ends
