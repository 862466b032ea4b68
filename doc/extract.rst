==================
Device extraction
==================

1 Method
========

``copse extract`` characterises the input device sg13_lv_nmos at every corner of
the specification table. One device of 2 fingers of 5 um at L = 0.13 um is swept
in VGS at a fixed VDS of half the corner's supply, and a second sweep at VDS = 0
gives gd0. Every current, conductance, capacitance and noise PSD is written per
um of width to build/extract/sg13_lv_nmos_CORNER.csv. The PSP operating point
gives the intrinsic cgs apart from the overlap parts cgsol and cgdol and from
cgb.

The effective input capacitance is taken from a cascode pair whose input device
equals the swept one and whose cascode has one finger of 5 um. A DC servo on the
cascode gate holds the input device at the same VDS, so

    Cin = cgs + cgsol + cgb + cgdol (1 + gm1 / gm2)

with gm2 the sum of gm and gmb of the cascode, whose bulk sits on the
substrate. The noise coefficients follow from the operating point as
gamma = S_id / (4 k T gd0) and delta = 5 gd0 S_ig / (4 k T (w cgs)^2), and abs(c) is
the PSP value cigid. Their use in the bound is set by the induced gate noise
study.

Every figure below comes from one run of
``copse extract --device sg13_lv_nmos --L 0.13u --corners cornerMOSlv --jobs 2``
(``make extract``) at commit ed97dba. The whole run, fifteen ngspice runs two at
a time, took 1.6 s on this machine.

2 Tables at three bias points
=============================

The table below gives the extracted values at VGS = 0.5, 0.6 and 0.7 V, per um
of width. fT is gm over 2 pi times the whole gate capacitance, cgg + cgsol +
cgdol. gamma, delta and abs(c) at the same points are listed in the induced gate
noise study.

.. list-table::
   :header-rows: 1

   * - corner
     - VGS (V)
     - ID (uA)
     - gm (uS)
     - gds (uS)
     - gd0 (uS)
     - cgs (fF)
     - cgsol (fF)
     - cgdol (fF)
     - cgb (fF)
     - Cin (fF)
     - fT (GHz)
     - rho
   * - tt
     - 0.50
     - 8.14
     - 111.8
     - 6.6
     - 92.5
     - 0.236
     - 0.529
     - 0.499
     - 0.046
     - 1.897
     - 13.6
     - 0.038
   * - tt
     - 0.60
     - 25.73
     - 248.6
     - 13.3
     - 255.4
     - 0.343
     - 0.532
     - 0.505
     - 0.034
     - 2.029
     - 27.9
     - 0.114
   * - tt
     - 0.70
     - 58.86
     - 415.4
     - 22.5
     - 476.4
     - 0.406
     - 0.535
     - 0.511
     - 0.027
     - 2.144
     - 44.5
     - 0.190
   * - ss_hot
     - 0.50
     - 5.63
     - 82.3
     - 5.5
     - 65.0
     - 0.187
     - 0.508
     - 0.485
     - 0.048
     - 1.797
     - 10.7
     - 0.035
   * - ss_hot
     - 0.60
     - 18.90
     - 190.1
     - 11.6
     - 195.3
     - 0.307
     - 0.512
     - 0.490
     - 0.034
     - 1.940
     - 22.5
     - 0.106
   * - ss_hot
     - 0.70
     - 44.40
     - 320.1
     - 19.6
     - 380.0
     - 0.381
     - 0.514
     - 0.495
     - 0.026
     - 2.069
     - 35.8
     - 0.178
   * - ff_cold
     - 0.50
     - 10.57
     - 144.0
     - 6.8
     - 125.9
     - 0.303
     - 0.552
     - 0.514
     - 0.041
     - 2.022
     - 16.2
     - 0.041
   * - ff_cold
     - 0.60
     - 32.97
     - 313.3
     - 13.8
     - 322.8
     - 0.390
     - 0.555
     - 0.522
     - 0.032
     - 2.142
     - 33.2
     - 0.122
   * - ff_cold
     - 0.70
     - 74.43
     - 518.7
     - 23.9
     - 577.9
     - 0.439
     - 0.558
     - 0.529
     - 0.027
     - 2.241
     - 52.9
     - 0.203
   * - sf
     - 0.50
     - 5.31
     - 84.1
     - 4.9
     - 62.7
     - 0.198
     - 0.520
     - 0.492
     - 0.048
     - 1.841
     - 10.6
     - 0.022
   * - sf
     - 0.60
     - 19.42
     - 207.5
     - 11.0
     - 206.5
     - 0.323
     - 0.524
     - 0.498
     - 0.034
     - 1.983
     - 23.9
     - 0.106
   * - sf
     - 0.70
     - 48.01
     - 366.6
     - 19.1
     - 417.5
     - 0.394
     - 0.526
     - 0.503
     - 0.027
     - 2.105
     - 40.1
     - 0.190
   * - fs
     - 0.50
     - 11.73
     - 145.2
     - 8.3
     - 130.2
     - 0.274
     - 0.537
     - 0.506
     - 0.043
     - 1.957
     - 17.0
     - 0.057
   * - fs
     - 0.60
     - 33.48
     - 296.8
     - 15.8
     - 312.7
     - 0.365
     - 0.541
     - 0.513
     - 0.033
     - 2.083
     - 32.5
     - 0.135
   * - fs
     - 0.70
     - 71.81
     - 470.1
     - 26.1
     - 542.2
     - 0.421
     - 0.543
     - 0.518
     - 0.026
     - 2.195
     - 49.3
     - 0.213

The intrinsic cgs is 16 to 18 % of Cin at VGS = 0.6 V. The overlap parts and
the Miller term carry the rest, which is why the bound keeps cgs in its noise
terms and Cin only as gate loading.

3 Model of Section II-A
=======================

The drain current of eq. (1) of "Low-Noise Amplifier Design for Ultrawideband
Radio" is fitted to ID and gm together, from VGS = Vth + 0.2 V up to the corner's
supply, with Vth, L esat and k = vsat Cox free. The printed eq. (5) drops L esat
from its numerator; the fit uses Vdsat = Vod L esat / (Vod + L esat), which makes
eq. (1) continuous. vsat follows from k and the oxide capacitance of the card,
esat is L esat over the drawn length, and rho = (VGS - Vth) / (L esat).

The fitted parameters and residuals are listed below.

.. list-table::
   :header-rows: 1

   * - corner
     - Vth (V)
     - L esat (V)
     - vsat (m/s)
     - mu (m2/Vs)
     - ID residual, rms and max (%)
     - gm residual, rms (%)
     - points
   * - tt
     - 0.4508
     - 1.310
     - 9.62e4
     - 0.0191
     - 1.42, 4.21
     - 4.62
     - 57
   * - ss_hot
     - 0.4515
     - 1.398
     - 8.00e4
     - 0.0149
     - 0.73, 1.65
     - 2.88
     - 43
   * - ff_cold
     - 0.4498
     - 1.233
     - 1.11e5
     - 0.0234
     - 2.59, 9.22
     - 6.95
     - 72
   * - sf
     - 0.4742
     - 1.188
     - 8.78e4
     - 0.0192
     - 1.29, 3.75
     - 4.27
     - 55
   * - fs
     - 0.4266
     - 1.285
     - 9.62e4
     - 0.0195
     - 1.67, 5.14
     - 5.21
     - 60

The model holds in strong inversion only. Below its fitting range it
underestimates the current, as the next table shows, so a bias of the block
near VGS = 0.5 V lies outside the model and rho there is an extrapolation.
The bound reads the extracted values themselves and uses rho only to
interpolate between rows.

.. list-table::
   :header-rows: 1

   * - corner
     - model against sweep at 0.5 V (%)
     - at 0.6 V (%)
     - at 0.7 V (%)
   * - tt
     - -67.5
     - -12.1
     - +0.4
   * - ss_hot
     - -65.7
     - -10.5
     - +0.2
   * - ff_cold
     - -66.8
     - -11.7
     - +1.1
   * - sf
     - -86.3
     - -17.7
     - -0.3
   * - fs
     - -48.9
     - -6.8
     - +1.0

A fit of ID alone, tried while the command was written, gave L esat from 1.7 to
13 V over the five corners, because ID alone leaves L esat and vsat poorly
separated. gm is therefore fitted with the current.

4 Second routes
===============

Each corner's run holds seven checks at VGS = 0.6 V, each against a second
simulation:

- Cin of the operating point, against Im(Yin) / w of the cascode pair from .ac
  at 1 GHz
- fT, against abs(i_d / i_g) times 1 GHz for the lone device in the same .ac run
- S_id, against the drain current noise of a .noise run at 2 GHz with the gate
  AC-grounded
- S_ig scaled from 1 kHz as f^2, against the gate current noise of the same run
- gm, gds and gd0, against central differences of ID over 2 mV of VGS, of VDS,
  and of VDS around 0

The noise routes use the copy of the card whose series resistances are zero,
because the 10 ohm gate resistance of the card adds its own noise at both
terminals. The results are listed below as the operating-point value against
the second route.

.. list-table::
   :header-rows: 1

   * - corner
     - Cin (fF)
     - fT (%)
     - S_id (%)
     - S_ig (%)
     - gm (%)
     - gds (%)
     - gd0 (%)
   * - tt
     - 20.29 against 19.68, +3.1 %
     - -0.01
     - -0.84
     - -0.04
     - +0.16
     - -0.02
     - 0.00
   * - ss_hot
     - 19.40 against 18.72, +3.7 %
     - -0.02
     - -0.70
     - -0.01
     - +0.17
     - -0.02
     - 0.00
   * - ff_cold
     - 21.42 against 20.90, +2.5 %
     - -0.01
     - -0.96
     - -0.14
     - +0.15
     - -0.02
     - 0.00
   * - sf
     - 19.83 against 19.22, +3.2 %
     - -0.02
     - -0.72
     - -0.02
     - +0.18
     - -0.01
     - 0.00
   * - fs
     - 20.83 against 20.21, +3.0 %
     - -0.01
     - -0.98
     - -0.08
     - +0.14
     - -0.02
     - 0.00

The limits are 10 % for Cin, 5 % for fT and S_id (and so gamma), 10 % for S_ig
(and so delta) and 2 % for gm, gds and gd0. Every check passed. With gm2 taken as
the cascode's gm alone, Cin read 5.3 to 6.6 % over the .ac value in an earlier
run of the same decks. The remaining 3 % was not traced further. The formula
leaves out the output conductances and the intrinsic cgd.
