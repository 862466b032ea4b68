==============
Topology study
==============

The block lna is the held core with a super source follower,
lna_ssf_held_damped, chosen in Section 7 from four recorded searches. Its
core carries a fixed multiple of IREF at every condition, and it meets every
locked row on the schematic but IIP3, which the searches show out of reach on
this core (Section 6.10). Its figures at every corner are in Section 8.

1 Candidates
============

The candidates of the block lna are drawn by the netlister from
specs/uwb_rx.toml. Each is a current-reuse core (xm1 on RFIN, the PMOS xmp on
the same current, the cascode xm2, RF, RG, Cm and the PMOS gate coupling) with
an output stage into the 50 ohm test port. The key block.lna of the spec chooses
the one written as build/cells/lna.spice, and every candidate is also written to
build/candidates/. Only sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim are used.
A candidate may carry its own La and IREF.

.. list-table::
   :header-rows: 1

   * - candidate
     - core
     - output stage
   * - lna_ssf
     - first: the starting point of the plan, cascode gate a fixed current into
       22.3 kohm, references of 0.75 to 1.5 um2
     - super source follower, 105 um at about 2.3 mA, sink 125 um
   * - lna_ssf_tracking
     - tracking: cascode gate from a tap of x (t = x / 4) plus a VGS2 replica,
       references four times larger, a low-density PMOS reference for the bias
       sources, RF 800 ohm
     - super source follower, 150 um, sink 330 um at lower density
   * - lna_classa
     - tracking
     - class-A follower, 150 um, sink 330 um
   * - lna_pushpull
     - first
     - complementary followers, 60 um NMOS and 70 um PMOS, each with its own sink
       or source, the PMOS source coupled to OUT through 5 pF
   * - lna_ssf_held
     - held: IREF into a replica of xm1, RF DC-blocked, xmp's gate a fixed drop
       under x, cascode gate a fixed drop plus a VGS2 replica (Section 6.3)
     - super source follower with a resistor-fed replica
   * - lna_pushpull_held
     - held
     - complementary followers as lna_pushpull
   * - lna_ssf_first_best, lna_ssf_held_best, lna_pushpull_held_best,
       lna_ssf_held_wide_best
     - the best points of the four searches (Section 6)
     - as their candidates
   * - lna_ssf_held_damped
     - lna_ssf_held_wide_best with xcf 20 pF and xrbp 6.52 kohm, the chosen
       block (Section 7)
     - as lna_ssf_held_wide_best

Sections 2 to 5 hold the first four candidates. Their figures come from ``make
study CANDIDATE=NAME JOBS=4`` at d82e145, which runs every bench of the sign-off
configuration and of signoff/study.toml on the schematic at the five corners and
at the crossings slow-cold (ss, -40 C, 1.08 V, wcs passives), fast-hot at 1.08 V
and fast-hot at 1.32 V (ff, 85 C, bcs passives). The chosen block was then still
lna_ssf, and no candidate closed every binding row.

2 Figures at every corner and crossing
======================================

The tables below give each candidate's worst value over the band at each
condition. The targets of the sizing margins are S21 of 13 dB, S11 of -11.5 dB,
NF_mfb of 3.6 dB, IIP3 of -7 dBm and IDD of 4.7 mA.

2.1 lna_ssf
-----------

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
     - slow-cold
     - fast-hot 1.08 V
     - fast-hot 1.32 V
   * - IDD (mA)
     - 4.61
     - 4.21
     - 4.98
     - 4.56
     - 4.67
     - 3.85
     - 4.80
     - 5.30
   * - S21 (dB)
     - 13.46
     - 12.31
     - 14.17
     - 13.43
     - 13.57
     - 13.43
     - 12.04
     - 12.94
   * - S11 (dB)
     - -14.72
     - -13.35
     - -11.41
     - -14.99
     - -14.46
     - -14.99
     - -14.69
     - -13.48
   * - NF_mfb (dB)
     - 2.95
     - 3.68
     - 2.24
     - 2.95
     - 2.92
     - 2.56
     - 3.60
     - 3.34
   * - IIP3 (dBm)
     - -7.91
     - -11.59
     - -6.09
     - -8.08
     - -7.99
     - -11.79
     - -9.22
     - -8.98
   * - IIP3 of the core alone (dBm)
     - -3.84
     - -8.46
     - -1.83
     - -4.21
     - -3.97
     - -9.62
     - -5.78
     - -7.20
   * - IM3 slope
     - 3.04 to 3.12
     - 3.03 to 3.10
     - 3.03 to 3.13
     - 3.05 to 3.12
     - 3.05 to 3.13
     - 3.07 to 3.16
     - 3.05 to 3.12
     - 3.02 to 3.10
   * - mu
     - 1.70
     - 1.85
     - 1.59
     - 1.70
     - 1.68
     - 1.58
     - 1.90
     - 1.85
   * - least margin on the peak (V)
     - -0.042
     - -0.124
     - 0.047
     - -0.060
     - -0.023
     - -0.075
     - -0.087
     - -0.079
   * - sink margin on the peak (V)
     - 0.049
     - -0.037
     - 0.110
     - 0.045
     - 0.054
     - -0.027
     - 0.021
     - 0.116

The 30 mismatch samples at tt give IDD from 4.27 to 4.96 mA (sigma 0.17 mA) and
S21 from 13.12 to 13.74 dB.

2.2 lna_ssf_tracking
--------------------

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
     - slow-cold
     - fast-hot 1.08 V
     - fast-hot 1.32 V
   * - IDD (mA)
     - 3.94
     - 3.53
     - 4.35
     - 3.89
     - 3.98
     - 3.13
     - 4.14
     - 4.69
   * - S21 (dB)
     - 11.98
     - 10.66
     - 12.96
     - 11.97
     - 12.11
     - 11.79
     - 10.65
     - 11.81
   * - S11 (dB)
     - -13.57
     - -11.22
     - -14.10
     - -13.85
     - -13.37
     - -12.61
     - -13.38
     - -13.76
   * - NF_mfb (dB)
     - 2.92
     - 3.71
     - 2.19
     - 2.92
     - 2.90
     - 2.57
     - 3.60
     - 3.29
   * - IIP3 (dBm)
     - -9.08
     - -11.11
     - -9.31
     - -9.33
     - -9.06
     - -12.54
     - -8.73
     - -8.09
   * - IIP3 of the core alone (dBm)
     - -4.53
     - -8.85
     - -2.33
     - -5.15
     - -4.25
     - -10.41
     - -5.73
     - -4.82
   * - IM3 slope
     - 3.00 to 3.07
     - 3.00 to 3.06
     - 3.00 to 3.07
     - 3.00 to 3.07
     - 3.00 to 3.08
     - 3.01 to 3.06
     - 3.00 to 3.09
     - 3.02 to 3.13
   * - mu
     - 1.88
     - 2.00
     - 1.76
     - 1.89
     - 1.85
     - 1.73
     - 2.08
     - 2.02
   * - least margin on the peak (V)
     - 0.082
     - 0.009
     - 0.085
     - 0.095
     - 0.070
     - 0.017
     - 0.021
     - -0.010
   * - sink margin on the peak (V)
     - 0.116
     - 0.081
     - 0.146
     - 0.114
     - 0.116
     - 0.064
     - 0.099
     - 0.156

The 30 mismatch samples at tt give IDD from 3.75 to 4.26 mA (sigma 0.11 mA) and
S21 from 11.68 to 12.35 dB.

2.3 lna_classa
--------------

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
     - slow-cold
     - fast-hot 1.08 V
     - fast-hot 1.32 V
   * - IDD (mA)
     - 3.95
     - 3.55
     - 4.36
     - 3.90
     - 3.99
     - 3.14
     - 4.15
     - 4.70
   * - S21 (dB)
     - 9.75
     - 8.74
     - 10.44
     - 9.72
     - 9.89
     - 9.26
     - 8.87
     - 9.89
   * - S11 (dB)
     - -14.10
     - -11.73
     - -13.47
     - -14.38
     - -13.88
     - -12.96
     - -13.96
     - -14.20
   * - NF_mfb (dB)
     - 2.98
     - 3.77
     - 2.24
     - 2.98
     - 2.96
     - 2.63
     - 3.67
     - 3.35
   * - IIP3 (dBm)
     - -12.05
     - -13.92
     - -11.99
     - -12.57
     - -11.89
     - -15.99
     - -11.20
     - -10.26
   * - IIP3 of the core alone (dBm)
     - -4.29
     - -9.00
     - -1.48
     - -5.02
     - -3.87
     - -10.54
     - -5.71
     - -4.48
   * - IM3 slope
     - 3.05 to 3.12
     - 3.04 to 3.10
     - 2.98 to 3.03
     - 3.03 to 3.09
     - 3.05 to 3.12
     - 3.00 to 3.02
     - 3.07 to 3.13
     - 3.09 to 3.19
   * - mu
     - 1.95
     - 1.89
     - 2.00
     - 1.94
     - 1.97
     - 1.92
     - 1.97
     - 1.99
   * - least margin on the peak (V)
     - 0.082
     - 0.009
     - 0.085
     - 0.095
     - 0.070
     - 0.016
     - 0.021
     - -0.011
   * - sink margin on the peak (V)
     - 0.179
     - 0.143
     - 0.209
     - 0.177
     - 0.180
     - 0.131
     - 0.150
     - 0.212

The 30 mismatch samples at tt give IDD from 3.76 to 4.28 mA (sigma 0.11 mA) and
S21 from 9.51 to 10.13 dB.

2.4 lna_pushpull
----------------

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
     - slow-cold
     - fast-hot 1.08 V
     - fast-hot 1.32 V
   * - IDD (mA)
     - 4.03
     - 3.58
     - 4.50
     - 4.00
     - 4.06
     - 3.19
     - 4.23
     - 4.80
   * - S21 (dB)
     - 11.94
     - 10.63
     - 12.95
     - 11.92
     - 12.05
     - 11.67
     - 10.71
     - 11.69
   * - S11 (dB)
     - -13.98
     - -12.49
     - -12.61
     - -14.18
     - -13.82
     - -13.92
     - -13.99
     - -13.53
   * - NF_mfb (dB)
     - 3.04
     - 3.81
     - 2.31
     - 3.05
     - 3.01
     - 2.65
     - 3.73
     - 3.44
   * - IIP3 (dBm)
     - -6.42
     - -9.61
     - -6.11
     - -6.97
     - -6.19
     - -10.76
     - -7.88
     - -8.31
   * - IIP3 of the core alone (dBm)
     - -3.91
     - -8.31
     - -2.15
     - -4.32
     - -3.95
     - -9.60
     - -5.70
     - -7.03
   * - IM3 slope
     - 3.00 to 3.16
     - 3.08 to 3.13
     - 2.89 to 3.27
     - 3.08 to 3.16
     - 2.97 to 3.16
     - 3.05 to 3.22
     - 3.09 to 3.13
     - 3.08 to 3.11
   * - mu
     - 1.47
     - 1.68
     - 1.23
     - 1.46
     - 1.47
     - 1.43
     - 1.65
     - 1.53
   * - least margin on the peak (V)
     - 0.073
     - -0.039
     - 0.049
     - 0.050
     - 0.032
     - 0.009
     - -0.015
     - -0.078
   * - sink margin on the peak (V)
     - 0.288
     - 0.142
     - 0.435
     - 0.268
     - 0.309
     - 0.140
     - 0.239
     - 0.447

The 30 mismatch samples at tt give IDD from 3.72 to 4.34 mA (sigma 0.16 mA) and
S21 from 11.55 to 12.35 dB. The IM3 slope leaves its row at ff_cold (3.27) and at
slow-cold (3.22).

3 Budgets at ss_hot and the crossings
=====================================

3.1 S21
-------

S21 at 2.8 GHz, where each candidate has its least gain, is the sum of 6.02 dB
(the EMF is twice the matched port voltage), the input network's gain from the
EMF to RFIN, the core's gain from RFIN to x and the stage's gain from x into
50 ohm. The lines come from the gains bench. The sum must reach 13 dB, the row
with its 1 dB margin.

.. list-table::
   :header-rows: 1

   * - candidate, condition
     - input (dB)
     - core (dB)
     - stage (dB)
     - S21 (dB)
     - against 13 dB
   * - lna_ssf, ss_hot
     - -3.34
     - 14.34
     - -4.71
     - 12.31
     - -0.69
   * - lna_ssf, slow-cold
     - -3.83
     - 15.06
     - -3.82
     - 13.43
     - 0.43
   * - lna_ssf, fast-hot 1.08 V
     - -4.29
     - 15.20
     - -4.89
     - 12.04
     - -0.96
   * - lna_ssf, fast-hot 1.32 V
     - -4.81
     - 16.34
     - -4.61
     - 12.94
     - -0.06
   * - lna_ssf_tracking, ss_hot
     - -2.59
     - 13.11
     - -5.88
     - 10.66
     - -2.34
   * - lna_ssf_tracking, slow-cold
     - -3.04
     - 13.85
     - -5.05
     - 11.79
     - -1.21
   * - lna_ssf_tracking, fast-hot 1.08 V
     - -3.47
     - 14.16
     - -6.06
     - 10.65
     - -2.35
   * - lna_ssf_tracking, fast-hot 1.32 V
     - -4.02
     - 15.58
     - -5.76
     - 11.81
     - -1.19
   * - lna_classa, ss_hot
     - -2.78
     - 13.54
     - -8.04
     - 8.74
     - -4.26
   * - lna_classa, slow-cold
     - -3.20
     - 14.14
     - -7.70
     - 9.26
     - -3.74
   * - lna_classa, fast-hot 1.08 V
     - -3.68
     - 14.56
     - -8.03
     - 8.87
     - -4.13
   * - lna_classa, fast-hot 1.32 V
     - -4.25
     - 15.97
     - -7.84
     - 9.89
     - -3.11
   * - lna_pushpull, ss_hot
     - -3.02
     - 13.74
     - -6.10
     - 10.63
     - -2.37
   * - lna_pushpull, slow-cold
     - -3.47
     - 14.41
     - -5.30
     - 11.67
     - -1.33
   * - lna_pushpull, fast-hot 1.08 V
     - -3.94
     - 14.62
     - -5.99
     - 10.71
     - -2.29
   * - lna_pushpull, fast-hot 1.32 V
     - -4.42
     - 15.73
     - -5.65
     - 11.69
     - -1.31

The core's gain at 2.8 GHz is the cascode-drain pole's line, gm1 + gmp against
the capacitance at x. It falls with the core current, and the stage's loss rises
as its current falls, so both lines follow the current available at ss_hot.

3.2 IDD
-------

Every branch and IREF counts against 4.7 mA. The current moves with the corner.
The branches of lna_ssf_tracking drawn from VDD are listed below in uA. They
were read from the operating point in a scratch copy of the project whose
coupling capacitors were 0.3 % larger, so the sum differs from the op bench by
up to 4 uA.

.. list-table::
   :header-rows: 1

   * - branch
     - ss_hot
     - slow-cold
     - tt
     - fast-hot 1.32 V
   * - core, xmp
     - 1748
     - 1516
     - 2086
     - 2628
   * - follower, xm3
     - 1553
     - 1396
     - 1605
     - 1789
   * - IREF
     - 100
     - 100
     - 100
     - 100
   * - PMOS reference xmp0
     - 65.6
     - 62.0
     - 73.5
     - 84.3
   * - low-density reference xmq0
     - 22.5
     - 20.3
     - 24.5
     - 28.4
   * - cascode gate xmp1
     - 21.2
     - 17.7
     - 24.0
     - 29.6
   * - replica xmpr
     - 20.8
     - 17.8
     - 23.8
     - 29.3
   * - sum
     - 3531
     - 3129
     - 3937
     - 4688

The core branch changes by a factor of 1.50 from ss_hot to fast-hot at 1.32 V,
and the follower by 1.15. The PMOS reference diode sits at VSD = VSG while the
core's PMOS sits at VDD - V(x), so the mirror ratio drifts by about 12 % each
way. Holding fast-hot at 1.32 V to 4.7 mA therefore leaves about 3.5 mA at
ss_hot, and that sets the S21 lines above. lna_ssf draws 5.30 mA at fast-hot
1.32 V, over the row, and only it meets S21 at the locked corners.

3.3 NF
------

Each element's part of F - 1 at 0.8 GHz, the band edge with the highest spot NF,
comes from the contributions bench with the source referred to 290 K. NF_mfb of
3.6 dB allows F - 1 = 1.29. Parts under 0.005 are left out.

.. list-table::
   :header-rows: 1

   * - candidate, condition
     - xmp
     - xm1
     - xrf
     - xm3
     - xrg
     - La loss
     - others
     - F - 1
     - spot NF (dB)
   * - lna_ssf, ss_hot
     - 0.676
     - 0.416
     - 0.241
     - 0.036
     - 0.029
     - 0.029
     - 0.017
     - 1.451
     - 3.89
   * - lna_ssf, fast-hot 1.08 V
     - 0.604
     - 0.379
     - 0.265
     - 0.041
     - 0.035
     - 0.029
     - 0.018
     - 1.383
     - 3.77
   * - lna_ssf_tracking, ss_hot
     - 0.687
     - 0.418
     - 0.221
     - 0.042
     - 0.029
     - 0.029
     - 0.021
     - 1.454
     - 3.90
   * - lna_classa, ss_hot
     - 0.687
     - 0.418
     - 0.221
     - 0.044
     - 0.029
     - 0.029
     - 0.046
     - 1.481
     - 3.95
   * - lna_pushpull, ss_hot
     - 0.677
     - 0.416
     - 0.241
     - 0.027
     - 0.029
     - 0.029
     - 0.068
     - 1.498
     - 3.98

The PMOS xmp is the largest part at every condition, ahead of the input device.
Its drain noise reaches x directly and its gate is the input's, so the current
reuse that doubles gm also doubles the channel-noise sources. At slow-cold the
spot NF at 0.8 GHz is 2.71 to 2.78 dB for every candidate.

3.4 IIP3
--------

The split bench takes the two-tone record at x as well as at OUT, at -40 dBm per
tone. The core alone is IIP3 referred to the input from the products at x, and
the stages after it are what the whole needs beside the core, with their IM3
adding in phase. The worst pair is 0.90/1.00 GHz at every condition.

.. list-table::
   :header-rows: 1

   * - candidate, condition
     - core alone (dBm)
     - whole (dBm)
   * - lna_ssf, ss_hot
     - -8.46
     - -11.59
   * - lna_ssf, slow-cold
     - -9.62
     - -11.79
   * - lna_ssf_tracking, ss_hot
     - -8.85
     - -11.11
   * - lna_ssf_tracking, slow-cold
     - -10.41
     - -12.54
   * - lna_classa, ss_hot
     - -9.00
     - -13.92
   * - lna_pushpull, ss_hot
     - -8.31
     - -9.61
   * - lna_pushpull, slow-cold
     - -9.60
     - -10.76

At ss_hot and at slow-cold the core alone misses -8 dBm on every candidate, so
no output stage on this core meets the iip3 row there. The stage after the core
costs 1.2 dB (complementary followers), 2.2 to 3.1 dB (super source follower)
or 4.9 dB (class-A). This is the reverse of the plan's statement, from its fourth
round of sweeps, that the core is not the limit. The core of that round had its
own sizes, and the plan's ideal-stage bound was not rerun here.

3.5 Headroom
------------

The margins bench reads VDS - VDSAT of every transistor along the two-tone
record at -35 dBm per tone, and the peak at x is 113 to 136 mV and at OUT 52 to
85 mV over all candidates and conditions. A transistor must stay above 0 V, and
the output stage's sink above 0.1 V. The misses are listed below.

.. list-table::
   :header-rows: 1

   * - candidate
     - misses on the peak
   * - lna_ssf
     - xmpr (replica source) at tt, ss_hot, sf, fs, slow-cold and both fast-hot
       crossings; xmp1 (cascode-gate source) at ss_hot; sink xm4 under 0.1 V at
       tt, sf, fs and fast-hot 1.08 V and in triode at ss_hot and slow-cold;
       xm2 in triode at both fast-hot crossings
   * - lna_ssf_tracking
     - sink xm4 at 0.081 V (ss_hot), 0.064 V (slow-cold) and 0.099 V (fast-hot
       1.08 V); xm2 -0.010 V at fast-hot 1.32 V
   * - lna_classa
     - xm2 -0.011 V at fast-hot 1.32 V
   * - lna_pushpull
     - xmp1 at ss_hot; xm2 at both fast-hot crossings (the first core)

The tracking core mends the cascode-gate and replica sources. xm2 at fast-hot
1.32 V still misses by about 10 mV, because x at 1.34 VGS1 leaves M1 and M2
together only 0.02 to 0.05 V on the peak there. The follower's gate-level row
of lna_ssf_tracking at ss_hot is OUT 0.335 V, plus VGS3 0.58 V, plus the
PMOS source's VDS,sat 0.14 V, which fills 1.05 of the 1.08 V and leaves the
replica source xmpr 9 mV on the peak.

4 Review rules
==============

The rules of the revised plan were checked by runs on each candidate as follows.

.. list-table::
   :header-rows: 1

   * - rule
     - run
     - result
   * - 13, core output not tied to VGS1
     - margins at fast-hot 1.08 V
     - x sits at 1.34 VGS1 on every candidate (RF and RG divider). xm1 and xm2
       keep 0.02 to 0.05 V on the peak on the tracking core, and xm2 misses on
       the first core.
   * - 14, sink 0.1 V with the peak at slow-cold
     - margins at slow-cold
     - met by lna_classa (0.131 V) and lna_pushpull (0.140 V), missed by
       lna_ssf (-0.027 V) and lna_ssf_tracking (0.064 V)
   * - 15, IDD at fast-hot 1.32 V under 4.7 mA
     - op at fast-hot 1.32 V
     - 4.69 and 4.70 mA on the tracking core, 5.30 mA (lna_ssf) and 4.80 mA
       (lna_pushpull) on the first core
   * - 16, extraction deltas in the sizing schematic
     - not run
     - the schematic carries no explicit parasitics yet; the review of the
       chosen block added them by hand (Design review, finding 35)
   * - 18, cascode gate follows the core
     - margins at fast-hot 1.08 and 1.32 V
     - the tracking core's vc is a tap of x plus VGS2; xm2 still misses by
       10 mV at fast-hot 1.32 V
   * - 19, IDD reserve under mismatch
     - 30 samples at tt
     - sigma 0.11 mA on the tracking core against 0.17 mA on the first core;
       largest samples 4.26 and 4.28 mA
   * - 20, push-pull stack at slow-cold
     - stacked drops of 50 um devices at ss, -40 C
     - VGSn + VSGp is 1.13 V at 2 uA/um and 1.23 V at 5 uA/um with L 0.13 um,
       and 0.94 to 1.01 V only at 1 to 2 uA/um with a 0.5 um NMOS, which puts
       800 to 1600 um on x for 1.6 mA. A 0.4 V forward-biased well gains only
       about 0.065 V. The stacked, servo-held form is out of reach, and
       lna_pushpull gives each follower its own current instead.
   * - 21, ranking at S21 with its margin
     - Section 3.1
     - every candidate is ranked below by its IIP3 with its S21 gap stated
   * - 22, follower gate level
     - operating point at ss_hot
     - does not close with a 150 um follower at 1.08 V (Section 3.5)

Ranked by IIP3 at ss_hot with its S21 gap to 13 dB, the candidates are
lna_pushpull (-9.61 dBm, 2.37 dB short, and unstable with ff devices and wcs
passives, Section 5), lna_ssf_tracking (-11.11 dBm, 2.34 dB short), lna_ssf
(-11.59 dBm, 0.69 dB short, and over the IDD row at fast-hot 1.32 V) and
lna_classa (-13.92 dBm, 4.26 dB short).

The review of the candidates also found that the tap t of the tracking core
sits at 0.30 to 0.45 x instead of x / 4, because xmp1 gives 3 to 11 uA more than
xmn3 takes and the rest flows into the divider. d1 therefore moves only 20 mV
over the conditions, and rule 18 is not met as drawn. Under 30 mismatch samples
at ss_hot the replica source xmpr of the tracking core leaves saturation on the
peak in 6 samples (down to -12 mV), and the sink keeps only 0.031 V at
slow-cold, so the headroom rows must hold at about 2.5 sigma, not at the
nominal point.

5 Bias loop and start-up
========================

No candidate holds its stage current with a servo, so no loop gain or phase
margin is reported. The servo-held push-pull follower was shown out of reach at
slow-cold (rule 20) before it was built, and the forward-biased well was dropped
with it.

The startup bench starts every node at zero, ramps the supply in 10 ns or 1 us,
and adds 10 mV after 3 us. Its post script compares the settled supply current
with the operating point, gives the time at which the current first reaches 90 %
of the operating point's, and the time after the step until it stays within 1 %.
It was run with ``signoff sim signoff/study.toml startup --schematic --samples 0
--at tramp=10n,1u`` at the five corners and the three crossings for each
candidate, at ecd0ef7. The results are listed below.

.. list-table::
   :header-rows: 1

   * - candidate
     - settled over the operating point
     - 90 % after a 10 ns ramp (ns)
     - 90 % after a 1 us ramp (ns)
     - settling after 10 mV (ns)
   * - lna_ssf
     - 1.0000 at all 16 runs
     - 6.6 to 8.4
     - 774 to 888
     - 94 to 158
   * - lna_ssf_tracking
     - 1.0000 to 1.0001
     - 5.8 to 7.5
     - 752 to 850
     - 103 to 191
   * - lna_classa
     - 1.0000
     - 6.4 to 7.9
     - 850 to 929
     - 14 to 17
   * - lna_pushpull
     - 1.0000
     - 6.8 to 8.8
     - 819 to 914
     - 78 to 116

No run latched at zero current. With the 1 us ramp the current follows the
supply, so the 90 % time is set by the ramp. A 100 mV step (``--at tramp=10n
--at dvdd=0.1`` at the five corners and fast-hot 1.32 V, at 8af518c) settles within 1 % in 420 to 532 ns on the super source followers
and 211 to 318 ns on the others. The bench's time step is 1 ns, so it shows
loops below a few hundred MHz, and the mu row covers 0.1 to 10 GHz only.

The review of these candidates (Design review, Section 4) found that
lna_pushpull oscillates at about 6 MHz with ff devices and wcs passives, a
crossing that the locked corners cannot give: at -40 C and 1.32 V it starts
oscillating by itself, and at 27 C and 1.2 V a 100 mV step starts it. That
candidate is rejected in this form. The super source follower's loop
and the cross-coupled followers settle in 80 to 190 ns after the step, through
their 2 pF couplings and 20 kohm bias resistors.

6 Attempts at IIP3 and S21 together
===================================

6.1 Search
----------

Each attempt is a search by ``copse size ATTEMPT`` over the sizes that
specs/attempts.toml names for one candidate, with a fixed seed and a fixed
number of trials (optuna TPE, trials asked in batches of three or four and
told in order, so a rerun repeats them). Every trial is run on the schematic with
the benches of the sign-off configuration at four conditions, and with the
margins bench at three. The hard constraints are the
locked rows with the sizing margins, and the objective is IIP3 at ss_hot.

.. list-table::
   :header-rows: 1

   * - condition
     - benches
     - constraints
   * - tt, ss_hot, ff_cold, fast-hot 1.32 V
     - op, sp, noise
     - S21 at least 13 dB, S11 at most -11.5 dB, NF_mfb at most 3.6 dB, IDD at
       most 4.7 mA, mu at least 1
   * - ss_hot
     - ip3 with all three pairs at -40 dBm and only the 0.90/1.00 GHz pair also
       at -35 dBm (``loud = 1``), 40 ns settle, 4 ps step
     - IIP3 is the objective; the IM3 slope of that pair within 2.8 to 3.2
   * - ss_hot, fast-hot 1.32 V and slow-cold
     - margins (the -35 dBm peak of the 0.90/1.00 GHz pair)
     - every transistor above 0 V and the sink above 0.1 V (not in attempt 1)

La is a variable of every search, held from 2.4 nH (2.2 nH in attempt 4) to
4.5 nH, above which no shunt R and C at the gate meets S11, and each trial meets
S11 with its 1.5 dB margin or is counted short. A point is ranked first by whether it meets every
constraint, then by its total shortfall (dB, mA and V added), then by IIP3.

The search's runs and the sign-off's runs were compared at one point. For
lna_ssf as the spec gives it, ``copse size``'s runner read S21 12.311 dB, NF_mfb
3.684 dB, IDD 4.208 mA and IIP3 -11.593 dBm at ss_hot, and S21 14.173 dB, S11
-11.411 dB, NF_mfb 2.245 dB, IDD 4.984 mA and mu 1.586 at ff_cold. ``signoff
sim signoff/lna.toml op sp noise ip3 --schematic --samples 0`` read the same
figures to the last digit printed. The search's decks start .op with gmin
stepping (``.option noopiter``). On the held core the direct Newton step met a
singular matrix at the DC-blocked feedback node xf in 38 of 180 trials of a
first run of attempt 3, and the run with the option reads the same S-parameters
to 1e-8 on a trial that met it. Each run is capped at 512 MB, because one trial
of a first run of attempt 2 held a transient whose step collapsed until it had
stored a gigabyte. Both first runs were stopped and rerun, and their trials are
not used.

6.2 Attempt 1: the first core (ssf_first)
-----------------------------------------

The first attempt searches lna_ssf, the self-biased first core with the super
source follower, over 15 sizes: xm1 (fingers and length), xm2, xmp, the PMOS
reference width (the core current), the PMOS gate coupling and its resistor
(the high-pass that shapes the gain), Cm, RF, RG, the cascode-gate resistor, the
follower, its drain resistor, the sink and La. It ran 180 trials with seed 13
(``copse size ssf_first --jobs 3``), without the saturation margins. It first
ran on the tree before 72953e2, whose runner had neither the .op option nor the
memory cap, and the rerun at 72953e2 repeats every trial's sizes and reads each
IIP3 within 3e-6 dB.

Three trials meet every constraint. The best, trial 159, reads IIP3 -14.15 dBm
at ss_hot with S21 13.20 dB there, 7.15 dB short of -7 dBm and 6.15 dB short of
the row. NF_mfb was short in 151 trials and IDD in 109, and every trial that met
both also met S21, so the noise margin and the current held at fast-hot 1.32 V
fix the point. Meeting them takes a wide, short xm1 (48 fingers at 0.15 um) at
low current (3.67 mA at ss_hot, 4.70 mA at fast-hot 1.32 V), and the low
overdrive costs the core 3.2 dB of IIP3 against lna_ssf (core alone -11.65 dBm
against -8.46 dBm at ss_hot).

6.3 The held core
-----------------

Attempts 2 to 4 run on a third core, held, drawn for the first direction of the
plan: branches held to IREF. IREF flows into xmnd, fingers of xm1 at its length
and density, closed through a replica cascode xm2d so that it sits at xm1's
VDS, and RFIN takes the diode's gate level through RG. xm1 therefore carries
IREF times the finger ratio at every condition, and the sink and the other
NMOS mirrors take the same diode and length. RF is DC-blocked by xcf (4 pF).
xmp's gate is fed at DC from xg, a fixed drop under x (the current of xmns in
xrv0), so xmp sits at VSD = VSG less the drop at every supply, and x at VDD -
VSG plus the drop. The cascode gate is a fixed drop on xrv2 plus a VGS2
replica. On lna_ssf_held the follower's replica is fed from VDD through a
resistor, because a PMOS source there left 0.08 V for its own VSDsat at ss_hot.

Two earlier forms of this core were drawn and dropped. With the diode fed from
the low-density PMOS reference, whose NMOS mirror sits at VDD - VSG, the core
current still moved 1.54 times over the conditions (1.62 mA at slow-cold to 2.50
mA at fast-hot 1.32 V), as on the tracking core. With xmp diode-connected at DC
to x itself, x sat at VDD - VSG (0.47 V at ss_hot), and xm2 was out of
saturation at ss_hot before any signal. With IREF into the diode, the first sizes
of lna_ssf_held carried 2.52 to 2.66 mA in the core and 1.86 to 2.00 mA in the
follower over the five corners and the three crossings, against 1.5 times on
the other cores. These currents were read from a scratch operating-point deck
with the kit's models at each condition, not from a bench.

6.4 Attempt 2: held core, super source follower (ssf_held)
-----------------------------------------------------------

The second attempt searches lna_ssf_held over 17 sizes: xm1 and the diode (the
core current), xm2, xmp, the PMOS gate coupling and its resistor, Cm, RF, RG,
the drops on xrv0 and xrv2, the replica's two resistors, the follower, its drain
resistor, the sink and La. It ran 180 trials with seed 17 (``copse size
ssf_held --jobs 4``, at 72953e2), with the saturation margins.

No trial meets every constraint, and every trial misses the headroom. The best,
trial 147, is short by 0.21 in all: S21 12.93 dB at fast-hot 1.32 V, IDD 4.77 mA
there, and 0.07 V of headroom (xm2 47 mV out of saturation on the peak and the
sink at 0.057 V at ss_hot). It reads IIP3 -11.60 dBm at ss_hot with S21 13.52
dB, 4.60 dB short of -7 dBm and 3.60 dB short of the row. At equal S21 it is
2.5 dB better than attempt 1, because ss_hot keeps its current (4.32 mA against
4.77 mA at fast-hot 1.32 V) and the core alone reaches -9.29 dBm there.

Over 30 mismatch samples at tt its supply current spans 4.15 to 5.07 mA (sigma
0.221 mA), over the idd_mc row, because the core and the sink are mirrored 23
and 17 times from a diode of 1.2 um2. Doubling IREF and the diode brought the
sigma to 0.165 mA at 4.86 mA (``signoff sim signoff/lna.toml op --schematic
--corner tt`` in a scratch copy), and attempt 4 starts there.

6.5 Attempt 3: held core, complementary followers (pushpull_held)
-----------------------------------------------------------------

The third attempt searches lna_pushpull_held, the held core with an NMOS and a
PMOS follower, each with its own sink or source and the drains cross-coupled, so
neither follower stacks two gate-source drops. It varies 19 sizes: the core's
as in attempt 2, both followers, their drain resistors, the PMOS follower's
coupling to OUT, the sink and the source, and La. It ran 180 trials with seed 19
(``copse size pushpull_held --jobs 4``, at 72953e2).

No trial meets every constraint. The best, trial 169, is short by 1.63: IDD
5.74 mA at fast-hot 1.32 V, headroom 0.17 V, S21 12.59 dB at fast-hot 1.32 V and
mu 0.994 at ff_cold. It reads IIP3 -12.96 dBm at ss_hot with S21 12.68 dB. The
NMOS follower's gate is held at VDD through its 20 kohm resistor, so OUT moves
with VDD and the sink's current with it, and both followers together need more
current than the row leaves. The stage after the core costs only 0.6 dB of IIP3
at ss_hot, but the core alone reads -12.33 dBm, because the search bought S21
with core gain.

6.6 Attempt 4: held core from the best point of attempt 2 (ssf_held_wide)
------------------------------------------------------------------------

The fourth attempt starts from the best point of attempt 2 (lna_ssf_held_best,
enqueued as trial 0) with IREF at 200 uA and the diode doubled to 6 fingers, so
that the mismatch of the supply current fits the idd_mc row, and widens the
bounds that attempt 2 had pressed (xm2, the drop on xrv2 and the replica's
xrr). It varies the same 17 sizes with seed 23 over 180 trials (``copse size
ssf_held_wide --jobs 4``, at 72953e2). Trial 0 read IIP3 -11.94 dBm, short by
0.51 in all.

No trial meets the headroom, and every other constraint is met by the best,
trial 128, which is short by 0.06 V only: xm2 is 60 mV out of saturation on the
peak at ss_hot and the sink keeps 0.070 V there, and 0.040 V at slow-cold. It
reads IIP3 -12.41 dBm at ss_hot with S21 13.78 dB, 5.41 dB short of -7 dBm and
4.41 dB short of the row. It draws 4.21 to 4.68 mA at every corner and crossing,
and 4.10 to 4.72 mA over the 30 samples (sigma 0.152 mA).

6.7 Figures of the best points at every corner and crossing
-----------------------------------------------------------

Each best point is written to the spec as a candidate (lna_ssf_first_best,
lna_ssf_held_best, lna_pushpull_held_best and lna_ssf_held_wide_best) with its
own La and IREF, and run with ``make study CANDIDATE=NAME`` at the sizes of
72953e2 (9a7ad1f for lna_ssf_held_wide_best). The tables give each figure's
worst value over the band. The least margin is each transistor's VDS - VDSAT on
the -35 dBm peak, and the sink margin is the sink's own, against 0.1 V.

The best point of attempt 1 (lna_ssf_first_best) is listed below. Its IM3 slopes
lie within 3.02 to 3.09, and its 30 samples at tt draw 3.80 to 4.35 mA with S21
of 14.23 to 14.95 dB.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
     - slow-cold
     - fast-hot 1.08 V
     - fast-hot 1.32 V
   * - S21 min (dB)
     - 14.62
     - 13.20
     - 15.56
     - 14.59
     - 14.75
     - 14.45
     - 13.08
     - 14.17
   * - S11 max (dB)
     - -16.63
     - -12.91
     - -16.24
     - -16.92
     - -16.47
     - -14.33
     - -16.40
     - -17.08
   * - NF_mfb (dB)
     - 2.82
     - 3.59
     - 2.12
     - 2.82
     - 2.79
     - 2.47
     - 3.49
     - 3.17
   * - IIP3 (dBm)
     - -10.99
     - -14.14
     - -9.37
     - -11.30
     - -10.89
     - -14.65
     - -11.69
     - -10.91
   * - core alone (dBm)
     - -7.02
     - -11.65
     - -4.41
     - -7.55
     - -6.82
     - -12.95
     - -8.73
     - -8.23
   * - IDD (mA)
     - 4.06
     - 3.67
     - 4.42
     - 4.00
     - 4.11
     - 3.34
     - 4.22
     - 4.70
   * - mu min
     - 2.11
     - 2.41
     - 1.89
     - 2.13
     - 2.08
     - 1.94
     - 2.44
     - 2.33
   * - least margin (V)
     - -0.114
     - -0.169
     - -0.025
     - -0.125
     - -0.102
     - -0.119
     - -0.149
     - -0.077
   * - sink margin (V)
     - 0.088
     - -0.015
     - 0.170
     - 0.078
     - 0.097
     - -0.009
     - 0.058
     - 0.183

The best point of attempt 2 (lna_ssf_held_best) is listed below. Its IM3 slopes
lie within 3.00 to 3.21 (3.21 at slow-cold), and its 30 samples at tt draw 4.15
to 5.07 mA, over the idd_mc row, with S21 of 13.77 to 14.65 dB.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
     - slow-cold
     - fast-hot 1.08 V
     - fast-hot 1.32 V
   * - S21 min (dB)
     - 14.10
     - 13.52
     - 14.42
     - 14.12
     - 14.18
     - 15.14
     - 12.44
     - 12.93
   * - S11 max (dB)
     - -15.28
     - -12.94
     - -17.87
     - -15.29
     - -15.35
     - -15.99
     - -13.84
     - -14.34
   * - NF_mfb (dB)
     - 2.85
     - 3.37
     - 2.28
     - 2.84
     - 2.85
     - 2.15
     - 3.63
     - 3.56
   * - IIP3 (dBm)
     - -8.79
     - -11.60
     - -7.39
     - -9.04
     - -8.71
     - -11.72
     - -9.67
     - -8.83
   * - core alone (dBm)
     - -5.87
     - -9.29
     - -4.63
     - -6.23
     - -5.66
     - -8.96
     - -7.73
     - -7.32
   * - IDD (mA)
     - 4.52
     - 4.32
     - 4.68
     - 4.48
     - 4.56
     - 4.29
     - 4.53
     - 4.77
   * - mu min
     - 1.77
     - 1.91
     - 1.65
     - 1.77
     - 1.74
     - 1.65
     - 1.96
     - 1.89
   * - least margin (V)
     - 0.045
     - -0.047
     - 0.062
     - 0.053
     - 0.037
     - -0.042
     - -0.008
     - -0.043
   * - sink margin (V)
     - 0.178
     - 0.057
     - 0.302
     - 0.162
     - 0.195
     - 0.030
     - 0.152
     - 0.328

The best point of attempt 3 (lna_pushpull_held_best) is listed below. Its IM3
slopes lie within 2.75 to 3.12 (2.75 at ff_cold), and its 30 samples at tt draw
4.77 to 6.02 mA with S21 of 13.04 to 14.00 dB. After a 10 ns supply ramp its
current first reaches 90 % at 1226 ns at ss_hot and 992 ns at fast-hot 1.08 V,
against 7 to 10 ns elsewhere.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
     - slow-cold
     - fast-hot 1.08 V
     - fast-hot 1.32 V
   * - S21 min (dB)
     - 13.51
     - 12.68
     - 14.04
     - 13.52
     - 13.57
     - 14.35
     - 12.01
     - 12.59
   * - S11 max (dB)
     - -17.16
     - -17.03
     - -13.97
     - -17.00
     - -17.17
     - -16.64
     - -19.02
     - -17.79
   * - NF_mfb (dB)
     - 2.61
     - 3.15
     - 2.07
     - 2.60
     - 2.60
     - 1.98
     - 3.31
     - 3.24
   * - IIP3 (dBm)
     - -10.69
     - -12.96
     - -9.80
     - -10.95
     - -10.72
     - -15.72
     - -11.69
     - -11.31
   * - core alone (dBm)
     - -8.50
     - -12.33
     - -5.99
     - -8.31
     - -9.10
     - -12.51
     - -9.83
     - -8.58
   * - IDD (mA)
     - 5.38
     - 5.20
     - 5.59
     - 5.39
     - 5.39
     - 5.16
     - 5.42
     - 5.74
   * - mu min
     - 1.17
     - 1.32
     - 0.99
     - 1.15
     - 1.17
     - 1.02
     - 1.42
     - 1.29
   * - least margin (V)
     - -0.046
     - -0.122
     - -0.056
     - -0.052
     - -0.075
     - -0.116
     - -0.097
     - -0.168
   * - sink margin (V)
     - 0.226
     - 0.083
     - 0.371
     - 0.206
     - 0.249
     - 0.046
     - 0.192
     - 0.401

The best point of attempt 4 (lna_ssf_held_wide_best) is listed below. Its IM3
slopes lie within 2.92 to 3.19, and its 30 samples at tt draw 4.10 to 4.72 mA
with S21 of 14.00 to 14.68 dB.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
     - slow-cold
     - fast-hot 1.08 V
     - fast-hot 1.32 V
   * - S21 min (dB)
     - 14.34
     - 13.78
     - 14.66
     - 14.38
     - 14.43
     - 15.48
     - 12.67
     - 13.12
   * - S11 max (dB)
     - -16.12
     - -13.91
     - -17.88
     - -16.48
     - -15.86
     - -16.73
     - -15.81
     - -16.19
   * - NF_mfb (dB)
     - 2.82
     - 3.32
     - 2.26
     - 2.80
     - 2.81
     - 2.13
     - 3.56
     - 3.51
   * - IIP3 (dBm)
     - -9.68
     - -12.40
     - -8.54
     - -10.05
     - -9.50
     - -12.65
     - -10.42
     - -9.70
   * - core alone (dBm)
     - -7.09
     - -10.41
     - -6.12
     - -7.51
     - -6.83
     - -10.00
     - -8.85
     - -8.58
   * - IDD (mA)
     - 4.43
     - 4.27
     - 4.56
     - 4.38
     - 4.47
     - 4.21
     - 4.49
     - 4.68
   * - mu min
     - 1.85
     - 1.99
     - 1.73
     - 1.85
     - 1.82
     - 1.71
     - 2.05
     - 1.98
   * - least margin (V)
     - 0.036
     - -0.060
     - 0.045
     - 0.044
     - 0.029
     - -0.053
     - -0.004
     - -0.029
   * - sink margin (V)
     - 0.186
     - 0.070
     - 0.307
     - 0.171
     - 0.203
     - 0.040
     - 0.162
     - 0.336

6.8 Stage budgets
-----------------

The S21 budget at 2.8 GHz, where each point has its least gain, is the sum of
6.02 dB, the input network, the core and the stage, from the gains bench. The
IIP3 budget is the core alone against the whole, from the split bench, at the
0.90/1.00 GHz pair. The lines at ss_hot and slow-cold are listed below. The core
gain at 0.8 GHz is listed as well, because the worst pair sits where the core
gain is 5 to 6 dB above its 2.8 GHz value.

.. list-table::
   :header-rows: 1

   * - point, condition
     - input (dB)
     - core at 2.8 GHz (dB)
     - core at 0.8 GHz (dB)
     - stage (dB)
     - S21 at 2.8 GHz (dB)
     - core alone (dBm)
     - whole (dBm)
   * - lna_ssf_first_best, ss_hot
     - -3.30
     - 15.90
     - 20.91
     - -5.43
     - 13.20
     - -11.65
     - -14.15
   * - lna_ssf_first_best, slow-cold
     - -3.73
     - 16.62
     - 21.18
     - -4.46
     - 14.45
     - -12.95
     - -14.65
   * - lna_ssf_held_best, ss_hot
     - -3.25
     - 15.42
     - 20.65
     - -4.67
     - 13.52
     - -9.29
     - -11.60
   * - lna_ssf_held_best, slow-cold
     - -4.00
     - 17.00
     - 21.75
     - -3.88
     - 15.14
     - -8.96
     - -11.72
   * - lna_pushpull_held_best, ss_hot
     - -4.26
     - 16.86
     - 21.92
     - -5.93
     - 12.68
     - -12.33
     - -12.96
   * - lna_pushpull_held_best, slow-cold
     - -5.13
     - 18.52
     - 23.23
     - -5.06
     - 14.35
     - -12.51
     - -15.72
   * - lna_ssf_held_wide_best, ss_hot
     - -3.25
     - 15.89
     - 21.59
     - -4.88
     - 13.78
     - -10.41
     - -12.41
   * - lna_ssf_held_wide_best, slow-cold
     - -4.01
     - 17.54
     - 22.92
     - -4.07
     - 15.48
     - -10.00
     - -12.65

The super source follower costs 2.0 to 2.5 dB of IIP3 after the core and 4.7 to
5.4 dB of gain. The complementary followers cost 0.6 dB of IIP3 at ss_hot but
5.9 dB of gain, and at slow-cold, where the stage's current is least, 3.2 dB.

6.9 Ranking
-----------

The attempts and the candidates are ranked below by IIP3 at ss_hot, with the S21
that the point reaches there and its gap to 13 dB (the row with its 1 dB
margin), and the gap of IIP3 to -7 dBm (the row with its 1 dB margin). A point
that does not reach 13 dB is ranked after those that do.

.. list-table::
   :header-rows: 1

   * - rank
     - point
     - IIP3 at ss_hot (dBm)
     - S21 at ss_hot (dB)
     - short of -7 dBm (dB)
     - other misses
   * - 1
     - lna_ssf_held_best (attempt 2)
     - -11.60
     - 13.52
     - 4.60
     - idd_mc (5.07 mA), S21 12.44 dB at fast-hot 1.08 V, headroom 47 mV
   * - 2
     - lna_ssf_held_wide_best (attempt 4)
     - -12.41
     - 13.78
     - 5.41
     - headroom 60 mV
   * - 3
     - lna_ssf_first_best (attempt 1)
     - -14.15
     - 13.20
     - 7.15
     - headroom 169 mV (not a constraint of that search)
   * - 4
     - lna_pushpull (candidate)
     - -9.61
     - 10.63
     - 2.61
     - S21 2.37 dB short, oscillates with ff devices and wcs passives
   * - 5
     - lna_ssf_tracking (candidate)
     - -11.11
     - 10.66
     - 4.11
     - S21 2.34 dB short
   * - 6
     - lna_ssf (first schematic)
     - -11.59
     - 12.31
     - 4.59
     - S21 0.69 dB short, IDD 5.30 mA at fast-hot 1.32 V, NF_mfb 3.68 dB
   * - 7
     - lna_pushpull_held_best (attempt 3)
     - -12.96
     - 12.68
     - 5.96
     - S21 0.32 dB short, IDD 5.74 mA at fast-hot 1.32 V, mu 0.994
   * - 8
     - lna_classa (candidate)
     - -13.92
     - 8.74
     - 6.92
     - S21 4.26 dB short

6.10 Why the row is out of reach
--------------------------------

S21 of 13 dB at ss_hot needs about 15 dB of core gain at 2.8 GHz, because the
input network gives -3.25 dB and the follower -4.7 to -4.9 dB there. Over the
points searched, the core's own IIP3 at ss_hot falls as that gain rises: -8.46
dBm at 14.34 dB (lna_ssf), -9.29 dBm at 15.42 dB, -10.41 dBm at 15.89 dB, -11.65
dBm at 15.90 dB on the first core and -12.33 dBm at 16.86 dB. At the gain that
S21 needs, the best core reads about -9 dBm, 1 dB short of the row and 2 dB short
of -7 dBm before any output stage adds its own IM3. The super source follower
adds 2.0 to 2.5 dB, and the complementary followers, which add least, lose 1 dB
more gain, which the core must then give. NF_mfb with its margin and IDD held to
4.7 mA at fast-hot 1.32 V fix how much gm the core gets for its current (attempt
1 met them in only 3 of 180 trials), and holding the core to IREF gave ss_hot
about 0.6 mA more than the self-biased core, worth 2.5 dB of IIP3 at equal S21,
which is not enough. The core gain at 0.8 GHz sits 5 to 6 dB above its value at
2.8 GHz on every point, so the 0.90/1.00 GHz pair sees the most gain, and no
search flattened it with NF_mfb held. With four recorded attempts short by 4.6
dB or more, the iip3 row stays open with its best figure.

6.11 Earlier trials by hand
--------------------------

Before the searches, the tracking core and the output stages were tried by hand
in scratch copies of the project. Their figures at ss_hot are listed below.

.. list-table::
   :header-rows: 1

   * - attempt
     - result
   * - series mirrors of two devices for four times the area
     - the lower device is in triode by construction; dropped
   * - a 0.33 um PMOS reference against xmp at 0.165 um
     - core current 1.04 mA at slow-cold; dropped
   * - follower 300 um, sink 300 um from a four-times IREF diode, RG 1.6 kohm
     - S21 9.0 dB
   * - follower at 2.17 mA, 120 um
     - S21 12.02 dB, IDD 5.27 mA at fast-hot 1.32 V
   * - RF of 721, 800 and 860 ohm
     - S21 11.66, 11.80 and 11.87 dB; S11 -12.16, -11.80 and -11.48 dB
   * - sink and references at L 0.5 um
     - S21 0.5 dB lower
   * - class-A follower of 100, 150 and 200 um
     - IIP3 -14.28, -13.93 and -13.86 dBm
   * - complementary followers without cross-coupling
     - S21 8.75 to 11.00 dB over the corners, S11 -9.77 dB
   * - cross-coupled with 150, 300 and 500 ohm drain resistors
     - S21 12.24, 9.37 and 7.36 dB at best, mu 1.20, 0.85 and 0.95
   * - cross-coupled, 60/70 um with 200 ohm and 5 pF
     - S21 11.00 dB, but mu 0.72 at ff_cold and an oscillation in the two-tone run

7 Choice
========

The chosen block is lna_ssf_held_damped: the held core, whose branches are
mirrored from IREF through a replica of xm1, with the super source follower and
its resistor-fed replica, at the best point of attempt 4 (lna_ssf_held_wide_best)
with two changes made after the review of that point. The DC block xcf of the
feedback is 20 pF in place of 4 pF and xrbp 6.52 kohm in place of 32.6 kohm, so
that the corner of xrf and xcf lies under the crossing of the PMOS gate loop.
Without them the input resistance was negative near 10 to 15 MHz and an
inductive source made the block oscillate (Design review, finding 36). The key
block.lna of the spec names it, and its sizes, La of 2.73 nH and IREF of 200 uA
are its [[cell]] in specs/uwb_rx.toml. It is chosen for the following reasons.

- Its search point is the only one that meets every margin of the sizing at
  the four conditions of the search: S21 13.78 dB, S11 -13.91 dB, NF_mfb 3.32
  dB at ss_hot, and IDD at most 4.68 mA at every corner and crossing. The
  damped block keeps them (Section 8).
- Its current moves by 1.11 times over the five corners and the three
  crossings, against 1.26 times for lna_ssf, and it meets the idd row at
  fast-hot 1.32 V, which lna_ssf misses (5.30 mA). Its 30 samples stay under
  4.65 mA.
- Of the points that reach S21 of 13 dB at ss_hot and meet every locked row
  under mismatch, it has the highest IIP3 there. Attempt 2's point reads -11.60
  dBm but breaks idd_mc (5.07 mA).

It gives up IIP3 against lna_ssf at the other corners (-9.85 against -7.91 dBm
at tt), because it spends its current on S21 and NF_mfb margins that lna_ssf
does not have. Its misses are IIP3 at every corner, the saturation of xm2 on the
-35 dBm peak at ss_hot and slow-cold, the sink's 0.1 V at ss_hot and slow-cold,
the replica cascode xm2d at fast-hot, and the stretch rows p1db (-19.16 dBm) and
s22 (-5.61 dB). The review also read S21 of 11.81 dB at ss_hot with the plan's
extraction deltas added by hand (finding 35), which must be closed before the
layout.

8 Chosen block
==============

Every row of the specification table was measured on the schematic of the
chosen block by ``signoff run signoff/lna.toml`` at 77475ab (SIGNOFF OPEN, the
block has no layout). The figures at each corner are listed below, with the
worst value over the band.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
   * - s21 (dB)
     - at least 12
     - 14.40
     - 13.84
     - 14.72
     - 14.43
     - 14.48
   * - s11 (dB)
     - at most -10
     - -16.07
     - -14.08
     - -17.50
     - -16.44
     - -15.78
   * - nf_mfb (dB)
     - at most 4
     - 2.84
     - 3.34
     - 2.28
     - 2.82
     - 2.83
   * - iip3 (dBm)
     - at least -8
     - -9.85
     - -12.43
     - -8.88
     - -10.21
     - -9.68
   * - ip3_slope
     - 2.8 to 3.2
     - 3.00 to 3.06
     - 3.04 to 3.11
     - 3.00 to 3.05
     - 3.00 to 3.05
     - 3.01 to 3.06
   * - idd (mA)
     - at most 5
     - 4.43
     - 4.27
     - 4.56
     - 4.38
     - 4.47
   * - stability, mu
     - at least 1
     - 1.84
     - 1.98
     - 1.72
     - 1.85
     - 1.82
   * - p1db (dBm), stretch
     - at least -18
     - -19.16
     -
     -
     -
     -
   * - nf_spot (dB), stretch
     - at most 4.5
     - 2.95
     - 3.49
     - 2.36
     - 2.94
     - 2.95
   * - s22 (dB), stretch
     - at most -10
     - -6.40
     - -7.32
     - -5.61
     - -6.43
     - -6.26
   * - s12 (dB), stretch
     - at most -30
     - -36.23
     - -35.71
     - -36.81
     - -36.33
     - -36.19
   * - gd_ripple (ps), stretch
     - at most 50
     - 31.98
     - 35.68
     - 28.53
     - 31.78
     - 32.17

Over the 30 mismatch samples at tt, S21 (row s21_mc) reads 14.12 to 14.65 dB and
IDD (row idd_mc) 4.19 to 4.64 mA. The figures at every corner and crossing from
``make study CANDIDATE=lna_ssf_held_damped JOBS=4`` at the sizes of 77475ab are
listed below, in the form of Section 6.7.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
     - slow-cold
     - fast-hot 1.08 V
     - fast-hot 1.32 V
   * - S21 min (dB)
     - 14.40
     - 13.84
     - 14.72
     - 14.43
     - 14.48
     - 15.54
     - 12.73
     - 13.17
   * - S11 max (dB)
     - -16.07
     - -14.08
     - -17.50
     - -16.44
     - -15.78
     - -16.64
     - -15.92
     - -16.25
   * - NF_mfb (dB)
     - 2.84
     - 3.34
     - 2.28
     - 2.82
     - 2.83
     - 2.14
     - 3.59
     - 3.53
   * - IIP3 (dBm)
     - -9.85
     - -12.43
     - -8.88
     - -10.21
     - -9.68
     - -12.66
     - -10.64
     - -9.98
   * - core alone (dBm)
     - -6.86
     - -10.26
     - -5.94
     - -7.34
     - -6.54
     - -9.87
     - -8.79
     - -8.57
   * - IDD (mA)
     - 4.43
     - 4.27
     - 4.56
     - 4.38
     - 4.47
     - 4.21
     - 4.49
     - 4.68
   * - mu min
     - 1.84
     - 1.98
     - 1.72
     - 1.85
     - 1.82
     - 1.70
     - 2.04
     - 1.97
   * - least margin (V)
     - 0.036
     - -0.060
     - 0.046
     - 0.044
     - 0.029
     - -0.053
     - -0.004
     - -0.029
   * - sink margin (V)
     - 0.186
     - 0.070
     - 0.307
     - 0.171
     - 0.203
     - 0.040
     - 0.162
     - 0.336

SLOPES 3.00 3.18; MC idd 4.1946..4.6449(sigma 0.132) s21 14.124..14.654(sigma 0.149)

Its IM3 slopes lie within 3.00 to 3.18 at every condition. After a 10 ns ramp
its current first reaches 90 % of the operating point at 6.3 to 8.4 ns, then
falls back while the off-chip input DC block charges through xrg, so it does not
stay within 10 % of the operating point until several hundred nanoseconds later.
After a 10 ns or a 1 us ramp it settles to the operating point at every corner
and crossing. After the 10 mV step of the bench it settles within 1 % in 121 to
214 ns, slower than the 50 to 113 ns of the point before damping, because of the
larger xcf.

The lowband bench (``signoff sim signoff/study.toml lowband --schematic
--samples 0``, part of ``make study``) sweeps S-parameters from 0.1 to 100 MHz.
On the chosen block it reads the greatest |S11| as 0.9993 to 0.9994 and the
least mu as 1.000 at the five corners and the three crossings. The point before
damping read 1.050 to 1.068 and mu -1.11 to -1.20, and lna_ssf 0.99996 to
0.99998 and 1.000. Rerunning the review's decks with an inductive source (1,
3.3 and 10 uH with 5 ohm ahead of the 100 pF block, at tt, ff_cold and ss with
bcs passives at 85 C, outside the project) on the chosen block, the kick decays
to under 0.2 uV peak to peak at OUT by 6 us, where the point before damping
held 0.5 to 0.74 V.
