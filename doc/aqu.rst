aqu reference manual
====================

The package aqu draws matched layout primitives in Magic for the SKY130 process. It is loaded with the kit's startup file and ``package require aqu``, with the project's root on ``auto_path``::

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
    % lappend auto_path /path/to/aqulay
    % package require aqu
    % aqu::tgate -wn 4 -wp 12 -l 0.15
    aqu_tgate

Each primitive makes one new cell, places the kit's devices through Magic's device generators (``magic::gencell``), wires and labels the cell, writes an xschem symbol and schematic of it, and returns the cell's name. The schematic uses the kit's xschem device symbols, and the netlist that xschem makes from it is the cell's schematic for LVS. A schematic is never taken from the layout.

Options
-------

Sizes are in micrometres. Values take the usual SPICE suffixes (``1p``, ``0.69``, ``100e3``, ``4k``, ``1meg``), where ``m`` is milli. A suffix on a size scales it too, so ``-wn 4u`` is 4e-6 um and is refused.

A command stops with an error that names the option for an unknown option, a missing value, a value that is not a number, a value outside the kit's or the primitive's range, and a device type that the kit does not have. Nothing is created then, in Magic or on disk. The error code is ``AQU OPTION <option>``.

The xschem views are written to ``aqu::xschemdir`` (default ``build/xschem``, relative to Magic's working folder). Both files are written through temporary names, so a failure leaves neither.

aqu::tgate
----------

::

    aqu::tgate ?-name aqu_tgate? ?-structure single|tee? ?-driver none|boost?
               ?-wn 4? ?-wp 12? ?-wpy (-wp)? ?-l 0.15? ?-lp (-l)? ?-lpy (-lp)? ?-finger 2?
               ?-well vdd|pin? ?-cb 2.5p? ?-clamp 16? ?-ntype nfet_01v8? ?-ptype pfet_01v8?

A transmission gate of one nfet and one pfet, side by side, each in the generator's own tap ring. A device is one finger when its width is below ``-finger``, or else an even number of fingers, the fewest that keep a finger at or below ``-finger`` and in 0.01 um steps. Widths and lengths are in 0.01 um steps because the kit's generator draws a gate about its centre, so a size on an odd 5 nm step would be drawn 5 nm larger than in the schematic. With two fingers or more, X is on the inner diffusion strips, which are shared by two fingers, so the junction on X is the smaller one. Y is on the outer strips.

=========  =========  ===================================================
Port       Layer      Connects
=========  =========  ===================================================
X          metal2     inner strips of both devices
Y          metal2     outer strips of both devices
EN         metal3     nfet gate
ENB        metal3     pfet gate
VSS        metal1     p+ ring of the nfet, the substrate
VDD        metal1     n+ ring of the pfet, with ``-well vdd``
NWELL      metal1     n+ ring of the pfet, with ``-well pin``
=========  =========  ===================================================

With ``-structure tee`` the gate is two transmission gates in series, X to a midpoint M and M to Y, in one row, and an nfet of 1 um pulls M to VREFN while RST is high. The Y half has its own pfet, ``-wpy`` wide and ``-lpy`` long. With ``-driver boost`` the pfet gates go to an inner node G instead of ENB, and the cell adds the driver that boosts G. ENB feeds two inverters from VDD, whose output P drives the bottom plates of Cb, MIM units of ``-cb`` in total with their top plates on G, and an inverter supplied from VREFP, whose output K drives the clamp, a pfet of ``-clamp`` um from VREFP to G. While ENB is low, G sits about VREFP − VDD · Cb / (Cb + C_G). While ENB is high the clamp holds G at VREFP. The n-well of every pfet on G, and of the clamp and the K inverter, is on VREFP. The driver is a row above the gate and Cb a column of units above the driver. G, M, K, P and PN are labelled. The ports are, in order:

=============  ================================================================
Call           Ports
=============  ================================================================
single, none   X Y EN ENB VSS VDD (or NWELL)
tee, none      X Y EN ENB RST VSS VDD (or NWELL) VREFN
single, boost  X Y EN ENB VSS VDD VREFP
tee, boost     X Y EN ENB RST VSS VDD VREFP VREFN
=============  ================================================================

=========  ====================================  ===========================================
Option     Range                                 Note
=========  ====================================  ===========================================
-wn, -wp   1 to 400                              total width; fingers of 1 um at least
-wpy       1 to 400                              only with ``-structure tee``
-l         the nfet's shortest gate to 10        in 0.01 um steps; also the pfets' unless -lp
-lp, -lpy  the pfet's shortest gate to 10        0.15 for pfet_01v8, 0.35 for pfet_01v8_lvt
-finger    1 to 10                               widest finger
-well      vdd or pin                            refused with ``-driver boost``
-cb        0.5 pF to 10 pF                       only with ``-driver boost``
-clamp     1 to 40                               only with ``-driver boost``
-ntype     an nfet of the kit                    nfet_01v8, nfet_01v8_lvt
-ptype     a pfet of the kit                     pfet_01v8, pfet_01v8_lvt, pfet_01v8_hvt
=========  ====================================  ===========================================

Each length is checked against the kit's shortest gate of its own device, and an error names the option that carried the value: ``-ptype pfet_01v8_lvt -l 0.15`` is refused naming ``-l``, and accepted with ``-lp 0.35``, which leaves the nfet at 0.15 um.

The narrowest finger is 1 um because each strip carries a via to the X bus and another strip of the same device a via to the Y bus, both inside the strip. Below an L of 0.26 um the generator puts the gate contacts alternately above and below the fingers. Both rows are joined on metal2 bars and the bars on a metal3 strap at the outer side of each device.

aqu::mimarray
-------------

::

    aqu::mimarray ?-name aqu_mimarray? ?-type cap_mim_m3_1? ?-unit 1p? ?-rows 4? ?-cols 4?
                  ?-pattern centroid|interleave? ?-dummies 1? ?-groups {name count ...}?
                  ?-plan {row ...}? ?-edge both|top? ?-mirror {group image ...}?

An array of equal MIM units on a common pitch with ``-dummies`` complete rings of dummy units around ``-rows`` by ``-cols`` active units. The unit is square, with its side set from the kit's model, C = 2 fF/um² · (w + 0.15 um)², so that it simulates at ``-unit``. A 1 pF unit is 22.21 um square and the pitch is 27.01 um across and 23.81 um up.

The active units are assigned to the groups of ``-groups``, whose counts must add up to rows times cols. Without ``-groups`` there are two groups, A and B, of half the units each. With ``-pattern centroid`` the units are taken in pairs mirrored about the centre of the array, from the centre outward, and each pair goes to the group that is furthest behind its share, so every group of even count has its centroid at the centre. A group of odd count takes the centre unit of an odd array, and two groups of odd count share one mirrored pair. With ``-pattern interleave`` the units are taken row by row in a serpentine order, which gives a checkerboard for two equal groups.

=========  ========  =================================================================
Port       Layer     Connects
=========  ========  =================================================================
BOT        metal3    every bottom plate, a single metal3 sheet under the whole array
(group)    metal4    the top plates of that group's units
=========  ========  =================================================================

No wire of one group passes over a unit of another group. Each channel between two columns holds one metal4 trunk, which serves a single group, and every unit reaches the trunk of its own group in the channel on its left or its right through a metal5 stub over its own plate. The trunk runs between two metal4 shields on the bottom net, one of which is the units' bottom contact, and the gaps between rows carry metal4 shields as well, so that no plate or trunk faces a plate or trunk of another group. The trunks of a group end on a metal4 bus, above the array for the first group, below it for the second, and alternately so on. The channels are given their groups from left to right so that every column holds only the groups of its two channels. A pattern that puts three groups in one column, or that leaves no such choice, is refused under ``-groups``. A dummy's top plate is tied on metal4 to its own bottom contact, so dummies are shorted and appear in the schematic with both plates on BOT.

``-plan`` gives the array row by row instead, the top row first, each row a list of group names with ``-`` for a spare place. A spare place is drawn as a dummy, tied like those of the ring. The plan sets the rows and columns, so ``-rows``, ``-cols`` and ``-pattern`` are refused beside it, and the count of each group in ``-groups`` must match the plan. Without ``-groups`` the groups are taken from the plan in the order of their first appearance. ``-edge top`` puts the buses of all groups above the array, in the order of ``-groups`` from the array outward. A trunk then passes the buses of the groups before its own, which is safe where those buses do not reach its channel, as with a group of one trunk.

``-mirror`` pairs each group with its image, the group that takes its place in the other half of a mirrored plan, as the two halves of a differential circuit. The channels are then chosen as mirror images too: a channel right of the middle holds the image of the group in its partner on the left, and the channel between the halves holds no trunk. The kit's unit has its bottom contact on its right, so the units of the right half are turned over, with their contacts, shields and trunks on the other side, and the box of the array is centred between its middle columns. A group's bus shares the level of its image's where the trunks of the two lie apart. The right half is then the mirror image of the left, wiring and all. Channels found from the left alone can give a group one trunk more than its image, as they gave FBP in the DAC (doc/lpscdac.rst, Matching). ``-mirror`` needs an even number of columns, and refuses a plan whose channels cannot be mirrored, such as one with a column of two groups beside the middle, which would need the middle channel.

=========  ================================================  =================================
Option     Range                                             Note
=========  ================================================  =================================
-unit      9.245 fF to 1.818 pF                              sides of 2 to 30 um, the kit's
-rows      1 to 16
-cols      1 to 16
-dummies   0 to 3                                            rings of dummy units
-groups    names that are not BOT or VSS, counts of 1 up      at most two groups a column
-plan      rows of equal length, names or -                  sets rows and columns
-edge      both or top                                       default both
-mirror    pairs of groups of the array                      an even number of columns
=========  ================================================  =================================

Parasitics of the array
~~~~~~~~~~~~~~~~~~~~~~~

The extracted aqu_mimarray (4 by 4 units of 1 pF, one ring of dummies, groups A and B) has 0.21 fF between A and B at every corner (``signoff run`` at commit 9a61c42), against the project row mim_group_coupling of at most 1 fF, which the testbench bench/mimarray_coupling.sch measures as the current into B with 1 V at 1 MHz on A. Its wiring adds about 0.5 pF from each group to BOT. Most of that is the metal4 to metal3 overlap under each plate, about 44 fF for a 1 pF unit (0.093 fF/um²), which Magic's extraction adds to every unit of the kit's generator although the plate shields it. It moves all units by the same 4.4 %, so β of the DAC does not change, but an extracted time constant R·C does. Group A has about 27 fF more than B to BOT because its trunks are longer, so groups that must match to better than that need trunks of equal length, as ``-mirror`` gives each pair.

Before the channels, a metal5 strap of each group ran over every column and the array had 123 fF between A and B (signoff run at commit 3222672).

aqu::resarray
-------------

::

    aqu::resarray ?-name aqu_resarray? ?-type xhigh_po? ?-w 0.69? ?-l 1.26? ?-segments 8?
                  ?-dummies 2? ?-join series|apart? ?-taps {count ...}? ?-strings 1|2?
                  ?-lengths {length ...}?

A row of ``-segments`` equal res_xhigh_po segments with ``-dummies`` dummy segments at each end, all at one pitch, inside a p+ tap ring. Each segment is placed by the kit's generator for its width (``sky130_fd_pr__res_xhigh_po_0p69`` for 0.69 um) as its own instance of one generator cell, so the array, its routing and its dummy ties lie in the one cell. The pitch is w + 0.48 um, the spacing that the generator keeps between the heads of its own arrays, and the ring is 0.41 um wide at 0.48 um from the heads. The generator draws the body 0.16 um shorter than ``-l`` and Magic extracts it as ``-l``, so ``-l`` is the model's L.

In series (the default) the segments are joined head to head on metal1, at the bottom after an odd segment and at the top after an even one. A tap is brought out at the join after each count in ``-taps``. The picture shows ``-segments 4 -dummies 1 -taps {2}``::

    +---------------------------------------------+
    | B  +---+    P    +---T1---+    M    +---+   |
    |    |   |    |    |        |    |    |   |   |
    |    | D |   R1   R2       R3   R4    | D |   |
    |    |   |    |    |        |    |    |   |   |
    |    +---+    +----+        +----+    +---+   |
    +---------------------------------------------+

A dummy has both heads and its body under one metal1 plate, which runs on to the ring. The dummies and the substrate are therefore the net B, which is the kit symbol's third pin, and the schematic holds them as one device of mult 2 · dummies with all three pins on B.

With ``-strings 2`` the cell holds two strings, A and B, of ``-segments`` each. Their segments alternate column by column, A first, so that segment k of A stands next to segment k of B. Both strings begin at the left with P and end at the right with M, and both have their taps at the same joins. Since the joins of A and B overlap, both are made in metal2. A's bar lies over the head pads, with a via1 on each pad it joins. A pad of B that is joined grows outward on metal1 to a via1 beyond the pads, where B's bar lies. The ring moves out at the top and bottom, just enough to keep 0.14 um of metal1 spacing to these. The picture shows ``-segments 3 -dummies 1 -taps {1} -strings 2``::

    +----------------------------------------------------+
    |    +---+                    +---------+   +---+    |
    | B  |   |    PA   PB    +----|----+    |   |   |    |
    |    |   |     |    |    |    |    |    |   |   |    |
    |    | D |    RA1  RB1  RA2  RB2  RA3  RB3  | D |    |
    |    |   |     |    |    |    |    |    |   |   |    |
    |    |   |     +T1A-|----+    |   MA   MB   |   |    |
    |    +---+          +---T1B---+             +---+    |
    +----------------------------------------------------+

=================  ========  ==============================================================
Port               Layer     Connects
=================  ========  ==============================================================
P                  metal1    top head of the first segment (series)
T1, T2, ...        metal1    the join after each count of ``-taps``, in order (series)
M                  metal1    free head of the last segment, at the bottom after an odd count
P1, M1, P2, ...    metal1    top and bottom head of each segment (apart)
PA, PB             metal1    top head of the first segment of string A or B (two strings)
T1A, T1B, ...      metal2    the bar of the join after each count of ``-taps`` (two strings)
MA, MB             metal1    free head of the last segment of string A or B (two strings)
B                  metal1    the tap ring, the substrate and every dummy
=================  ========  ==============================================================

The ports are in the order of the table, P, the taps, M and B in series, and P1, M1, P2, M2 and so on, then B, with ``-join apart``. Two strings give PA, the taps of A, MA, PB, the taps of B, MB and B. The symbol has the same order.

Segments of unequal length are drawn with ``-lengths``, which lists the length of each segment of a string from P to M and so sets their number. It takes the place of ``-segments`` and ``-l``, which are refused with it, and each length keeps to the range and step of ``-l``. Two strings take the same list. Every segment is centred on one line, so the heads of a short segment stand back from those of the longest, and the dummies at each end take the length of the segment beside them. The joins are made at the heads of the longest segment: a metal1 bar there with one string, and the metal2 tracks of A and B over and past them with two. A pad that falls short of its join is carried out to it on metal1 within its own column. The ring encloses the longest segment. It keeps 0.28 um rather than 0.14 um from a carried-out pad that is over 3 um both wide and long (met1.3b), as with segments 5.73 um wide. In the schematic each segment has its own L, and the dummies are one device, RD, when both ends have the same length, or RD1 at the left and RD2 at the right.

=========  ========  =================================  ==========================================
Option     Default   Range                              Note
=========  ========  =================================  ==========================================
-type      xhigh_po  xhigh_po
-w         0.69      0.35, 0.69, 1.41, 2.85 or 5.73     the widths of the kit's generators
-l         1.26      0.51 to 100, in steps of 0.01      the model's L
-segments  8         1 to 64                            active segments of each string
-dummies   2         0 to 4                             at each end
-join      series    series or apart
-taps      (none)    1 to segments − 1, increasing      series only
-strings   1         1 or 2                             two need series
-lengths   (none)    1 to 64 lengths, each as -l        not with -segments or -l
=========  ========  =================================  ==========================================

The shortest ``-l`` is 0.51 um although the kit's lmin is 0.50 um, because Magic's rules want 0.35 um of drawn body (P+poly.1a). A length off the 0.01 um step would put the heads off the 5 nm grid.

The default length gives about one unit of the first layout of the DAC's string. The kit's model (``combined/continuous/models_resistors.spice``, which the simulations load) gives a segment

    R = 2 · 188.2 Ω·um / (W_eff + 1.41 um) + 2000 Ω · (L − 0.0592 um) / W_eff, with W_eff = W − 0.056 um

at the typical corner. At W = 0.69 um the two heads are 184.1 Ω and the body 3154.6 Ω per um of L − 0.0592 um, so L = 1.26 um gives 3972 Ω, close to R_u = 3.97 kΩ. An operating point in ngspice at tt and 27 °C, with 1 V across the eight segments of aqu_resarray, gives 3969 Ω a segment.

The string of the DAC, three fixed segments followed by trim segments of 1, 2, 4 and 8 units, is ``aqu::resarray -lengths {9.62 9.62 9.62 1.2 2.31 4.51 8.93} -taps {3 4 5 6}``: P to T1 is R_fix and the trim segments lie between T1, T2, T3, T4 and M. With ``-dummies 2 -strings 2`` the strings of both halves share one cell of 22.61 by 15.99 um (lpscdac_string in the GDS of commit 947a147).

Netgen merges segments in series, so LVS compares the sections between ports and taps rather than single segments, and drops the dummies, which are shorted to B.

aqu::pair
---------

::

    aqu::pair ?-name aqu_pair? ?-type nfet_01v8? ?-w 4? ?-l 0.5? ?-fingers 4?
              ?-style interdigit|centroid?

A matched differential pair of two transistors, A and B, each of ``-fingers`` fingers. ``-w`` is the width of one finger, so each device is ``-fingers`` times ``-w`` wide in all. Every finger is a kit device of its own (nf 1) in its own tap ring, placed by the kit's generator. The fingers stand in one row at the pitch of the ring, so neighbouring rings share a side, and all of them face the same way, with the drain strip on the left. A dummy finger is placed at each end of the row. Its strips are tied to its ring in metal1 and its gate pad to the ring in li1, so the dummy is off and none of its terminals floats.

With ``-style interdigit`` the fingers of A and B alternate. With ``-style centroid`` they are placed in groups of ABBA, which puts the centroids of both devices at the centre of the row. For four fingers a side, with D for a dummy::

    interdigit   D  A B A B A B A B  D
    centroid     D  A B B A A B B A  D

``aqu::pairorder style fingers`` returns this order, dummies included.

Each drain strip has a via1 to a metal2 track along the row, DA above the centre line and DB below it, and each source strip one to the S track on the centre line. The tracks are max(0.5, w/4) um apart. The gate pads of A are joined by a metal2 bar above the row and those of B by a bar below it. The pins are at the left end of the tracks and bars.

=====  ======  ===============================================
Port   Layer   Connects
=====  ======  ===============================================
DA     metal2  drains of A
DB     metal2  drains of B
GA     metal2  gates of A
GB     metal2  gates of B
S      metal2  sources of A and B
B      metal1  every tap ring, and every terminal of the dummies
=====  ======  ===============================================

The schematic has three devices of the kit's symbol: A and B, each with W of ``-fingers`` times ``-w`` and nf of ``-fingers``, and the two dummies as one device of nf 2 with all four terminals on B. The finger width of the schematic is the drawn one, which selects the model bin.

==========  ==============================================  ==========================================
Option      Range                                           Note
==========  ==============================================  ==========================================
-type       nfet_01v8, nfet_01v8_lvt, pfet_01v8,            the kit's 1.8 V transistors
            pfet_01v8_lvt, pfet_01v8_hvt
-w          1.5 to 28                                       width of one finger, on a 0.01 um grid
-l          the device's shortest gate to 100               0.35 for pfet_01v8_lvt, else 0.15, on a 0.01 um grid
-fingers    1 to 16                                         fingers of each device, even with centroid
-style      interdigit or centroid
==========  ==============================================  ==========================================

A finger must be 1.5 um wide at least, because three metal2 tracks cross each strip. Above 28 um the kit's generator narrows a finger whose gate is longer than 28 um too, and with one finger it never returns, so wider fingers are refused. Sizes are on a 0.01 um grid because the generator draws a finger about its centre, and a size on an odd 5 nm step would be drawn 5 nm larger than in the schematic. The upper length is where the kit's model bins end.

aqu::mirror
-----------

::

    aqu::mirror ?-name aqu_mirror? ?-type nfet_01v8? ?-ratio 1:4? ?-w 2? ?-l 1?

A current mirror of equal unit fingers, ``-ratio`` giving the units of the input and output sides as ``input:output``. A unit is one finger ``-w`` wide (2 um by default) and ``-l`` long (1 um by default), drawn as a finger of aqu::pair, and a dummy finger is placed at each end of the row. The input units (A) are diode-connected and the output units (B) share their gate.

The units are assigned from the centre of the row outward in mirrored pairs, each pair to the side that is furthest behind its share, as in the centroid pattern of aqu::mimarray. The input side goes first, so the output units sit around the input::

    1:4   D  B B A B B  D
    2:4   D  B B A A B B  D
    4:4   D  B A B A A B A B  D

A side of odd count takes the centre unit of an odd row, and the centroids of both sides meet at the centre unless both counts are odd. Then A and B share the middle pair, and 1:3 gives B B A B. ``aqu::mirrororder input output`` returns the order, dummies included.

The source strips go to the S track on the centre line and the output drains to the OUT track below it. Every gate pad is joined to one metal2 bar above the row, and the drain of each input unit is joined to that bar by a block of metal2 over its finger.

=====  ======  ===============================================
Port   Layer   Connects
=====  ======  ===============================================
IN     metal2  gates of all units, drains of the input units
OUT    metal2  drains of the output units
S      metal2  sources of all units
B      metal1  every tap ring, and every terminal of the dummies
=====  ======  ===============================================

The schematic has the input side, the output side and the dummies, each as one device of the kit's symbol with W of its units times ``-w`` and nf of its units.

==========  ========================  =========================================
Option      Range                     Note
==========  ========================  =========================================
-ratio      1 to 16 on each side      two integers as ``input:output``
-type       as for aqu::pair
-w          1.5 to 28                 width of one unit, on a 0.01 um grid
-l          as for aqu::pair          on a 0.01 um grid
==========  ========================  =========================================

Signed cells
~~~~~~~~~~~~

The three cells of cells/ pass DRC, LVS and PEX in ``signoff run`` with ``--only drc,lvs,pex``.

==================  ====================================================================  ==========
Cell                Call                                                                  Area, um²
==================  ====================================================================  ==========
aqu_pair            ``-type nfet_01v8 -w 4 -l 0.5 -fingers 4 -style interdigit``          118.12
aqu_pair_centroid   ``-type nfet_01v8 -w 4 -l 0.5 -fingers 4 -style centroid``            118.12
aqu_mirror          ``-type pfet_01v8 -ratio 1:4 -l 1``                                   73.49
==================  ====================================================================  ==========

LVS in signoff leaves out a device whose terminals are all on one net, in the layout and in the schematic alike, so the dummies are not compared there. The unit tests count the fingers of the layout, dummies included.

aqu::guardring
--------------

::

    aqu::guardring -around {x1 y1 x2 y2} ?-name aqu_guardring? ?-cell (edit cell)?
                   ?-kind pdiff|ndiff? ?-net VSS|VDD? ?-width 0.23? ?-space (by kind)?

One closed tap ring around a box, usually the bounding box of the edit cell as given by ``aqu::bbox``::

    % load aqu_guardring_tgate
    % aqu::guardring -name aqu_guardring -around [aqu::bbox] -kind pdiff
    aqu_guardring

The new cell holds one instance, x1, of the enclosed cell at the cell's own origin, and draws the ring around the box at ``-space`` from it. The enclosed cell is the edit cell at the time of the call, or the cell named by ``-cell``, and must have its xschem symbol in ``aqu::xschemdir``, so in practice it was made by another primitive.

With ``-kind pdiff`` the ring is p+ tap in the substrate. With ``-kind ndiff`` it is n+ tap in an n-well of its own, which encloses the tap by 0.18 um on the inner side and is widened on the outer side to the kit's n-well width of 0.84 um. The whole ring is covered by li1 and metal1 of the ring's width. One row of licon and one row of mcon, 0.17 um wide, run along the middle of each side. The rows of the top and bottom sides end 0.12 um inside the ring's outer corners, and the rows of the left and right sides keep the cut spacing from them, 0.17 um for licon and 0.19 um for mcon.

=========  =========  ==============================================================
Port       Layer      Connects
=========  =========  ==============================================================
(cell's)   (cell's)   each port of the enclosed cell, labelled again in this cell
-net       metal1     the ring, a square pin on the middle of its bottom side
=========  =========  ==============================================================

The ports of the enclosed cell come first, in their own order. The ring's net is the next port, unless it has the name of one of them, in which case the two share one port. A p+ ring and the enclosed cell's own p+ taps are one net through the substrate, so with ``-kind pdiff`` a cell that has p+ taps is refused unless ``-net`` names one of its ports, normally the one on those taps (VSS). The n-well of an n+ ring does not touch anything in the box, and an n+ ring whose net has the name of a port of the enclosed cell is joined to that port only by the wiring at the level above.

The schematic holds the enclosed cell's symbol, x1, with each pin on the port of the same name. xschem writes the enclosed cell as a subcircuit of the netlist from the schematic beside its symbol.

=========  ====================================  ================================================
Option     Range                                 Note
=========  ====================================  ================================================
-around    four numbers x1 y1 x2 y2 in um        x1 < x2, y1 < y2, on the 5 nm grid, contains the cell
-name      a new cell name                       default aqu_guardring
-cell      a cell with a symbol in xschemdir     default the edit cell
-kind      pdiff or ndiff                        default pdiff
-net       a net name                            default VSS for pdiff, VDD for ndiff
-width     0.23 to 3 um                          default 0.23; on the 5 nm grid
-space     0.28 (pdiff) or 1.45 (ndiff) to 100   default the least; on the 5 nm grid
=========  ====================================  ================================================

The sizes are read from the kit's Magic rules (sky130A.tech) when the command runs. The narrowest ring holds a 0.17 um mcon with 0.03 um of metal1 on each side (mcon.1, met1.4). The widest keeps its metal1 below the 3.005 um at which the wide-metal spacing of 0.28 um applies (met1.3b). The least spacing of a p+ ring allows any device of the enclosed cell at the edge of the box: diffusion at 0.27 um (diff/tap.3), n-well at 0.13 um (diff/tap.11), li1 at 0.17 um (li.3) and wide metal1 at 0.28 um (met1.3b). The least spacing of an n+ ring is the n-well enclosure of 0.18 um (diff/tap.10) plus the n-well spacing of 1.27 um (nwell.2a), so the ring's n-well stays clear of an n-well of the enclosed cell at the box's edge. A box larger than the cell adds its margin to the spacing.

The box is refused, naming ``-around``, when it is missing, is not four numbers, holds a number that is garbled or carries a suffix, is off the grid or out of order, or does not contain the enclosed cell. ``-cell`` is refused for a cell that does not exist, that has no symbol, or whose symbol names a port with no label on li1 or metal in the layout.

The signed cell aqu_guardring (cells/aqu_guardring.tcl) is a p+ ring of the default width and spacing around aqu_guardring_tgate, a copy of aqu_tgate (``-wn 4 -wp 12 -l 0.15``) under its own name. Its ring is on VSS, the port of the tgate's nfet tap ring.

aqu::lpscdac
------------

::

    aqu::lpscdac ?-name lpscdac? ?-fb 100e3? ?-cs 1p? ?-clp 10p? ?-trimbits 4? ?-balance 0.3p?
        ?-rneed {}? ?-margin 0.02? ?-fixed 3? ?-ron 310?

The whole DAC, both halves with their guard rings, from the signal bandwidth, the unit capacitor, the low-pass capacitor and the number of trim bits. It prints its values (time constant, β, clock, the span of R and the trim string) on lines that begin with ``aqu::lpscdac:``, writes the hand values of the string (R at every code, R_u, the switch's on-resistance and the body's scale at −40 °C and 125 °C) as ``name = value`` lines to NAME.values beside the xschem views, and makes the cells lpscdac_caps, lpscdac_switch, lpscdac_half, lpscdac_string, lpscdac_trimsw and lpscdac_trim, and lpscdac_s2 unless it exists, under these names. doc/lpscdac.rst describes the result.

==========  ================================================  ============================================
Option      Range                                             Note
==========  ================================================  ============================================
-fb         above 0, up to where a unit segment is 0.51 um    signal bandwidth, sets τ = 2/(5π·fb)
-cs         one MIM unit, 9.245 fF to 1.818 pF                Cs
-clp        4 to 44 whole units of Cs                         C_lp,fb; no spare place on the array's edge
-trimbits   1 to 8, while every segment is 0.51 to 100 um     the trim string of 2^trimbits − 1 steps
-balance    0.05 to 1 pF                                      MIM on FB against the fixed part of C_X
-rneed      one or two values, half to twice 1/(fclk·Cs)      R that τ needs with the body at tnom, lowest and highest
-margin     0 to 0.2                                          spare span at each end, as a fraction
-fixed      1 to 8, while a segment is 0.51 to 100 um         segments of the fixed part
-ron        0 to half of R_u                                  on-resistance of a trim switch at 27 °C
==========  ================================================  ============================================

The string spans R(15) = R_low/(s_cold·(1 + margin)) to R(0) = R_high·(1 + margin)/s_hot in 2^trimbits − 1 steps of R_u, where R_low and R_high are the values of -rneed (1/(fclk·Cs) for both by default) and s_cold and s_hot the resistance of the xhigh_po body at −40 °C and 125 °C against the model's tnom of 25 °C by the tc1 and tc2 of the kit's model (1.1720 and 0.7800). Each trim segment of 2^bit units is drawn to 2^bit·R_u + ron as one segment, and the fixed part makes up R(15) in -fixed equal segments, all by the kit's model at the typical corner on the 0.01 um grid. R(code) = R_fix + Σ (bit set ? ron ∥ R_bit : R_bit).

A count of units of C_lp,fb that leaves a spare place on the top or bottom row of the array (9 units, for example) is refused under ``-clp``. A unit segment too short to draw is refused under ``-trimbits`` above four bits, and otherwise under ``-rneed`` or ``-fb``. The parts' names are fixed, so a second DAC in one Magic session is refused under ``-name``.

aqu::bbox
---------

Returns the bounding box of the edit cell as ``llx lly urx ury`` in micrometres.

aqu::write cell folder
----------------------

Writes the cell and its subcells as .mag files under ``folder/mag`` and the cell as GDS under ``folder/gds``. The cell scripts under cells/ are run by ``cells/make.tcl`` this way, one Magic run a cell.

Signed cells
------------

Each cell is made by its script in cells/ and signed by ``signoff run signoff/lpscdac.toml`` with DRC, LVS and extraction. The areas are from the run at commit 9a61c42, except that of aqu_resarray_lengths, which has so far passed DRC and LVS alone, in ``signoff run signoff/lpscdac.toml --only drc,lvs`` at commit 8468749.

====================  ===================================================================================================  ==========
Cell                  Call                                                                                                 Area (um²)
====================  ===================================================================================================  ==========
aqu_tgate             ``aqu::tgate -wn 4 -wp 12 -l 0.15``                                                                  41.0
aqu_mimarray          ``aqu::mimarray -unit 1p -rows 4 -cols 4 -pattern centroid -dummies 1``                              23305
aqu_resarray          ``aqu::resarray -type xhigh_po -w 0.69 -segments 8 -dummies 2``                                      116.2
aqu_resarray_lengths  ``aqu::resarray -strings 2 -lengths {10.4 10.4 10.4 1.33 2.6 5.2 10.4} -taps {3 4 5 6} -dummies 2``  379.2
aqu_guardring         ``aqu::guardring -around [aqu::bbox] -kind pdiff`` around a tgate                                    60.3
aqu_pair              ``aqu::pair -type nfet_01v8 -w 4 -l 0.5 -fingers 4 -style interdigit``                               118.1
aqu_pair_centroid     the same with ``-style centroid``                                                                    118.1
aqu_mirror            ``aqu::mirror -type pfet_01v8 -ratio 1:4 -l 1``                                                      73.5
====================  ===================================================================================================  ==========

The cells of the DAC's charge-sharing gate are described in doc/tgate_ratio.rst, and the DAC, lpscdac (``aqu::lpscdac -fb 100e3 -cs 1p -clp 10p -trimbits 4``), in doc/lpscdac.rst.

Layout check
------------

The layout check reads built GDS files and judges the two things that LVS and DRC cannot see: the dummies of every unit array and the guard rings. It is a KLayout Python program and is run with the Python that holds the ``klayout`` module::

    $PYTHON_EXE check/layout.py build/gds/aqu_mimarray.gds build/gds/lpscdac_s2.gds

Every file is judged on its own and prints one line for each array and each guard ring it holds. The last line gives the number of failures, and the exit status is 1 when there is any. Without a file the program prints its usage and exits with status 2.

Layers
~~~~~~

Only GDS layers are read, so the check works the same on any layout that follows the conventions below, however it was drawn.

=========  ========  ==========================================
Layer      GDS       Used for
=========  ========  ==========================================
capm       89/44     MIM unit
met4       71/20     MIM top plate and dummy tie
via3       70/44     MIM bottom contact, outside every capm
poly       66/20     resistor segment with its contact heads
polyres    66/13     resistor body
urpm       79/20     marks the body as xhigh_po
licon      66/44     resistor end contact
li1        67/20     resistor dummy tie, metal over a ring
mcon       67/44     resistor dummy tie on met1
met1       68/20     resistor dummy tie, metal over a ring
tap        65/44     guard ring
psdm       94/20     p+ ring (pdiff)
nsdm       93/44     n+ ring (ndiff)
nwell      64/20     under an n+ ring
diff       65/20     device layer of an instance in a ring
=========  ========  ==========================================

Magic writes the body of an xhigh_po segment as polyres 66/13 under the urpm marker 79/20, so a resistor unit is a merged polyres shape that touches urpm. Other poly resistors carry polyres without urpm and are not counted.

Arrays
~~~~~~

A unit is a merged capm shape (kind ``mim``) or a merged xhigh_po body (kind ``res``). An array is a cell whose subtree holds at least three units of one kind while none of its child cells holds three or more of that kind. A cell with two MIM units, such as the two coupling capacitors of S2, is therefore no array, and the cell above an array is not judged again. Units that a child cell of the project holds in twos or more belong to that child and are not counted for the cell that places it, so the switch cell of the DAC, which places S2 with its two coupling units beside one balancing unit of its own, is no array either. When the array cell is one of the kit's device cells (a generator call with ``nx`` above 1), the ties are drawn in the cell that places it, so the array is judged in the nearest cells above it whose names do not begin with ``sky130_fd_pr__``.

An array is judged flat, in the coordinates of its own cell. The unit centres give the columns and rows, where centres within 0.01 um are one column or row. The pitch on each axis is the most common spacing between neighbouring columns (or rows), so one unit out of place or one missing column does not change it. The grid spans from the first to the last column and row. A single row of resistor segments is a grid of one row. Rows are counted from the bottom and columns from the left, both from 0.

A MIM unit is a dummy when the merged met4 shape over its capm also touches a via3 that lies outside every capm, which is the bottom contact. A resistor segment is a dummy when both of its end contacts (the licon on the poly beyond the body at either end) lie on one merged li1 shape, or reach one merged met1 shape through mcon.

An array passes when all of these hold:

* every grid place holds exactly one unit, and every unit sits on a grid place
* every unit on the outer edge of the grid is a dummy (for a single row, the two ends)
* in every inner row and column, the dummies run equally far in from both ends

The last rule finds an outer dummy taken from a frame two deep, which shrinks the grid and would leave a tied dummy on the new edge. An empty place on the edge is a missing dummy. An empty place inside the grid is a missing dummy when its mirror image across the row or the column holds a dummy, and a missing unit otherwise.

Guard rings
~~~~~~~~~~~

Tap drawn in a cell itself, not in its subcells, is a guard ring when the cell's name does not begin with ``sky130_fd_pr__``. The kit's device cells carry their own tap rings, which are not judged. A ring passes when all of these hold:

* the merged tap is exactly one polygon with exactly one hole
* li1 and met1 cover the whole ring
* psdm covers the whole ring (kind ``pdiff``), or nsdm covers it with nwell under all of it (kind ``ndiff``)
* the cell places at least one instance, and every instance lies inside the hole

An instance lies inside when its bounding box does, or else when the bounding boxes of its device layers (nwell, diff, tap, poly and capm) do. The second form allows metal of the instance that leaves the ring. Layers other than tap are read from the whole subtree of the ring's cell.

Output
~~~~~~

Each line starts with ``pass`` or ``FAIL``. The fixed phrases ``missing dummy`` and ``open`` are matched by the sign-off faults and must not change.

============================================================================  ===========================================================
Line                                                                          Meaning
============================================================================  ===========================================================
``pass array aqu_mimarray mim 6x6: 16 units, 20 dummies, 0 missing``          array with its rows, columns and counts
``FAIL array X mim 6x6: 16 units, 19 dummies, 1 missing, ...``                the counts, then each problem
``..., missing dummy at row 0 col 3``                                         empty place on the edge
``..., missing dummy at row 2 col 0 (unit not tied)``                         edge unit that is not a dummy
``..., missing dummy at the left end of row 0 (1 against 2 dummies)``         dummy runs of unequal length
``..., missing unit at row 2 col 3``                                          empty inner place
``..., unit off the grid at 18.5 20 um``                                      unit centre off the pitch
``..., two units at row 1 col 1``                                             units on one place
``pass ring aqu_guardring pdiff: closed, metal over all, 1 instance inside``  ring and its kind
``FAIL ring X pdiff: open``                                                   tap with no hole
``FAIL ring X pdiff: not one ring (2 polygons, 2 holes)``                     more than one tap polygon or hole
``FAIL ring X pdiff: metal missing over the ring (met1)``                     layers that leave tap bare
``FAIL ring X pdiff: instance Y outside the hole``                            instance of cell Y not inside
``FAIL ring X pdiff: no instance inside``                                     ring around nothing
``FAIL ring X ndiff: nwell missing under the ring``                           n+ ring outside the n-well
``FAIL ring X unknown: no p+ or n+ implant over the whole ring``              no implant covers the ring
``pass file PATH: no arrays or rings``                                        file read, nothing to judge
``FAIL file PATH: REASON``                                                    not found, not a file, empty, not GDS, unreadable, no cells
``layout check: N failures``                                                  last line (``1 failure`` for one)
============================================================================  ===========================================================

The counts are of units that are not dummies, of dummies and of empty grid places. A file that cannot be read, or any error while a file is judged, is one ``FAIL file`` line and one failure, and the other files are still judged. A warning from the GDS reader also fails the file, because it means the reader skipped part of it.

Tests
~~~~~

``tests/layout.test`` runs the check inside Magic like the other tests and needs ``PYTHON_EXE``. Its cases are drawn in plain rectangles by ``tests/cases/layout_cases.py`` into a temporary folder that the test deletes. They cover a full MIM array and a resistor array, each with a dummy gone and with an edge unit untied, a unit moved off the grid, two units that are no array, closed p+ and n+ rings, a ring with a gap of 0.005 um, rings with met1 or nwell missing or an instance across them, and missing, empty, garbled and text files, with the count line over several files.
