* stand-in for an extracted switch: 1 kOhm plus a 10 kOhm bump centred on 0.9 V (0.1 V wide)
.subckt switch_tg A B EN ENB VDD VSS
B1 A B I=V(A,B)/(1k+10k*exp(-((V(A)-0.9)/0.1)**2))
.ends switch_tg
