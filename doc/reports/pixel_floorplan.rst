Floorplan of the PFM pixel
==========================

The pixel's fifteen transistors, its two ties and the photodiode D1 are planned as blocks in a
frame of 20 x 23 routing tracks (9.60 um x 9.66 um, 92.74 um2). Every MOS block is drawn by the
library's own device generators, so its strip length, its dogbone pads, its end caps and its
gate contacts are those of a drawn strip rather than of a formula. D1 is drawn by the same
dantenna generator as the photodiode cell, with its contacts in one column along its left edge.
With the study's sizes the blocks fit with 41.67 um2 of the frame left for routing, and a doubled
D1 fits as well. The schematic takes longer diode and cross-coupled loads (L 1.75 um instead of
1.5 um) and a wider inverter NMOS, which leave 38.38 um2 (section Settled sizes). The tables below are for the study's sizes
unless they say otherwise.

The figures in this report were produced with ``PDK=ihp-sg13g2`` by
``.venv/bin/python -m snopix.floorplan --study`` for the study's plan (its loads of L 1.5 um and
its inverter), ``.venv/bin/python -m snopix.floorplan`` for the settled sizes and
``.venv/bin/python -m snopix.floorplan --study --variants`` for the variants, which keep the
study's inverter. Frames of other heights were run with ``--study --tracks-y``. The command exits with 1 and names the failing check when any check
fails, and when a rule cannot be read from the PDK.

This report is the record of the pre-layout study. ``snopix.floorplan`` and its tests were
removed from the package after commit 6776fc9, because the drawn pixel no longer has the plan's
sizes (D1 of 3.60 um against 4.075 um, MN3 of 0.30 um against 0.90 um). The commands above run
on the tree of that commit.

Arrangement
-----------

The blocks are placed from the lower edge upwards in this order:

#. The VDD rail and the n-well band run along the lower edge, which the mirrored pixel below
   shares. The rail is 0.08 um of Metal1, so the two pixels make a 0.16 um rail together.
#. The PMOS row holds the input pair, the starved pull-up MS with the tail MT, and the inverter
   PMOS MP3 with the butted n-tap. Every PMOS gate has its end cap on the edge side and its
   gate contact on the side of the loads.
#. The loads of node a, then the loads of node b.
#. The pull-down row holds MN3, the butted p-tap and MO.
#. The output pair, with the reset pair beside it.
#. D1 is placed flush with the right edge, as low as the load rows below it allow.

Each row is packed from the left edge with Act.b between its blocks and is then lifted to the
lowest position at which every shape keeps its spacing from the shapes already placed and half
of its spacing from the frame edges. The n-well band is drawn to enclose the PMOS row by NW.c.
Every gate contact sits on one row Cnt.e above the tallest Activ of its strip, so the poly
reaches 0.37 um above the Activ and the end cap 0.18 um below it. In the reset pair and the
output pair the 0.30 um contact pad is wider than the 0.13 um gates, so the two pads move apart
along the row by 0.085 um each to keep Gat.b from the neighbouring gate.

Rules
-----

Every value is read from the PDK's technology parameters at run time.

.. list-table::
   :header-rows: 1

   * - Rule
     - Value (um)
     - Use in the plan
   * - Act.b
     - 0.21
     - Activ spacing between blocks, half of it to each frame edge
   * - Gat.b
     - 0.18
     - Poly spacing between blocks, half of it to each frame edge
   * - Gat.c
     - 0.18
     - End cap below the Activ of every gate
   * - Gat.d
     - 0.07
     - Poly of one block to Activ of another
   * - Cnt.a, Cnt.b, Cnt.c, Cnt.d, Cnt.e, Cnt.f
     - 0.16, 0.18, 0.07, 0.07, 0.14, 0.11
     - Contacted diffusion and gate contacts, drawn by the device generators
   * - M1.a, M1.b, M1.c1
     - 0.16, 0.18, 0.05
     - Rail width, Metal1 spacing between blocks, Metal1 around each contact of D1
   * - NW.b
     - 0.62
     - Half of it from the n-well to the upper edge
   * - NW.c, NW.e
     - 0.31, 0.24
     - n-well enclosure of P+ Activ and of the n-tap
   * - NW.d, NW.f
     - 0.31, 0.24
     - n-well to N+ Activ and to the p-tap
   * - LU.a, LU.b
     - 20, 20
     - Largest distance from P+ Activ to the n-tap and from N+ Activ to the p-tap

The aperture of 1.5 um x 1.5 um and the keep-out margin of 0.5 um around it are design values,
not PDK rules.

Blocks
------

Coordinates are in um from the lower left corner of the frame. The Activ columns give the
extent of the Activ, including the butted ties and the dogbone pads. The outline gives the
extent in y of every drawn layer of the block, which for a MOS block runs from the lowest end
cap to the top of the gate contact pads.

.. list-table::
   :header-rows: 1

   * - Block
     - Order along the strip
     - Strip
     - Activ x
     - Activ y
     - Outline y
   * - VDD rail
     - Metal1
     -
     - 0 to 9.600
     -
     - 0 to 0.080
   * - n-well band
     -
     -
     - 0 to 9.600
     -
     - 0 to 0.880
   * - pair
     - a, MI, tail, MR, b
     - 3.180
     - 0.105 to 3.285
     - 0.270 to 0.570
     - 0.165 to 0.940
   * - MS and MT
     - release, MS, VDD, MT, tail
     - 4.620
     - 3.495 to 8.115
     - 0.270 to 0.570
     - 0.090 to 0.940
   * - MP3 and n-tap
     - RST, MP3, VDD, n-tap
     - 1.110
     - 8.325 to 9.435
     - 0.270 to 0.570
     - 0.090 to 0.940
   * - loads a
     - VSS, MXA, a, MXA, VSS, MXA, a, MDA, VSS
     - 7.820
     - 0.105 to 7.925
     - 1.300 to 1.600
     - 1.120 to 1.970
   * - loads b
     - VSS, MXB, b, MXB, VSS, MXB, b, MDB, VSS
     - 7.820
     - 0.105 to 7.925
     - 2.330 to 2.630
     - 2.150 to 3.000
   * - MN3, p-tap and MO
     - RST, MN3, VSS, p-tap, VSS, MO, release
     - 3.350
     - 0.105 to 3.455
     - 3.360 to 3.660
     - 3.180 to 4.030
   * - output pair
     - VSS, M2, drain, M3, COL
     - 1.120
     - 0.105 to 1.225
     - 4.390 to 4.690
     - 4.210 to 5.060
   * - reset pair
     - VR, M1A, mid, M1B, PD
     - 1.180
     - 1.435 to 2.615
     - 4.390 to 4.690
     - 4.285 to 5.060
   * - D1
     - 11 contacts along the left edge
     - 4.075
     - 5.420 to 9.495
     - 3.070 to 7.145
     - 3.070 to 7.145

The nodes drain and mid are not contacted. The PMOS row ends 0.060 um short of the position at
which it would break Act.b to the neighbouring pixel, and the blocks are packed into
9.540 um x 7.250 um.

Checks
------

Every pair of blocks is checked on the drawn shapes, with distances measured corner to corner.
Spacing inside a block is left to the device generators.

.. list-table::
   :header-rows: 1

   * - Check
     - Limit (um)
     - Result (um)
   * - Act.b between blocks
     - 0.21
     - least 0.210, pair to MS and MT
   * - Gat.b between blocks
     - 0.18
     - least 0.180, pair to loads a
   * - Gat.d, poly to Activ of another block
     - 0.07
     - least 0.070, loads b to D1
   * - Cnt.b between blocks
     - 0.18
     - least 0.350, pair to MS and MT
   * - M1.b between blocks
     - 0.18
     - least 0.190, VDD rail to pair
   * - NW.d, N+ Activ to the n-well
     - 0.31
     - least 0.420, loads a
   * - NW.f, p-tap to the n-well
     - 0.24
     - least 2.480
   * - NW.c, n-well around P+ Activ
     - 0.31
     - least 0.310, pair
   * - NW.e, n-well around the n-tap
     - 0.24
     - least 0.310
   * - Half spacing to every frame edge
     - half of Act.b, Gat.b, Cnt.b, M1.b, NW.b
     - pass, only the rail and the n-well band reach the shared lower edge
   * - Contacts and Metal1 in the keep-out
     - none
     - none, the nearest is 0.505 outside it
   * - LU.a, P+ Activ to the n-tap
     - 20
     - farthest 9.030 (pair)
   * - LU.b, N+ Activ to the p-tap
     - 20
     - farthest 8.928 (D1)

The keep-out of D1 spans x 6.205 um to 8.705 um and y 3.855 um to 6.355 um. Its 11 contacts
run in one column along the left edge of D1, each with 0.05 um of Metal1 around it. The rail
and the n-well band are exempt from the half spacing only at the left, right and lower edges,
because they continue into the neighbouring pixels there. The well enclosure NW.c is judged at
the inner edge of the band for the same reason. The latch-up distance is measured from the
farthest corner of each diffusion to its tie.

The footprint of a block is the box of its shapes grown by half of their spacing, and the
footprint of the n-well band reaches NW.d above the well. The footprints cover 51.07 um2 of the
frame, which leaves 41.67 um2 for routing.

Doubled photodiode
------------------

A D1 of twice the area has a side of 5.763 um, which is rounded up to 5.765 um on the 5 nm
manufacturing grid. Placed by the same rules, it spans x 3.730 um to 9.495 um and y 3.070 um to
8.835 um, beside the pull-down row and the output and reset pairs. It passes every check above,
and the blocks with it are packed into 9.540 um x 8.940 um.

.. list-table::
   :header-rows: 1

   * - Frame in y (tracks)
     - Height (um)
     - Plan
     - Doubled D1
     - Left for routing (um2)
   * - 23
     - 9.66
     - fits
     - fits
     - 41.67
   * - 22
     - 9.24
     - fits
     - fits
     - 37.64
   * - 21
     - 8.82
     - fits
     - 0.120 um short
     - 33.60
   * - 18
     - 7.56
     - fits
     - 1.380 um short
     - 21.51

The pull-down row ends 0.275 um from the doubled D1, which is 0.065 um more than Act.b. MO
therefore cannot grow by more than 0.065 um without moving, for example if it were to follow
the diode loads to a longer length.

Comparison with the study
-------------------------

The study "Referenced comparator front end in one n-well" (section "Area") estimates the same
arrangement from rule sums. Its y figures are Activ edges for the PMOS row and block outlines
for the NMOS rows, so the outline column above is the one to compare for the NMOS blocks.

.. list-table::
   :header-rows: 1

   * - Block
     - Study x, y (um)
     - Plan x, y (um)
     - Reason for a difference over 0.05 um
   * - n-well band
     - 0 to 9.60, 0 to 0.72
     - 0 to 9.600, 0 to 0.880
     - The PMOS row is 0.17 um higher (next row).
   * - PMOS row
     - 0.10 to 9.25, 0.10 to 0.40
     - 0.105 to 9.435, 0.270 to 0.570
     - The end caps now point at the shared edge and keep half of Gat.b from it, so the Activ
       starts at 0.09 + 0.18 um. The row is 0.18 um longer because of the pair and MS (below).
   * - pair
     - 0.10 to 3.17
     - 0.105 to 3.285
     - The W 0.15 um gates sit in dogbone strips, whose 0.30 um pads keep Gat.d from the gate.
       A contact centre is then 0.22 um from the gate edge rather than 0.19 um, which adds
       0.03 um at each of the four gate edges.
   * - MS and MT
     - 3.38 to 7.93
     - 3.495 to 8.115
     - Starts 0.115 um later behind the longer pair. MS adds 0.03 um at each of its two gate
       edges for the same dogbone reason.
   * - MP3 and n-tap
     - 8.14 to 9.25
     - 8.325 to 9.435
     - Same length, shifted by the two strips before it.
   * - loads a
     - 0.10 to 7.93, 1.03 to 1.88
     - 0.105 to 7.925, 1.120 to 1.970
     - The gate contacts of the raised PMOS row reach 0.94 um, and the end caps of the loads
       keep Gat.b from them. NW.d alone would allow the Activ at 1.19 um, 0.11 um lower.
   * - loads b
     - 0.10 to 7.93, 2.06 to 2.90
     - 0.105 to 7.925, 2.150 to 3.000
     - Follows loads a.
   * - MN3, p-tap and MO
     - 0.10 to 3.10, 3.08 to 3.94
     - 0.105 to 3.455, 3.180 to 4.030
     - The study butts the p-tap at the RST end of the strip, although the shared VSS source
       lies between MO and MN3. The plan splits the strip at VSS and puts the p-tap between
       the two VSS sources, which turns the shared 0.38 um diffusion into two contacted ends.
       With the dogbone of MN3 this adds 0.36 um. The row is 0.10 um higher behind loads b.
   * - reset pair
     - 3.31 to 4.43, 3.08 to 3.94
     - 1.435 to 2.615, 4.285 to 5.060
     - Moved beside the output pair to leave room for the doubled D1. It is 0.06 um longer
       because its W 0.15 um gates sit in a dogbone strip.
   * - output pair
     - 0.10 to 1.23, 4.12 to 4.97
     - 0.105 to 1.225, 4.210 to 5.060
     - 0.09 um higher behind the pull-down row.
   * - D1
     - 5.42 to 9.49, 3.08 to 7.16
     - 5.420 to 9.495, 3.070 to 7.145
     - Within 0.05 um. D1 keeps Gat.d from the gate contacts of loads b.

The packed height is 7.250 um against 7.27 um in the study, and 41.67 um2 are left for routing
against 42.0 um2. The footprints of the study total 50.8 um2.

Variants
--------

Longer loads (MXA, MDA, MXB, MDB) and a longer pair (MI, MR) were planned with every other size
unchanged. MO keeps its length of 1.5 um.

.. list-table::
   :header-rows: 1

   * - Load L (um)
     - Pair L (um)
     - Fits
     - Packed (um)
     - Left for routing (um2)
     - Failing block
   * - 1.50
     - 1.00
     - yes
     - 9.540 x 7.250
     - 41.67
     -
   * - 1.50
     - 1.25
     - no
     - 10.040 x 7.250
     -
     - PMOS row, 0.335 um past the right edge
   * - 1.75
     - 1.00
     - yes
     - 9.540 x 7.250
     - 40.14
     -
   * - 1.75
     - 1.25
     - no
     - 10.040 x 7.250
     -
     - PMOS row, 0.335 um past the right edge
   * - 2.00
     - 1.00
     - no
     - 10.030 x 7.250
     -
     - both load rows, 0.325 um past the right edge
   * - 2.00
     - 1.25
     - no
     - 10.040 x 7.250
     -
     - PMOS row and both load rows

A pair of L 1.25 um adds 0.50 um to a PMOS row that has only 0.06 um to spare, and loads of
L 2.0 um add 2.00 um to load rows that have 1.57 um. With loads of L 1.75 um the doubled D1
still fits, because D1 sits above the load rows. The command exits with 1 while any variant
fails.

Limits of the plan
------------------

The plan checks blocks against each other and against the frame. It draws no routing, no
implant and no metal above Metal1, so the Metal5 shield and its aperture are represented only by
the keep-out. The Metal1 landings of the gate contacts over the 0.13 um gates lie closer than
M1.b to the contact columns beside them, so the layout must move those contacts along the row
or to a second row, as the logic primitives do. The butted ties are planned as a 0.30 um
contacted pad, and the pSD edge between a tie and its source is left to the layout.

Settled sizes
-------------

The plan's mismatch section names three levers: longer loads, a wider swing and a longer pair.
The swing is set by VR and VTH, which the operating point fixes, and a pair of L 1.25 um makes
the PMOS row 0.44 um too long for the frame. Loads of L 2.0 um make the load rows 0.43 um too
long. Loads of L 1.75 um fit, with MO kept at 1.5 um because it has only 0.065 um of room beside
the doubled D1, so the schematic takes them.

The inverter was resized after a mismatch run of 200 samples at ff and 85 C, in which four
samples reset only part of the way (see the report on the pixel schematic). MP3 becomes
0.15 um x 0.13 um and MN3 0.90 um x 0.13 um. The narrower MP3 keeps the PMOS row within the
frame, with its n-tap ending at x 9.495 um, and the wider MN3 makes the pull-down row 0.45 um
taller, which lifts the output and reset pairs beside D1.

With the settled sizes the load rows run from x 0.105 um to 8.925 um (8.82 um of Activ), the
pull-down row from y 3.210 um to 4.110 um and the output and reset pairs from y 4.840 um to
5.140 um. Every check passes, the doubled D1 still fits (packed height 8.94 um), and 38.38 um2 of
the frame is left for routing.

The gain in mismatch was measured by ``benches/study/load_length.py`` on the derived photodiode
card, 40 seeds at each point, with the same seeds for both lengths so that the comparison is
paired. Loads of L 1.75 um lowered sigma/mean of f at 20 pA from 4.40 % to 4.20 % at tt and from
4.33 % to 4.19 % at ff and 85 C. Loads and MO of L 2.0 um, which do not fit, gave 4.04 % at both
corners. A pair of L 1.25 um with those loads gave 3.93 % and 3.91 % and moved f down by 2 %, because the
pair's gate adds to C_PD, and its gate current at PD grows with its area.

