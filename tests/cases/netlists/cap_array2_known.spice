* stand-in for an extracted two-bit array, with known capacitors
.subckt cap_array2 TOP BOT0 BOT1 BOT2 DUM
C1 TOP BOT0 10f
C2 TOP BOT1 11f
C3 TOP BOT2 20f
C4 TOP 0 1f
C5 TOP DUM 0.25f
C6 BOT0 0 2f
C7 BOT1 0 2f
C8 BOT2 0 3f
C9 BOT0 BOT2 0.5f
C10 DUM 0 5f
.ends cap_array2
