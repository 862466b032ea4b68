=========================
Core block and its benches
=========================

1 Block
=======

The benches were built and shown on the first schematic, lna_ssf, described
below, and every figure in this datasheet is that block's. The block lna is now
lna_ssf_held_damped, chosen in the Topology study (Section 7), whose figures
at every corner are in that study's Section 8. The first schematic is the
current-reuse core with a super source follower, the starting point of the plan. Its input device xm1 and the PMOS xmp share one
current, so gm1 + gmp comes for one branch. The cascode xm2 sits between them,
and the core output x is fed back to the input through xrf, with xrg from the
input to VSS, so that x sits near 1.34 VGS1. The follower xm3 is AC-coupled from
x and biased from the replica xmpr, xm3r and xrr. Its drain load xrd drives the
gate of the sink xm4 through a second coupling, which closes the super source
follower's loop. A mirror from IREF biases the PMOS, the cascode gate and the
replica. The schematic is written by ``copse build`` from specs/uwb_rx.toml,
which holds every size. It contains only sg13_lv_nmos, sg13_lv_pmos, rppd and
cap_cmim. The netlister sizes each rppd from its resistance and width, and each
cap_cmim as a square unit from its capacitance, with the kit's typical sheet
values.

The block has the following ports.

.. list-table::
   :header-rows: 1

   * - port
     - use
   * - RFIN
     - RF input, DC-blocked off-chip, biased by the feedback divider
   * - OUT
     - follower output into 50 ohm, DC-blocked off-chip
   * - IREF
     - 100 uA reference current into the mirror diode xmn0 (the block lna
       carries its own IREF of 200 uA, which its benches use)
   * - VDD
     - 1.2 V supply
   * - VSS
     - ground and substrate

Two lengths of the plan, 0.1625 and 0.1639 um, lie off the 5 nm grid and are
drawn at 0.165 um. At tt the block draws 4.61 mA, IREF included. RFIN sits at
0.50 V, x at 0.67 V and OUT at 0.36 V. The plan's follower level of 0.48 V is
not reached, because the replica source xmpr gives 18.5 uA instead of 25 uA and
has no headroom (Section 5).

2 Benches
=========

Each bench is a plain ngspice deck under benches/ that instantiates lna and
takes the off-chip values from build/benches/offchip.spice, which ``copse
build`` writes from the [offchip] table of the spec. The decks write their data
into the run folder, and benches/post.py turns it into figures through
copse.measure.

.. list-table::
   :header-rows: 1

   * - bench
     - analysis
     - figures
   * - op
     - .op
     - idd_ma, and the voltages of RFIN, OUT and IREF
   * - sp
     - .sp from 0.8 to 2.8 GHz in 10 MHz steps, and 0.1 to 10 GHz at 50 points a
       decade
     - s21_min_db, s11_max_db, s22_max_db, s12_max_db, gd_ripple_ps, mu_min
   * - noise
     - .sp with noise from 0.8 to 2.8 GHz in 10 MHz steps
     - nf_mfb_db, nf_spot_max_db
   * - ip3
     - .tran, pairs 0.90/1.00, 1.80/1.90 and 2.60/2.70 GHz, each pair alone, at
       -40 and -35 dBm available per tone (the parameter loud, 3 in sign-off,
       is the number of pairs from the lowest that also run at -35 dBm)
     - iip3_min_dbm, and ip3_slope of each IM3 product
   * - p1db
     - .tran, one tone at 1.8 GHz at -30, -24, -21, -18, -15 and -12 dBm, typical
       corner only
     - p1db_in_dbm

The off-chip network of the first schematic's benches is listed below. The
block lna carries its own La of 2.72752 nH (1.03 ohm in series, the same Q) and
IREF of 200 uA, which its benches use. VDD and VSS are ideal rails in every
bench. No bond, package or supply inductance is modelled, and the block has no
on-chip decoupling between VDD and VSS.

.. list-table::
   :header-rows: 1

   * - element
     - value
   * - La, in series with its loss
     - 3.08 nH and 1.16 ohm (Q = 30 at 1.8 GHz)
   * - DC blocks at the input and the output
     - 100 pF
   * - pad capacitance at RFIN and at OUT
     - 100 fF
   * - ports
     - 50 ohm
   * - IREF, drawn from the bench's supply
     - 100 uA

The spot noise figure of .sp refers the source to the circuit temperature. The
post code converts each spot value with F290 = 1 + (F_T - 1) T / 290 K before
the pulse weighting. IIP3 is Pin + (P_fund - P_IM3) / 2 at -40 dBm, with the
lower product taken against f1 and the upper against f2, and the worse of the
two counts. The output is resampled onto 4000 uniform points by a cubic spline
before the FFT. P1dB is the input at which the gain falls 1 dB under its value
at -30 dBm, by linear interpolation between levels.

3 Two-tone settle and step
==========================

The bias nodes behind the 2 pF couplings (20 kohm, 40 ns) move after the tones
start, so the settle before the 10 ns record was measured on the block. The runs
below are ``signoff sim signoff/lna.toml ip3 --corner ss_hot --schematic
--at settle=20n,40n,80n`` and ``--at tmax=1p,2p,4p`` (settle 40 ns), at
2878f23. The worst pair is 0.90/1.00 GHz at every setting.

.. list-table::
   :header-rows: 1

   * - settle
     - step
     - IIP3 of the worst pair (dBm)
     - IM3 slopes of the worst pair
   * - 5 ns
     - 4 ps
     - -13.90 (worst of the three pairs)
     - 2.43 to 3.26 over all pairs
   * - 10 ns
     - 4 ps
     - -12.66 (worst of the three pairs)
     - 2.79 to 3.10 over all pairs
   * - 20 ns
     - 4 ps
     - -11.72
     - 3.063 and 3.073
   * - 40 ns
     - 4 ps
     - -11.59
     - 3.096 and 3.089
   * - 80 ns
     - 4 ps
     - -11.63
     - 3.086 and 3.085
   * - 40 ns
     - 2 ps
     - -11.61
     - 3.093 and 3.088
   * - 40 ns
     - 1 ps
     - -11.61
     - 3.093 and 3.088

20 ns and 40 ns differ by 0.12 dB, so 20 ns is not used. 40 ns agrees with
80 ns within 0.04 dB, and a 4 ps step agrees with 2 ps within 0.02 dB, so the
bench uses a 40 ns settle and a 4 ps step, 12,500 points a run. The p1db bench
keeps a 10 ns settle. At tt it reads -18.35, -18.33 and -18.29 dBm with 10, 20
and 40 ns.

4 Results on the schematic
==========================

The figures below come from ``taskset -c 0,1 signoff run signoff/lna.toml`` at
2878f23, on the schematic, because the block has no layout yet. Limits are those
of the specification table. Each row is the worst over the band at that corner.

.. list-table::
   :header-rows: 1

   * - row
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
   * - s21 (dB)
     - 13.46
     - 12.31
     - 14.17
     - 13.43
     - 13.57
   * - s11 (dB)
     - -14.72
     - -13.35
     - -11.41
     - -14.99
     - -14.46
   * - nf_mfb (dB)
     - 2.95
     - 3.68
     - 2.25
     - 2.95
     - 2.92
   * - iip3 (dBm)
     - -7.91
     - -11.59
     - -6.09
     - -8.08
     - -7.99
   * - ip3_slope
     - 3.05 to 3.12
     - 3.03 to 3.10
     - 3.03 to 3.13
     - 3.05 to 3.12
     - 3.05 to 3.13
   * - idd (mA)
     - 4.61
     - 4.21
     - 4.98
     - 4.56
     - 4.67
   * - stability (mu)
     - 1.70
     - 1.85
     - 1.59
     - 1.70
     - 1.68
   * - nf_spot, stretch (dB)
     - 3.10
     - 3.89
     - 2.35
     - 3.11
     - 3.07
   * - s22, stretch (dB)
     - -5.45
     - -6.47
     - -4.67
     - -5.49
     - -5.35
   * - s12, stretch (dB)
     - -36.7
     - -35.4
     - -38.2
     - -36.7
     - -36.7
   * - gd_ripple, stretch (ps)
     - 31.0
     - 32.8
     - 28.4
     - 30.9
     - 31.1

The 30 mismatch samples at tt give S21 from 13.12 to 13.74 dB and IDD from 4.27
to 4.96 mA. P1dB at tt is -18.35 dBm. Every binding row but iip3 is met on the
schematic at every corner. IIP3 misses its -8 dBm at ss_hot by 3.6 dB and at sf
by 0.08 dB. Among the stretch rows, s22 and p1db are missed. None of these
figures holds any margin for extraction and mismatch, and IDD at ff_cold sits
0.02 mA under its limit, so the point is a start for the topology study and not
a sized block.

5 Saturation margins
====================

The sign-off op bench probes no device, so saturation margins come from
benches/margins.sp, run only on the schematic by ``signoff sim
signoff/study.toml margins --schematic``. It reads VDS and VDSAT of every
device at the operating point and along the two-tone record of the worst pair at
-35 dBm per tone, and benches/margins.py prints the least VDS - VDSAT on the
peak. A device must stay above 0 V, and the sink xm4 above 0.1 V. The table
below gives the margin on the peak (V) of the devices that fall short somewhere,
from the run at 2878f23.

.. list-table::
   :header-rows: 1

   * - device
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
   * - xmpr, replica source
     - -0.042
     - -0.124
     - 0.080
     - -0.060
     - -0.023
   * - xmp1, cascode-gate source
     - 0.076
     - -0.036
     - 0.209
     - 0.053
     - 0.098
   * - xm4, sink (limit 0.1)
     - 0.049
     - -0.037
     - 0.110
     - 0.045
     - 0.054
   * - xm2, cascode
     - 0.072
     - 0.126
     - 0.047
     - 0.113
     - 0.031

The two-tone peak at -35 dBm per tone is 125 to 130 mV at x and 74 to 85 mV at
OUT. xmpr is in triode already at DC at tt and sf. The Topology study replaced
this block, and the saturation misses of the chosen block are listed there
(Section 7) and in signoff/pending.
The crossings outside the locked corners are run in the Topology study.

6 Hand checks and second routes
===============================

Each figure that signoff does not re-simulate is held to a hand value or a
second simulation. The stand-ins are small lna subcircuits in tests/cases/ run
through the real decks with the off-chip network made negligible. The checks
are listed below.

.. list-table::
   :header-rows: 1

   * - figure
     - check
     - read
     - test
   * - nf_mfb, nf_spot
     - 6 dB pad at 85 C and -40 C, 6.70 and 5.31 dB within 0.02 dB
     - 6.704 and 5.311 dB
     - test_pad_through_the_noise_bench
   * - nf_mfb
     - .noise route with the source at 290 K, within 0.2 dB, at tt
     - pad 6.112 and 6.112 dB, block 2.835 and 2.835 dB (lna_ssf_held_damped; 2.946 dB on lna_ssf)
     - test_noise_routes_agree_on_the_pad, test_noise_routes_agree_on_the_block
   * - s21, s12, mu
     - 6 dB pad, S21 = S12 = -6.0 dB, mu = 10^0.6
     - -6.000 dB, mu 3.98
     - test_sp_bench_on_the_pad
   * - gd_ripple
     - one RC section of 100 ps, RC / (1 + (w RC)^2) at the band edges
     - within 1 %
     - test_sp_bench_group_delay_of_an_rc_section
   * - iip3, ip3_slope
     - cubic a1 = 10, a3 = -2000, sqrt(4 a1 / (3 a3)), slope 3
     - -11.78 against -11.76 dBm, slope 3.000
     - test_ip3_bench_on_the_cubic
   * - p1db
     - the same cubic, 1 dB under the gain at -30 dBm
     - within 0.1 dB
     - test_p1db_bench_on_the_cubic
   * - the search's two-tone proxy
     - the same cubic with loud = 1, four records
     - within 0.2 dB, slopes 3.0
     - test_two_tone_proxy_on_the_cubic
   * - saturation margins
     - VDS of the device against its node voltages, within 1 mV
     - xmp, xm2, xm4
     - tests/test_margins.py

The reducers name their sense once: S21 and mu take the least value over their
band, and S11, S22, S12 and NF the greatest. The planted fault that makes the
greatest the least (tests/faults/reducer_min_max.patch) is caught by
tests/test_reduce.py, and the fault that halves the fingers of xm1
(tests/faults/fingers_halved.patch) drops S21 to 11.35 dB at ss_hot on the
schematic.
