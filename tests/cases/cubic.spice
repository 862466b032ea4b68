* cubic   stand-in for lna: a matched input and a memoryless cubic stage
* written here; its ideal elements never reach a block
* v(OUT) open = a1 v(RFIN) + a3 v(RFIN)^3 behind 50 ohm, a1 = 10, a3 = -2000
.subckt lna RFIN OUT IREF VDD VSS
RIN RFIN VSS 50
B1  src  VSS v = 2 * (10 * v(RFIN) - 2000 * v(RFIN) * v(RFIN) * v(RFIN))
RO  src  OUT 50
RI  IREF VSS 1k
.ends lna
