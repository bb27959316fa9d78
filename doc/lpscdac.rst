The DAC
=======

The DAC is the differential low-pass filtering switched-capacitor DAC of section 3 of Efficient Sigma-Delta modulators for ultra-deep sub-micron CMOS. Each half samples a reference on Cs (1 pF) in phase 1, shares its charge with C_lp,fb (10 pF) through S2 in phase 2, and lets FB decay through the trimmed resistor into the virtual ground of the first integrator. Only S2 is built so far (doc/tgate_ratio.rst). The rest of the DAC is not built yet and must follow the rules below, which come from the reviews of the plan (doc/design_review.rst).

Sense of the data
-----------------

D high samples VREFP in the positive half and VREFN in the negative half, so that a 1 raises FBP and OUTP, as the positive β of H_lp(z) assumes. The selector gates of the positive half are driven by DB and those of the negative half by D. The share bench checks the sign of the impulse response at OUTP.

Settling of row 5
-----------------

Besides the fitted error of the plan, the share bench prints ``|V_X − V_FB|`` at 10 % of Ts after the PHI2 edge as a share of its value just before the edge. Charge sharing that has not finished shows there directly, where a fit of the settled part can take a slow tail for the settled value.

Bodies of S2
------------

S2 must isolate X from FB in phase 1 at both ends of the swing of X. A body that follows FB while S2 is off forward-biases a junction between X and FB and passes the reference to FB. The project's row s2_isolation, on the tgate_off bench, holds every S2 to at most 0.1 % of Cs·1.2 V in half a period.

Port rules
----------

Two rules bind the blocks around the DAC. They are requirements on the clock generator and on the first integrator, which are built later.

The clock stops, resets and powers up only with PHI2 low and PHI2B high. The gate G of the pfets of S2 is a floating node that the driver pushes about 1.7 V below VREFP through Cb while PHI2B is low. If PHI2B stays low, leakage brings G back up to VREFP (within 20 us at ff and 125 °C, within 13 ms at 27 °C, second review, finding 14), and the next rise of PHI2B then pushes G about 1.7 V above VREFP. The clamp of the driver is turned on by the same edge and holds G to about 0.2 V above VREFP in the stress bench (row s2_oxide), but the rule keeps the clamp's drain junction from being forward-biased at all.

VREFP is up before the integrator drives VCM. The n-well of the pfets of S2 is on VREFP and their drains are on FB, so a driven FB with VREFP at 0 V forward-biases those junctions (11 uA per half at a VCM of 0.6 V and 125 °C, second review, finding 16). No simulation of the DAC at power-up exists yet.
