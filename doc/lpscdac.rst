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

bench/lpscdac_smoke.sch runs twelve periods at a VCM of 0.45 V, set by a parameter of the bench. D is 0 for ten periods and 1 in the eleventh, and changes only in phase 2 of the period before, so the 1 is shared at the eleventh rising edge of PHI2. The bench reads FB 0.5 ns before the middle of that edge and 0.1 Ts after it. The jump is the difference, and the hand figure is β (V_X − V_FB) with β = 1/11, V_X at VREFP in the positive half and at VREFN in the negative half, and V_FB the reading before the edge. The hand figure leaves out the decay of FB towards VCM in the 0.1 Ts after the edge, which adds about 1 % to the jump of FBP. The maximum time step is the parameter tstep, 0.1 ns by default, so that the cost of a run can be measured against its accuracy.

bench/lpscdac_powerup.sch brings up VDD from 1 us, then VREFP from 3 us, then VCM at 0.6 V from 5 us, each in 1 us, and runs to 12 us with PHI1, PHI2 and D low and PHI1B, PHI2B and DB high. The times are parameters of the bench, so ``signoff sim signoff/lpscdac.toml lpscdac_powerup --at tvrefp=8e-6`` runs the forbidden order, VCM 3 us ahead of VREFP. Its post script bench/junction.py finds every source and drain on FBP, FBN, XP and XN, and on their pieces NET__* of the extraction, in the netlist that the run used. It prints the largest forward current of those junctions over the run, and for each net the device, the terminal and the time of its largest. The figure starts from zero with the DAC unpowered, and stays at a few fA or less while every junction is reverse-biased.

ngspice saves the junction currents of a BSIM4 device only by their full names. With ``.options savecurrents`` it saves [id] alone, and [is], [ig] and [ib] stay empty because BSIM4 has no such outputs. The diode currents are [ibd] and [ibs] of the model's element inside the kit's subcircuit, for instance @m.xdac.x12.msky130_fd_pr__pfet_01v8_lvt[ibd], positive when the junction conducts forward for either polarity. They hold no charging current of the junction capacitance. The names follow the extracted netlist, so before the run the deck calls bench/junction.py with ``--saves``, which writes junction.ctl, a script that sets the list ``junctions`` for the deck's save command. A save command inside a sourced script does not outlast the script, but a variable does. If the list cannot be written, ngspice stops on the missing script and the run fails.

Both benches are tested on stand-ins in tests/cases (tests/bench.test). lpscdac_ideal.spice has ideal switches, Cs, C_lp,fb and R in each half. lpscdac_wells.spice adds the devices of a T-switch on FB and X, lvt pfets in an n-well on VREFP with their gates at VREFP and nfets in the substrate. The smoke figures are compared with the same steps computed by hand from the first period, FB decaying through R with R C_lp,fb in phase 1 and R (Cs + C_lp,fb) in phase 2.

==========================  ==================  =====================  ===============
Figure, stand-in            Bench               By hand                Corner
==========================  ==================  =====================  ===============
fbp_jump_mv                 85.725              85.711                 tt
fbn_jump_mv                 −70.797             −70.782                tt
fbp_jump_hand_mv            84.761              84.760                 tt
fbn_jump_hand_mv            −68.541             −68.540                tt
fbp_jump_error_pct          1.137               1.122                  tt
junction_max_na, in order   0                                          four hot corners
junction_max_na, reversed   316                                        ff_hot
==========================  ==================  =====================  ===============

The reversed figure is smaller than the 11 uA of finding 16 because FB is fed through R, which drops most of VCM once the junction conducts. tests/junction.test holds bench/junction.py to cases written by tests/cases/junction/make_cases.py and, on a kit pfet and nfet whose drains are forced 0.6 V forward, to the currents that ngspice gives the well and the substrate. Neither bench has run on the DAC, which is not laid out yet.
