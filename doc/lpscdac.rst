The DAC
=======

The DAC is the differential low-pass filtering switched-capacitor DAC of section 3 of Efficient Sigma-Delta modulators for ultra-deep sub-micron CMOS. Each half samples a reference on Cs in phase 1, shares its charge with C_lp,fb through S2 in phase 2, and lets FB decay through the trimmed resistor into the virtual ground of the first integrator. The cell lpscdac is drawn by ``aqu::lpscdac -fb 100e3 -cs 1p -clp 10p -trimbits 4`` (cells/lpscdac.tcl) from the library's primitives and is signed with resistance and capacitance extracted.

Values
------

aqu::lpscdac computes the DAC from its arguments and prints these values when it runs (build/lpscdac.magic.log, and the terminal under make).

==========================  ===========================  ==============================================
Quantity                    Value                        From
==========================  ===========================  ==============================================
τ                           1.2732 us                    2/(5π·fb)
τc                          0.63662 us                   τ/2
β                           0.090909                     Cs/(Cs + C_lp,fb)
γ                           0.909091                     1 − β
(1 − β)γ                    0.826446                     tail ratio from one period to the next
fclk, Ts                    8.2404 MHz, 121.35 ns        1/(τ·ln(1/γ))
R at the nominal code       121.35 kohm                  1/(fclk·Cs)
R_u                         3964 ohm                     0.49·R/15
segment                     0.69 × 1.26 um, 3972 ohm     res_xhigh_po_0p69, by the kit's model at tt
string                      40 segments                  R_fix of 25 units, trim segments of 1, 2, 4, 8
R(15), R(0)                 0.8183 R, 1.3093 R           with the drawn segment
nominal code                9                            R(code) nearest R
==========================  ===========================  ==============================================

The trim string gives R(code) = R_fix + (15 − code)·R_u. A high bit of TRIM[3:0] closes the nfet across its segment, so R falls as the code rises.

Ports
-----

=========  =========  =========  ======================================================================
Port       Direction  Layer      Description
=========  =========  =========  ======================================================================
VDD        supply     metal3     1.8 V, switch gates and the n-wells of S1 and the selector
VSS        supply     metal3     0 V, substrate, guard rings and MIM bottom plates
VREFP      input      metal3     1.2 V, upper reference and the n-well of S2's pfets
VREFN      input      metal3     0 V, lower reference
D, DB      input      metal3     quantizer bit and its complement, changed only while PHI1 is low
PHI1       input      metal3     phase 1, and the midpoint reset of S2
PHI1B      input      metal3     complement of PHI1, the pfet of S1
PHI2       input      metal3     phase 2, the nfets of S2
PHI2B      input      metal3     complement of PHI2, the driver of S2's boosted gate
TRIM[3:0]  input      metal3     trim code, static during operation
OUTP       output     metal4     current of the positive half into its virtual ground
OUTN       output     metal4     current of the negative half into its virtual ground
=========  =========  =========  ======================================================================

The supply, reference, clock, data and trim ports are horizontal metal3 rails across the DAC, labelled at their left ends. FBP, XP, FBN and XN are labelled inside the top cell on their own wires (FB on metal4, X on metal5), so benches probe them as ``v(xdac.fbp)``.

Elements
--------

=======================  =====================================  =====================================================
Element                  Devices, W / L in um                   Connects
=======================  =====================================  =====================================================
reference selector       pfet_01v8 4 / 0.15, nfet_01v8 2/0.15   VREFP and VREFN to node A, gates on DB (positive half) or D
S1                       nfet_01v8 1 / 0.15, pfet_01v8 2/0.15   A to X, gates PHI1 and PHI1B, n-well on VDD
Cs                       one MIM unit of 22.21 um               X to VSS, top plate on X
S2 and its driver        the cell lpscdac_s2                    X to FB (doc/tgate_ratio.rst)
C_lp,fb                  ten MIM units of 22.21 um              FB to VSS, top plates on FB
balancing MIM            one MIM of 12.1 um, 0.30 pF            FB to VSS
R                        40 segments res_xhigh_po 0.69/1.26     FB to OUT, fixed part from FB, trim segments at OUT
trim switches            nfet_01v8 4 / 0.15, one a bit          across the segments of 1, 2, 4 and 8 units
=======================  =====================================  =====================================================

The selector's pfet sees only 1.2 V of gate drive at VREFP, so it is twice the nfet's width. Their sizes come from an estimate of the on-resistance of the path from VREFP, which gives a time constant of about 6 ns with Cs against the 59 ns of phase 1. S1 is kept small because its junction on X adds to Cs. The settling of X is not yet measured on the extracted DAC.

The balancing MIM stands against the fixed part of the capacitance on X (S1, S2 and the wiring of X), which adds to Cs and raises β by about 0.09 % a femtofarad. A MIM of ten times that capacitance on FB restores the ratio. Its value of 0.30 pF is a first estimate of 30 fF on X, and the share bench of row 3 sets it from the extracted DAC.

Floorplan
---------

The DAC is 226 um wide and 247 um high, 55838 um² in ``signoff run`` at commit cb69603, which misses the stretch row of 50000 um². The cap array with its buses takes 32750 um² on its pitch of 27.01 by 23.81 um, against about 28000 um² in the plan's estimate, and the switch blocks, as tall as the 2.5 pF of S2's driver, set the height of the top row. The cap array takes the lower two thirds. Above it the port rails run across the whole width, and above them sit the positive half on the left, the negative half mirrored on the right, and the two resistor strings between them over their trim switches.

Each half (lpscdac_half) is one guard ring of p+ tap around the selector, S1, S2 with its driver and the balancing MIM. Every port of the half ends on metal2 at its lower edge and drops to its rail. X leaves between S1 and S2, where a metal5 riser from the array lands.

The cap array (lpscdac_caps) holds the 22 active units in 4 rows by 6 columns inside one ring of dummies, 6 by 8 places. Two inner places are spares, drawn and tied as dummies. All four buses run above the array, XP and XN nearest to it, so X reaches S2 over the shortest path and FB leaves the array beside it. Each metal4 trunk serves one group in its own channel between shields on VSS, so no wire of X passes over a unit of FB or the reverse. X rises from its bus to the half on metal5 and crosses the bus of FB of its half there, an overlap of 1.6 by 1.6 um.

The strings (lpscdac_string) are one resistor array of 80 segments, the two strings interleaved column by column between two dummies at each end, inside their own p+ ring. The trim switches of both halves (lpscdac_trim) are one row of eight nfets in a guard ring between the strings and the rails. Their gates share the TRIM rails, so both halves take the same code.

Matching
--------

Each half takes three adjacent columns of the array. Cs is in the middle column, and C_lp,fb fills the two outer columns and both ends of the middle one:

::

    FBP FBP FBP   FBN FBN FBN
    FBP  -  FBP   FBN  -  FBN
    FBP XP  FBP   FBN XN  FBN
    FBP FBP FBP   FBN FBN FBN

Cs sits at the centroid of its own C_lp,fb across the array, so a gradient along the rows does not change β. Along the columns the centroid of C_lp,fb is half a row above Cs in both halves alike, so a gradient there moves both β by the same amount and leaves their difference. The negative half is the mirror image of the positive half, so every gradient that is even about the array's middle also moves both alike, and X of both halves has trunks of equal length between the same shields. XN's bus lies 3.2 um further from the array than XP's, which adds about 0.5 fF of metal4 to XN.

Segment k of both strings are neighbours, so a gradient along the strings moves R_fix and each trim segment of both halves alike. Both strings start at their left end, so FBN is carried over the middle of the top row to the first head of its string on a longer metal4 wire than FBP. The difference adds to C_lp,fb of the negative half only, and 10 fF there would move its β by 0.09 %.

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

bench/lpscdac_smoke.sch runs twelve periods at a VCM of 0.45 V, set by a parameter of the bench. D is 0 for ten periods and 1 in the eleventh, and changes only in phase 2 of the period before, so the 1 is shared at the eleventh rising edge of PHI2. The bench reads FB 0.5 ns before the middle of that edge and 0.1 Ts after it. The jump is the difference, and the hand figure is β (V_X − V_FB) with β = 1/11, V_X at VREFP in the positive half and at VREFN in the negative half, and V_FB the reading before the edge. The hand figure leaves out the decay of FB towards VCM in the 0.1 Ts after the edge, which adds about 1 % to the jump of FBP. The maximum time step is the parameter tstep, 0.2 ns by default, which the cost table below shows to be as accurate as 0.05 ns for the jump.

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

Simulation cost
---------------

The smoke bench was run on the extracted DAC in ngspice with one thread and the KLU solver at three maximum steps (``make cost`` at commit 6ae0e3e, 12 periods each, build/cost). The CPU time is that of each ngspice process and includes about 10 s of reading the kit's models.

============  ======================  ===============  ==============================
Maximum step  CPU per clock period    FBP jump         change against 0.05 ns
============  ======================  ===============  ==============================
0.05 ns       51.3 s                  85.3838 mV       0
0.1 ns        29.5 s                  85.3819 mV       −0.002 %
0.2 ns        16.9 s                  85.3822 mV       −0.002 %
============  ======================  ===============  ==============================

The same deck at 0.1 ns, timed by the shell over three periods before the table was made, took 87 s, 29 s a period. Without KLU it took 45 s a period.

The extracted DAC has 202 devices, about 800 nodes, 1575 capacitors and 4861 resistors. The devices cost more than the wiring. The schematic netlist of the DAC, without any parasitics, ran three periods in 45 s with KLU at 0.1 ns, and in 10 s with the 81 res_xhigh_po segments replaced by plain 3972 ohm resistors. The kit's model of the segment evaluates a voltage-dependent resistance in every segment at every step, and the string's 80 segments are three quarters of the device time.

At 0.2 ns the plan's benches cost far more than the plan's 90 CPU-minutes for signoff with faults.

==============================================================  =================  ==============
Bench                                                           Periods            CPU-minutes
==============================================================  =================  ==============
trim: 4 runs of 30 periods in two copies, nine corners          2160 (one copy)    608
share: the plan's 10 CPU-minutes at 0.85 s a period             706                199
fault trim_segment_short: row 1 again at the four hot corners   960                270
fault cs_grown: row 3 again at nine corners                     706                199
total                                                                              1276
==============================================================  =================  ==============

A period of two copies is counted as two periods. The total is 14 times the budget, before the rows already signed are counted, and the whole of CI took 48 CPU-minutes without the DAC (.ci/run at commit acc1d17). The trim and share benches therefore cannot be built as the plan sizes them. The step is already at the largest that was measured, so the remaining levers are the number of periods, the copies, and the cost of the string. Building the fixed part of the string from fewer, longer segments would remove most of the resistor model's share, and the calibration does not need R_fix in units of R_u. These choices belong to the trim and share benches and are not made here.
