* stand-in for an extracted res_half of exactly 20 kOhm
.subckt res_half A B VSS
R1 A B 20k
.ends res_half
