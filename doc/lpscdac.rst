The DAC
=======

The DAC is the differential low-pass filtering switched-capacitor DAC of section 3 of Efficient Sigma-Delta modulators for ultra-deep sub-micron CMOS. Each half samples a reference on Cs in phase 1, shares its charge with C_lp,fb through S2 in phase 2, and lets FB decay through the trimmed resistor into the virtual ground of the first integrator. The cell lpscdac is drawn by ``aqu::lpscdac -fb 100e3 -cs 1p -clp 10p -trimbits 4`` (cells/lpscdac.tcl) from the library's primitives and is signed with resistance and capacitance extracted.

Values
------

aqu::lpscdac computes the DAC from its arguments and prints these values when it runs (build/lpscdac.magic.log, and the terminal under make). cells/lpscdac.tcl adds ``-rneed {110.3k 110.5k}``, the R that τ by eq. 3.2 needs on the extracted DAC with the body at tnom, and ``-balance 0.287p`` (see The string and its span).

==========================  ===========================  ==================================================
Quantity                    Value                        From
==========================  ===========================  ==================================================
τ                           1.2732 us                    2/(5π·fb)
τc                          0.63662 us                   τ/2
β                           0.090909                     Cs/(Cs + C_lp,fb)
γ                           0.909091                     1 − β
(1 − β)γ                    0.826446                     tail ratio from one period to the next
fclk, Ts                    8.2404 MHz, 121.35 ns        1/(τ·ln(1/γ))
1/(fclk·Cs)                 121.35 kohm                  R of the hand calculation
R needed at tnom            110.3 to 110.5 kohm          -rneed, from τ by eq. 3.2 on the extracted DAC
body at −40 °C, 125 °C      1.1720, 0.7800               tc1 and tc2 of the kit's xhigh_po model, to tnom 25 °C
R(15), R(10), R(0)          92.23, 109.64, 144.49 kohm   by the kit's model, 2 % beyond each end
R_u                         3482 ohm                     (R(0) − R(15))/15
trim switch                 310 ohm                      on-resistance at 27 °C, added to each trim segment
fixed part                  3 segments 0.69 × 9.62 um    makes up R(15)
trim segments               1.20, 2.31, 4.51, 8.93 um    1, 2, 4 and 8 R_u, each with 310 ohm
steps                       0.987 to 1.004 R_u           by hand, with the drawn lengths
code at tnom                10                           R(code) nearest the R needed
==========================  ===========================  ==================================================

The trim string gives R(code) = R_fix + Σ (bit set ? R_on ∥ R_bit : R_bit). A high bit of TRIM[3:0] closes the nfet across its segment, so R falls as the code rises.

Ports
-----

=========  =========  =========  ==============================================================================================
Port       Direction  Layer      Description
=========  =========  =========  ==============================================================================================
VDD        supply     metal3     1.8 V, switch gates and the n-wells of S1 and the selector
VSS        supply     metal3     0 V, substrate, guard rings and MIM bottom plates
VREFP      input      metal3     1.2 V, upper reference and the n-well of S2's pfets
VREFN      input      metal3     0 V, lower reference
D, DB      input      metal3     quantizer bit and its complement, changed only while PHI1 is low
PHI1       input      metal3     phase 1, and the midpoint reset of S2
PHI1B      input      metal3     complement of PHI1, the pfet of S1
PHI2       input      metal3     phase 2, the nfets of S2
PHI2B      input      metal3     complement of PHI2, the driver of S2's boosted gate
TRIM[3:0]  input      metal3     trim code, static during operation and set for the operating temperature (see The calibration)
OUTP       output     metal4     current of the positive half into its virtual ground
OUTN       output     metal4     current of the negative half into its virtual ground
=========  =========  =========  ==============================================================================================

The supply, reference, clock, data and trim ports are horizontal metal3 rails across the DAC, labelled at their left ends. FBP, XP, FBN and XN are labelled inside the top cell on their own wires (FB on metal4, X on metal5), so benches probe them as ``v(xdac.fbp)``.

Elements
--------

=======================  ===========================================  =====================================================
Element                  Devices, W / L in um                         Connects
=======================  ===========================================  =====================================================
reference selector       pfet_01v8 4 × 4 / 0.15, nfet_01v8 2 / 0.15   VREFP and VREFN to node A, gates on DB (positive half) or D
S1                       nfet_01v8 1 / 0.15, pfet_01v8 2 × 4 / 0.15   A to X, gates PHI1 and PHI1B, n-well on VDD
Cs                       one MIM unit of 22.21 um                     X to VSS, top plate on X
S2 and its driver        the cell lpscdac_s2                          X to FB (doc/tgate_ratio.rst)
C_lp,fb                  ten MIM units of 22.21 um                    FB to VSS, top plates on FB
balancing MIM            one MIM of 11.83 um, 0.287 pF                FB to VSS
R                        7 segments res_xhigh_po 0.69 wide            FB to OUT, fixed part from FB, trim segments at OUT
trim switches            nfet_01v8 4 / 0.15, one a bit                across the segments of 1, 2, 4 and 8 units
=======================  ===========================================  =====================================================

A width written n × w is n fingers of w um. At VREFP the pfets of the selector and of S1 have only 1.2 V of gate drive, and their n-wells on VDD raise their threshold, so at ss and sf at −40 °C they are barely on. Each has fingers of 4 um, in the middle of the kit's model bin of 3 to 5 um: four on the selector, whose width adds nothing to X, and two on S1, which share one inner strip on X. On the extracted DAC, X is within 0.44 mV of its reference just before PHI1 falls at seven of the nine corners, the most at ss_hot, and within 6.3 mV at ff_hot and 10.4 mV at fs_hot (x_settle_mv of ``signoff sim signoff/lpscdac.toml share --samples 0`` at commit fdea34f). One finger of 4 um in the selector and of 2 um in S1 left X 1.6 mV short at tt and 157 mV at sf_cold. At ff_hot and fs_hot the shortfall is not a matter of settling. The lvt pfets of S2 on X leak about 4 and 7.6 uA into its midpoint, which the reset holds at VREFN in phase 1, and that current drops across the selector and S1 (a probe of XN, not kept). The wider pfets add about 2.3 fF to X, 1.1 fF of it wiring, and raise β by 0.2 % at every corner.

The balancing MIM centres β in the window of row 3. Every femtofarad on X raises β by about 0.09 % and every femtofarad on FB lowers it by about 0.008 %, and S2's midpoint and channel take charge at every sharing edge. The MIM was first sized at 0.30 pF for an estimated 30 fF on X. The share bench then measured β at the nine corners, both halves and both operating points, from 0.090494 to 0.091145 on the extracted DAC at commit 057feeb, whose middle lay 0.10 % below 1/11. The MIM was made 13 fF smaller, 0.287 pF (11.83 um), which puts the middle of the spread 0.013 % above 1/11 (see The charge-sharing bench).

Floorplan
---------

The DAC is 215.7 um wide and 240.6 um high, 51901 um² in ``signoff run`` at commit 8fe70ac, which misses the stretch row of 50000 um². The cap array with its buses takes 31170 um² on its pitch of 27.01 by 23.81 um, against about 28000 um² in the plan's estimate, and the switch blocks, as tall as the 2.5 pF of S2's driver, set the height of the top row. The cap array takes the lower two thirds. Above it the port rails run across the whole width, and above them sit the positive half on the left, the negative half mirrored on the right, and the two resistor strings between them over their trim switches.

Each half (lpscdac_half) is one guard ring of p+ tap around the selector, S1, S2 with its driver and the balancing MIM. Every port of the half ends on metal2 at its lower edge and drops to its rail. X leaves between S1 and S2, where a metal5 riser from the array lands.

The cap array (lpscdac_caps) holds the 22 active units in 4 rows by 6 columns inside one ring of dummies, 6 by 8 places. Two inner places are spares, drawn and tied as dummies. The four buses run above the array on two levels, XP and XN on the nearer one, so X reaches S2 over the shortest path and FB leaves the array beside it. The array is drawn with ``-mirror`` (doc/aqu.rst), so the negative half, its units turned over, is the mirror image of the positive half down to its trunks, shields and buses, and the channel between the halves holds no trunk. Each metal4 trunk serves one group in its own channel between shields on VSS, so no wire of X passes over a unit of FB or the reverse. X rises from its bus to the half on metal5 and crosses the bus of FB of its half there, an overlap of 1.6 by 1.6 um.

The strings (lpscdac_string) are one resistor array of 14 segments, the two strings interleaved column by column between two dummies at each end, inside their own p+ ring, 22.61 by 15.99 um at commit 947a147. Every segment is centred on one line, the fixed segments first and the trim segments of 1, 2, 4 and 8 units last, and the dummies take the length of their neighbours. The trim switches of both halves (lpscdac_trim) are one row of eight nfets in a guard ring between the strings and the rails. Their gates share the TRIM rails, so both halves take the same code. Each tap of the strings drops on metal3 to a level of its own between the strings and the switches, crosses on metal4 and drops again to its switch. The levels are ordered so that no tap's drop meets another route's drop to a switch, and a route whose two drops lie within 1 um crosses on metal3. FB rises on metal4 beside its half and crosses over the strings to their first heads, clear of the tap routes, FBP 7.0 um higher than FBN (see Matching).

Matching
--------

Each half takes three adjacent columns of the array. Cs is in the middle column, and C_lp,fb fills the two outer columns and both ends of the middle one:

::

    FBP FBP FBP   FBN FBN FBN
    FBP  -  FBP   FBN  -  FBN
    FBP XP  FBP   FBN XN  FBN
    FBP FBP FBP   FBN FBN FBN

Cs sits at the centroid of its own C_lp,fb across the array, so a gradient along the rows does not change β. Along the columns the centroid of C_lp,fb is half a row above Cs in both halves alike, so a gradient there moves both β by the same amount and leaves their difference. The negative half is the mirror image of the positive half, so every gradient that is even about the array's middle also moves both alike, and X of both halves has trunks of equal length between the same shields. The bus of XN lies at the level of XP's, and that of FBN at the level of FBP's.

Segment k of both strings are neighbours, so a gradient along the strings moves R_fix and each trim segment of both halves alike. Both strings start at their left end, so the run of FBN over the strings to the first head of its string is 14.0 um longer than that of FBP, and the strings cannot be mirrored without giving up that order. FBP crosses 7.0 um higher instead, so that the two metal4 wires are equally long. The difference would add to C_lp,fb of the negative half only, and 10 fF there moves its β by 0.09 %.

The extraction with resistance (``signoff extract signoff/lpscdac.toml lpscdac``) lumps the wiring of each net to VSS, besides its MIM units, in capacitors from VSS to its pieces:

=====  ===============  ===============
Net    commit 16d62c5   commit 8fe70ac
=====  ===============  ===============
FBP    670.7 fF         625.9 fF
FBN    628.6 fF         625.8 fF
XP     91.0 fF          88.0 fF
XN     88.8 fF          88.0 fF
=====  ===============  ===============

At commit 16d62c5 the channels of the array were found from the left alone. The positive half took three FBP trunks, on both sides of its left column and between the halves, and the negative half two, so the bus of FBP also ran one pitch longer. XP's trunk lay right of its column, as XN's did, so the metal5 riser of XP ran 26 um further to its half. The share bench read β of FBP 0.144 % below that of FBN at both levels of FB (``signoff sim signoff/lpscdac.toml share`` at commit c3eaf2f), as the sensitivities above give for 42 fF on FBP and 2.2 fF on XP. Mirrored, the halves differ only at the heads of the strings, and the 0.1 fF left on FBP moves β by about 0.001 %.

The string and its span
-----------------------

The span of the trim must hold the R that τ needs from −40 °C to 125 °C. By the tc1 and tc2 of the kit's xhigh_po model about its tnom of 25 °C, the body is 1.1720 times its tnom value at −40 °C and 0.7800 times at 125 °C, so code 15 must reach the R that τ needs at tnom divided by 1.1720, and code 0 that R divided by 0.7800. aqu::lpscdac reads tc1, tc2 and tnom from the model file and puts code 15 2 % below the lower -rneed divided by the cold factor and code 0 2 % above the higher one divided by the hot factor. The MIM capacitors have no temperature coefficient in the kit's model. ngspice does not apply tc1 and tc2 to the xhigh_po body, whose value is an expression of its voltage, so in every simulation R is flat over temperature (one 0.69 by 1.26 um segment reads 3966, 3971 and 3939 ohm at −40, 27 and 125 °C), and the process corners carry nominal resistors. The nine corners therefore cannot show whether the span holds. The span is judged in two ways instead: the rows span_cold_margin and span_hot_margin scale τ of codes 15 and 0 at tt by the body's factors, and the scaled rows of The calibration run the calibration at the cold and hot corners on a netlist whose bodies have the length the factors give them.

The R that τ needs is taken from τ by eq. 3.2, the figure of row 1, at codes 0 and 15 of the extracted DAC at tt, with R of each code from the DC run of the string and τ linear in R. The string was earlier centred on the decay of FB between sharing edges, which includes the charge that S2 gives back to FB as it opens and reads 3 to 5.6 % above τ by eq. 3.2 at the same R (design review, finding 25). On that string, scaled to 125 °C at sf_hot, code 0 gave τ by eq. 3.2 of only 1.2631 us on FBP, below the target. ``-rneed {110.3k 110.5k}`` was set by this rule from the trim bench on the string before it was re-centred, and with it each fixed segment grew by 0.45 um and R(15) by hand from 87.97 to 92.23 kohm. On the present layout the trim bench at tt gives 110.84 and 110.61 kohm by the same rule (``signoff run signoff/lpscdac.toml`` at commit 947a147, τ at codes 0 and 15 below and R from lpscdac_string), 0.3 to 0.5 % above -rneed, which the 2 % of each end covers.

=============================  ===============================  ===============================
Figure, tt                     FBP                              FBN
=============================  ===============================  ===============================
R at codes 0, 10, 15 by hand   144.49, 109.64, 92.23 kohm       144.49, 109.64, 92.23 kohm
R at codes 0, 15 (DC)          144.80, 92.51 kohm               144.80, 92.51 kohm
R at code 10 (DC, trim_r)      110.00 kohm                      109.99 kohm
τ at codes 0, 15 (eq. 3.2)     1.6610, 1.0614 us                1.6651, 1.0633 us
span_cold_margin               2.22 %                           2.05 %
span_hot_margin                1.89 %                           2.14 %
=============================  ===============================  ===============================

The figures are from ``signoff run signoff/lpscdac.toml`` at commit 947a147. The hand values leave out the contacts and the li1 of the heads, about 45 ohm a segment, and the DC run reads 0.2 to 0.32 % above them at every code (string_hand, worst at code 10). A segment left out of the string would read at least 2.5 % off at every code where it is in the string, which row string_hand catches. The steps, 3.434 to 3.518 kohm against R_u of 3.482 kohm, are held within 10 % of R_u by the row trim_step. The largest error (−1.38 % on FBN) is at the step from code 3 to code 4, where the on-resistance of three switches is swapped for that of one.

After a run of 0s FBP sits near 0.24 V and FBN near 0.81 V. Between sharing edges τ of FBN reads 5.6 % above its τ by eq. 3.2 at tt and that of FBP 2.6 %, as the charge that S2 gives back grows with the level of FB. τ by eq. 3.2 of the two halves differs by 0.3 %, so one code serves both.

The calibration
---------------

The calibration of rows 1 and 2 is ``tclsh calib/trim.tcl``, the command of the benches trim and trim_scaled. It runs the deck of bench/trim.sch, two copies of the extracted DAC (xdac and xref) whose D differ only in the bit of one period, and reads the impulse response from the difference of the currents into the two virtual grounds, each copy's OUTP and OUTN held at VCM by its own source. Each run starts at the steady state of a run of 0s at its code, set with .ic on FB from H_lp(z) with β and the γ that the code is expected to give (from the hand R for the first code, then between the codes already run), and lasts 0.1 Ts plus 2.1 periods at a maximum step of 1 ns. A corner's codes run in one ngspice process, driven through a pipe, with alterparam and reset, so the models are read once a corner.

The fit (calib/fit.tcl) reads ngspice's raw file itself (calib/raw.tcl, binary or ascii) and refuses a missing, truncated or garbled file, NaN, and a run that holds fewer than three rising PHI2 edges. For each half it takes:

==================  ============================================================================================
Figure              How
==================  ============================================================================================
T2, T1              width of PHI2 at its 50 % points in the impulse period, and Ts − T2
τ2                  one decay fitted to the current difference in phase 2 of the impulse period and the next,
                    from 0.2 Ts after the edge to 1 ns before PHI2 falls or D changes
τ1                  the same in phase 1, from 0.1 Ts after PHI2 falls to 1 ns before the next edge
γ, τ                γ = exp(−T1/τ1 − T2/τ2) by eq. 3.2 and τ = −Ts/ln γ by eq. 3.6 of section 3.2 of Efficient
                    Sigma-Delta modulators for ultra-deep sub-micron CMOS; τ is row 1's figure
β                   the jump of the FB difference at the impulse's edge, the phase 2 fit of FB carried back to
                    the edge, over the step of X before it
r, τp               charge of the period after the impulse over that of the impulse period, each taken from
                    0.1 Ts after its edge, and τp = −Ts/ln r
r/γ                 the share that S2's edges leave of the FB difference, printed beside 1 − β
edge decay          decay of the FB difference from the second sharing edge to the third, and its τ, printed
==================  ============================================================================================

Each decay is a common slope over its two windows. A window whose logarithm strays more than 0.1 % from the fitted line fails the fit, as does a pair of periods that differ by more than 0.1 % or copies whose X does not differ before the edge.

The code search (calib/search.tcl) runs codes 0 and 15, which give row 2, takes τ as linear in the code and runs the code nearest to 1.2716 us, the middle of row 1's window, clamped to 0..15. One neighbour is run only when that code misses by more than half a step, and the nearer of the two is kept. Both halves take one code, aimed with the mean of their τ. A target outside the span ends at the nearer end code, whose τ and negative margin are printed with a zero exit, so that row 1 or 2 fails rather than the run (design review, finding 20). The command prints τ of each half at every code it ran, the chosen code, the number of runs, the fit of each half at that code, and the figures of the rows:

=====================  =================================================================================
Figure                 Row
=====================  =================================================================================
tau_us                 tau_trimmed (row 1), 1.2350 to 1.3081 us, each half, every corner
range_margin_pct       trim_range (row 2), at least 0, each half, every corner
pole_us                trim_pole, 0.6175 to 0.6541 us, stretch, each half
code, runs             trim_code, 0 to 15, and trim_runs, at most 4, stretch
tau_code0_us           trim_tau_code0, printed
tau_code15_us          trim_tau_code15, printed
beta                   trim_beta, printed; check/hand.py at tt, within ±0.5 % of the share bench's β
r_kohm                 trim_r, R of the string at the chosen code from a DC run with 0.45 uA forced
tau_hand_error_pct     tau_hand, ±2 %, at tt
span_cold_margin_pct   span_cold_margin, at least 0, at tt, with ``--span -40,125``
span_hot_margin_pct    span_hot_margin, at least 0, at tt
=====================  =================================================================================

Row 2's margin is how far 1.2716 us lies inside τ of codes 0 and 15, in per cent of it. The span margins scale τ of code 15 by the body's factor at −40 °C and τ of code 0 by that at 125 °C (The string and its span).

``tau_hand_error_pct`` holds τ against R·C_FB·Ts/(Ts − β·T2), eq. 3.6 with the capacitance on FB weighted over the phases, with R from the DC run at the chosen code and C_FB and C_X summed from the extracted netlist of the run as the share bench sums them (calib/netlist.tcl). The hand figure leaves out S2's devices and the string's own capacitance. It reads +0.34 % on FBP and +0.64 % on FBN at tt (1.2572 us by hand). A factor of 2 in C would read +100 % or −50 %, and a swapped sense of the code, R(5) in place of R(10), +16 %. β of the calibration reads +0.114 % and −0.088 % against the mean β of the share bench at tt (check/hand.py). Both from ``signoff run signoff/lpscdac.toml`` at commit 947a147.

trim_scaled runs the same calibration on a copy of the extracted netlist in which the body of every xhigh_po segment, leff = l − dl with dl = 0.0592 um in the kit's model, is scaled by 1 + tc1·ΔT + tc2·ΔT² against tnom (calib/netlist.tcl). tc1 = −1.47·10⁻³ − 5·10⁻⁷·rsheet, tc2, tnom, dl and the sheet resistance are read from the model file of the run, and the factor is 1.17196 at −40 °C and 0.78000 at 125 °C. Scaling the drawn length would scale each segment's body by a different factor, as the short trim segments carry a larger share of dl. The scaled copy leaves out the heads, whose contacts and li1 are not xhigh_po and keep their value, and the small change of the voltage coefficient with the length. tests/calib.test holds the scaling of one segment to a hand calculation at both ends. The scaled rows tau_trimmed_scaled and trim_range_scaled hold rows 1 and 2 there at the four cold and four hot corners.

Before the span was re-centred, the trim bench at tt and code 9 on the layout of commit 0f8abd9 read τ by eq. 3.2 1.2556 us on FBP and 1.2600 us on FBN against 1.2879 and 1.3304 us between sharing edges, the share of the FB difference kept at the sharing edge 0.9015 and 0.8996, r 0.8199 and 0.8206, and τp 0.6112 and 0.6138 us (a run of calib/trim.tcl while it was written, not kept). An earlier probe of the same DAC outside the project, with FBP near 0.24 V and FBN near 0.8 V, had read τ by eq. 3.2 1.2559 and 1.2592 us, the decay between edges 1.2970 and 1.3343 us, the share kept 0.9013 and 0.8997 and r 0.8205 and 0.8212. τ by eq. 3.2 agrees within 0.07 %, the share kept within 0.02 % and r within 0.08 %, while the decay between edges, which depends on the edge charge near the samples, differs by up to 0.7 %.

The calibration at the nine corners and at the scaled corners:

.. include:: trim_tables.rst

Row 1 holds at every corner with code 10, and row 2 with at least 16.0 % to spare, as R is flat over the corners. On the scaled netlist the cold corners take code 14 and the hot ones code 1, with 2.05 to 2.96 % of the span to spare. The code that meets row 1 therefore depends on temperature. τ scales with the body's factor, so code 10, found at 27 °C and held, leaves τ above row 1's window at −40 °C and below it at 125 °C: a line through τ of codes 0 and 15 in the scaled table (the signoff run at 947a147), as the search draws it, puts code 10 near 1.47 us at the cold corners and 0.99 us at the hot ones, where code 10 itself was not run. The DAC cannot follow temperature by itself, and the system that drives TRIM must set the code for the operating temperature. τp of 0.612 to 0.619 us at the nine corners lies 2.7 to 3.8 % below τc = 0.6366 us and misses the stretch row trim_pole, row 1's window scaled to τc, in 17 of its 18 figures. S2's midpoint takes charge from FB at every sharing edge, so r/γ (0.903 to 0.905) lies below 1 − β (0.9087 to 0.9094), and the pole of the tail sits below the τ/2 that the ideal DAC gives. The first integrator's compensating zero must be sized for τp, not for τc.

The fault trim_segment_short (tests/faults/trim_segment_short.patch) shorts the 4-unit trim segment of both strings in a copy of the layout with a strap of metal1 across the source and drain of its switch. Codes 8 to 11, which the nine corners need, keep that segment in the string, so with it shorted no code comes within about two units of the R they need. In ``signoff run signoff/lpscdac.toml`` at commit 947a147 the calibration of the faulted copy chose code 8 after four runs at every corner, with τ of 1.1741 to 1.1803 us, all 18 figures below row 1's window, and code 7 gave 1.372 to 1.387 us, above it. The 8-unit segment would not do, as codes 8 to 11 already bypass it and row 1 stays inside its window with it shorted (design review, finding 27).

The resistor and capacitor extremes
-----------------------------------

The process corners of the kit carry nominal resistors and capacitors. Its high set raises the sheet resistance of xhigh_po from 2000 to 2300 ohm and the MIM capacitance from 2.00 to 2.23 fF/um² (the edge term dw from 0.150 to 0.245 um), and its low set lowers them to 1700 ohm and 1.78 fF/um² (dw 0.055 um). The model's tc1 of the body is −1.47·10⁻³ − 5·10⁻⁷·rs per kelvin, so with the high set the body scales by 1.1817 at −40 °C, and with the low set by 0.7950 at 125 °C, against the flat body at 25 °C. The wiring capacitance of the extraction, about 0.63 pF on FB, does not follow the MIM set. High R and C at −40 °C (rc_high_cold) and low R and C at 125 °C (rc_low_hot) are the two ends of τ. They lie outside the specification, so ``make trim`` runs the bench trim_scaled there from signoff/lpscdac_extremes.toml, together with tt on the same scaled netlist as the reference, and the study gates nothing.

The study takes τ as linear in the code at each corner, as the calibration does. At an extreme, a half has the step Δ = (τ(0) − τ(15))/15, and the target τ* = 1.2716 us lies x = (τ(0) − τ*)/Δ codes from code 0, below 0 or above 15 where the span misses it. A code is one R_u of the string at every corner, so a string at the present step reaches both extremes when its codes run from the least x to the greatest over both extremes and both halves. That is S = x_max − x_min steps, which b bits hold when 2^b − 1 ≥ S. The nearest code misses τ* by at most half a step, and row 1's window of 1.2350 to 1.3081 us leaves 0.0365 us (2.870 % of τ*) on the narrower side of τ*, so the largest step Δ_max of the extremes must not exceed 0.0730 us. At the present 15 steps a string reaches both extremes with a step of S/15 times the present one, which keeps the quantization inside the window only while (S/15)·Δ_max ≤ 0.0730 us.

``make trim J=3`` at commit 26e351f gave:

==========================  ===========  ===========  ===========  ===========
Figure                      rc_high_cold              rc_low_hot
--------------------------  ------------------------  ------------------------
\                           FBP          FBN          FBP          FBN
==========================  ===========  ===========  ===========  ===========
τ against tt at code 0      1.5195       1.5218       0.6064       0.6054
τ against tt at code 15     1.5122       1.5144       0.6116       0.6112
row 2 margin                −25.616 %    −26.019 %    −21.180 %    −21.108 %
step Δ                      0.06095 us   0.06128 us   0.02375 us   0.02376 us
code for 1.2716 us          20.34        20.40        −11.34       −11.30
==========================  ===========  ===========  ===========  ===========

τ moves by 0.605 to 1.522 against tt, which the plan estimated at 0.60 to 1.52, and neither extreme lies within codes 0 to 15. Code 15 leaves τ 25.6 and 26.0 % above τ* at rc_high_cold, and code 0 leaves it 21.2 and 21.1 % below at rc_low_hot. The extremes need codes −11.34 to 20.40, 31.74 steps. Five bits at the present step (31 steps) fall 0.74 steps short, and six bits (63 steps) reach both with a quantization of at most 2.409 %, half the step at rc_high_cold, inside the 2.870 % of row 1. At four bits the step would have to be 2.116 times the present one, with a quantization of up to 5.099 %, while row 1 allows at most 1.191 times. The tt of the study reads τ 0.5 % below the trim bench at tt (1.6529 against 1.6610 us at code 0 on FBP), as its scaled body stands for 27 °C and the flat one for 25 °C.

Sense of the data
-----------------

D high samples VREFP in the positive half and VREFN in the negative half, so that a 1 raises FBP and OUTP, as the positive β of H_lp(z) assumes. The selector gates of the positive half are driven by DB and those of the negative half by D. The smoke bench checks the sign of the jump of FBP and FBN where a 1 is shared (rows dac_sign_p and dac_sign_n), and the share bench will check the sign of the impulse response at OUTP.

Settling of row 5
-----------------

Row 5 is read on each copy's own FB, at four worst steps in both halves: a 1 after a run of 0s and a 0 after a run of 1s (the large steps, from the copy whose bit changes) and a 1 after a run of 1s and a 0 after a run of 0s (the small steps at the ends of the range of FB, from the copy that keeps its run). The settled part of phase 2, from 0.2 Ts after the 50 % point of the PHI2 edge to 1 ns before PHI2 falls or D changes, is fitted with one exponential towards VCM (design review, finding 1). The error is the distance of FB from that fit at 0.1 Ts, as a share of the step, which is the fit at the edge less FB 0.5 ns before it. The worst of the eight steps is ``settle_err_pct``, and the bench names its step and half.

Such a fit also takes a slow tail of the sharing for the settled value (second review, case 2). The bench therefore prints ``unfinished_pct``, what is left of ``V_X − V_FB`` at 0.1 Ts as a share of its value 0.5 ns before the edge, which needs no fit. The project's row share_unfinished holds it to 1 % at every corner. Even when the sharing has finished, a current of Cs/(Cs + C_lp,fb) of the decay through R still flows through S2, so the share cannot fall below about 0.1 % on the small steps.

The time constant of the sharing is fitted to ``V_X − V_FB`` where it falls from 30 % to 3 % of its value before the edge. ``tau_share_ns`` is printed on the two small steps that end near 0.8 V (FBP after a 1 after 1s, FBN after a 0 after 0s), and check/hand.py holds it at tt within a factor of 1.5 of R_S2 at 0.8 V from the tgate bench times C_X C_FB/(C_X + C_FB) (``c_series_ff``, from the netlist).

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

Three benches drive the whole DAC (instance xdac) from ideal sources for the supplies, the references, the clocks, D, DB and the trim code (9, unless the bench steps through codes), with OUTP and OUTN held at VCM as the virtual grounds of the integrator. Their xschem symbol is build/xschem/lpscdac.sym, which the DAC's cell writes. FBP, XP, FBN and XN are labelled in the DAC's top cell, and the benches reach them as xdac.fbp and so on.

=========================  ======================  ===================================================
Figure                     Bench                   Row
=========================  ======================  ===================================================
fbp_jump_mv                lpscdac_smoke           dac_sign_p, at least 0, at tt
fbn_jump_mv                lpscdac_smoke           dac_sign_n, at most 0, at tt
fbp_jump_hand_mv           lpscdac_smoke           printed
fbn_jump_hand_mv           lpscdac_smoke           printed
fbp_jump_error_pct         lpscdac_smoke           dac_share_hand, −5 % to 5 %, at tt
junction_max_na            lpscdac_powerup         powerup_junction, at most 10 nA, at the four corners at 125 °C
string_error_pct           lpscdac_string          string_hand, −1 % to 1 %, each half, at tt
step_error_pct             lpscdac_string          trim_step, −10 % to 10 %, each half, at tt
=========================  ======================  ===================================================

bench/lpscdac_smoke.sch runs twelve periods at a VCM of 0.45 V, set by a parameter of the bench. D is 0 for ten periods and 1 in the eleventh, and changes only in phase 2 of the period before, so the 1 is shared at the eleventh rising edge of PHI2. The bench reads FB 0.5 ns before the middle of that edge and 0.1 Ts after it. The jump is the difference, and the hand figure is β (V_X − V_FB) with β = 1/11, V_X at VREFP in the positive half and at VREFN in the negative half, and V_FB the reading before the edge. The hand figure leaves out the decay of FB towards VCM in the 0.1 Ts after the edge, which adds about 1 % to the jump of FBP. The maximum time step is the parameter tstep, 2 ns by default (see Simulation cost).

bench/lpscdac_powerup.sch brings up VDD from 1 us, then VREFP from 3 us, then VCM at 0.6 V from 5 us, each in 1 us, and runs to 12 us with PHI1, PHI2 and D low and PHI1B, PHI2B and DB high. The times are parameters of the bench, so ``signoff sim signoff/lpscdac.toml lpscdac_powerup --at tvrefp=8e-6`` runs the forbidden order, VCM 3 us ahead of VREFP. Its post script bench/junction.py finds every source and drain on FBP, FBN, XP and XN and on their pieces NET__* of the extraction, in the netlist that the run used. With ``--neighbours``, which the bench gives it, it also watches the nets on the far side of each of those devices inside the DAC, the midpoints of S2 and the nodes between the selectors and S1. A conducting channel carries the current of FB there, and on the extracted DAC most of the forward current of finding 16 leaves through the junctions of the midpoint. The currents of a net's junctions are summed at each point, and the figure is the largest sum over the nets and the run. For each net the script also prints when its sum was largest and the junction that carried most of it. The figure starts from zero with the DAC unpowered, and stays at a few fA or less while every junction is reverse-biased.

ngspice saves the junction currents of a BSIM4 device only by their full names. With ``.options savecurrents`` it saves [id] alone, and [is], [ig] and [ib] stay empty because BSIM4 has no such outputs. The diode currents are [ibd] and [ibs] of the model's element inside the kit's subcircuit, for instance @m.xdac.x12.msky130_fd_pr__pfet_01v8_lvt[ibd], positive when the junction conducts forward for either polarity. They hold no charging current of the junction capacitance. The names follow the extracted netlist, so before the run the deck calls bench/junction.py with ``--saves``, which writes junction.ctl, a script that sets the list ``junctions`` for the deck's save command. A save command inside a sourced script does not outlast the script, but a variable does. If the list cannot be written, ngspice stops on the missing script and the run fails.

bench/lpscdac_string.sch stops the clock in phase 1, so S2 is open, forces FBP and FBN 50 mV above the outputs with sources on the labelled nets, and runs an operating point at each of the 16 trim codes, changed with alterparam. It prints R of each half at each code, and its post script bench/resistance.py holds them against the hand values that aqu::lpscdac writes to build/xschem/lpscdac.values. It prints the largest error over the codes, signed, and the step between neighbouring codes furthest from R_u.

The trim bench and the share bench, which also hold two copies of the DAC, have sections of their own (The calibration, and The charge-sharing bench).

The three benches are tested on stand-ins in tests/cases (tests/bench.test), and the post script of the string bench on written logs (tests/resistance.test). lpscdac_ideal.spice has ideal switches, Cs, C_lp,fb and R in each half. lpscdac_wells.spice adds the devices of a T-switch on FB and X, lvt pfets in an n-well on VREFP with their gates at VREFP and nfets in the substrate. The smoke figures are compared with the same steps computed by hand from the first period, FB decaying through R with R C_lp,fb in phase 1 and R (Cs + C_lp,fb) in phase 2. On the ideal stand-in R at every code is held to the stand-in's 121.4 kohm. The calibration is tested in tests/calib.test on impulse responses written by tests/cases/calib/make_cases.py with known β, τ1, τ2 and r, among them one whose edges give back charge, where τ by eq. 3.2 must not move, and end to end on an ideal stand-in with a trim string (tests/cases/lpscdac_trimmed.spice) against −Ts/ln γ by hand. tests/junction.test holds bench/junction.py to cases written by tests/cases/junction/make_cases.py and, on a kit pfet and nfet whose drains are forced 0.6 V forward, to the currents that ngspice gives the well and the substrate.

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

The charge-sharing bench
------------------------

bench/share.py measures β of each half on the extracted DAC, as ``signoff run`` calls it with the corner's models (a command bench, as its mismatch sample needs a deck of its own). At a corner it runs the deck of bench/share.sch, two copies of the DAC, xdac and xref, that differ only in the bit of period 1. The copies start from the hand steady state of a run of equal bits set with .ic on FB, and the runs of 0s and of 1s follow in one ngspice process with alterparam and reset, 3.05 periods each. The first PHI2 edge after the operating point is not a steady-state edge (β read there is 0.2 % low), so the copies differ from the second edge on. D changes 5 ns before the end of the period, late in phase 2, where the charge that the selector's swing couples into X and FB stays clear of the fitted window. The corner runs take a maximum step of 5 ns and a mismatch sample 2 ns (see Simulation cost).

For each half β is read as charge conservation over the sharing edge gives it, with ΔV_X the difference of X between the copies 0.5 ns before the 50 % point of the edge, ΔV_FB,before the difference of FB at the same time, and ΔV_FB,after the difference of FB from 0.2 Ts after the edge to 1 ns before D changes, fitted with one exponential and carried back to the edge:

    β = (ΔV_FB,after − ΔV_FB,before) / (ΔV_X − ΔV_FB,before)

ΔV_FB,before is the charge that D's edge in the period before coupled into FB, 150 to 250 uV. The fit carries the decay through R back over the sharing itself, so β reads high by the time constant of the sharing over that of the decay, about 0.08 % at tt, where S2's 1.1 kohm and Cs in series with C_FB share in 1.1 ns against a decay of 1.32 us. That is the β that H_lp(z) sees for the rest of the period. Without the carry-back, FB read at the end of phase 2 gives β 4.3 % low (a probe of the bench at commit 16d62c5, not kept).

The halves are compared where they meet the same operating point: FB low and X stepping up for FBP after a run of 0s and for FBN after a run of 1s, FB high and X stepping down for the others. ``beta_mismatch_pct`` is 100 (β_P − β_N) / mean at each of the two levels. Compared within one run, the halves would differ by the dependence of β on the level of FB, which is the same in both halves and up to 0.65 % at sf_cold.

The next period measures the loss of finding 17 of the third review. Both copies share the same bit there, so FB alone holds the difference. The rising edge keeps a share of it (fitted before and after the edge), the falling edge gives some back (read 4 ns into phase 1 and carried back with the decay of phase 1), and ``s2_take_ff`` is the capacitance on FB that the net loss of a whole period amounts to, (1 − kept / (1 − β)) C_FB. The bench also prints the settling of X, the distance of X from its reference 0.5 ns before PHI1 falls, and τ at code 9 by eq. 3.3 of section 3.2 of Efficient Sigma-Delta modulators for ultra-deep sub-micron CMOS.

``beta_hand_error_pct`` holds β against C_X/(C_X + C_FB), summed from the extracted netlist of the run. C_X and C_FB take every capacitor of the extraction on a piece of the net (NET and NET__*), with each MIM unit at 2 fF/um² over (w + 0.15 um)(l + 0.15 um), read from the kit's model in the run's header. Capacitors between X and FB are left out, as S2 joins them, and so is the capacitance of the devices. The window of ±1.5 % holds the device capacitance on X, S2's midpoint and channel, and the carry-back, up to −0.55 % at ff_cold, and a β without its carry-back (−4.3 %) or with X read after the edge (near 1, +1000 %) falls outside.

In a mismatch sample (a run with a seed) the bench runs bench/share_mc.sch instead, one copy of the DAC in four runs in one process, the bit of period 1 kept and flipped after a run of 0s and after a run of 1s, 2.05 periods each. A run keeps its mismatch across reset, and a second copy in the deck would get mismatch of its own (finding 18). It prints β of FBP after a run of 0s and of FBN after a run of 1s and their ``beta_mismatch_pct`` at the low level. The first line of the bench's output says which mode it ran.

The bench reads row 5 and the unfinished share of the same runs (see Settling of row 5), and the reference current from a third deck (see Reference current).

==========================  =========================================================================
Figure                      Row
==========================  =========================================================================
beta                        beta_value (row 3), 0.090000 to 0.091818, each half after runs of 0s and 1s
beta_mismatch_pct           beta_offset (row 4), ±0.5 %, at each level; beta_mismatch, 3σ of 30 samples
beta_hand_error_pct         beta_hand, ±1.5 %, at tt
settle_err_pct              settling (row 5), at most 1 %, worst of eight steps
unfinished_pct              share_unfinished, at most 1 %, worst of eight steps
tau_share_ns                tau_share, printed; check/hand.py at tt
c_series_ff                 c_series, printed at tt
beta_mismatch_hand_pct      beta_mismatch_hand, printed at tt; check/hand.py
iref_ua                     iref, at most 20 uA, stretch, positive half from VREFP, negative from VREFN
iref_hand_error_pct         iref_hand, printed at tt; check/hand.py, 0 to 30 %
x_settle_mv                 x_settling, at most 1.2 mV, stretch
s2_take_ff                  s2_take, printed
==========================  =========================================================================

tests/share.test holds the bench to waveforms written by tests/cases/share/make_cases.py, with a known β, decay, loss, error of FB and time constant of the sharing at each step, and a known charge from each reference. Each worst step is picked with unequal values in both orders, and each figure is taken just past its limit. A missing, cut or garbled raw file, netlist or model stops the bench, as do a deck of the reference current shorter than its pattern or without the copy that draws from VREFN, a reference that takes charge back and a step of FB away from X. On an ideal stand-in of the DAC run by ngspice, β is C_X/(C_X + C_FB) times the carry-back of 1.35e-4, the 5 fF between X and FB is the charge that S2 takes, row 5 reads below 0.1 % (0.0006 %, design review finding 1), the sharing's time constant is 200 ohm times C_X C_FB/(C_X + C_FB) within 2 %, and the reference current is Cs's with the 5 fF on top. The stand-in's selectors follow DB and D alone, as the DAC's do, because the deck of the reference current drives them apart.

β of the DAC at commit 82c5203 (``signoff sim signoff/lpscdac.toml share --samples 0``):

=========  ================  ================  ================  ================
Corner     FBP after 0s      FBN after 1s      FBP after 1s      FBN after 0s
           (FB 0.24 V)       (FB 0.24 V)       (FB 0.79 V)       (FB 0.79 V)
=========  ================  ================  ================  ================
tt         0.090819          0.090814          0.090650          0.090645
ss_cold    0.091193          0.091188          0.090682          0.090677
ss_hot     0.090863          0.090858          0.090719          0.090714
ff_cold    0.090762          0.090757          0.090599          0.090594
ff_hot     0.090929          0.090924          0.090856          0.090851
sf_cold    0.091247          0.091242          0.090655          0.090650
sf_hot     0.090865          0.090860          0.090676          0.090671
fs_cold    0.090733          0.090728          0.090630          0.090625
fs_hot     0.091084          0.091078          0.091025          0.091020
=========  ================  ================  ================  ================

β spans 0.090594 to 0.091247, whose middle lies 0.013 % above 1/11, and the halves differ by 0.0053 % to 0.0067 % at the same level. By hand β is 0.091099 for FBP and 0.091096 for FBN (C_X 1094.4 fF, C_FB 10919.0 and 10919.5 fF).

The β budget at tt, from the netlist and the same run:

==================================  =========================  ===========================================
Part                                Value                      Moves β
==================================  =========================  ===========================================
Cs, one MIM unit                    999.9 fF on X
wiring of X                         94.5 fF                    +8.6 %, fixed
C_lp,fb, ten MIM units              9999.4 fF on FB
balancing MIM                       287.0 fF                   −2.4 %, fixed
wiring of FB                        632.6 fF                   −5.3 %, fixed
devices on X (S1, S2)               about 4.6 fF               +0.38 %, the rest of the sum
S2's midpoint and channel           93 fF (FB low), 117 fF     −0.77 %, −0.97 %; 35 to 117 fF over the
at the rising edge                  (FB high)                  corners, least at the cold corners
carry-back over the sharing         1.1 ns of 1.32 us          +0.08 %
==================================  =========================  ===========================================

The midpoint and the channel are read at the edge after the changed bit, where X is alike in both copies, as the share of the FB difference that the edge does not keep beyond 1 − β: C_tot (1 − β − kept). The falling edge gives 0.25 % (FB low) and 0.51 % (FB high) of C_FB back, so the net take of a period is 61 to 66 fF at tt and 34 to 67 fF over the corners (s2_take_ff). At −40 °C and FB at 0.24 V the boosted lvt pfet of S2 barely forms its channel, so the take falls to 35 fF and β rises by 0.55 %, the widest part of the spread. The devices on X are what is left of β against the hand figure after the midpoint and the carry-back, and it is the same at both levels within 0.1 fF. The Moves column gives β with each part against β without it.

Row 5 at nine corners, from the runs at 0.5 ns of the step study below (the share bench of commit 8d28fc1):

=========  ==============================  ==============================  ===================
Corner     Row 5, worst step               Unfinished, worst step          τ of the sharing
                                                                           (FBP, FBN)
=========  ==============================  ==============================  ===================
tt         0.0062 %, 1 after 1s, FBP       0.092 %, 0 after 0s, FBN        1.19 ns, 1.19 ns
ss_cold    0.0198 %, 0 after 0s, FBN       0.116 %, 1 after 1s, FBP        1.36 ns, 1.36 ns
ss_hot     0.0457 %, 0 after 0s, FBN       0.147 %, 1 after 1s, FBP        1.51 ns, 1.51 ns
ff_cold    0.0014 %, 1 after 1s, FBP       0.072 %, 1 after 1s, FBN        0.94 ns, 0.94 ns
ff_hot     0.0059 %, 1 after 1s, FBP       0.093 %, 0 after 0s, FBN        1.15 ns, 1.15 ns
sf_cold    0.0048 %, 1 after 1s, FBP       0.091 %, 0 after 0s, FBN        1.18 ns, 1.18 ns
sf_hot     0.0160 %, 0 after 0s, FBN       0.114 %, 1 after 1s, FBN        1.33 ns, 1.33 ns
fs_cold    0.0017 %, 1 after 1s, FBP       0.082 %, 0 after 0s, FBN        1.08 ns, 1.08 ns
fs_hot     0.0133 %, 0 after 0s, FBN       0.111 %, 0 after 0s, FBN        1.31 ns, 1.31 ns
=========  ==============================  ==============================  ===================

Row 5 is met with a margin of 22 at its worst corner, and the worst steps are the small ones at the top of the range of FB, as the plan expects. The boosted S2 stays below 1.5 kohm there (doc/tgate_ratio.rst), so the sharing takes 0.94 to 1.51 ns, eight to thirteen time constants inside the 12.1 ns window, and what is left at 0.1 Ts is the drop of the decay current across S2 rather than an unfinished sharing. At tt the fitted 1.19 ns is 1.075 times 1114.5 ohm (tgate bench, 0.8 V) with 994.7 fF (check/hand.py on ``signoff sim signoff/lpscdac.toml tgate share --corner tt --samples 30`` at commit 8d28fc1).

Row 4 over mismatch
-------------------

The kit's MIM model draws one Gaussian factor for each instance, C = C_a w_c l_c (1 + 4.7e-3 g / sqrt(w_c l_c)) with w_c and l_c in um, so a unit of 22.36 um sides carries σ = 0.021 % and the ten units of C_lp,fb σ = 0.0066 % of their sum. The wiring on X and FB carries none. By hand from the extracted netlist, σ(β)/β = (1 − β) sqrt((σ_X/C_X)² + (σ_FB/C_FB)²) is 0.0183 % in each half, and the mismatch of the halves has 3σ = 3 sqrt(2) × 0.0183 % = 0.078 % (``beta_mismatch_hand_pct``). The 30 samples of row 4 read a mean of 0.0075 % and 3σ = 0.080 % (mean ± 3σ from −0.073 % to +0.088 %, same run as above), 1.03 times the hand figure, and check/hand.py holds that ratio within a factor of 2 in every ``make check``. The devices' own mismatch adds little, as their charge mostly drops out of the difference of the two runs. ``make mc N=200`` read a mean of 0.0051 % and 3σ = 0.083 % (β of FBP 0.0908188, σ 1.72e-5; of FBN 0.0908142, σ 1.67e-5).

Each sample runs one copy of the DAC in sequence, because two copies in one deck draw their mismatch apart: in tests/mc.test two MIM units of the same size under the kit's mismatch model with seed 7 read 1.000076 and 1.000214 pF, and one unit keeps its value across ``reset``.

Reference current
-----------------

One half draws Cs (V_ref − V_X) from a reference in each period whose bit picks it, with V_X at FB after the last sharing. By H_lp(z) with β = 1/11 and γ = 1 − β, the mean of that step over every repeated pattern of up to ten bits (bench/iref_patterns.py) is largest for 1110 towards VREFP (0.396 V a period, against 0.357 V for a run of 1s and 0.351 V for alternating bits), and for 100 towards VREFN (0.295 V, against 0.214 V for a run of 0s and 0.279 V for alternating bits). Long runs keep FB near the reference, so X steps little, and alternating bits halve the count of steps.

bench/share_iref.sch holds two copies of the DAC, each with its own VREFP and VREFN. In xpp the positive half takes 1110 and draws from VREFP, and in xnn the negative half takes 100 and draws from VREFN. The other half of each copy is held on the other reference, so that only the measured half draws charge from the measured reference. The held half's S2 driver and its junctions still draw from VREFP, and its midpoint still empties into VREFN, so the figure of a half bounds its own draw from above. FB starts at the periodic steady state of H_lp(z) for the pattern with .ic, and period 0 charges X from the operating point, so the mean is taken over the next whole pattern, from the middle of a phase 2. The deck runs 5.05 periods at the bench's maximum step. The steady state of the ideal β and γ leaves FB within 8 mV of its start a pattern later at tt, so the mean is good to about 1 %.

The halves are mirror images, and up to commit 5398826 the deck held two more copies, the negative half on 1110 from VREFP and the positive half on 100 from VREFN. Both halves read the same current from each reference within 0.01 uA at every corner (table below), so the deck now measures each reference through one half. On the same extracted netlist at tt and ss_hot, the two copies at commit f0f5f5f read iref_ua within 0.0014 uA and iref_hand_error_pct within 0.04 percentage points of the four copies at commit 0f8abd9, because their time steps differ.

At tt the positive half draws 4.39 uA from VREFP and the negative half 3.20 uA from VREFN. By hand, C_X times the steps of X read from the run and fclk gives 3.59 uA for VREFP, and the simulated figure is 22 % higher. check/hand.py holds that excess between 0 and 30 %, in the window of the stretch row iref_hand. A tenth of a per cent of that window is finer than the bench resolves the mean current at its step of 5 ns (0.10 percentage points at tt), so the row is printed and the check gates. A run with both halves on VREFN draws 0.66 uA from VREFP, the two drivers of S2 at about 0.33 uA each (a probe of the deck at commit 8d28fc1, not kept), which accounts for 18 % of it, and the selector's and S1's junctions for the rest. Over the corners, from the four copies in the same runs as row 5:

=========  ===================  ===================
Corner     From VREFP (uA)      From VREFN (uA)
=========  ===================  ===================
tt         4.39                 3.20
ss_cold    4.36                 3.11
ss_hot     4.49                 3.37
ff_cold    4.35                 3.15
ff_hot     5.97                 6.11
sf_cold    4.35                 3.08
sf_hot     4.44                 3.27
fs_cold    4.36                 3.19
fs_hot     6.91                 7.83
=========  ===================  ===================

At ff_hot and fs_hot the X-side lvt pfets of S2 leak from X at VREFP into the midpoint, which phase 1 ties to VREFN, the leakage that also keeps X from its reference (row x_settling). It runs from VREFP to VREFN in every phase 1 where X sits at VREFP, in the held half too, and it raises both figures by 1.5 to 4.6 uA. The worst, 7.83 uA from VREFN at fs_hot, is within the 20 uA of the stretch row iref.

Simulation cost
---------------

Every bench of the DAC runs at the largest maximum step whose judged figures stay within their tolerances of the same bench at 0.05 ns, by the rule and the tool of doc/tgate_ratio.rst (bench/steps.py, ``make steps``). The CPU time is that of each ngspice process with one thread and the KLU solver, as ``signoff sim`` runs it.

.. include:: steps_dac.rst

lpscdac_powerup was studied at ff_hot alone, as its run at 0.05 ns takes 1165 CPU seconds a corner. It has no source faster than its 1 us ramps, and its figure, below 1e-13 nA, moves by 3e-8 nA at 20 ns against a tolerance of 0.01 nA. lpscdac_string runs operating points and has no step. lpscdac_tau, the time constant bench that the trim bench replaced, needed 0.5 ns, and its rows are kept in the table as studied.

The smoke bench gives the cost of a clock period of the extracted DAC, its twelve periods less the set-up of the deck:

============  ==================  ==================  ============================
Maximum step  First layout        Redrawn string      FBP jump, redrawn string
============  ==================  ==================  ============================
0.05 ns       50.5 s              17.3 s              84.4723 mV
0.2 ns        16.1 s              5.35 s              84.4727 mV
0.5 ns                            3.22 s              84.4725 mV
1 ns                              2.17 s              84.4743 mV
2 ns                              2.11 s              84.4768 mV
============  ==================  ==================  ============================

The redrawn string is from the study above (``python3 bench/steps.py study lpscdac_smoke 0.2n 0.5n 1n 2n`` at commit cf7bda6). The first layout is from ``make cost`` at commit 6ae0e3e, less the 10 s that its decks took to read the whole library file of the kit. The extracted DAC now has 18 res_xhigh_po devices (14 segments and 4 dummies) against 84, 136 devices in all, 3069 resistors and 1063 capacitors. Beyond 1 ns the period costs no less, as the solver's own step control takes over.

signoff reads only the kit's model files that a corner needs, in 0.3 to 0.4 CPU seconds a process, and the set-up of a deck of the DAC (netlist, models and operating point) takes 1.1 s with one copy and 3.7 s with two. The 8 to 10 CPU seconds of the plan are the reading of the kit's whole library file, which only the tests' stand-in runs do.

The share bench was studied at all nine corners with both its corner deck and its reference current deck at each step (``python3 bench/steps.py study share 2n 5n --folder build/steps/share --jobs 4`` on the share bench of commit 8d28fc1, whose runs at 0.2 and 0.5 ns were added by ``signoff sim signoff/lpscdac.toml share --at tstep=0.2n,0.5n`` on the same tree and read by the same code):

.. include:: steps_share.rst

Row 5 and the unfinished share read FB and X to a few microvolts 12 ns after the edge, where the sharing has run eight time constants. At 2 ns the solver's error on that tail moves row 5 by 0.016 percentage points at ss_hot, 1.6 times its tolerance, and 5 ns passes only by chance (0.0079). Forcing a time point at 0.1 Ts with a breakpoint source does not help at 5 ns (0.0287 % against 0.0476 % at 0.05 ns, a probe of ss_hot, not kept), so the corner deck runs at 0.5 ns, where a corner costs 47 CPU seconds against 28.6 at 5 ns. The reference current deck keeps 5 ns, because its figures hold there (iref_ua within 0.0137 uA of the run at 0.05 ns against 0.02 uA), and cost 53 CPU seconds a corner with the four copies of that study, 5.05 periods each. At 0.5 ns the stretch row x_settling moves by 1.22 uV at sf_cold against its 1.2 uV, as the last microvolts of X's approach to VREFP at −40 °C are not resolved at the longer steps. The mismatch sample is not part of that study, which runs no samples. bench/share.py, run outside signoff on the extracted DAC of commit 82c5203 with the mismatch models of tt and seed 7 (runs not kept), read beta_mismatch_pct 0.0441 % at 0.05 ns, 0.0451 % at 2 ns and 0.0049 % at 5 ns, and β of FBP moved by 7e-7 at 2 ns and 3.6e-5 at 5 ns. Its two pairs are separate runs, whose time steps differ after the changed bit, so the mismatch deck keeps 2 ns. A sample then takes about 15 CPU seconds (``signoff sim signoff/lpscdac.toml share --corner tt`` at commit 82c5203: 506 CPU seconds for the 30 samples, one corner run and the extraction).

ngspice forgets a save list on ``reset``, so the corner and mismatch decks give theirs after each reset. Up to commit 0f8abd9 every run of both decks wrote every vector of the circuit, 1725 for the two copies of the corner deck and 876 for the one copy of the mismatch deck, in raw files of 16 MB and 3 MB against 0.11 MB and 25 kB now. The waveforms that bench/share.py reads are the same to the last bit. The CPU time of both decks hardly moves, and that of the reference current deck halves with its copies:

==========================================  ===================  ===================
ngspice alone, tt                           Commit 0f8abd9 (s)   Commit f0f5f5f (s)
==========================================  ===================  ===================
corner deck, 2 runs of 3.05 periods         44.9                 44.1
mismatch sample (seed 1), 4 runs            16.9                 16.3
reference current deck, 5.05 periods        51.3 (4 copies)      25.1 (2 copies)
==========================================  ===================  ===================

Each figure is the mean CPU time of six runs of the deck that bench/share.py composed on the extracted netlist of ``signoff sim signoff/lpscdac.toml share --corner tt --samples 2`` at commit 0f8abd9, timed through bench/timed.py and alternating between the two commits on a machine shared with other work, where single runs spread by ±10 % (runs not kept).

The trim benches were studied at their corners with the codes that the calibration chooses (``python3 bench/steps.py study trim 0.5n 1n 2n`` and ``study trim_scaled 1n 2n`` at commit 095f494, with the step of the deck made a parameter):

.. include:: steps_trim.rst

At 2 ns the span's margin at 125 °C moves by 0.0108 percentage points against its 0.01, and τ at fs_hot on the scaled netlist by more than its tolerance, so both benches run at 1 ns. The stretch row trim_pole moves by 2.4 times its tolerance at 1 ns, as r takes the charge of whole periods, and is not held to the step. A corner then takes about 48 CPU seconds for three codes of two copies.

==============================================  =============================================  ==========  ===========
Part of signoff                                 Runs                                           CPU-min     Budget
==============================================  =============================================  ==========  ===========
share: rows 3, 4 (offset), 5 and iref           9 corners, 2 runs of 3.05 periods, 2 copies,   10.8        12
                                                and 5.05 periods of 2 copies
mismatch: row 4                                 30 samples, 4 runs of 2.05 periods, 1 copy     7.5         12.5
fault cs_grown                                  share at 9 corners and a faulted rebuild       12.3        12
trim: rows 1 and 2                              9 corners, 3 codes of 2 copies, 2.2 periods    7.2         12
trim at the scaled corners                      8 corners, as above                            6.4
fault trim_segment_short                        trim at 9 corners, 4 codes, and a rebuild      about 10    12
==============================================  =============================================  ==========  ===========

The share rows take 47 CPU seconds a corner for the corner deck from the step study and 25 for the reference current deck from the table above, and the trim rows the CPU time of the step study. A faulted rebuild and its extraction are counted at 1.5 CPU-minutes. The reference current stays in the share bench, because the row iref of the specification names the share bench's figure, so cs_grown still re-runs it (design review, finding 29).

The table is an estimate from the step studies, whose runs shared their machine with other work. ``signoff run signoff/lpscdac.toml`` at commit 947a147, with its five faults, took 37.1 CPU-minutes (2227 s of user and system time under /usr/bin/time, 589 s wall on 8 cores), against the 90 that it may take. On the same tree ``signoff sim signoff/lpscdac.toml trim --corner tt`` took 42.7 CPU seconds and ``share --corner tt`` 56.6, each with its extraction, against 48.2 and 72 seconds a corner in the table, so the CPU time of a run moves with the load of the machine, and the estimate stands above what was measured. At commit 6977ff2, before the trim benches and with four copies in the reference current deck, signoff took 60.5 CPU-minutes in .ci/run.

.ci/run on a clean clone of commit e2589ac, with an empty HOME and pinned to two cores with taskset, took 1417 s wall and 41.5 CPU-minutes in all: install 0 s, build 14 s, tests 301 s wall and 322 CPU seconds, layout check 2 s, signoff with its five faults 1100 s wall and 2152 CPU seconds (35.9 CPU-minutes, spec 682 s and faults 417 s of its wall time), hand checks below 1 s. The signoff run ended SIGNOFF PASS, as every row it judges passed, while signoff/pending still holds the project's rows of the models and views not built yet.
