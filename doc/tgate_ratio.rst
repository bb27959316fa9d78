Charge-sharing gate S2 and row 6
================================

Row 6 of the specification asks that the on-resistance of the charge-sharing gate S2 at 1.2 V be 0.8 to 1.25 times that at 0 V, at every corner. Section 5.6.2 of Efficient Sigma-Delta modulators for ultra-deep sub-micron CMOS sets the same condition, R(1.2 V) = R(0 V), to keep the gate's resistance from distorting the feedback. This page records the first of the three attempts of the plan: the pfet's n-well on VDD against the n-well on VREFP.

The gate
--------

S2 is drawn by ``aqu::tgate`` (cells/lpscdac_s2.tcl and cells/lpscdac_s2_vdd.tcl). The nfet is 4 um wide, the width with which the plan's schematic probe settled the worst step of row 5 at a VCM of 0.45 V, in two fingers of 2 um. All gates are 0.15 um long. The pfet width was set for a ratio of 1.000 at tt and 27 °C, by bisection on schematic decks of the kit's devices. Those decks are not part of the project. The ratio of the extracted cells at tt is the check of that sizing.

==============  ============  ========  ========================  =============
Cell            n-well on     wn (um)   wp (um)                   ratio at tt
==============  ============  ========  ========================  =============
lpscdac_s2      VREFP         4 (2×2)   36.6 (10 × 3.66)          1.000
lpscdac_s2_vdd  VDD           4 (2×2)   46.44 (12 × 3.87)         1.001
==============  ============  ========  ========================  =============

X is on the inner diffusion strips of both devices. At tt the gate has 195 ohm at 0 V and at 1.2 V.

The bench
---------

bench/tgate.sch (and bench/tgate_vdd.sch for the other cell) holds five copies of the extracted cell with EN at VDD and ENB at 0 V. In each copy Y is held at a level (0, 1.199, 0.6, 0.8 and 0.9 V) and X at that level plus a swept difference of 0 and 1 mV. The resistance is 1 mV over the change of the current into Y between the two points, so the junction leakage of Y drops out. At the 1.2 V end the terminals sit at 1.199 V and 1.2 V, so neither passes the reference. The bench prints ``ron_ratio`` and the five resistances. Row 6 is judged on ``tgate.ron_ratio``. The project's configuration adds stretch rows, which gate nothing, for the n-well on VDD and for the resistances at 0.6, 0.8 and 0.9 V.

Results
-------

.. include:: tgate_ratio_tables.rst

Both cells meet the window at tt, by construction, and at fs_cold. Every other corner is outside. The n-well on VREFP is kept as S2 because it misses by less at every corner outside the window, 2.39 against 3.56 at sf_cold and 0.564 against 0.502 at fs_hot. Its spread over the corners is 4.2, against 7.1 with the n-well on VDD. Row 6 stays open with this figure in signoff/pending.

The spread is set by temperature. At 0 V the nfet conducts with 1.8 V of gate drive, and its resistance rises with temperature as the mobility falls. At 1.2 V only the pfet conducts, with 1.2 V of gate drive and its threshold raised by the well, so it runs close to threshold and its resistance falls with temperature as the threshold falls. The ratio therefore falls from about 1.4 to 2.4 at −40 °C to about 0.56 to 0.76 at 125 °C. Schematic runs of the same gate with wn of 2, 4 and 6 um gave the same spread to within a few percent, so no sizing of this gate reaches the window. The second attempt of the plan changes the body connections and the third adds a bootstrapped nfet.

In these runs the kit's corner sf gives the lowest nfet resistance and the highest pfet resistance of the four skewed corners at −40 °C, which is the fast-n, slow-p combination, while the header of the kit's model library describes sf as slow n and fast p. The tables use the kit's names.

Resistance in the middle of the range
-------------------------------------

The settling of row 5 depends on S2 where the charge sharing ends, at the top of the range of FB, not at its ends (design review, finding 2). The second table gives the resistance of lpscdac_s2 at 0.6, 0.8 and 0.9 V at the three cold corners that the settling study uses. The plan's budget is about 2.9 kohm where the sharing ends. At 0.9 V the gate has 5.9 kohm at ss_cold, so a VCM that puts the top of FB near 0.9 V would miss row 5 with this gate. A schematic probe of one half with ideal capacitors and resistor and this gate (bench/review/case2_fit_kit.spice, run by ``make review``) misses row 5 by 1.47 % for a 1 after 40 ones at ss, −40 °C and a VCM of 0.45 V. The choice of VCM and the final size of S2 belong to the settling study of the whole DAC.

Extraction
----------

Row 6 is judged on the netlist that Magic extracts with capacitance only, as the plan sets for the primitives. The resistance of the wiring is left out. A trial with Magic's resistance extraction (``parasitics = "rc"``) on lpscdac_s2 gave 286 ohm at 0 V and a ratio of 0.797 at tt, because it adds about 138 ohm between each pfet strip and its bus and about 10 to 44 ohm on the nfet. A strip has contacts and vias along its whole length, so that much resistance is not expected. The reason was not found, and the DAC, which is judged with resistance, must look at it again.
