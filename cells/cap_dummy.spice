* cap_dummy: dummy unit with both plates on DUM
.subckt cap_dummy DUM
XC1 DUM DUM sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 MF=1
.ends
