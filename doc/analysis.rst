=================
Analysis commands
=================

1 Rules of the analysis
=======================

copse extract is built, and bound and fit are not yet, with their open items in
signoff/pending. The rules below hold for all three, because each one closes a
case that the plan as first written would have passed wrongly.

1.1 Which capacitance enters where
----------------------------------

Induced gate noise, its correlation with the drain noise and fT follow the
intrinsic channel capacitance Cgs ("Low-Noise Amplifier Design for Ultrawideband
Radio", eq. (11), (14), (18), (23) and (27)). Overlap and Miller capacitance load
the gate but add no such noise. The effective input capacitance Cin therefore
enters only as shunt loading, in Bb of eq. (19) to (22) and in the constraint
Cb >= Cin + Cpad of the fit. A lossless shunt capacitance added at the gate must
leave the single-tone minimum NF of eq. (29) unchanged, and a test holds the bound
and the fit to that.

1.2 Deciding on induced gate noise
----------------------------------

A series gate resistance alone also makes Gopt and NFmin - 1 rise in proportion to
frequency, and the two-port parameters alone cannot tell it from induced gate
noise. extract therefore decides on a copy of the model with its series
resistances set to zero, and the decision also takes Rd and cgs of the operating
point and the copy's series resistance. A case with delta = 0 and Rg = 5 ohm
(Cgs 100 fF, gm 50 mS, gamma gd0 60 mS) reports it absent. The decision rule and
its result for sg13_lv_nmos are given in the induced gate noise study.
