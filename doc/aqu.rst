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

A transmission gate of one nfet and one pfet, side by side, each in the generator's own tap ring. A device is one finger when its width is below ``-finger``, or else an even number of fingers, the fewest that keep a finger at or below ``-finger`` and on the 5 nm grid. With two fingers or more, X is on the inner diffusion strips, which are shared by two fingers, so the junction on X is the smaller one. Y is on the outer strips.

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
-l         the nfet's shortest gate to 10        on the 5 nm grid; also the pfets' unless -lp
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

An array of equal MIM units on a common pitch with ``-dummies`` complete rings of dummy units around ``-rows`` by ``-cols`` active units. The unit is square, with its side set from the kit's model, C = 2 fF/um² · (w + 0.15 um)², so that it simulates at ``-unit``. A 1 pF unit is 22.21 um square and the pitch is 25.27 um across and 23.81 um up.

The active units are assigned to the groups of ``-groups``, whose counts must add up to rows times cols. Without ``-groups`` there are two groups, A and B, of half the units each. With ``-pattern centroid`` the units are taken in pairs mirrored about the centre of the array, from the centre outward, and each pair goes to the group that is furthest behind its share, so every group of even count has its centroid at the centre. A group of odd count takes the centre unit of an odd array, and two groups of odd count share one mirrored pair. With ``-pattern interleave`` the units are taken row by row in a serpentine order, which gives a checkerboard for two equal groups.

=========  ========  =================================================================
Port       Layer     Connects
=========  ========  =================================================================
BOT        metal3    every bottom plate, a single metal3 sheet under the whole array
(group)    metal4    the top plates of that group's units
=========  ========  =================================================================

The top plates of a group are strapped on metal5, one 1.6 um track for each group over every column, and the straps drop to a metal4 bus for the group above the array. A unit holds ``floor((w - 0.39 + 1.6) / 3.2)`` tracks, six at 1 pF, which limits the number of groups. A dummy's top plate is tied on metal4 to its own bottom contact, so dummies are shorted and appear in the schematic with both plates on BOT.

=========  ================================================  =================================
Option     Range                                             Note
=========  ================================================  =================================
-unit      9.245 fF to 1.818 pF                              sides of 2 to 30 um, the kit's
-rows      1 to 16
-cols      1 to 16
-dummies   0 to 3                                            rings of dummy units
-groups    names that are not BOT or VSS, counts of 1 up      at most the unit's track count
=========  ================================================  =================================

Parasitics of the array
~~~~~~~~~~~~~~~~~~~~~~~

The extracted aqu_mimarray (4 by 4 units of 1 pF, one ring of dummies, groups A and B) has 123 fF between A and B and about 405 fF from each group to BOT in its wiring, from the netlist of ``signoff run`` at commit 3222672. Two causes were found:

* A metal5 strap passes over the plates of the other groups in its column. One crossing of a 1 pF plate is about 4 fF, and Magic gives 0.107 fF/um² for metal5 over metal4 with its fringe.
* Magic's extraction of the kit's MIM unit adds the metal4 to metal3 overlap under the plate to the device, about 44 fF for a 1 pF unit (0.093 fF/um²), although the plate shields it. This is found in every unit the kit's generator draws, so it moves all units by the same 4.4 %. β of the DAC does not change, but an extracted time constant R·C does.

The first cause is the array's own routing. A DAC that puts Cs and C_lp,fb in one array must route them so that X and FB are not coupled through straps.

aqu::bbox
---------

Returns the bounding box of the edit cell as ``llx lly urx ury`` in micrometres.

aqu::write cell folder
----------------------

Writes the cell and its subcells as .mag files under ``folder/mag`` and the cell as GDS under ``folder/gds``. The cell scripts under cells/ are run by ``cells/make.tcl`` this way, one Magic run a cell.
