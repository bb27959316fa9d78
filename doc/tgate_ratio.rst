Charge-sharing gate S2 and row 6
================================

Row 6 of the specification asks that the on-resistance of the charge-sharing gate S2 at 1.2 V be 0.8 to 1.25 times that at 0 V, at every corner. Section 5.6.2 of Efficient Sigma-Delta modulators for ultra-deep sub-micron CMOS sets the same condition, R(1.2 V) = R(0 V), to keep the gate's resistance from distorting the feedback, and uses a low-threshold pfet in S2. The signed S2 is the second attempt of the plan, a T-switch whose lvt pfets have their gate boosted to about VREFP − VDD while S2 conducts. It meets row 6 at all nine corners on the netlist extracted with resistance and capacitance. The first attempt is kept, built and signed, under the names lpscdac_s2_attempt1 and lpscdac_s2_attempt1_vdd.

The gate
--------

S2 is drawn by ``aqu::tgate -structure tee -driver boost`` (cells/lpscdac_s2.tcl). Two transmission gates in series join X to FB (port Y) through a midpoint M, which an nfet pulls to VREFN in phase 1. The pfets of both halves are pfet_01v8_lvt with their n-well on VREFP, and their gates share the node G. A driver in the same cell pushes G down through the MIM capacitor Cb when PHI2B falls and clamps it to VREFP while PHI2B is high.

=================  ====================  ========================  ==========================================
Element            Device                W / L (um)                Connects
=================  ====================  ========================  ==========================================
X half, nfet       nfet_01v8             2 / 0.15, one finger      X to M, gate EN (PHI2)
X half, pfet       pfet_01v8_lvt         9.2 (4 × 2.3) / 0.35      X to M, gate G, n-well VREFP
Y half, nfet       nfet_01v8             2 / 0.15, one finger      M to Y, gate EN
Y half, pfet       pfet_01v8_lvt         13.8 (4 × 3.45) / 0.5     M to Y, gate G, n-well VREFP
midpoint reset     nfet_01v8             1 / 0.15                  M to VREFN, gate RST (PHI1)
clamp              pfet_01v8             16 (4 × 4) / 0.15         VREFP to G, gate K, n-well VREFP
K inverter         pfet_01v8, nfet_01v8  6 / 0.15 and 4 / 0.15     from VREFP, input ENB (PHI2B), output K
Cb driver          two inverters         1 / 0.3 and 1, then 4, 8  from VDD, input ENB, output P
Cb                 cap_mim_m3_1          two units of 24.85        top plate on G, bottom plate on P, 2.5 pF
=================  ====================  ========================  ==========================================

The cell's ports are X, Y, EN, ENB, RST, VSS, VDD, VREFP and VREFN, in that order. In the DAC, Y is FB, EN is PHI2, ENB is PHI2B and RST is PHI1. G, M, K, P and PN are labelled inside the cell for the benches.

==========  ===========  ========================================  =======  ========
Interval    PHI1, PHI2   G                                         K        M
==========  ===========  ========================================  =======  ========
phase 1     high, low    VREFP, clamped                            0        VREFN
gaps        low, low     VREFP, clamped                            0        floating
phase 2     low, high    VREFP − 1.7 V, from −0.51 to −0.55 V      VREFP    X and FB
==========  ===========  ========================================  =======  ========

While S2 conducts, the pfets see a source-gate voltage of about 1.7 V at 1.2 V without body effect, and the nfets 1.8 V at 0 V. R(1.2 V) is set by the pfets and R(0 V) by the nfets, so the ratio follows the strength of n against p over the corners instead of the pfet's threshold. The K inverter runs from VREFP so that K rises only to VREFP while G sits below ground, which keeps the clamp's oxide at 1.7 V. K switches one inverter after PHI2B and P two, and the first inverter of the Cb driver is a weak pfet of 1 um by 0.3 um, so the clamp turns off before Cb pushes G down and turns on before P rises again. The stretch rows s2_clamp_off_lead and s2_clamp_on_lead print both margins at every corner. On a restart with G at VREFP the clamp therefore absorbs the push of Cb, which limits G to about 0.2 V above VREFP.

In phase 1, X sits at VREFP or VREFN while G is at VREFP, so the X-side pfet has no gate drive and leaks into M. The midpoint reset sends that current to VREFN. The Y-side pfet sees FB, at most 0.9 V, against a gate at VREFP, and its gate length of 0.5 um instead of 0.35 um cut the leak into FB at fs_hot from 0.28 % to 0.032 % in the study below. The midpoint is charged to VREFN in every phase 1 and joins X and FB in phase 2, so its capacitance acts like a small capacitor to VREFN on FB. It is budgeted with the other parasitic capacitances of row 3 when the DAC is built.

Schematic study
---------------

The plan left two structures open, a T-switch and a three-level gate. Both were simulated in schematic with the kit's models at all nine corners before layout (bench/study, ``make study``, about 24 CPU-minutes). Each structure is a subcircuit of the same ports, and four decks judge it: ratio.spice (row 6 with the driver clocked), isolation.spice (s2_isolation), beta.spice (β after a run of 0s and after a run of 1s in one half with ideal Cs, C_lp,fb, R and S1 at VCM 0.6 V) and stress.spice (largest oxide and junction voltage by bench/oxide.py over six periods from both ends of the range of FB and over a restart with G at VREFP and PHI2B low). β of an ideal switch is 1/11, 0.090909.

==================  ===============  ===================  ===================  ==========  =============  ============
Structure           Row 6 ratio      G in phase 2 (V)     Leak off, worst (%)  β           Oxide (V)      Junction (V)
==================  ===============  ===================  ===================  ==========  =============  ============
three-level gate    1.27 to 2.11     −0.02 to +0.13       0.0021               0.0915 to   2.50 to 2.73   0.69 to 0.93
                                                                               0.0929
tee, L 0.35         0.852 to 1.225   −0.49 to −0.54       0.281 (fs_hot)       0.0906 to   1.84           0.24
                                                                               0.0915
tee, Y side L 0.5   0.820 to 1.178   −0.47 to −0.53       0.032 (fs_hot)       0.0902 to   1.84           0.24
                                                                               0.0912
==================  ===============  ===================  ===================  ==========  =============  ============

The figures are from ``make study`` on the decks of commit 2364b09, in build/study/summary.txt. The tee structures were studied with the pfets first laid out, 12.4 um on the X side and 18.6 um on the Y side.

The three-level gate (plan.spice) clamps G to VREFP only in the gaps, pushes it up by 0.4 V through 0.76 pF from PHI1 in phase 1 and down through 2.5 pF from PHI2B in phase 2. It cannot reach both levels. The capacitor from PHI1 is a load on G in phase 2, so the two pushes share one swing of VDD: 1.8 V · (Cb + Cu) / (Cb + Cu + C_G) is less than 1.8 V, and with 0.4 V up in phase 1 G goes no lower than about −0.25 V in phase 2 even without any other load. Simulated, G sits between −0.02 V and +0.13 V and row 6 fails at all nine corners. Its oxide figure of 2.5 to 2.7 V is the pfet of the PHI1 driver, whose output Cu drags 0.8 V below ground. A larger driver would cure that, but not the ratio.

The T-switch with both pfets at L 0.35 um meets row 6 but passes 0.28 % of Cs · 1.2 V into FB at fs_hot and 0.10 % at ff_hot, against the 0.1 % of s2_isolation, through the Y-side pfet with FB at 0.9 V. The chosen T-switch lengthens the Y-side pfet to 0.5 um. It meets row 6, isolates to 0.032 % at worst, and keeps every oxide below 1.84 V, the largest being a device of the Cb driver. β spreads by 1.0 % over corners and operating points with these sizes, from the channel charge of S2 that joins the sharing. The DAC must budget that spread within row 3.

The finger width matters because the kit's models are binned by it. A DC sweep of single devices during the study, which is not kept in the project, gave a smaller spread of the ratio over the corners with one nfet finger of 2 um than with two fingers of 1 um, and smaller again with 4 um, while the pfet's finger width changed it little. One finger of 2 um was taken, which keeps the gate's channel charge small for row 3.

Sizing on the extracted cell
----------------------------

The pfet widths were set on the cell extracted with resistance, to centre row 6 over the nine corners. With the study's 12.4 and 18.6 um, the extracted cell read 0.639 to 0.833 (``signoff run`` while sizing), because the extraction adds the contact resistance of every strip (below), which weighs more on the pfets. With 9.0 and 13.5 um it read 0.896 to 1.172 and with 9.2 and 13.8 um, the signed sizes, 0.880 to 1.150 with the first driver (``signoff sim signoff/lpscdac.toml tgate`` on each size). The nfets stay at one finger of 2 um. The driver first had a K inverter pfet of 2 um and a Cb driver whose first pfet was 2 um by 0.15 um, as in the study. Its transients on the extracted cell showed P falling 0.2 ns before K rose at tt and 0.5 ns before it at ss_cold, so the clamp still held G while Cb pushed it down. The K pfet was widened to 6 um and the first pfet of the Cb driver made 1 um by 0.3 um, which reversed the order, with at least 0.21 ns to spare at the start of phase 2 and 0.13 ns at its end over the nine corners (rows s2_clamp_off_lead and s2_clamp_on_lead). The resulting gate has about 1.15 kohm at 0 V at tt, well inside the settling budget of about 2.9 kohm of the plan, which keeps its channel charge and its capacitance on X small for row 3.

The benches
-----------

bench/tgate.sch measures row 6 as a transient. Ten copies of the extracted cell, each with its own driver, run from phase 1 with PHI1, PHI2 and PHI2B from sources at fclk. Two copies at each of 0, 0.6, 0.8, 0.9 and 1.199 V differ only by 1 mV on X, and the resistance is 1 mV over the difference of their currents into Y, each averaged over the last 40 % of phase 2 of the second period. No source stands in for G. The clamp sets G in the first gap, so the second phase 2 is already at its steady level. The deck runs with a relative tolerance of 1e-5, because the default tolerance of ngspice does not resolve a difference of 1 mV between two copies to better than several percent. It prints ``ron_ratio``, the five resistances and ``g_on_v``, the level of G at the end of that window. Its post script bench/gate_level.py computes G from VREFP − VDD · Cb / (Cb + C_G), with Cb from the MIM units on G and the wiring from G to P, and C_G from the gate area of the pfets on G (8.16 fF/um² and 0.04 fF/um of overlap), the p+ junctions on G and the rest of the wiring on G, all read from the extracted netlist. The project's row s2_gate_hand holds the shortfall of the boost below VDD within 25 % of that hand calculation at tt. A factor of 2 in C_G doubles the shortfall. The hand calculation counts the full oxide capacitance of the pfets over the whole swing of G, although they conduct only over its lower part, so it expects a larger shortfall than the simulation gives.

bench/tgate_off.sch holds X at VREFP with FB at 0.15 V and X at 0 V with FB at 0.9 V, with the driver clocked, and integrates the current into FB over the second half of phase 1. bench/tgate_stress.sch puts three copies in one half with ideal Cs, C_lp,fb, R and S1 at VCM 0.6 V: from the top of the range of FB with 0 0 0 1 1 1, from the bottom with 1 1 1 0 0 0, and a restart whose clock was stopped in phase 2 until 20 ns with G at VREFP. Its post script bench/oxide.py reads every transistor of the three copies from the extracted netlist and their waveforms from oxide.raw, and prints the largest gate-to-drain, gate-to-source and gate-to-body voltage over all of them (row s2_oxide, at most 1.98 V), and the largest forward bias of a source or drain junction (stretch row s2_junction).

Maximum step of the benches
---------------------------

bench/tgate.sch, tgate_off.sch and tgate_stress.sch hold ngspice's maximum step to the parameter tstep (``.tran {tstep} STOP 0 {tstep}``), and ``signoff sim signoff/lpscdac.toml tgate --at tstep=0.2n`` moves it. The default in each deck is the largest step at which every figure that a row judges stays within an absolute tolerance of the same bench run at 0.05 ns, at all nine corners, on the cell extracted with resistance and capacitance. The tolerance is 0.1 % of the row's window, 0.1 % of its lone limit, or 0.1 % of the figure at 0.05 ns where that lone limit is 0. Rows 4 and 5 of the specification and the margins of the trim span take 0.01 percentage points instead, and the leads of the clamp 1 ps. Stretch rows judge their figures like any other row, a row that names its corners judges only at those, and a figure in no row is printed but not judged. A step is taken only if every shorter step also holds, because a figure does not converge steadily with the step and a long step can land near the reference by chance. The three benches of the first attempt are a DC sweep and operating points and have no time step.

``make steps BENCH=tgate`` runs bench/steps.py, which runs the bench through ``signoff sim`` at 0.05, 0.1, 0.2, 0.5, 1 and 2 ns at every corner where a row judges it, three runs at a time and one ngspice thread each. signoff therefore supplies the models, temperature, parameters and extracted netlist of each run as sign-off does. signoff does not report the CPU time of a run, so bench/steps.py puts bench/timed.py first on the PATH of that signoff sim in place of ngspice. bench/timed.py starts ngspice, takes the CPU time of ngspice and its children from os.wait4 and writes it beside the run's log. signoff itself is not changed, and the post scripts and the extraction are not counted. In the first table a run is the mean over the corners and all is their sum. Set-up is the deck of the run at 0.05 ns with its analyses replaced by one step of 1 ps, which reads the models and the netlist and solves the operating point, and models is the header of that deck with one resistor. The second table gives the largest change of each judged figure over the corners at the step taken, or at 0.1 ns where no longer step holds. ``python3 bench/steps.py tolerances tgate`` lists the tolerance of each judged figure, and ``make steps-doc`` writes the tables from the studies.

.. include:: steps_s2.rst

tgate_off keeps 0.1 ns. At tt and the cold corners its leak stays below 1e-4 % and differs between 0.05 and 0.1 ns by factors of 3 to 80, so it is mostly numerical there. At 0.2 ns the leak moves by up to eight times its tolerance of 0.0001 % (fs_hot), and by more at longer steps.

tgate runs at 2 ns. It used to take the currents of the two copies at one instant, and their difference, 1 mV over about 1 kohm, then moved between steps without a trend, by up to 0.002 in ron_ratio and 5.7 ohm at ss_hot at 0.1 ns against tolerances of 0.00045 and 2.9 ohm. Each current is now averaged over the last 40 % of phase 2, and the resistances then hold to within 1.1e-5 in ron_ratio and 0.13 ohm at every step up to 2 ns. The averaged figures differ from the instant ones of the same bench at 0.05 ns by at most 0.0004 in ron_ratio. The leads of the clamp have a lone limit of 0 and take an absolute tolerance of 1 ps, 0.5 % of the 0.2 ns clock edges whose order they measure. Over the nine corners tgate costs 293 CPU seconds at 2 ns, against 2044 at 0.05 ns.

tgate_stress runs at 2 ns with a relative tolerance of 1e-5. The largest oxide voltage lies in a spike of a few tens of picoseconds at the end of phase 2, near 120.23 ns. With ngspice's relative tolerance at 1e-4 the solver stepped over the spike by different amounts at every step, and oxide_max_v scattered by up to 0.0107 V between 0.025 and 0.05 ns (fs_cold, ``signoff sim signoff/lpscdac.toml tgate_stress --at tstep=0.025n`` at commit 6231e63), so no step held it to 0.00198 V. At 1e-5 the solver resolves the spike at any maximum step, and the figure holds to 0.00123 V of the run at 0.05 ns up to 2 ns at every corner. At fs_cold it reads 1.8846 V at 0.05 ns, 0.0165 V above the 1.8681 V of the looser tolerance, and a run at 1e-6 read 1.8874 V at 0.05 ns and 1.8873 V at 0.5 ns there. The largest oxide voltage of the study, 1.8856 V at fs_cold, is 0.094 V below the limit of s2_oxide.

The studies in the tables above ran on the decks of this page as they are now, tgate and tgate_stress at commit cf7bda6 with the averaged currents, the tolerances of the clamp's leads and the relative tolerance of 1e-5 not yet committed, and tgate_off at commit 6231e63. The runs at 1e-6 were made with the deck of tgate_stress at fs_cold from ``signoff run`` at commit 182c13e, its tolerance and step edited, outside the project.

Results
-------

The tables are generated by ``make doc`` from the last ``signoff run``, whose commit they name. The figures in the text come from the same run unless another is named.

.. include:: tgate_ratio_tables.rst

Row 6 holds at every corner. The largest oxide voltage, 1.885 V at fs_cold, is across the clamp from K to G at the end of phase 2, where K sits at VREFP and G at its lowest. The forward bias of 0.2 V is the clamp's drain at the restart, where the clamp holds G at about VREFP + 0.2 V. The leak of S2 while off is largest at fs_hot, through the Y-side pfet. G sits about 35 mV higher at ff_hot than at tt when it is sampled, because leakage charges it during phase 2 (a probe of its waveform at ff_hot, not kept, showed it rising by about 30 mV over phase 2). The hand calculation leaves that out, so s2_gate_hand is judged at tt only.

Extraction with resistance
--------------------------

Every cell that carries a row, S2 of both attempts, is extracted with ``parasitics = "rc"``. An earlier trial of rc extraction on the first attempt gave 286 ohm at 0 V instead of 195 ohm and a ratio of 0.797 at tt, with about 138 ohm between each pfet strip and its bus.

The 138 ohm sits in Magic's resistance network of each source and drain strip. For a pfet strip of 3.66 um on the X bus, Magic's netlist has 64.44 ohm from the via1 node to a node on the strip and 8.88 ohm from there to each of the two gate edges, and signoff's netlist removes that inner node by a star-to-delta step, which gives 2 · 64.44 + 8.88 = 137.8 ohm from the via node to each terminal. Re-extracting with one layer's resistance set to zero at a time, in a probe with modified copies of the kit's technology file that is not kept in the project, splits the 64.44 ohm into 58.5 ohm of licon, 4.5 ohm of via1, 1.1 ohm of mcon and 0.5 ohm of li1 and metal1, and the 8.88 ohm is p+ diffusion. The hand calculation below takes the values of the resist and contact sections of the kit's Magic technology file:

======================================================  ============
Part of one pfet strip of 3.66 um                       ohm
======================================================  ============
10 licons on p+, 585 ohm each, in parallel              58.5
one via1 at 4.5 ohm                                     4.5
10 mcons at 9.3 ohm each, in parallel                   0.93
li1 and metal1 along the strip                          0.5
p+ from the contact row to the gate, 197 ohm/sq         4.3 a side
======================================================  ============

The wiring in metal and vias is about 6 ohm of it. The rest is the contacts and the diffusion, which the generator already places along the whole strip, so no change of the wiring removes it. With every via set to zero in the same probe, the ratio at tt moved only from 0.797 to 0.810. The layout was therefore not changed. The kit's model carries its own source and drain resistance (rdsw about 548 ohm·um for the pfet), and the kit does not state whether its fits include the contacts, so the rc netlist may count them twice. The specification asks for rc, so S2 was sized on it.

First attempt
-------------

The first attempt (cells/lpscdac_s2_attempt1.tcl and cells/lpscdac_s2_attempt1_vdd.tcl) is a single transmission gate of nfet_01v8 (4 um, two fingers) and pfet_01v8 with its gate on PHI2B, its n-well on VREFP (wp 36.6 um) or on VDD (wp 46.44 um), all gates 0.15 um long. The pfet widths were set for a ratio of 1.000 at tt by bisection on schematic decks of the kit's devices, which are not part of the project. Its benches are bench/tgate_attempt1.sch, tgate_attempt1_vdd.sch and tgate_attempt1_off.sch, DC decks with the pfet gate held at 0 V. Their rows are stretch rows now, except s2_isolation_attempt1.

Extracted with capacitance only (``signoff run`` at commit 3222672):

=======  ============================  ==============================
Corner   n-well on VREFP               n-well on VDD
=======  ============================  ==============================
tt       1.000                         1.001
ss_cold  1.757 *                       2.297 *
ss_hot   0.661 *                       0.640 *
ff_cold  1.422 *                       1.479 *
ff_hot   0.641 *                       0.565 *
sf_cold  2.387 *                       3.561 *
sf_hot   0.761 *                       0.734 *
fs_cold  1.179                         1.191
fs_hot   0.564 *                       0.502 *
=======  ============================  ==============================

In the same run, the gate with its n-well on VREFP had 434, 1581 and 5913 ohm at 0.6, 0.8 and 0.9 V at ss_cold, 311, 699 and 1771 at sf_cold, and 416, 1492 and 1766 at fs_cold. Extracted with resistance, the ratios of the last run are in the third table above.

Both cells meet the window at tt and at fs_cold only. The spread is set by temperature. At 0 V the nfet conducts with 1.8 V of gate drive, and its resistance rises with temperature as the mobility falls. At 1.2 V only the pfet conducts, with 1.2 V of gate drive and its threshold raised by the well, so it runs close to threshold and its resistance falls with temperature. Schematic runs of the same gate with wn of 2, 4 and 6 um gave the same spread to within a few percent, so no sizing of this gate reaches the window. In these runs the kit's corner sf gives the lowest nfet resistance and the highest pfet resistance of the four skewed corners at −40 °C, the fast-n, slow-p combination, while the header of the kit's model library describes sf as slow n and fast p. The tables use the kit's names.
