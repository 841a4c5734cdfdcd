* stand-in for an extracted cap_unit with known values (10 fF plates, 1 fF bottom, 0.5 fF top)
.subckt cap_unit TOP BOT
C1 TOP BOT 10f
C2 BOT 0 1f
C3 TOP 0 0.5f
.ends cap_unit
