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
       Section 3.1), and of the best point of each search (Section 6.8). The
       chosen block reaches 13.78 dB at ss_hot with IDD held to 4.68 mA at
       fast-hot 1.32 V (Topology study, Section 8).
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
       at 3.32 dB (ss_hot) with 0.4 dB of margin as a constraint of every
       search (Topology study, Section 6.1); the per-contributor budget is in
       Section 3.3 of that study for the first candidates, and the layout stays
       open (lna:spec:nf_mfb).
   * - 4
     - At -25 dBm per tone the follower's sink cuts off and the IM3 slope reads 3.5
       to 3.6, and IIP3 has no budget.
     - blocker
     - Two levels (-40 and -35 dBm per tone) inside the 3:1 region, one tone pair a
       run, the binding row ip3_slope, and an IIP3 line per stage.
     - The ip3 bench runs each pair alone at -40 and -35 dBm per tone, and row
       ip3_slope judges each of the six IM3 products (3.00 to 3.11 on the
       schematic). The cubic stand-in reads IIP3 within 0.2 dB of
       sqrt(4 a1 / (3 a3)) and slopes of 3 through the same deck
       (test_ip3_bench_on_the_cubic). Row iip3 is missed on the schematic
       (lna:spec:iip3/schematic), and the per-stage IIP3 lines of each best
       point are in the Topology study, Section 6.8.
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
       extraction deltas are not yet in any schematic; the review of the
       chosen block added them by hand (Section 5, finding 35), and
       lna:spec:s21 holds the miss until the layout.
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
     - The 30 samples at ff_cold were rerun in the project (``signoff sim
       signoff/lna.toml op --schematic --samples 30 --corner ff_cold``) and gave
       the same 4.56 to 5.41 mA. The chosen block is now held to IREF and draws
       4.68 mA at ff, 85 C, 1.32 V (``make study
       CANDIDATE=lna_ssf_held_damped``), but see finding 34.
   * - 25
     - The tap t of lna_ssf_tracking sits at 0.30 to 0.45 x instead of x / 4,
       because xmp1 gives 3.1 to 11.4 uA more than xmn3 takes. d1 moves 20 mV
       where x / 4 moves 49 mV, and xm2 misses by 10 mV at fast-hot 1.32 V.
     - major
     - Balance xmp1 and xmn3 from one leg with matched VDS, or buffer the tap.
     - Not mended on lna_ssf_tracking, which is not chosen. The held core of the
       chosen block has no tap of x (Topology study, Section 6.3).
   * - 26
     - 30 mismatch samples of lna_ssf_tracking: at ss_hot xmpr leaves
       saturation on the peak in 6 samples (down to -12 mV), and at slow-cold
       xmp reaches -6 mV and the sink 0.031 V.
     - major
     - Hold the headroom rows at about 2.5 sigma, with xmpr and xmp1 at lower
       VDSAT and the sink sized for 0.1 V under mismatch.
     - lna_ssf_tracking is not chosen. The headroom of the chosen block under
       mismatch is findings 30 to 33.
   * - 27
     - The startup bench's 10 mV step leaves lna_pushpull at ff, 27 C, wcs quiet,
       while 100 mV starts the oscillation of finding 23. IREF only follows
       the supply and never arrives late.
     - minor
     - The step is a parameter (dvdd) and was run at 100 mV at the five corners
       and fast-hot 1.32 V. A run with IREF late is not written.
     - Topology study, Section 5. IREF arriving 5 us after VDD was run by the
       review of the chosen block (Section 5) and started normally; no project
       bench runs it.

5 Review of the chosen block
============================

The chosen block, lna_ssf_held_wide_best at 9a7ad1f, was given with the
requirements and the plan only to one reviewer who had no part in it and did not
read the Topology study. The reviewer ran its schematic with decks of its own at
the corners, at the crossings (including ff devices with wcs passives and ss
devices with bcs passives), under 30 mismatch samples and at 2.5 sigma offsets,
with the plan's extraction deltas added as explicit elements, and with a
compliant IREF source. Its IIP3 at tt agrees with the project's ip3 bench within
0.02 dB (-9.70 against -9.68 dBm). Start-up, a second operating point, the bias
loops' phase margin (87 degrees for the PMOS gate loop, 110 degrees or more for
the diode loop) and the two-tone settle passed. Noise, P1dB and IIP3 at the
upper pairs at the crossings were not run by the review. The findings are
listed below with the figures of the reviewed point. Finding 36 was mended by a
larger xcf and a smaller xrbp, and the mended point, lna_ssf_held_damped, is the
chosen block (Topology study, Sections 7 and 8). The reviewer's decks are not
part of the project, so each finding names the project's run that shows it, or
the open item that holds it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 28 25

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 28
     - IIP3 at the 0.90/1.00 GHz pair is -9.70 dBm at tt, -12.42 at ss_hot,
       -12.66 at slow-cold and -11.74 with ff devices, wcs passives, 85 C and
       1.32 V. S21 at 0.9 GHz is 4 to 6 dB above its in-band least.
     - blocker
     - Flatten the gain under 1 GHz once findings 29 to 31 are mended.
     - ``signoff run`` (row iip3 on the schematic, lna:spec:iip3/schematic);
       Topology study, Sections 6.8 and 6.10.
   * - 29
     - xm2 leaves saturation on the -35 dBm peak: -0.060 V at ss_hot, -0.053 V
       at slow-cold, -0.040 V with ss devices and bcs passives at 85 C, and
       -0.087 V with the replica xm2r 2.5 sigma weak. The peak at x is 0.148
       to 0.161 V.
     - major
     - Make the drop under x track VT (a diode drop in place of xrv0 and xmns),
       and cut the swing at x with the gain shape of finding 28.
     - ``make study CANDIDATE=lna_ssf_held_damped`` (margins at ss_hot and
       slow-cold); lna:spec:iip3/schematic and copse:study:crossings.
   * - 30
     - xm1 keeps only 0.015 V on the peak at ss_hot, 0.000 and -0.003 V with ss
       devices and bcs passives, and -0.009 V with xm2r 2.5 sigma strong. xm2r
       (0.3 by 0.13 um, sigma VT 19.7 mV) sets d1 alone.
     - major
     - About 16 times the area of xm2r at the same density, then recentre t and
       vc.
     - The margins bench at ss_hot (make study); the mismatch case is not run
       in the project (copse:study:crossings).
   * - 31
     - The sink xm4 keeps 0.070 V on the peak at ss_hot, 0.040 V at slow-cold
       and 0.037 V with xm3r 2.5 sigma strong, against 0.1 V.
     - major
     - Raise OUT at 1.08 V through the replica, or lower xm4's VDSAT with a
       wider sink at the same current.
     - The margins bench at ss_hot and slow-cold (make study);
       copse:study:crossings.
   * - 32
     - xmp keeps 0.002 V on the peak with ff devices, wcs passives, 85 C and
       1.32 V, and -0.031 V with xmns 2.5 sigma strong (1 by 0.165 um, sigma
       9.6 mV).
     - major
     - The VT-tracking drop of finding 29, and xmns at least eight times larger.
     - Not run in the project: signoff's corners cannot pair ff with wcs
       (copse:study:crossings).
   * - 33
     - xm2d is in triode at DC at fast-hot 1.32 V (-0.025 V) and with wcs
       passives (-0.055 V), so xm1 carries 2.35 mA against 11 IREF = 2.2 mA.
       xmnd reaches -0.008 V and xmp1 -0.017 V in single samples at ss_hot.
     - major
     - Lower xm2d's gate drive against vc (smaller t or a wider xm2d), and give
       xmp1 more VSD or a longer, less dense device.
     - The margins bench at fast-hot 1.32 V (make study, least margin -0.029 V);
       copse:study:crossings.
   * - 34
     - IDD is 4.68 mA at ff, 85 C, 1.32 V, inside the 4.7 mA budget by 0.02 mA.
       Over 30 samples there it reaches 4.96 mA, and with IDD rising 20.5 mA
       per mA of IREF it reaches 5 mA at IREF 7.7 % high. No IREF tolerance is
       stated.
     - major
     - State an IREF tolerance and size the mirror ratios so that IDD stays
       under 4.7 mA at the greatest IREF, ff, 85 C, 1.32 V and 2.5 sigma.
     - The op bench at fast-hot 1.32 V (make study). The IREF tolerance and
       the samples at fast-hot are not run in the project
       (copse:study:crossings).
   * - 35
     - With the plan's extraction deltas as explicit elements (Cgd +19 %, Cgg
       +14 % on xm1, xm2, xmp, xm3 and xm4, 3 ohm gate and 2 ohm source wiring
       on xm1, 1 ohm at the xm3 source), S21 falls to 11.81 dB at ss_hot and to
       10.86 dB at fast-hot 1.08 V. The capacitances cost 1.4 to 1.6 dB and
       the wiring about 0.4 dB.
     - blocker
     - Carry the deltas in the sizing schematic and size against them, as rule
       16 of the plan asks.
     - Not run in the project: the sizing schematic has no explicit parasitics
       yet. lna:spec:s21 holds it until the layout.
   * - 36
     - Under the band the input resistance is negative: |S11| reaches 1.050
       to 1.068 from 10 to 15 MHz and mu -1.2 at every corner and crossing. The
       stability row covers 0.1 to 10 GHz only. With 3.3 or 10 uH and 5 ohm
       ahead of the 100 pF block the block oscillates at 10.5 to 16.3 MHz,
       0.5 to 0.74 V peak to peak at OUT. lna_ssf reads |S11| under 1 and mu
       of 1 in the same sweep.
     - major
     - Move the corner of xrf and xcf under the PMOS gate loop's crossing. A
       larger xcf alone left |S11| at 1.013 to 1.020 (20 pF) and 1.000 with mu
       0.999 (40 pF), and xrbp three times larger with 40 pF read 1.006 to
       1.010. xcf of 20 pF with xrbp of 6.52 kohm (a fifth) closes it at every
       corner and at the review's crossings (scratch decks at tt, ss_hot,
       ff_cold and ten crossings).
     - Mended in lna_ssf_held_damped. The lowband bench (``signoff sim
       signoff/study.toml lowband --schematic``, in ``make study``) reads the
       greatest |S11| as 0.9993 to 0.9994 and mu of 1.000 at the five corners
       and three crossings, against 1.050 to 1.068 before; the review's
       inductive-source decks, rerun outside the project, decay to 0.16 uV.
   * - 37
     - S22 is -5.3 to -8.3 dB against -10 dB.
     - minor
     - Set the follower's output resistance near 50 ohm, or leave the stretch
       row unmet.
     - ``signoff run`` (stretch row s22, -5.66 dB at ff_cold).
   * - 38
     - One of 30 samples with ff devices and wcs passives at 85 C and 1.32 V
       converged, with no ngspice error, to v(iref) = 30 V and IDD = -1141 mA
       with the ideal IREF source. A source with 0.15 V of compliance gives
       the normal point (4.70 mA).
     - minor
     - Give the benches' IREF a compliance, and make the op bench fail when
       v(iref) lies outside 0 to VDD.
     - Not run in the project (copse:study:crossings).

6 Review of the layout plan
===========================

The layout plan (device cells, floorplan, routing budget and the extraction in
the sizing loop) was given with the requirements to one reviewer who had no part
in it. The reviewer worked cases at ss_hot with the kit's models, Magic's
extraction of two Metal3 tracks and the kit's rule decks, and each finding below
changed the plan. The device cells are built and signed off one by one first, so
several findings are covered only once the block is laid out and sized against
its extraction, and the open item that holds each is named.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 28 25

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 39
     - The routing budget counts capacitance to ground only. At ss_hot, coupling
       costs 0.055 dB of S21 per fF from x to gp (4.5 times x to ground), 0.026
       dB from g3 to d3, 0.023 dB from x to d3 and 0.025 dB from RFIN to OUT.
       Two 0.5 um Metal3 tracks at the least space couple 0.22 fF/um, and 20 um
       of the TopMetal2 VDD strap across xc3 adds 12.8 fF to g3 (0.19 dB).
     - major
     - Coupling budgets per pair (x-gp 1 fF, g3-d3 2 fF, x-d3 2 fF, RFIN-OUT
       1 fF), their tracks at least 1 um apart or shielded by VSS, and no
       TopMetal2 over a top plate on g3, g4 or RFIN.
     - Not run yet: the block is not routed. The pair sums from the block's
       extracted netlist come with the block layout (copse:layout:*). The
       device cells keep every top plate free of metal above and below.
   * - 40
     - signoff simulates each finger as its own device with pre_layout = 0,
       which alone moves Cgd of the lna_m1 geometry from 81.8 to 96.0 fF, so
       an array test against the ng = N schematic fails for any drawing. Split
       in the block, the five signal arrays cost 0.09 dB of S21 and take S11
       from -14.08 to -13.27 dB at ss_hot.
     - major
     - Measure the arrays' wiring against a split schematic or from the
       extracted coupling capacitors, and write the parasitic view finger by
       finger.
     - copse.measure.wiring gives the added Cgg, Cgd and Cdd per finger by an
       .ac run of the extracted netlist against its split schematic and by the
       sum of its capacitors. ``make wiring`` reads the five signal arrays with
       the two routes within 6.4 % of each other (Cells, Section 4).
       tests/test_wiring.py reads lna_m1 at 0.135 fF a finger drain to gate and
       holds xm2's routes within 20 %. The view is not built yet
       (copse:view:*).
   * - 41
     - signoff extracts with Magic's typical style at every corner. The kit's
       hrhc variant is 9 to 17 % higher on sidewall, poly, Metal5 and sheet
       resistance, which costs 0.15 to 0.18 dB more at ss_hot, unseen.
     - major
     - Carry the wiring 10 % high in the ss_hot view, and extract the block
       once with the hrhc style as the project's own check.
     - Not run yet: the block is not laid out (copse:study:hrhc and
       copse:view:*).
   * - 42
     - With the extraction in the view and the 1 dB S21 margin still a hard
       constraint, the view must reach 13 dB, about 14.8 dB on the schematic,
       against a best of 13.84 dB at ss_hot in six rounds.
     - major
     - An S21 margin of 0.5 dB on the view, and s21_mc held at tt on its own.
     - Not run yet: the sizing on the view is not built (copse:view:*).
   * - 43
     - An rppd is 260 l/(w + 0.012 um) plus 35 ohm um/w a head, and LVS sums
       the length of series segments within 1 %. xrf in two segments reads
       35 ohm high (+3.9 %), and holding its value instead shortens it by
       0.27 um (-4.1 %, a property error). The 20 kohm strings at 1 um in four
       segments miss by -1.05 %.
     - major
     - The netlister writes each string as exactly the segments that the tiler
       draws, each segment sized for its share with its own heads, and xrf and
       xrg stay single.
     - tests/test_netlist.py (every string in series, each segment at most
       20 um long but xrf and xrg, the summed value within 0.2 % and one string
       simulated within 1 %); ``signoff run`` (lvs of every rppd cell with no
       property error). The extracted cell lna_xrf reads 897.575 ohm against
       897.764 ohm (Cells, Section 5); xrf extracted in the block comes with the
       block layout.
