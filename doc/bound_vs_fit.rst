======================================
Series-L shunt-C fit against the bound
======================================

1 Design
========

``copse fit --net seriesL-shuntC`` fits the network of the block's input, a series
inductor La from the 50 ohm source and the whole capacitance Cb at the gate, to
the MFB-weighted noise figure of eq. (36) of "Low-Noise Amplifier Design for
Ultrawideband Radio". Cb holds the gate's own Cin and the 100 fF pad, so
eq. (37) becomes Cb >= Cin + Cpad, and the shunt Cm = Cb - Cin - Cpad is what the
block would add. The noise terms use the intrinsic cgs. SLSQP minimises eq. (36)
over the whole pulse spectrum, starting from the La and Cb that best match the
bound's Xa_opt and Bb_opt over the band, and a TPE search of 40 trials with seed 1
places rho. The command prints NF over both ranges, G of eq. (40) with the
paper's 50 ohm load, the gap to NF_opt of eq. (24) at the same device, and the
best S11 that La, with its series resistance at Q = 30, allows with any shunt R
and C at the gate.

The figures below come from ``copse fit --net seriesL-shuntC --power P --corner C``
and the same with ``--sweep`` at commit 0f594e5, on the tables of ``make extract``
at commit ed97dba. NF is over 0.8 to 2.8 GHz unless the whole spectrum is named.

2 Gap against rho and power
===========================

The sweep fits La and Cb at every row of the table. The table below gives four
biases of each sweep. G_opt is the gain of eq. (28) of the bound's network.

.. list-table::
   :header-rows: 1

   * - corner
     - P (mW)
     - VGS (V)
     - rho
     - W (um)
     - La (nH)
     - Cb (fF)
     - NF (dB)
     - NF_opt (dB)
     - gap (dB)
     - G (dB)
     - G_opt (dB)
   * - tt
     - 1
     - 0.50
     - 0.038
     - 102.4
     - 29.19
     - 294.3
     - 1.1636
     - 0.0578
     - 1.1058
     - 5.34
     - 18.06
   * - tt
     - 1
     - 0.60
     - 0.114
     - 32.4
     - 52.26
     - 165.7
     - 1.3745
     - 0.0421
     - 1.3324
     - 5.00
     - 18.08
   * - tt
     - 1
     - 0.70
     - 0.190
     - 14.2
     - 67.18
     - 130.4
     - 1.6656
     - 0.0315
     - 1.6341
     - 3.42
     - 18.20
   * - tt
     - 3
     - 0.50
     - 0.038
     - 307.2
     - 12.09
     - 682.9
     - 0.6522
     - 0.0578
     - 0.5944
     - 10.55
     - 22.83
   * - tt
     - 3
     - 0.60
     - 0.114
     - 97.2
     - 27.68
     - 297.2
     - 0.6351
     - 0.0421
     - 0.5930
     - 11.62
     - 22.86
   * - tt
     - 3
     - 0.70
     - 0.190
     - 42.5
     - 43.37
     - 191.1
     - 0.7752
     - 0.0315
     - 0.7437
     - 11.00
     - 22.97
   * - tt
     - 3
     - 0.80
     - 0.267
     - 23.1
     - 55.19
     - 152.1
     - 0.9900
     - 0.0267
     - 0.9634
     - 9.57
     - 22.84
   * - tt
     - 10
     - 0.50
     - 0.038
     - 1024.1
     - 4.07
     - 2043.0
     - 0.7188
     - 0.0578
     - 0.6610
     - 14.73
     - 28.06
   * - tt
     - 10
     - 0.60
     - 0.114
     - 323.8
     - 10.47
     - 757.2
     - 0.3155
     - 0.0421
     - 0.2734
     - 17.30
     - 28.08
   * - tt
     - 10
     - 0.70
     - 0.190
     - 141.6
     - 19.58
     - 403.6
     - 0.3114
     - 0.0315
     - 0.2799
     - 17.73
     - 28.20
   * - tt
     - 10
     - 0.80
     - 0.267
     - 76.8
     - 29.03
     - 273.7
     - 0.3890
     - 0.0267
     - 0.3623
     - 17.08
     - 28.07
   * - ss_hot
     - 1
     - 0.50
     - 0.035
     - 164.5
     - 21.89
     - 395.7
     - 1.2319
     - 0.0711
     - 1.1609
     - 5.38
     - 18.45
   * - ss_hot
     - 1
     - 0.60
     - 0.106
     - 49.0
     - 44.71
     - 195.1
     - 1.4430
     - 0.0574
     - 1.3855
     - 5.54
     - 18.16
   * - ss_hot
     - 1
     - 0.70
     - 0.178
     - 20.9
     - 61.65
     - 143.2
     - 1.7705
     - 0.0457
     - 1.7248
     - 4.12
     - 18.05
   * - ss_hot
     - 1
     - 0.80
     - 0.249
     - 11.2
     - 71.94
     - 124.6
     - 2.2002
     - 0.0411
     - 2.1591
     - 2.11
     - 17.69
   * - ss_hot
     - 3
     - 0.50
     - 0.035
     - 493.6
     - 8.56
     - 987.1
     - 0.8566
     - 0.0711
     - 0.7855
     - 10.08
     - 23.22
   * - ss_hot
     - 3
     - 0.60
     - 0.106
     - 147.0
     - 21.54
     - 385.2
     - 0.7022
     - 0.0574
     - 0.6448
     - 11.67
     - 22.93
   * - ss_hot
     - 3
     - 0.70
     - 0.178
     - 62.6
     - 36.43
     - 229.5
     - 0.8468
     - 0.0457
     - 0.8010
     - 11.28
     - 22.82
   * - ss_hot
     - 3
     - 0.80
     - 0.249
     - 33.7
     - 48.73
     - 173.9
     - 1.0962
     - 0.0411
     - 1.0551
     - 9.92
     - 22.46
   * - ss_hot
     - 10
     - 0.50
     - 0.035
     - 1645.3
     - 2.90
     - 3056.9
     - 1.2887
     - 0.0711
     - 1.2177
     - 13.56
     - 28.45
   * - ss_hot
     - 10
     - 0.60
     - 0.106
     - 489.9
     - 7.67
     - 1050.5
     - 0.4391
     - 0.0574
     - 0.3817
     - 16.84
     - 28.16
   * - ss_hot
     - 10
     - 0.70
     - 0.178
     - 208.5
     - 15.00
     - 531.6
     - 0.3730
     - 0.0457
     - 0.3273
     - 17.50
     - 28.05
   * - ss_hot
     - 10
     - 0.80
     - 0.249
     - 112.4
     - 23.14
     - 346.4
     - 0.4543
     - 0.0411
     - 0.4132
     - 16.93
     - 27.69

At every row, Cb sits on Cin + Cpad, so Cm = 0. The gate and pad already carry
more capacitance than the fitted network wants, and the shunt cap_cmim of the
first schematic adds nothing to the noise figure at these powers.

3 Best point at each power
==========================

The TPE search gives the points below, one run each.

.. list-table::
   :header-rows: 1

   * - corner
     - P (mW)
     - VGS (V)
     - W (um)
     - La (nH)
     - Cb (fF)
     - NF, whole (dB)
     - NF, band (dB)
     - gap, band (dB)
     - G (dB)
     - best S11 (dB)
   * - tt
     - 1
     - 0.460
     - 186.4
     - 19.38
     - 442.2
     - 1.2180
     - 1.1032
     - 1.0433
     - 4.88
     - -2.63
   * - tt
     - 3
     - 0.540
     - 183.6
     - 17.92
     - 458.7
     - 0.6848
     - 0.6093
     - 0.5576
     - 11.25
     - -2.84
   * - tt
     - 10
     - 0.640
     - 225.1
     - 13.93
     - 567.4
     - 0.3361
     - 0.2975
     - 0.2605
     - 17.65
     - -3.65
   * - ss_hot
     - 1
     - 0.479
     - 228.0
     - 17.28
     - 501.8
     - 1.3393
     - 1.2232
     - 1.1520
     - 5.01
     - -2.95
   * - ss_hot
     - 3
     - 0.571
     - 199.7
     - 17.31
     - 479.6
     - 0.7755
     - 0.6940
     - 0.6319
     - 11.46
     - -2.94
   * - ss_hot
     - 10
     - 0.667
     - 267.1
     - 12.44
     - 641.7
     - 0.4119
     - 0.3692
     - 0.3205
     - 17.47
     - -4.08

At 1 mW and tt the best point lies on the table's lowest rho with rho > 0
(VGS = 0.46 V), so a lower bias might fit better and was not reached.

4 Trends beside the paper's Fig. 9 and 10
=========================================

The paper's text describes its Fig. 9 and 10 for a 0.24 um device from 2 to
10 mW. The same trends, read from the tables above, are compared below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - the paper's text
     - SG13G2, tt
   * - NF_opt falls with rho and converges
     - It falls from 0.0578 dB at VGS = 0.50 V to 0.0250 dB at 0.90 V and is
       flat above that (optimum-network bound, Section 2).
   * - the fit has an optimum rho at each power
     - 0.46 V (the table's edge) at 1 mW, 0.54 V at 3 mW, 0.64 V at 10 mW
   * - the gap narrows as the power rises, about 1 dB at 10 mW
     - 1.04, 0.56 and 0.26 dB in the band at 1, 3 and 10 mW, so it narrows
       faster here
   * - G rises with the power, and the fit's G has a maximum in rho
     - 4.9, 11.3 and 17.7 dB at the best points; at 3 mW G peaks at 11.62 dB
       near 0.60 V
   * - the rho of the lowest NF roughly maximises G
     - at 3 mW G at the lowest NF is 11.36 dB, 0.26 dB under its peak
   * - G_opt peaks and then falls with rho
     - not seen: G_opt stays within 22.0 to 23.2 dB at 3 mW, highest at the
       lowest rho, with a second shallow peak near 0.70 V

5 The paper's example
=====================

The example of the paper's Section IV (gm 7.7 mS, Cgs 104 fF, rho 0.1, 1 mW) is
evaluated with gd0 = 8.873 mS from eq. (6) and (7) and with each stated noise set
whole, because the paper gives no gamma, delta or c for it. Each set is fitted
twice, once with the classical sign of the correlated gate noise that PSP shows
(Bb - Bc, the sign that every other figure of this datasheet uses) and once with
the sign printed in eq. (31) (Bb + Bc). The table is printed by
``copse fit --paper-example`` at commit c522427 and gates nothing.

.. list-table::
   :header-rows: 1

   * - noise set
     - sign of Bc
     - NF_opt (dB)
     - NF at La 29.8 nH, Cb 286 fF (dB)
     - fitted La (nH)
     - fitted Cb (fF)
     - fitted NF (dB)
   * - long-channel
     - classical
     - 0.406
     - 1.773
     - 27.16
     - 329.9
     - 1.755
   * - long-channel
     - printed
     - 0.406
     - 1.774
     - 27.16
     - 284.9
     - 1.755
   * - measured
     - classical
     - 0.192
     - 2.285
     - 50.16
     - 251.6
     - 2.002
   * - measured
     - printed
     - 0.192
     - 2.277
     - 47.35
     - 104.0
     - 2.003

With the long-channel set and the printed sign the fit lands within 0.4 % of the
paper's Cb (284.9 against 286 fF) and 9 % under its La. The 15 % by which the
classical sign lands over the paper's Cb therefore comes from the sign of the
correlation term alone. With this set the sign moves Cb by 2 Cgs alpha |c|
sqrt(delta / 5 gamma), 45.0 fF, and leaves La and NF where they were. In both cases the paper's network
costs 0.02 dB against the fitted one. With the measured set and the printed sign,
Cb sits on its least value, Cgs.

6 S11 of the fitted La
======================

The fit has no S11 term. Every fitted La of Section 3, from 12.4 to 19.4 nH,
leaves the best worst-band S11 between -2.6 and -4.1 dB with any shunt R and C at
the gate, against the -10 dB of the s11 row. La from the fit is therefore only a
starting point for sizing, as design review finding 5 expected. The search for
the best S11 is checked against a grid at La = 5 nH
(test_best_s11_against_a_grid), and it gives the review's figures within 0.15 dB:
-15.0 dB at 3 nH, -9.7 dB at 5 nH, -4.2 dB at 12 nH and -1.7 dB at 29.8 nH
(test_best_s11_against_the_design_review).

7 Second simulation
===================

The equivalent circuit of the paper's Fig. 1(b) was simulated in ngspice .noise
from 10 MHz to 12 GHz in 1200 points, with ideal La and Cb, a voltage-controlled
current source for gm, and the noise of Section II-B from noisy resistors and
controlled sources, the correlated gate current included. For a device of
gm 29.5 mS, gd0 30.5 mS, cgs 52.8 fF and Cin 358.7 fF at 290 K, the integrated
NF agrees with eq. (36) to four decimals.

.. list-table::
   :header-rows: 1

   * - point
     - La (nH)
     - Cb (fF)
     - NF by ngspice, whole and band (dB)
     - NF by eq. (36), whole and band (dB)
   * - fitted
     - 17.867
     - 458.7
     - 0.6690, 0.5949
     - 0.6690, 0.5949
   * - away
     - 26.800
     - 596.3
     - 1.3158, 1.2940
     - 1.3158, 1.2940

The test also holds every spot noise factor within 0.1 % and shows that the
printed sign of the correlation term would move F by more than 1 %
(test_figure_1b_agrees_with_eq_36, test_figure_1b_tells_the_correlation_sign).
SLSQP's optimum lies within 0.02 dB of a 61 x 61 grid over La and Cb
(test_slsqp_against_a_grid).
