=============
Design review
=============

1 Findings on the plan
======================

The plan of the core block was reviewed before any design work, by working
concrete cases at the worst corners with the kit's PSP models. Each finding below
changed the plan. The last column names the test or run that covers the finding,
or the open item under which that test is still to come.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 28 25

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - At ss, 85 C, 1.08 V the follower's gate on the cascode drain leaves at most
       0.32 V for the RL drop, so S21 stays under 10 dB whatever the sizes.
     - blocker
     - M3's gate is AC-coupled through a cap_cmim and biased from the mirror. The
       V(d2) budget counts every VDS,sat and the swing at the ip3 level.
     - Every candidate's follower gate is AC-coupled from x. The margins bench
       reads every VDS - VDSAT on the -35 dBm peak at ss_hot and slow-cold
       (Topology study, Sections 3.5 and 4).
   * - 2
     - The follower loses 4.8 to 6.4 dB and about 330 fF at the cascode drain caps
       the core gain near 15.7 dB at 2.8 GHz, so S21 is near 9.3 dB.
     - blocker
     - S21 budget at the real currents with the 1 dB margin inside the sum and a
       gain-bandwidth line at 2.8 GHz.
     - The S21 budget of each candidate from the gains bench at ss_hot and the
       three crossings, with the 2.8 GHz line of the core (Topology study,
       Section 3.1). No candidate closes it with the IDD row held at fast-hot
       1.32 V (copse:study:topology).
   * - 3
     - NF_mfb of 3.8 and 4.3 dB at 85 C become 4.36 and 4.90 dB once referred to
       290 K.
     - blocker
     - Every spot value is referred to 290 K before weighting, the NF budget is per
       contributor at ss_hot, and sizing keeps 0.4 dB of margin.
     - The 6 dB pad through the noise bench and its post code, 6.70 dB at 85 C
       and 5.31 dB at -40 C within 0.02 dB (test_pad_through_the_noise_bench).
       The .noise route with the source held at 290 K agrees within 0.2 dB on
       the pad and on the block at tt (test_noise_routes_agree_on_the_pad,
       test_noise_routes_agree_on_the_block). Row nf_mfb is met on the schematic
       at 3.68 dB (ss_hot); the per-contributor budget and the layout stay open
       (lna:spec:nf_mfb, copse:study:topology).
   * - 4
     - At -25 dBm per tone the follower's sink cuts off and the IM3 slope reads 3.5
       to 3.6, and IIP3 has no budget.
     - blocker
     - Two levels (-40 and -35 dBm per tone) inside the 3:1 region, one tone pair a
       run, the binding row ip3_slope, and an IIP3 line per stage.
     - The ip3 bench runs each pair alone at -40 and -35 dBm per tone, and row
       ip3_slope judges each of the six IM3 products (3.03 to 3.13 on the
       schematic). The cubic stand-in reads IIP3 within 0.2 dB of
       sqrt(4 a1 / (3 a3)) and slopes of 3 through the same deck
       (test_ip3_bench_on_the_cubic). Row iip3 is missed on the schematic
       (lna:spec:iip3/schematic), and the per-stage IIP3 lines stay with
       copse:study:topology.
   * - 5
     - La from the fit has no S11 term. Above about 4.5 nH no shunt R and C at the
       gate meets S11 of -10 dB over the band.
     - blocker
     - La is a variable of copse size, bounded by the S11 feasibility check. The
       fit's La is only a starting point.
     - The S11 feasibility of copse fit, which prints the best worst-band S11
       of the fitted La with any shunt R and C and says when it misses the s11
       row (test_best_s11_against_a_grid,
       test_best_s11_against_the_design_review; Series-L shunt-C fit against
       the bound, Section 6). La is a variable of every search of copse size,
       held between 2.2 and 4.5 nH with S11 of -11.5 dB a hard constraint at
       tt, ss_hot, ff_cold and fast-hot 1.32 V (``copse size ssf_first``,
       ``ssf_held``, ``pushpull_held`` and ``ssf_held_wide``; Topology study,
       Section 6), and each candidate carries its own La. Row s11 on the
       layout remains open (lna:spec:s11).
   * - 6
     - For W = 10 um the intrinsic cgs is 3.19 fF but overlaps and Miller bring the
       gate load to about 16.7 fF, so a bound on cgs alone is four times too
       optimistic.
     - major
     - extract reports Cin and fug, and the fit constrains Cb >= Cin + Cpad and
       refuses a negative Cm. Section 2, case 1 limits where Cin enters.
     - Cin against the input admittance of the cascode pair from .ac at every
       corner, a second route of copse extract (Device extraction, Section 4;
       test_quick_run_passes_its_second_routes in CI). The bound and the fit
       stand as open items copse:bound and copse:fit.
   * - 7
     - Device probes in the op deck void every sign-off run, because signoff
       renumbers the extracted devices.
     - major
     - The sign-off op deck prints the supply current and labelled node voltages
       only. Saturation margins come from a schematic run.
     - benches/op.sp prints idd_ma and the voltages of RFIN, OUT and IREF, and
       probes no device. Saturation margins come from benches/margins.sp, run
       only by ``signoff sim signoff/study.toml margins --schematic``
       (Core block and its benches, Section 5). Row idd on the extracted netlist waits for the
       layout (lna:spec:idd).
   * - 8
     - A kept row lna:* lets a later DRC failure pass CI as OPEN.
     - major
     - lna:* is replaced by one row per failing item at the first run on a layout,
       and each row is dropped in the run that meets it.
     - signoff/pending holds no lna:* row. signoff's lock check in every CI run
       holds the list to the locked one.
   * - 9
     - signoff extracts capacitance only by default, so a 5.5 ohm source strap
       (about 1.1 dB of S21) would not be simulated.
     - major
     - parasitics = "rc" for the block and for the input array lna_m1.
     - The pex check of lna_m1 in every CI run, and of the block once it is laid
       out (open item lna:spec:s21).
   * - 10
     - About 94 minutes of CI on 2 cores for a 650-finger block with 10 nF DC
       blocks.
     - blocker
     - Unit fingers of about 5 um, 100 pF DC blocks, a 10 ns two-tone record, p1db
       at the typical corner only, and a whole signoff run timed on two cores.
     - A whole signoff run with every bench, the 30 samples and the three faults,
       held to two cores, in the timing report (Section 1). The block has no
       layout yet, so the benches run on the schematic and the RC-extracted
       block is still to be timed.

2 Second review of the plan
===========================

A second reading of the plan found two cases in the analysis commands. Both hold
for the plan as written. The second is closed by copse extract. The first is
closed for copse bound and copse fit.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 28 25

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The plan puts Cin in place of the paper's Cgs in eq. (11), (14), (18), (23)
       and (27). With Cin near 5 Cgs the induced gate noise grows 25 times and the
       single-tone NFmin - 1 five times, so NF_opt is no longer a lower bound.
       Tests that use the same substituted capacitance on both sides still pass.
     - major
     - Intrinsic Cgs stays in every gate-noise, correlation and fT term. Cin enters
       only as shunt loading in Bb and Cb.
     - The extraction tables carry intrinsic cgs apart from Cin
       (test_quick_run_writes_a_full_table).
       test_shunt_capacitance_leaves_the_single_tone_unchanged and
       test_cin_in_the_noise_terms_would_be_caught hold copse bound to it, and
       test_noise_factor_is_the_corrected_eq_38_and_39 and
       test_cb_just_under_cin_and_cpad_is_refused hold copse fit.
   * - 2
     - With delta = 0 and a 5 ohm gate resistance (Cgs 100 fF, gm 50 mS,
       gamma gd0 60 mS), Gopt and NFmin - 1 both rise with frequency within 20 %
       from 1 to 20 GHz, so extract reports induced gate noise that the model
       lacks and the stated delta and c are not applied.
     - major
     - Induced gate noise is decided on a copy of the model with its series
       resistances set to zero. The four two-port parameters alone cannot tell
       a gate resistance from induced gate noise, so the decision is also given
       Rd and cgs of the operating point and the copy's series resistance.
     - test_resistive_gate_reports_absent and
       test_long_channel_set_reports_present, each with frequencies rising and
       falling; test_long_channel_device_has_a_resistive_twin; the decision on
       the copy at every corner (Induced gate noise study, Section 4).


3 Review of the revised plan
============================

The revised plan, with the current-reuse core, was reviewed by working its
starting points at the corners and at the crossings that the ranges allow. The
findings and the runs that now cover them are listed below. The figures are
those of the Topology study unless named otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 28 25

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 13
     - ff, 85 C at 1.08 or 1.32 V: with RF carrying the DC, x sits at VGS1 and
       M1 and M2 keep 0.06 to 0.09 V against a two-tone peak of 71 to 159 mV.
     - blocker
     - x is held near 1.5 VGS1 by a divider or a DC-blocked RF, and fast-hot at
       1.08 V is a crossing.
     - Every candidate holds x at 1.34 VGS1 by the RF and RG divider. The
       margins bench at fast-hot 1.08 V gives xm1 and xm2 0.02 to 0.05 V on the
       peak on the tracking core, and xm2 misses on the first core (Section 3.5).
   * - 14
     - ss_hot and slow-cold, 0.90/1.00 GHz: the super source follower's sink has
       0.03 to 0.07 V above VDS,sat against a peak of 56 to 89 mV at OUT.
     - major
     - The peak is a line of every headroom table and the sink keeps 0.1 V with
       it at slow-cold.
     - The margins bench with the sink's own 0.1 V limit: met by lna_classa and
       lna_pushpull, missed by lna_ssf (-0.027 V) and lna_ssf_tracking (0.064 V)
       at slow-cold.
   * - 15
     - ff, 85 C, 1.32 V: the IIP3-sized points draw up to 4.98 mA and a
       mirror-fed branch rises 14 % from -40 to 85 C.
     - major
     - Fast-hot at 1.32 V is a crossing and the 0.3 mA reserve holds there.
     - op at fast-hot 1.32 V: 4.69 and 4.70 mA on the tracking core, 5.30 mA on
       lna_ssf and 4.80 mA on lna_pushpull. The current spread of Section 3.2 is
       the binding constraint of every candidate.
   * - 16
     - ss_hot after rc extraction: the sweep points' margins (0.35 dB S21,
       0.32 dB NF_mfb, 1.27 dB S11, 0.02 mA IDD) are under the allowances.
     - major
     - The extraction deltas go into the sizing schematic and the margins are
       hard constraints.
     - The margins are the targets of every table of the Topology study. The
       extraction deltas are not yet in any schematic (copse:study:topology).
   * - 17
     - A whole signoff run on 2 cores with a 40 ns two-tone settle at 2 ps, 30
       runs of 25,000 points at about 7 ms, takes about 77 minutes.
     - major
     - A 4 ps maximum step, shown once to read IIP3 within 0.05 dB of 2 ps, and
       the faults budgeted with a whole drc, lvs and rc pass each.
     - The settle check (20, 40 and 80 ns) and the step check (1, 2 and 4 ps) at
       ss_hot on the worst pair (Core block and its benches, Section 3): 40 ns
       agrees with 80 ns within 0.04 dB and 4 ps with 2 ps within 0.02 dB. The
       whole run on two cores is timed in the timing report, on the schematic;
       the extracted block is still to be timed.
   * - 18
     - ff, 85 C, 1.32 V: vc, a fixed current into 22.3 kohm, sits at 0.944 V
       while x is at 0.573 V, so M2 is 9 mV into triode.
     - major
     - vc from a replica of the core stack, or a tap of x plus a VGS2 replica.
     - The tracking core takes vc from t = x / 4 plus a VGS2 replica. xm2 keeps
       0.021 V at fast-hot 1.08 V and misses by 0.010 V at fast-hot 1.32 V
       (Section 3.5).
   * - 19
     - tt, 30 samples: IDD sigma 0.18 mA and a largest sample of 5.03 mA, from
       references of 0.7 to 1.5 um2.
     - major
     - References about four times larger and the reserve set from the
       30-sample run.
     - 30 samples on every candidate: sigma 0.17 mA on the first core and 0.11 mA
       on the tracking core; largest samples 4.96, 4.26, 4.28 and 4.34 mA.
   * - 20
     - ss, -40 C, 1.08 V: the stacked push-pull follower carries 0.47 mA, and
       1.6 mA would need 1.235 V of stacked gate drops.
     - blocker for that route
     - The stacked form is recorded as out of reach, or replaced by a stage
       whose stack needs at most 0.95 V there.
     - The stacked drops were measured at ss, -40 C (Topology study, Section 4,
       rule 20) and the servo-held stacked form was dropped. lna_pushpull gives
       each follower its own current and meets the sink row at slow-cold.
   * - 21
     - The candidates were ranked without the S21 margin.
     - major
     - Rank by IIP3 at the S21 that meets its row plus margin, and state the gap.
     - Topology study, Section 4: each candidate with its IIP3 at ss_hot and its
       S21 gap to 13 dB.
   * - 22
     - ss_hot and slow-cold: the follower's gate must sit at 1.075 to 1.095 V
       while its bias source needs 0.21 V of its own.
     - major
     - A gate-level row, met by a wider follower at lower density and a sink
       with a lower VDS,sat.
     - lna_ssf_tracking has a 150 um follower and a 330 um sink. Its gate level
       at ss_hot fills 1.05 of the 1.08 V and leaves the replica source 9 mV on
       the peak, so the row does not close (Section 3.5).

4 Review of the candidates
==========================

The candidates of the Topology study were given, with the requirements and the
plan, to one reviewer who had no part in them. The reviewer ran them on the
schematic with decks of its own at the corners, the crossings and under
mismatch. The five findings are listed below. None has a fix in the project
yet, so each is covered by an open item.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 28 25

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 23
     - ff devices with wcs passives: lna_pushpull has mu of 0.099 at 10.6 MHz
       (-40 C, 1.32 V) and oscillates by itself during start-up, 0.49 V peak to
       peak at the port with IDD swinging from 2.6 to 19 mA. At 27 C and 1.2 V a
       100 mV supply step starts a 6.1 MHz oscillation.
     - blocker
     - lna_pushpull is not adopted in this form. Its cross-coupled bias loop
       needs damping, the stability sweep must start near 1 MHz, and the
       passives-against-transistors crossings must run on every candidate.
     - Rejected in the Topology study, Section 5; the crossings stay open in
       copse:study:crossings.
   * - 24
     - The chosen block lna_ssf draws 5.30 mA at ff, 85 C, 1.32 V, 5.05 mA at
       ff, -40 C, 1.32 V with wcs passives, and 4.56 to 5.41 mA over 30
       mismatch samples at ff_cold (sigma 0.22 mA), against 5 mA.
     - major
     - List the crossing now, then cut the follower current or hold it to IREF
       before the corners are closed.
     - copse:study:crossings in signoff/pending. The 30 samples at ff_cold
       were rerun in the project (``signoff sim signoff/lna.toml op --schematic
       --samples 30 --corner ff_cold``) and gave the same 4.56 to 5.41 mA.
   * - 25
     - The tap t of lna_ssf_tracking sits at 0.30 to 0.45 x instead of x / 4,
       because xmp1 gives 3.1 to 11.4 uA more than xmn3 takes. d1 moves 20 mV
       where x / 4 moves 49 mV, and xm2 misses by 10 mV at fast-hot 1.32 V.
     - major
     - Balance xmp1 and xmn3 from one leg with matched VDS, or buffer the tap.
     - copse:study:topology.
   * - 26
     - 30 mismatch samples of lna_ssf_tracking: at ss_hot xmpr leaves
       saturation on the peak in 6 samples (down to -12 mV), and at slow-cold
       xmp reaches -6 mV and the sink 0.031 V.
     - major
     - Hold the headroom rows at about 2.5 sigma, with xmpr and xmp1 at lower
       VDSAT and the sink sized for 0.1 V under mismatch.
     - copse:study:topology.
   * - 27
     - The startup bench's 10 mV step leaves lna_pushpull at ff, 27 C, wcs quiet,
       while 100 mV starts the oscillation of finding 23. IREF only follows
       the supply and never arrives late.
     - minor
     - The step is a parameter (dvdd) and was run at 100 mV at the five corners
       and fast-hot 1.32 V. A run with IREF late is not written.
     - Topology study, Section 5; the late IREF stays open in
       copse:study:topology.
