The DAC
=======

The DAC is the differential low-pass filtering switched-capacitor DAC of section 3 of Efficient Sigma-Delta modulators for ultra-deep sub-micron CMOS. Each half samples a reference on Cs (1 pF) in phase 1, shares its charge with C_lp,fb (10 pF) through S2 in phase 2, and lets FB decay through the trimmed resistor into the virtual ground of the first integrator. Only S2 is built so far (doc/tgate_ratio.rst). The rest of the DAC is not built yet and must follow the rules below, which come from the second review of the plan (doc/design_review.rst).

Sense of the data
-----------------

D high samples VREFP in the positive half and VREFN in the negative half, so that a 1 raises FBP and OUTP, as the positive β of H_lp(z) assumes. The selector gates of the positive half are driven by DB and those of the negative half by D. The share bench checks the sign of the impulse response at OUTP.

Settling of row 5
-----------------

Besides the fitted error of the plan, the share bench prints |V_X − V_FB| at 10 % of Ts after the PHI2 edge as a share of its value just before the edge. Charge sharing that has not finished shows there directly, where a fit of the settled part can take a slow tail for the settled value.

Bodies of S2
------------

S2 must isolate X from FB in phase 1 at both ends of the swing of X. A body that follows FB while S2 is off forward-biases a junction between X and FB and passes the reference to FB. The project's row s2_isolation, on the tgate_off bench, holds every S2 to at most 0.1 % of Cs·1.2 V in half a period.
