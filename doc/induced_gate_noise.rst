=========================
Induced gate noise study
=========================

1 Result
========

PSP 103.6 in ngspice-45, with swign = 1 in the SG13G2 card, models induced gate
noise and its correlation with the drain noise. sg13_lv_nmos at L = 0.13 um shows
it at all five corners and at every bias tried (VGS = 0.5, 0.6 and 0.7 V).
delta lies between 0.57 and 1.19 and abs(c) between 0.39 and 0.51 (Section 4).
delta stays under the long-channel value of "Low-Noise Amplifier Design for
Ultrawideband Radio", Section II-B (4/3), while abs(c) lies at or above its
0.394. Both lie far under the measured values of its Section IV-A (delta 4.0,
c = j0.98). ``copse extract`` therefore writes the model's own gamma, delta and
abs(c) into the tables, and the stated sets stay selectable with ``--noise-set
long-channel`` or ``--noise-set measured`` (``--whole-set`` takes gamma from the
set too).

Every figure comes from
``copse extract --device sg13_lv_nmos --L 0.13u --corners cornerMOSlv --jobs 2``
(``make extract``) at commit ed97dba, and from the report it wrote
(build/extract/sg13_lv_nmos_report.txt) and its two-port tables
(build/extract/sg13_lv_nmos_CORNER_twoport.csv).

2 Method
========

2.1 Zero-resistance copy
------------------------

The decision is made on a copy of the card whose series resistances are set to
zero by altermod, one parameter a line: rint, rvpoly, rshg, rgo, rsh, rshd,
rbulko, rwello, rjunso and rjundo. The operating point of the copy reads rg = 0,
and the run stops if it does not. rsw1 stays, because PSP folds it into the
drift current, where it has neither a node nor a noise source of its own. The
card as the kit ships it has rg = 10.0 ohm for 2 x 5 um at every corner.

A device of 2 x 5 um at VDS of half the supply is biased through bias tees and
run with .sp and donoise = 1 from 1 to 20 GHz in steps of 1 GHz. NFmin and Rn,
which ngspice refers to the circuit temperature, are referred to 290 K with
F290 = 1 + (F_T - 1) T / 290 K and Rn290 = Rn T / 290 K, and Yopt follows from
Sopt with Z0 = 50 ohm.

2.2 Decision
------------

The uncorrelated input noise current of the two-port is

    Gu = Rn (Gopt^2 - Gcor^2),   Gcor = (Fmin - 1) / (2 Rn) - Gopt

and it is normalised to the drain noise referred to the gate,
Rd = S_id / (4 k T0 gm^2), and to the intrinsic cgs of the operating point:

    eta = (Gu - Gu,series) / (Rd (w cgs)^2)

For a device with induced gate noise and no series resistance, eta is
Gamma / (w Cgs)^2 of eq. (23), (gm/gd0)^2 delta (1 - abs(c)^2) / (5 gamma), which
is 0.338 for the long-channel set at gm = gd0. Induced gate noise is present when
eta exceeds 0.01 at every frequency and absent when it exceeds it at none. A
case in between is undecided, and the run fails.

A series gate resistance Rg alone also gives an uncorrelated input current,
Gu,series = (w Cgg)^2 (Rn - Rg) Rg / Rn, which grows as f^2 just as induced gate
noise does, while Rn stays flat and Gopt and NFmin - 1 rise as f in both cases.
The four parameters alone therefore cannot decide. The long-channel device of
the tests below (delta 4/3, no Rg) is matched within 2 % from 1 to 20 GHz by a
device with Rg = 2.96 ohm, Cgs = 98.3 fF and no induced gate noise
(test_long_channel_device_has_a_resistive_twin). The decision is therefore given
Rd and cgs from the operating point and the series gate resistance of the device
that was simulated, and it takes the known resistance off. In ``copse extract``
that resistance is zero, read from the copy's operating point.

The decision is tested on devices written in closed form, with Cgs = 100 fF,
gm = 50 mS and gamma gd0 = 60 mS, in the cases below. The first and the third
are fed with frequencies both rising and falling.

.. list-table::
   :header-rows: 1

   * - case
     - decision
     - test
   * - delta = 0, Rg = 5 ohm, Rg given
     - absent, abs(eta) under 0.001
     - test_resistive_gate_reports_absent
   * - delta = 0, Rg = 5 ohm, Rg left out
     - present (the failure of the plan's first criterion)
     - test_resistive_gate_undeclared_reads_as_induced
   * - delta = 4/3, c = j0.394, Rg = 0
     - present, eta = 0.1044 at gm/gd0 = 0.556
     - test_long_channel_set_reports_present
   * - eta 1 % over and under the threshold, and crossing it
     - present, absent, undecided
     - test_just_over_threshold_is_present and the two after it

3 Two-port noise against frequency
==================================

The table below compares the kit card with the zero-resistance copy at tt and
VGS = 0.6 V, both referred to 290 K.

.. list-table::
   :header-rows: 1

   * - f (GHz)
     - NFmin - 1, card
     - NFmin - 1, copy
     - Gopt, card (mS)
     - Gopt, copy (mS)
     - eta, copy
   * - 1
     - 0.01195
     - 0.00633
     - 0.0170
     - 0.0093
     - 0.1901
   * - 6
     - 0.0711
     - 0.0363
     - 0.1027
     - 0.0564
     - 0.1891
   * - 11
     - 0.1294
     - 0.0639
     - 0.1903
     - 0.1047
     - 0.1890
   * - 15
     - 0.1748
     - 0.0840
     - 0.2627
     - 0.1448
     - 0.1889
   * - 20
     - 0.229
     - 0.1068
     - 0.3571
     - 0.1976
     - 0.1887

Both NFmin - 1 and Gopt rise in proportion to frequency for the card and for the
copy, as the plan expected. The 10 ohm gate resistance of the card about doubles
NFmin - 1 and raises Gopt by 80 %, so most of what the card shows at these
frequencies is its gate resistance. eta of the copy stays within 1 % over the
band.

4 Coefficients per corner and bias
==================================

The coefficients below are read from the PSP operating point at VDS of half
the supply. The last two columns compare eta from the two-port run of the copy
(its range over 1 to 20 GHz) with eta computed from the coefficients of the
same row, two independent routes to the same quantity.

.. list-table::
   :header-rows: 1

   * - corner
     - VGS (V)
     - gamma
     - delta
     - abs(c)
     - eta, two-port
     - eta, operating point
   * - tt
     - 0.50
     - 0.999
     - 0.661
     - 0.499
     - 0.1448 to 0.1456
     - 0.1452
   * - tt
     - 0.60
     - 0.786
     - 0.980
     - 0.447
     - 0.1887 to 0.1901
     - 0.1890
   * - tt
     - 0.70
     - 0.702
     - 1.160
     - 0.398
     - 0.2113 to 0.2136
     - 0.2114
   * - ss_hot
     - 0.50
     - 1.016
     - 0.607
     - 0.512
     - 0.1409 to 0.1416
     - 0.1413
   * - ss_hot
     - 0.60
     - 0.801
     - 0.931
     - 0.458
     - 0.1737 to 0.1747
     - 0.1740
   * - ss_hot
     - 0.70
     - 0.704
     - 1.157
     - 0.399
     - 0.1959 to 0.1972
     - 0.1961
   * - ff_cold
     - 0.50
     - 0.939
     - 0.765
     - 0.478
     - 0.1638 to 0.1650
     - 0.1643
   * - ff_cold
     - 0.60
     - 0.753
     - 1.063
     - 0.430
     - 0.2164 to 0.2190
     - 0.2166
   * - ff_cold
     - 0.70
     - 0.690
     - 1.192
     - 0.391
     - 0.2359 to 0.2418
     - 0.2359
   * - sf
     - 0.50
     - 1.091
     - 0.571
     - 0.511
     - 0.1388 to 0.1396
     - 0.1393
   * - sf
     - 0.60
     - 0.815
     - 0.929
     - 0.456
     - 0.1819 to 0.1830
     - 0.1822
   * - sf
     - 0.70
     - 0.706
     - 1.155
     - 0.403
     - 0.2112 to 0.2129
     - 0.2114
   * - fs
     - 0.50
     - 0.919
     - 0.758
     - 0.486
     - 0.1565 to 0.1575
     - 0.1568
   * - fs
     - 0.60
     - 0.761
     - 1.030
     - 0.437
     - 0.1972 to 0.1991
     - 0.1973
   * - fs
     - 0.70
     - 0.702
     - 1.166
     - 0.390
     - 0.2115 to 0.2150
     - 0.2116

The two routes agree within 1 % at every row, so the operating-point values
sid, sig and cigid that the tables carry describe the same noise that the
two-port run sees. gamma falls from about 1.0 to 0.7 and delta rises from about
0.6 to 1.2 as the bias moves from 0.5 to 0.7 V, at every corner.

5 The card with its gate resistance
===================================

The same normalisation applied to the kit card shows why the decision is not
made on it. With the card's 10 ohm left out, eta reads 0.50 to 0.96, three to
four times the copy's value, which is the false reading of design review
finding 12. With the 10 ohm taken off through Gu,series and the whole gate
capacitance, eta reads from -0.033 (ff_cold, 0.7 V) to 0.24, against 0.14 to
0.24 for the copy, so the lumped form of Gu,series does not describe the
distributed gate of the card well enough to correct it. At ff_cold and 0.7 V that
correction would have reported the noise absent.
