The DAC
=======

The DAC is the differential low-pass filtering switched-capacitor DAC of section 3 of Efficient Sigma-Delta modulators for ultra-deep sub-micron CMOS. Each half samples a reference on Cs (1 pF) in phase 1, shares its charge with C_lp,fb (10 pF) through S2 in phase 2, and lets FB decay through the trimmed resistor into the virtual ground of the first integrator. Only S2 is built so far (doc/tgate_ratio.rst). The rest of the DAC is not built yet and must follow the rules below, which come from the reviews of the plan (doc/design_review.rst).

Sense of the data
-----------------

D high samples VREFP in the positive half and VREFN in the negative half, so that a 1 raises FBP and OUTP, as the positive β of H_lp(z) assumes. The selector gates of the positive half are driven by DB and those of the negative half by D. The smoke bench checks the sign of the jump of FBP and FBN where a 1 is shared (rows dac_sign_p and dac_sign_n), and the share bench will check the sign of the impulse response at OUTP.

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

VREFP is up before the integrator drives VCM. The n-well of the pfets of S2 is on VREFP and their drains are on FB, so a driven FB with VREFP at 0 V forward-biases those junctions (11 uA per half at a VCM of 0.6 V and 125 °C, second review, finding 16). The power-up bench below holds the DAC to this order.

Benches of the whole DAC
------------------------

Two benches drive the whole DAC (instance xdac) from ideal sources for the supplies, the references, the clocks, D, DB and the trim code 9, with OUTP and OUTN held at VCM as the virtual grounds of the integrator. Their xschem symbol is build/xschem/lpscdac.sym, which the DAC's cell writes. FBP, XP, FBN and XN are labelled in the DAC's top cell, and the benches reach them as xdac.fbp and so on.

=========================  ======================  ===================================================
Figure                     Bench                   Row
=========================  ======================  ===================================================
fbp_jump_mv                lpscdac_smoke           dac_sign_p, at least 0, at tt
fbn_jump_mv                lpscdac_smoke           dac_sign_n, at most 0, at tt
fbp_jump_hand_mv           lpscdac_smoke           printed
fbn_jump_hand_mv           lpscdac_smoke           printed
fbp_jump_error_pct         lpscdac_smoke           dac_share_hand, −5 % to 5 %, at tt
junction_max_na            lpscdac_powerup         powerup_junction, at most 10 nA, at the four corners at 125 °C
=========================  ======================  ===================================================

bench/lpscdac_smoke.sch runs twelve periods at a VCM of 0.45 V, set by a parameter of the bench. D is 0 for ten periods and 1 in the eleventh, and changes only in phase 2 of the period before, so the 1 is shared at the eleventh rising edge of PHI2. The bench reads FB 0.5 ns before the middle of that edge and 0.1 Ts after it. The jump is the difference, and the hand figure is β (V_X − V_FB) with β = 1/11, V_X at VREFP in the positive half and at VREFN in the negative half, and V_FB the reading before the edge. The hand figure leaves out the decay of FB towards VCM in the 0.1 Ts after the edge, which adds about 1 % to the jump of FBP. The maximum time step is the parameter tstep, 0.5 ns by default. On the extracted DAC at tt a run takes 3.4 minutes with it and 9.5 minutes with 0.1 ns, and the figures agree to 0.002 %.

bench/lpscdac_powerup.sch brings up VDD from 1 us, then VREFP from 3 us, then VCM at 0.6 V from 5 us, each in 1 us, and runs to 12 us with PHI1, PHI2 and D low and PHI1B, PHI2B and DB high. The times are parameters of the bench, so ``signoff sim signoff/lpscdac.toml lpscdac_powerup --at tvrefp=8e-6`` runs the forbidden order, VCM 3 us ahead of VREFP. Its post script bench/junction.py finds every source and drain on FBP, FBN, XP and XN and on their pieces NET__* of the extraction, in the netlist that the run used. With ``--neighbours``, which the bench gives it, it also watches the nets on the far side of each of those devices inside the DAC, the midpoints of S2 and the nodes between the selectors and S1. A conducting channel carries the current of FB there, and on the extracted DAC most of the forward current of finding 16 leaves through the junctions of the midpoint. The currents of a net's junctions are summed at each point, and the figure is the largest sum over the nets and the run. For each net the script also prints when its sum was largest and the junction that carried most of it. The figure starts from zero with the DAC unpowered, and stays at a few fA or less while every junction is reverse-biased.

ngspice saves the junction currents of a BSIM4 device only by their full names. With ``.options savecurrents`` it saves [id] alone, and [is], [ig] and [ib] stay empty because BSIM4 has no such outputs. The diode currents are [ibd] and [ibs] of the model's element inside the kit's subcircuit, for instance @m.xdac.x12.msky130_fd_pr__pfet_01v8_lvt[ibd], positive when the junction conducts forward for either polarity. They hold no charging current of the junction capacitance. The names follow the extracted netlist, so before the run the deck calls bench/junction.py with ``--saves``, which writes junction.ctl, a script that sets the list ``junctions`` for the deck's save command. A save command inside a sourced script does not outlast the script, but a variable does. If the list cannot be written, ngspice stops on the missing script and the run fails.

Both benches are tested on stand-ins in tests/cases (tests/bench.test). lpscdac_ideal.spice has ideal switches, Cs, C_lp,fb and R in each half. lpscdac_wells.spice adds the devices of a T-switch on FB and X, lvt pfets in an n-well on VREFP with their gates at VREFP and nfets in the substrate. The smoke figures are compared with the same steps computed by hand from the first period, FB decaying through R with R C_lp,fb in phase 1 and R (Cs + C_lp,fb) in phase 2. tests/junction.test holds bench/junction.py to cases written by tests/cases/junction/make_cases.py and, on a kit pfet and nfet whose drains are forced 0.6 V forward, to the currents that ngspice gives the well and the substrate.

The DAC of commit 2deb60d, extracted with resistance, was run with these benches before they joined it. bench/junction.py found 24 sources and drains on FB and X, those of S1 and of both sides of S2 in each half, and 54 with the midpoints and the selector nodes.

==============================================  ======================  ===========  ===========  ==============
Figure                                          Corners                 Stand-in     By hand      DAC
==============================================  ======================  ===========  ===========  ==============
fbp_jump_mv                                     tt                      85.725       85.711       85.382
fbn_jump_mv                                     tt                      −70.797      −70.782      −75.752
fbp_jump_hand_mv                                tt                      84.761       84.760       86.110
fbn_jump_hand_mv                                tt                      −68.541      −68.540      −68.532
fbp_jump_error_pct                              tt                      1.137        1.122        −0.846
junction_max_na, in order                       four at 125 °C          0                         below 1e-13
junction_max_na, VCM 3 us ahead of VREFP        ff_hot                  509                       417
junction_max_na, VCM 7 us ahead of VREFP        four at 125 °C                                    712 to 731
==============================================  ======================  ===========  ===========  ==============

On the DAC the jump of FBN is 10.5 % larger than its hand figure, where the decay accounts for about 3 %, and the jump of FBP 2 % smaller than the decay alone gives. Both halves take an extra step of about −6.5 mV per volt of FB at the edge, −1.7 mV on FBP and −4.9 mV on FBN. That fits charge of about 70 fF at VREFN joining FB, as the midpoint of S2 and the channels of its pfets bring when S2 turns on, and row 3 must hold it. In the forbidden order FB settles at 0.49 V instead of 0.6 V (a probe of FBP at ff_hot, not kept), as the junctions of FB, X and the midpoint of each half carry about 0.87 uA from R into the n-well on VREFP, 0.73 uA of it through the midpoint. The junctions on FB alone carry 71 nA, and the largest single junction on FB 17.7 nA.
