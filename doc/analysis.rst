=================
Analysis commands
=================

1 Rules of the analysis
=======================

The commands extract, bound and fit are not built yet. Their open items stand in
signoff/pending. The rules below hold for them from the start, because each one
closes a case that the plan as first written would have passed wrongly.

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
frequency. extract therefore decides whether the model shows induced gate noise on
a copy of the model with its series resistances set to zero. A test with delta = 0
and Rg = 5 ohm (Cgs 100 fF, gm 50 mS, gamma gd0 60 mS) must report it absent.
