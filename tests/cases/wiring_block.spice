* wiring_block   stand-in for lna: resistor dividers with known node voltages
* at VDD 1.2 V and IREF 200 uA: x 0.6, RFIN 0.3, OUT 0.8, d1 0.4, IREF 0.2
.subckt lna RFIN OUT IREF VDD VSS
R1 VDD  x    1k
R2 x    VSS  1k
R3 VDD  RFIN 3k
R4 RFIN VSS  1k
R5 IREF VSS  1k
R6 VDD  OUT  1k
R7 OUT  d1   1k
R8 d1   VSS  1k
.ends lna
