* pad6db   stand-in for lna: a 6 dB matched T-pad, for the benches' hand checks
* written here; its ideal resistors never reach a block
* R1 = 50 (K - 1) / (K + 1) and R2 = 100 K / (K^2 - 1), K = 10^(6/20)
.subckt lna RFIN OUT IREF VDD VSS
R1 RFIN mid 16.6140
R2 mid  VSS 66.9310
R3 mid  OUT 16.6140
RI IREF VSS 1k
.ends lna
