* rcdelay   stand-in for lna: a matched input and one RC section of 100 ps
* written here; its ideal elements never reach a block
* RR gives S12 a finite value in dB
.subckt lna RFIN OUT IREF VDD VSS
RIN RFIN VSS 50
E1  n1   VSS RFIN VSS 2
RC  n1   n2  100
CC  n2   VSS 1p
E2  src  VSS n2   VSS 1
RO  src  OUT 50
RI  IREF VSS 1k
RR  OUT  RFIN 1meg
.ends lna
