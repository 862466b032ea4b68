=================
Analysis commands
=================

1 Rules of the analysis
=======================

copse extract, copse bound and copse fit are built. The rules below hold for all
three, because each one closes a case that the plan as first written would have
passed wrongly.

1.1 Which capacitance enters where
----------------------------------

Induced gate noise, its correlation with the drain noise and fT follow the
intrinsic channel capacitance Cgs ("Low-Noise Amplifier Design for Ultrawideband
Radio", eq. (11), (14), (18), (23) and (27)). Overlap and Miller capacitance load
the gate but add no such noise. The effective input capacitance Cin therefore
enters only as shunt loading, in Bb of eq. (19) to (22) and in the constraint
Cb >= Cin + Cpad of the fit. copse bound prints Bb as the whole susceptance at the
gate and, beside it, Bb - w Cin, the part that the network must add, and copse
fit takes Cb as the whole gate capacitance and prints Cm = Cb - Cin - Cpad. A lossless
shunt capacitance added at the gate leaves the single-tone NF_opt unchanged
(test_shunt_capacitance_leaves_the_single_tone_unchanged), and Cin put in place
of Cgs in the noise terms raises it by more than 0.01 dB
(test_cin_in_the_noise_terms_would_be_caught).

1.2 Deciding on induced gate noise
----------------------------------

A series gate resistance alone also makes Gopt and NFmin - 1 rise in proportion to
frequency, and the two-port parameters alone cannot tell it from induced gate
noise. extract therefore decides on a copy of the model with its series
resistances set to zero, and the decision also takes Rd and cgs of the operating
point and the copy's series resistance. A case with delta = 0 and Rg = 5 ohm
(Cgs 100 fF, gm 50 mS, gamma gd0 60 mS) reports it absent. The decision rule and
its result for sg13_lv_nmos are given in the induced gate noise study.

2 Printed forms that were corrected
===================================

Every closed form in copse/bound.py and copse/fit.py is derived from eq. (16) and (17) of "Low-Noise
Amplifier Design for Ultrawideband Radio", or from eq. (1) and (6) to (8), and not
copied from its printed form. The printed forms below disagree with those
equations.

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - form
     - as printed
     - as derived, and the check that fails
   * - eq. (5)
     - Vdsat = Vod / (Vod + L esat)
     - Vdsat = Vod L esat / (Vod + L esat). The printed form is not a voltage, and
       only the derived one makes eq. (1) continuous at Vdsat
       (test_model_is_continuous_at_vdsat).
   * - eq. (24), first integrand
     - 1 / (1 + gamma gd0 / (gm Rs gm) + delta w^2 Cgs^2 / (5 gd0))
     - F = 1 + gamma gd0 / (gm^2 Rs) + delta (1 - abs(c)^2) w^2 Cgs^2 Rs / (5 gd0),
       eq. (17) at Xa = 0. The printed third term is in siemens, not a number,
       and it lacks the factor (1 - abs(c)^2) of eq. (18)
       (test_region_one_is_the_closed_form).
   * - eq. (27)
     - wT = (3/4) (vsat / L) (1 + rho/2) rho / (1 + rho)^2
     - wT = 3 (vsat / L) (1 + rho/2) rho / (1 + rho)^2 from gm / Cgs of eq. (6) and
       (8). Its units agree; the printed factor is four times too small
       (test_eq_27_follows_from_eq_6_and_8).
   * - eq. (31)
     - Beq = +w Cgs (1 + alpha abs(c) sqrt(delta / 5 gamma))
     - From the first line of eq. (31) with eq. (20) and (22), the paper's own
       convention gives -w Cgs (1 + alpha abs(c) sqrt(delta / 5 gamma)), so the
       printed sign is wrong. The classical form, and the one copse bound uses, is
       -w Cgs (1 - alpha abs(c) sqrt(delta / 5 gamma)) (Section 3).
   * - eq. (38)
     - F1 = delta / (5 gm Rs gd0) (1 - abs(c)^2) w^2 Cgs^2 (Rs^2 + (w La)^2)
     - F1 = delta / (5 Rs gd0) (1 - abs(c)^2) w^2 Cgs^2 (Rs^2 + (w La)^2), eq. (17)
       with Xa = w La. The printed gm leaves F1 in 1/S, not a number
       (test_noise_factor_is_the_corrected_eq_38_and_39).
   * - eq. (39)
     - F2 = gamma / (gm Rs gm) {Rs^2 w^2 [Cb + Cgs x]^2 + [1 - w^2 La (Cb + Cgs x)]^2},
       x = (gm / gd0) abs(c) sqrt(delta / 5 gamma)
     - F2 = gamma gd0 / (gm^2 Rs) {...} with Cb - Cgs x in both brackets. The
       printed form lacks gd0 and is in 1/S; the sign of x follows Section 3
       (test_noise_factor_is_the_corrected_eq_38_and_39, and the Fig. 1(b)
       simulation in Series-L shunt-C fit against the bound, Section 7).
   * - eq. (35)
     - P(w) = sqrt(4 sigma sqrt(pi) / 3) (sigma w)^2 exp(-(sigma w)^2 / 2)
     - The transform of eq. (34) under exp(-j w t) is sqrt(2) larger
       (test_doublet_spectrum_is_the_transform_of_eq_34). The constant cancels in
       every noise figure and gain, so eq. (35) is used as printed.

3 Sign of the correlated gate noise
===================================

Eq. (17) adds Bc to Bb. With the gate noise oriented as in the classical
derivation, the correlated gate current cancels part of the drain noise that the
gate capacitance refers to the input, so Bc enters as (Bb - Bc), and the optimum
becomes Bb = Xa / (Rs^2 + Xa^2) + Bc in eq. (22) and Bb = Bc in eq. (20). NF_opt
depends on abs(c)^2 only and is the same either way. Xa_opt, Bb_opt and Beq are
not.

PSP in ngspice follows the classical orientation. For the zero-resistance copy
of sg13_lv_nmos (2 x 5 um, tt, VGS = 0.6 V, 1 GHz) the .sp run gives
Bopt = -84.09 uS. With the whole gate capacitance of 14.16 fF and the
correlation term of the same operating point, the classical sign gives
-84.31 uS and the sign of eq. (17) as printed -93.67 uS. These figures come from
``make extract`` at commit ed97dba, and the quick run in CI repeats the check
(test_psp_correlation_has_the_classical_sign). A numeric minimum of F over the
source admittance of the two-port of eq. (9) to (14) agrees with the closed form
within 1 % in Xa and Bb, and the swapped sign misses it by more than 5 %
(test_closed_form_against_a_numeric_minimum and
test_swapped_correlation_sign_is_caught).
