Design review
=============

The first table holds the twelve findings of the design review of the plan, the second the cases of a second review, the third the findings of the review of the change to S2, the fourth those of the review of the benches of rows 1 to 5, and the fifth those of the review of the calibration and the views. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it, or the later work that will. The signoff run at 947a147 that the cells name is ``signoff run signoff/lpscdac.toml`` at commit 947a147.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Row 5 carried the final value of FB back to the edge, although FB keeps decaying through R in phase 2. With an ideal switch the rising step after 40 zeros reads 2.1 % of the step.
     - blocks row 5 on a perfect circuit
     - The settled part of phase 2 is fitted with its own exponential. The second review (case 2) shows that such a fit also absorbs a slow charge-sharing tail, so row 5 also prints the unfinished share of V_X − V_FB.
     - The share bench fits the settled part of phase 2 towards VCM at the four worst steps in both halves (doc/lpscdac.rst, Settling of row 5). On the ideal stand-in of tests/share.test row 5 reads 0.0006 %, below the 0.1 % that the finding asks. On the DAC it reads at most 0.040 % (ss_hot).
   * - 2
     - S2 was sized in the middle of the range. Its weak point is the top of the range of FB at −40 °C, where the unit gate has 36 kohm at 0.9 V in ss.
     - blocks row 5
     - The worst steps include a 1 after ones and a 0 after zeros. S2 is sized by transients at ss, sf and fs at −40 °C together with VCM.
     - The resistance of S2 at 0.6, 0.8 and 0.9 V is printed by the tgate bench at all nine corners (doc/tgate_ratio.rst). The first attempt had 5.9 kohm at 0.9 V at ss_cold, above the budget of 2.9 kohm. The second attempt, whose pfets are boosted, stays below 1.6 kohm at every level and corner. The share bench prints all four steps in both halves at all nine corners. The worst steps are the small ones at the ends of the range, as the finding expects, and the worst figure is 0.040 % (a 1 after 1s on FBP at ss_hot).
   * - 3
     - The S2 that row 5 needs puts 15 to 45 fF on X, which moves β by 1.2 % to 4.2 %, about 30 % of it with the voltage.
     - blocks row 3
     - β from two runs that differ in one bit, X on the inner strips of S2, a MIM of about ten times the fixed part of Cx on FB, β at both ends of the range.
     - ``aqu::tgate`` puts X on the inner strips. In the extracted lpscdac_s2_attempt1 each nfet finger has 0.33 um² of drain on X against 0.62 um² on Y. The second attempt is sized for about 1.15 kohm rather than the lowest resistance, and its extracted wiring on X is 3.2 fF. Its β spreads by 1.0 % over corners and operating points in the schematic study (``make study``). Later: the share bench and a hand calculation of Cx.
   * - 4
     - β and γ were carried back with τ instead of the phase 2 decay R(C_lp,fb + Cs), so β read −0.48 % to +2.3 % and τ 0.59 % low.
     - wrong figures in rows 1 and 3
     - The phase 2 decay is fitted on phase 2 samples of the same run. The calibration aims at 1.2716 us.
     - β: tests/share.test fits waveforms with a known β and different decays in the two phases, and the row beta_hand holds β against C_X/(C_X + C_FB) at tt. γ and τ: ``calib::impulse`` (calib/fit.tcl) fits the phase 2 decay on phase 2 samples of the impulse run and carries FB's jump back to the edge with it, and calib/trim.tcl aims at 1.2716 us. tests/calib.test reads β, τ1, τ2, γ and τ of each half of a synthetic response with known figures and different decays in the two phases back within 5e-6, and r within 2e-5 (calib-fit-synthetic), and the calibration of an ideal stand-in DAC gives its hand τ within 1e-4 (calib-trim-figures). The row tau_hand holds τ at tt within 2 % of R·C_FB·Ts/(Ts − β·T2) by eq. 3.6, 0.34 and 0.64 % in the signoff run at 947a147, and check/hand.py holds β of the calibration (trim_beta) within 0.5 % of the share bench's at tt, +0.11 and −0.09 % in that run.
   * - 5
     - The sense of the trim was not stated, so a search from code 5 ended 18 % high at tt.
     - blocks row 1
     - R(code) = R_fix + (15 − code)·R_u. The calibration simulates codes 0 and 15, interpolates and simulates the prediction and at most one neighbour.
     - The hand values of the string follow the stated sense, and the DC run of the extracted string holds them at every code (row string_hand, 0.31 and 0.32 % at tt). ``calib::search`` (calib/search.tcl) runs codes 0 and 15, predicts the code linearly and clamps it to 0..15, and runs one neighbour only when the prediction misses by more than half a step. tests/calib.test takes the search to a target inside the span, at each end code, just past each end and just either side of half a step, with the halves in both orders, and its raw reader refuses a file that is missing, cut short, garbled or holds NaN. The calibration chose code 10 at all nine corners in the signoff run at 947a147.
   * - 6
     - The trim search needed up to seven runs against five.
     - blocks rows 1 and 2 at hot corners
     - Four runs, each with the impulse and its reference as two copies in one deck.
     - The trim bench prints its run count at every corner, and the stretch row trim_runs holds it to four. Each run holds the impulse copy and its reference as two copies of the extracted DAC in one deck (bench/trim.sch). The calibration took three runs at all nine corners and at the eight corners of trim_scaled in the signoff run at 947a147, and tests/calib.test holds the stand-in's calibration to four (calib-trim-code).
   * - 7
     - The CI budget did not close, about 131 CPU-minutes against 90.
     - breaks CI time
     - A cost table measured on the first extracted DAC, short mismatch decks, trim runs of at most 30 periods.
     - .ci/run prints the time of each stage. Later: the cost table.
   * - 8
     - At 9.6 MHz the low-pass pole of the DAC misses τc by 8 %.
     - wrong figure for the loop
     - fclk = 8.2404 MHz in the locked corners.
     - The corners of signoff/lpscdac.limits.toml carry fclk = 8.2404e6, checked by ``signoff lock``. Later: the Tcl model evaluation.
   * - 9
     - The lock had no pending list, so the first landing could never list an unbuilt row.
     - blocks CI
     - signoff/pending is locked.
     - ``signoff lock`` in every CI run.
   * - 10
     - tg_pfet_third cannot be caught while row 6 fails at some corner on the clean design.
     - a fault not caught
     - The fault stays pending with that reason.
     - Row 6 holds at all nine corners with the second attempt, and the fault tg_pfet_third (tests/faults/tg_pfet_third.patch) is caught by row 6 at all nine corners in ``signoff run``.
   * - 11
     - trim_segment_short is caught only at the four hot corners.
     - a fault caught at fewer corners
     - Stated in the plan. The hot corners are never dropped from the trim bench.
     - Since finding 27 the fault shorts the 4-unit segment, which the codes of all nine corners keep in the string, so row 1 catches it at every corner and no longer only at 125 °C. In the signoff run at 947a147 signoff's faults check ran it on row tau_trimmed at the nine corners, where the faulted copy chose code 8 and missed row 1 at each (finding 27).
   * - 12
     - Row 6 spreads by 4.4 to 7.6 over the corners against the 1.56 that the window allows.
     - row 6 at risk of being out of reach
     - Three recorded attempts, and out_of_reach records in the locked row if none reaches the window.
     - First attempt recorded in doc/tgate_ratio.rst: spread 4.2 with the n-well on VREFP, 7.1 on VDD, on the extracted cells. The second attempt, a T-switch with boosted lvt pfets, meets the window at all nine corners with a spread of 1.30 on the cell extracted with resistance. No third attempt is needed.

Cases of the second review
--------------------------

Each case was run as the shortest simulation that shows it. The decks are in bench/review and ``make review`` runs them, in about 17 s. The figures below are from that run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the selector gates on D in the positive half, D high turns the nfet on, Cs samples VREFN and FB falls, although a 1 must raise FBP. In case1_selector FB falls by 39 mV in the first period with D high.
     - the modulator latches
     - D high samples VREFP in the positive half, so that half's selector gates are driven by DB and the negative half's by D (doc/lpscdac.rst). With the gates on DB, FB rises by 65 mV.
     - Not built yet. Later: the share bench checks the sign of the OUTP impulse response. Listed in signoff/pending under aqulay:cell:lpscdac.
   * - 2
     - An exponential fitted to FB from 30 to 59 ns after the PHI2 edge takes a slow charge-sharing tail for the settled value. With S2 at 36 kohm the fit reads 16.6 % where FB misses by 69.5 % at 12.1 ns (case2_fit), and with the kit's unit gate at ss and −40 °C it reads 8.4 % against 34.3 % (case2_fit_kit).
     - row 5 passes a gate that fails it
     - Row 5 also prints ``|V_X − V_FB|`` at 10 % of Ts as a share of its value just before the PHI2 edge, which needs no fitted value. It reads 69.7 % and 34.2 % in the two decks.
     - The share bench prints ``unfinished_pct`` at the four worst steps in both halves, and the project's row share_unfinished holds the worst to 1 % at every corner. On the DAC it reads at most 0.142 % (ss_hot). In tests/share.test a written tail of the sharing reads as its own share just past 1 %.
   * - 3
     - With the bodies of S2 on FB, X at 1.2 V and FB at 0.22 V forward-bias the pfet's drain junction, and 0.83 mA flows into FB while S2 is off, 42 times Cs·1.2 V in half a period. The mirror case, X at 0 V and FB at 0.8 V, passes 32 uA through the nfet's junction (case3_bodies).
     - the second attempt of row 6 fails the DAC
     - An attempt for row 6 counts only if it also isolates X from FB in phase 1. The second attempt must switch the bodies to safe rails while S2 is off, or be dropped.
     - The project's rows s2_isolation and s2_isolation_attempt1: bench/tgate_off.sch and bench/tgate_attempt1_off.sch hold each S2 off at both ends of the swing at every corner, with at most 0.1 % of Cs·1.2 V in half a period. The second attempt ties no body to FB and keeps its wells on VREFP.

Findings of the review of the S2 change
---------------------------------------

These findings come with the second attempt at row 6, the lvt pfet whose gate G is boosted to about VREFP − VDD (doc/tgate_ratio.rst).

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - With G clamped at VREFP in phase 1 and X at 1.2 V, the lvt pfet has no gate drive and leaks into FB, 14 uA at fs and 125 °C, which raises β to 0.149.
     - blocks row 3 and s2_isolation at the hot corners
     - S2 is a T-switch whose midpoint is pulled to VREFN in phase 1, so the X-side pfet leaks into VREFN. The Y-side pfet sees FB against a gate at VREFP and is 0.5 um long to cut its leak. The three-level gate of the plan was studied and dropped, because its phase 1 capacitor loads G in phase 2 and G reaches only −0.02 to +0.13 V.
     - The row s2_isolation on bench/tgate_off.sch with the driver clocked, at all nine corners: 0.019 % at worst (fs_hot) in the ``signoff run`` of the commit named in doc/tgate_ratio_tables.rst. β after runs of 0s and of 1s in bench/study/beta.spice at all nine corners (``make study``): 0.0902 to 0.0912 with the T-switch.
   * - 14
     - A restart with G at VREFP and PHI2B low pushes G to about 2.85 V.
     - oxide overstress and injection on every restart
     - The clock stops, resets and powers up only with PHI2 low (doc/lpscdac.rst, port rules). The clamp of the driver turns on before Cb pushes G up, so a restart that breaks the rule still holds G to about 0.2 V above VREFP.
     - The row s2_oxide on bench/tgate_stress.sch, which includes a restart with G at VREFP and PHI2B low, at all nine corners: 1.885 V at worst against 1.98 V (doc/tgate_ratio.rst). The stretch row s2_junction prints the forward bias of the clamp's drain at the restart, 0.21 V at worst.
   * - 15
     - A DC deck cannot see the boost: Cb is open and G sits at VREFP.
     - row 6 and tg_pfet_third unjudgeable
     - bench/tgate.sch is a transient with the drawn driver clocked, sampling late in phase 2 of the second period. No source stands in for G.
     - Row 6 at all nine corners, 0.881 to 1.143. G's level is compared with VREFP − VDD · Cb / (Cb + C_G) from the extracted netlist by bench/gate_level.py, row s2_gate_hand at tt (tests/gate_level.test holds the script to a stand-in netlist). The fault tg_pfet_third is caught at all nine corners.
   * - 16
     - If VCM is driven before VREFP is up, FB forward-biases the drains of S2's pfets into their n-well on VREFP.
     - injection at power-up
     - VREFP is up before the integrator drives VCM (doc/lpscdac.rst, port rules).
     - The row powerup_junction on bench/lpscdac_powerup.sch, at most 10 nA of forward current from FB or X, directly or through a channel, into a well or the substrate at the four corners at 125 °C, with VCM at 0.6 V (doc/lpscdac.rst). On the DAC of commit 2deb60d the order of the rule gives below 1e-13 nA, and VCM 7 us ahead of VREFP 712 to 731 nA. A stand-in with the junctions of a T-switch gives more than 100 nA in the forbidden order at 125 °C (tests/bench.test).

Findings of the review of the benches of rows 1 to 5
----------------------------------------------------

The first layout of the DAC showed the benches of rows 1 to 5 far over the CI budget, and the plan's benches and budget were rewritten. Findings 17 to 21 come from the review of that rewrite, and 22 and 23 were found while the first layout was measured.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - S2's midpoint is reset to VREFN in phase 1, so FB loses part of its charge at each phase 2 edge, and γ taken as r/(1 − β) reads τ several per cent low.
     - rows 1 and 2 fail at the hot corners, a fault not caught
     - γ is the decay of FB between two sharing edges (eq. 3.3 of section 3.2 of Efficient Sigma-Delta modulators for ultra-deep sub-micron CMOS), measured on the FB difference of two copies. r, r/γ and 1 − β are printed beside it, and the share bench measures the net charge that S2 takes from FB.
     - The time constant bench that took γ so was replaced by the trim bench, which takes γ by eq. 3.2 from τ1 and τ2, each fitted within its own phase (finding 24), and never from r. The trim bench prints r, r/γ, the share of the FB difference kept at the sharing edge and 1 − β of each half at all nine corners. In the signoff run at 947a147 r/γ reads 0.9030 to 0.9053 and the kept share 0.8994 to 0.9059, against 1 − β of 0.9087 to 0.9094, and tests/calib.test holds r of the ideal stand-in to (1 − β)γ within 1e-4 (calib-trim-tail). bench/share.py prints the net charge that S2 takes from FB over a period as a capacitance on FB (s2_take_ff, 34 to 67 fF over the nine corners), with the shares of the FB difference that the rising edge keeps and the falling edge gives back, tested on written waveforms with a known loss and on an ideal stand-in whose 5 fF between X and FB it reads (tests/share.test).
   * - 18
     - Row 4's 30 samples would run the whole share bench each, and two copies in one deck get independent mismatch draws.
     - breaks CI time, wrong row 4
     - In a mismatch sample the share bench runs one one-bit pair as two runs in one ngspice process separated by reset.
     - bench/share.py runs bench/share_mc.sch in a run with a seed: one copy of the DAC in four runs in one process, two one-bit pairs, as the halves meet the same operating point only after runs of 0s and of 1s (doc/lpscdac.rst). Row beta_mismatch runs its 30 samples in ``signoff run``. tests/mc.test shows that two MIM units in one deck under the kit's mismatch model differ while one keeps its value across reset. The 3σ of the samples lies within a factor of 2 of the hand estimate from the kit's MIM mismatch (check/hand.py, 1.03 at commit 8d28fc1), and ``make mc N=200`` runs more samples.
   * - 19
     - The budget left out the reading of the models, the faulted rebuilds and extractions, and the trim fault re-running every code at nine corners.
     - breaks CI time
     - Each corner's codes run in one ngspice process with alterparam and reset, and the budget counts the model reads and the faulted builds.
     - .ci/run prints the wall and CPU time of each stage through .ci/stage (tests/stage.test). calib/spice.tcl runs every code of a corner of the trim benches in one ngspice process, changed with alterparam and reset, so the models are read once a corner. The cost table of doc/lpscdac.rst lists each bench's CPU time and the set-up of a run.
   * - 20
     - Under trim_segment_short at 125 °C the linear prediction of the code is about −15, and simulating it voids the run.
     - a fault not caught, a row voided
     - The prediction is clamped to 0..15 and the end code is simulated, with τ and the margin printed and a zero exit.
     - ``calib::search`` clamps the prediction to 0..15 and ends at the nearer end code, for which calib/trim.tcl prints τ and a negative margin and exits with 0. tests/calib.test takes the search to targets just past and well past each end (calib-search-past-ends, calib-search-far-past), and runs the calibration of the ideal stand-in with a target 1.49 % past code 0, which ends there after two runs with a zero exit (calib-trim-unreachable).
   * - 21
     - A tolerance of 0.1 % of a residual figure is below the solver's floor, so no step but 0.05 ns would pass.
     - breaks CI time
     - Each figure gets an absolute tolerance, a small fraction of its row's window in its own unit.
     - bench/steps.py judges every figure of a bench at each step against the same bench at 0.05 ns with 0.1 % of its row's window, 0.01 percentage points for rows 4 and 5 and the margins of the trim span, and 1 ps for the leads of S2's clamp (tests/steps.test). Every bench of S2 and of the DAC runs at the largest step that holds at the corners of its rows (doc/steps_s2.rst, doc/steps_dac.rst), but lpscdac_powerup, which was studied at ff_hot alone. tgate now averages its currents and tgate_stress runs at a relative tolerance of 1e-5, so that their figures hold at 2 ns (doc/tgate_ratio.rst).
   * - 22
     - ngspice leaves the xhigh_po body flat over temperature and the process corners carry nominal resistors, so rows 1 and 2 would pass at nine corners with one code.
     - rows 1 and 2 blind to the trim's main task
     - The span is designed for the model's tc1 and tc2, and binding rows at the four cold and four hot corners will run on a copy of the extracted netlist with scaled segment bodies.
     - aqu::lpscdac scales the R that τ needs by the body's coefficients read from the kit's model, against tnom since finding 25 (1.17196 at −40 °C and 0.78 at 125 °C in the hand values that it writes). The rows span_cold_margin and span_hot_margin hold those ends inside codes 15 and 0 at tt. The bench trim_scaled runs the calibration at the four cold and four hot corners on a copy of the extracted netlist whose segment bodies ``calib::scalenetlist`` (calib/netlist.tcl) scales, and the rows tau_trimmed_scaled and trim_range_scaled hold rows 1 and 2 there. tests/calib.test holds the scaling of a long and a short segment against a hand figure (calib-scale). In the signoff run at 947a147 the scaled calibration chose code 14 at −40 °C and code 1 at 125 °C, where the flat body takes code 10.
   * - 23
     - The span was set with C_lp,fb at 10 pF, and on the first layout τ at code 9 read 1.47 to 1.52 us, so −40 °C would need R below code 15.
     - row 2 fails at the cold corners
     - The string is redrawn and its span centred on τ measured on the extracted DAC at tt.
     - doc/lpscdac.rst gives τ at codes 0, 9 and 15 on both layouts, R by hand and by a DC run of the extracted string (row string_hand), the steps (row trim_step) and the margins at both ends. The span was centred again on τ by eq. 3.2 (finding 25), and the trim bench now prints the margins (rows span_cold_margin and span_hot_margin). In the signoff run at 947a147 they read 2.05 and 2.22 % at −40 °C and 1.89 and 2.14 % at 125 °C, and code 15 on the scaled netlist lies 2.39 to 2.96 % below 1.2716 us at the cold corners.

Findings of the review of the calibration and the views
-------------------------------------------------------

The extracted DAC of commit 0f8abd9 was measured at code 9 with two copies that differ in one bit, with FB near 0.24 V and near 0.8 V, at tt and at sf_cold. That measurement showed that γ as first planned was the wrong figure for row 1 (finding 24). Findings 25 to 29 come from the review of the revised calibration, the models, the views and the budget, whose cases were worked with probes of the same extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - The FB difference between two sharing edges also carries the charge that S2 gives back to FB as it opens, and that charge grows with the level of FB. At code 9 τ from this decay read 1.2970 us with FB low and 1.3343 us with FB high at tt, 2.9 % apart, and 1.2576 and 1.3289 us at sf_cold, 5.7 % apart. The two halves share one code and row 1's window is 5.74 % wide, so with steps of 3.3 % no code passes row 1 at sf_cold.
     - row 1 fails through the definition of γ
     - γ follows from eq. 3.2 with τ1 and τ2, each fitted within its own phase, and τ from eq. 3.6. The decay between sharing edges, the retained fraction r/γ and τp are printed beside τ, and τp is held against τc as a stretch row.
     - ``calib::impulse`` (calib/fit.tcl) fits τ1 and τ2 on the current difference in phases 1 and 2 of the impulse period and the next, clear of the clock's and D's edges. In tests/calib.test a response that gives 0.4 % back to FBP at the falling edge and keeps 0.905 of FBN at the sharing edge leaves τ within 1e-7 of its value without them, while FBP's decay between edges reads 1.31490 against 1.26038 us (calib-fit-given-back). At code 10 in the signoff run at 947a147 the decay between edges gives 1.2940 us on FBP and 1.3365 us on FBN at tt, and 1.2581 and 1.3315 us at sf_cold, while τ by eq. 3.2 gives 1.2615 and 1.2652 us, and 1.2570 and 1.2630 us. The halves lie at most 0.55 % apart (ss_cold), and row 1 holds at all nine corners with 1.2570 to 1.2665 us. The stretch row trim_pole reads τp 0.6122 to 0.6191 us, 2.7 to 3.8 % below τc, and 17 of its 18 values miss its window of 0.6175 to 0.6541 us.
   * - 25
     - The span was centred on τ from the decay between sharing edges, which reads 3 to 5.6 % above τ by eq. 3.2 at the same R. It also took the body's factor at 125 °C as 0.7839 against 27 °C, while the scaled rows take 0.780 against tnom, 25 °C. On the scaled netlist at sf_hot code 0 then reached only 1.2631 us on FBP and 1.2657 us on FBN, 0.67 % and 0.47 % below 1.2716 us, while code 15 at sf_cold had 7 % to spare.
     - the scaled row 2 fails at the hot corners
     - The span is centred on τ by eq. 3.2 with the scaled rows' own factors, 1.172 and 0.780, which puts about 3.5 kohm more into the fixed part. The scaling acts on the effective body length leff = l − 0.0592 um.
     - cells/lpscdac.tcl draws the string for 110.3 and 110.5 kohm with the body at tnom, and aqu::lpscdac takes the factors against tnom. ``calib::scalenetlist`` scales leff of every xhigh_po segment by the factor that it reads from the kit's model, and tests/calib.test holds a long and a short segment at −40 °C and 125 °C against the hand figure (calib-scale). In the signoff run at 947a147 code 0 on the scaled netlist at sf_hot gives 1.2977 us on FBP and 1.3005 us on FBN, 2.05 % and 2.27 % above 1.2716 us. The scaled calibration chose code 14 at the four cold corners and code 1 at the four hot ones, with τ 1.2671 to 1.2887 us (row tau_trimmed_scaled) and margins of 2.05 to 2.96 % (row trim_range_scaled).
   * - 26
     - P(s) and the Verilog-A model were given R as the hand figure of 121.4 kohm. The DC run of the built string reads 109.49 kohm at code 9, so τ/R is 10.34 pF rather than 11.47 pF, and each period's charge predicted from the hand R comes out 9.9 % low.
     - both model checks fail on a clean DAC
     - Every model takes R at the chosen code from the DC run of the string.
     - The trim bench reads R of each half's string at the chosen code from two operating points with 0 and 0.45 uA forced into FB, in the same ngspice process (stretch row trim_r, 109.77 to 110.06 kohm at code 10 in the signoff run at 947a147). The row tau_hand compares τ with R·C_FB·Ts/(Ts − β·T2) by eq. 3.6 with that R. Later: the model check and the Verilog-A bench, which signoff/pending still lists (order of work 8 and 9).
   * - 27
     - R is flat at the nine corners, so the calibration chose code 9 (8 at sf_cold), and both codes short the 8-unit segment through its switch. With that segment shorted, codes 0 and 15 gave τ 1.289 and 1.012 us, the prediction was code 1, and code 1 read 1.2521 us at tt, inside row 1, with row 2 at +1.4 %. The fault went uncaught, so signoff failed.
     - a fault not caught
     - The fault shorts the 4-unit segment, which codes 8 to 11 keep in the string. With it shorted no code comes within two units of the R that the nine corners need, and row 1 misses by about 6.5 % at every corner.
     - tests/faults/trim_segment_short.patch straps the trim switch of TRIM[2] in both halves from source to drain, and the fault must fail spec:tau_trimmed. In the signoff run at 947a147 the faulted calibration ran codes 0, 15, 8 and 7 and chose code 8 at all nine corners, with τ 1.1741 to 1.1803 us, below row 1's 1.2350 us, while code 7 gives 1.3720 to 1.3870 us, above its 1.3081 us. The fault was caught, and signoff's faults check passed 5 of 5.
   * - 28
     - The python3 on PATH is pyenv's 3.11.7, whose module path leaves out Debian's packages. Debian's python3-matplotlib, built for the system's Python 3.13, can then be imported neither by make nor in the virtual environment that .ci/run makes, and the test of the datasheet generator would crash in CI.
     - breaks CI and the datasheet
     - .ci/run installs matplotlib from PyPI into the project's own virtual environment when the python3 on PATH cannot import it.
     - Later: the generator's test in CI on a clean clone with an empty HOME (order of work 10). .ci/run makes a virtual environment only for KLayout's module so far.
   * - 29
     - At six periods a code the trim bench took about 81 CPU-s a corner, 12.2 CPU-minutes at the nine corners, 10.8 on the scaled string and 13.7 for the fault with its rebuild. With the 60.5 CPU-minutes that signoff took then, that came to about 97 against 90, or 48.6 minutes of wall time on 2 cores for signoff alone.
     - breaks the CI budget
     - A code runs about 2.2 periods. The reference current gets a bench of its own with two copies, so that cs_grown re-runs only the share bench. The scaled rows and the model bench are booked in the budget table, which comes to about 78 to 82 CPU-minutes.
     - bench/trim.sch starts each code at its steady state with .ic and runs 2.2 periods at a maximum step of 1 ns, where the figures of the binding rows hold to their runs at 0.05 ns, though τp of the stretch row trim_pole moves by 2.4 times its tolerance (doc/steps_trim.rst). In that study the nine corners of trim took 434 CPU-s and the eight of trim_scaled 382 CPU-s. bench/share_iref.sch holds the reference current deck with two copies, but the deck still runs inside the share bench, because the locked row iref names share.iref_ua, so cs_grown still re-runs it. That part of the fix is open. The signoff run at 947a147, its five faults included, took 37.1 CPU-minutes (2227 s of user and system time) and 9 min 49 s of wall time on 8 cores. .ci/run prints the CPU time of signoff through .ci/stage. On a clean clone of commit e2589ac pinned to two cores, signoff took 35.9 CPU-minutes and 1100 s wall, and the whole of .ci/run 41.5 CPU-minutes and 1417 s wall. doc/lpscdac.rst (Simulation cost) gives the budget table from the step studies beside these figures.
   * - 30
     - The port table called TRIM static, but code 10, found at 27 °C and held, misses row 1 at −40 °C and 125 °C.
     - misleads users
     - TRIM is set for the operating temperature.
     - doc/lpscdac.rst, Ports and The calibration.
