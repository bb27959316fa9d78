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

=======================  ===================================  =====================================================
Element                  Devices, W / L in um                 Connects
=======================  ===================================  =====================================================
reference selector       pfet_01v8 4 / 0.15, nfet_01v8 2/0.15  VREFP and VREFN to node A, gates on DB (positive half) or D
S1                       nfet_01v8 1 / 0.15, pfet_01v8 2/0.15  A to X, gates PHI1 and PHI1B, n-well on VDD
Cs                       one MIM unit of 22.21 um             X to VSS, top plate on X
S2 and its driver        the cell lpscdac_s2                  X to FB (doc/tgate_ratio.rst)
C_lp,fb                  ten MIM units of 22.21 um            FB to VSS, top plates on FB
balancing MIM            one MIM of 12.1 um, 0.30 pF          FB to VSS
R                        40 segments res_xhigh_po 0.69/1.26   FB to OUT, fixed part from FB, trim segments at OUT
trim switches            nfet_01v8 4 / 0.15, one a bit        across the segments of 1, 2, 4 and 8 units
=======================  ===================================  =====================================================

The selector's pfet sees only 1.2 V of gate drive at VREFP, so it is twice the nfet's width. The selector and S1 were sized by hand for a time constant of about 6 ns with Cs through the path from VREFP, against the 59 ns of phase 1. S1 is kept small because its junction on X adds to Cs. The settling of X is not yet measured on the extracted DAC.

The balancing MIM stands against the fixed part of the capacitance on X (S1, S2 and the wiring of X), which adds to Cs and raises β by about 0.09 % a femtofarad. A MIM of ten times that capacitance on FB restores the ratio. Its value of 0.30 pF is a first estimate of 30 fF on X, and the share bench of row 3 sets it from the extracted DAC.

Floorplan
---------

The DAC is 226 um wide and 247 um high. The cap array takes the lower two thirds. Above it the port rails run across the whole width, and above them sit the positive half on the left, the negative half mirrored on the right, and the two resistor strings between them over their trim switches.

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

D high samples VREFP in the positive half and VREFN in the negative half, so that a 1 raises FBP and OUTP, as the positive β of H_lp(z) assumes. The selector gates of the positive half are driven by DB and those of the negative half by D. The smoke bench checks the sign of the jump of FBP and FBN where a 1 is shared.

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

VREFP is up before the integrator drives VCM. The n-well of the pfets of S2 is on VREFP and their drains are on FB, so a driven FB with VREFP at 0 V forward-biases those junctions (11 uA per half at a VCM of 0.6 V and 125 °C, second review, finding 16).
