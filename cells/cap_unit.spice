* cap_unit: one cap_mim_m3_1 unit, top plate first
.subckt cap_unit TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 MF=1
.ends
