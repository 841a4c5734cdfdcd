* small extracted column for the tracing tests
.subckt slices_1_8_15 VIN08 STEP2 OUT08 VDD VSS
X0 xk08_xc_g1p xk08_top sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X1 xk08_xc_o1m xk08_xc_g1p xk08_xc_s1_tail VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=4
X2 VDD vbp xk08_xc_s1_bd_p VDD sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.5 as=0.3 ps=2.7 w=2.5 l=10
Cw0 xk08_xc_g1p STEP2 2e-16
Cw1 STEP2 xk08_xc_g1m 1e-16
Cw2 xk08_top VSS 3e-15
Cw3 xk08_xc_o1p xk08_xc_o1m 1e-15
Cw4 VSS xk08_xc_o2p 4e-15
Cw5 OUT08 xk08_xc_xl_set 4e-16
Cw6 xk15_n1 xk15_top 2e-15
.ends slices_1_8_15
