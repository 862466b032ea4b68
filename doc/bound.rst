=====================
Optimum-network bound
=====================

1 Design
========

``copse bound`` gives NF_opt of eq. (24) of "Low-Noise Amplifier Design for
Ultrawideband Radio": the lowest MFB-weighted noise figure that any lossless
network between a 50 ohm source and the input device can reach, with the device's
drain noise, induced gate noise and their correlation. At each frequency the
network of eq. (19) to (22) minimises F(w), and the pulse's energy spectrum
weights 1/F(w) over the frequencies. NF_opt is given over the whole pulse
spectrum, as the paper defines it, and over 0.8 to 2.8 GHz, as the nf_mfb row is
measured. The doublet with sigma = 0.1592 ns holds 92.9 % of its energy in that
band.

The device is taken from the extraction tables. At a power P the drain current is
P / VDD of the corner, and each table row with rho > 0 gives a current density,
so a width and, per um of width, gm, gd0, the intrinsic cgs, Cin and the noise
coefficients. Widths are kept from the extracted device (2 x 5 um) up to 1000
fingers of 5 um, which is the power range that a table serves. The intrinsic cgs
enters every noise, correlation and fT term. Cin only loads the gate, so Bb is
printed both as the whole gate susceptance and as the part that the network must
add. The noise is that of the device at the corner's temperature against a 290 K
source. The network is the branch with Xa > 0, the one that a series inductor
approximates. The corrections to the printed equations, and the sign of the
correlated gate noise, are set out in the analysis notes, Sections 2 and 3.

Every figure below was made by
``copse bound --pulse doublet --sigma 0.1592n --rs 50 --power P --corner C`` on
the tables of ``make extract``, both at commit ed97dba, with the noise coefficients
of the model unless a stated set is named.

2 NF_opt against rho
====================

The table below gives NF_opt at P = 3 mW against the bias of the input device.
fT is gm over 2 pi times the intrinsic cgs, the fT of eq. (27).

.. list-table::
   :header-rows: 1

   * - corner
     - VGS (V)
     - rho
     - W (um)
     - fT (GHz)
     - NF_opt, whole (dB)
     - NF_opt, band (dB)
   * - tt
     - 0.50
     - 0.038
     - 307.2
     - 75.3
     - 0.0561
     - 0.0578
   * - tt
     - 0.60
     - 0.114
     - 97.2
     - 115.4
     - 0.0409
     - 0.0421
   * - tt
     - 0.70
     - 0.190
     - 42.5
     - 163.0
     - 0.0306
     - 0.0315
   * - tt
     - 0.80
     - 0.267
     - 23.1
     - 201.1
     - 0.0259
     - 0.0267
   * - tt
     - 0.95
     - 0.381
     - 12.0
     - 232.9
     - 0.0241
     - 0.0248
   * - ss_hot
     - 0.50
     - 0.035
     - 493.6
     - 69.9
     - 0.0690
     - 0.0711
   * - ss_hot
     - 0.60
     - 0.106
     - 147.0
     - 98.6
     - 0.0557
     - 0.0574
   * - ss_hot
     - 0.70
     - 0.178
     - 62.6
     - 133.7
     - 0.0444
     - 0.0457
   * - ss_hot
     - 0.80
     - 0.249
     - 33.7
     - 158.9
     - 0.0399
     - 0.0411
   * - ss_hot
     - 0.90
     - 0.321
     - 21.3
     - 173.6
     - 0.0393
     - 0.0405

NF_opt falls as the bias rises, because fT of the intrinsic device rises, and it
is lowest near VGS = 0.9 V, where fT stops rising. The band figure lies 0.001 to
0.002 dB over the whole-spectrum one, because F grows with frequency and the
band leaves out the pulse's low-frequency tail. The crossover of eq. (25) lies
above 70 GHz at every row, so the whole band is in the region of eq. (26).

3 NF_opt against power
======================

The lowest NF_opt at each power is listed below, with the rho that gives it.

.. list-table::
   :header-rows: 1

   * - P (mW)
     - tt: VGS (V)
     - tt: W (um)
     - tt: NF_opt, band (dB)
     - ss_hot: VGS (V)
     - ss_hot: W (um)
     - ss_hot: NF_opt, band (dB)
   * - 0.5
     - 0.65
     - 10.4
     - 0.0359
     - 0.70
     - 10.4
     - 0.0457
   * - 1
     - 0.75
     - 10.2
     - 0.0286
     - 0.82
     - 10.1
     - 0.0408
   * - 2
     - 0.89
     - 10.1
     - 0.0250
     - 0.87
     - 16.1
     - 0.0404
   * - 3
     - 0.95
     - 12.0
     - 0.0248
     - 0.87
     - 24.1
     - 0.0404
   * - 5
     - 0.95
     - 20.1
     - 0.0248
     - 0.87
     - 40.2
     - 0.0404

With an ideal network NF_opt depends on fT and the noise coefficients only, as
eq. (29) shows, so power buys nothing once the best bias is reachable. Under
2 mW at tt the smallest width of the table sets the bias, and NF_opt rises.

4 Optimum network
=================

The optimum network at tt, 3 mW and rho = 0.381 (VGS = 0.95 V, W = 12.0 um,
gm = 8.85 mS, Cin = 29.4 fF) is listed below. Geq and Beq are the source
admittance that the intrinsic device sees, eq. (30) and (31).

.. list-table::
   :header-rows: 1

   * - f (GHz)
     - Xa_opt (ohm)
     - Bb_opt (mS)
     - Bb_opt - w Cin (mS)
     - Geq (mS)
     - Beq (mS)
     - F (dB)
   * - 0.8
     - 1962.6
     - 0.5128
     - 0.3650
     - 0.0130
     - -0.0268
     - 0.0128
   * - 1.2
     - 1602.2
     - 0.6289
     - 0.4072
     - 0.0195
     - -0.0402
     - 0.0192
   * - 1.6
     - 1387.3
     - 0.7270
     - 0.4315
     - 0.0259
     - -0.0536
     - 0.0256
   * - 2.0
     - 1240.6
     - 0.8137
     - 0.4442
     - 0.0324
     - -0.0670
     - 0.0320
   * - 2.4
     - 1132.4
     - 0.8921
     - 0.4488
     - 0.0389
     - -0.0804
     - 0.0384
   * - 2.8
     - 1048.2
     - 0.9644
     - 0.4472
     - 0.0454
     - -0.0938
     - 0.0448

Xa_opt falls as 1 / sqrt(f), from about 390 nH at 0.8 GHz to 60 nH at 2.8 GHz,
so no single inductor follows it, and the network presents about 60 kohm at
1 GHz to the gate. The integral K of eq. (28) is 863 at this point, a matching
network voltage gain of about 29 dB.

5 Noise sets
============

NF_opt depends on the noise coefficients through delta gamma (1 - abs(c)^2). At tt
and 3 mW it is 0.0248 dB in the band with the model's coefficients, 0.0225 dB
with the long-channel delta and c and 0.0085 dB with the measured set of the
paper's Section IV-A, whose abs(c) of 0.98 leaves little uncorrelated gate noise.
The model's coefficients give the highest bound of the three.

6 The 4 dB row
==============

The lowest NF_opt in the band at 3 mW is listed below for each corner.

.. list-table::
   :header-rows: 1

   * - corner
     - VGS (V)
     - W (um)
     - NF_opt, whole (dB)
     - NF_opt, band (dB)
     - highest over the table's rows, band (dB)
   * - tt
     - 0.95
     - 12.0
     - 0.0241
     - 0.0248
     - 0.0599
   * - ss_hot
     - 0.87
     - 24.1
     - 0.0392
     - 0.0404
     - 0.0713
   * - ff_cold
     - 0.91
     - 10.1
     - 0.0146
     - 0.0151
     - 0.0550
   * - sf
     - 0.93
     - 14.7
     - 0.0267
     - 0.0275
     - 0.0622
   * - fs
     - 0.95
     - 10.7
     - 0.0225
     - 0.0232
     - 0.0595

The bound says little against the nf_mfb row. At every corner and bias of the
table it lies under 0.08 dB, so the input device, matched by an ideal network,
would use under 2 % of the 4 dB. What the block spends lies
elsewhere: in a network that cannot follow Xa_opt (the S11 row limits La to about
4.5 nH, against 60 to 390 nH here), in the loss of La, in the feedback resistor
and the current-reuse PMOS, and in the stages after the cascode. The bound is
therefore a floor for the input device alone. The series-L shunt-C network
measures the first of these costs, 0.26 to 1.15 dB in the band from 10 down to
1 mW (Series-L shunt-C fit against the bound, Section 3).

The paper's eq. (33) does not apply to this device. It assumes lambda w1 >> 1,
while here F - 1 at 0.8 GHz is 0.003, so lambda w1 is about 0.003, and eq. (32)
reduces to F - 1 = lambda w at the pulse-weighted frequency instead.

7 Cost of one evaluation
========================

``python benchmarks/bound_vs_ngspice.py 10`` at commit ed97dba, held to one core
with taskset on this machine (AMD EPYC), timed one eq. (24) evaluation on 20,001
frequencies at 1.88 ms (mean of 10) and one ngspice .noise run of the input
device from 0.8 to 2.8 GHz in 201 points at 83.2 ms (median of 10), start-up and
model loading included. The ratio is 44. The benchmark gates nothing.
