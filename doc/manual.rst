snopix reference manual
=======================

snopix draws its cells with KLayout's Python module on IHP SG13G2. Layer numbers and rule values
are read from the PDK under ``$PDK_ROOT`` when a cell is drawn, and no device is taken from the
PDK's PCells. Each cell is built together with a 2x2 tile of itself, in which the upper row is
mirrored about x so that the VDD rails of the two rows meet.

Every command of the package (``snopix build``, ``snopix check`` and the ``python -m`` commands
that the Makefile runs) stops when ``PDK_ROOT`` is not set or holds no ``ihp-sg13g2`` kit, when a
tool it needs (xschem) is not on ``PATH`` or when an input file is missing. It then prints one
line on stderr, naming the setting, tool or file and the reason, and exits with 1.

Cell descriptions
-----------------

A cell is described by one YAML file in ``cells/``, named after the cell, or by the same keys given
to ``snopix.build(kind, **keys)``. A description that breaks one of the rules below is refused with
a message that names the file, the key and the reason, and nothing is written for it.

.. list-table::
   :header-rows: 1

   * - Key
     - Kinds
     - Value
   * - ``cell``
     - all
     - the cell's name, equal to the file's name
   * - ``kind``
     - all
     - ``schmitt``, ``starved_inverter``, ``tap_ring``, ``photodiode``, ``pair``, ``mirror``,
       ``comparator``, ``pfm_pixel`` or ``pfm_bias``
   * - ``pitch``
     - all
     - width and height in um, multiples of 0.48 and 0.42; the bounding box is exactly this
   * - ``guard_ring``
     - all
     - ``none``, ``ptap``, ``ntap`` or ``double`` (a photodiode needs ``ptap`` or ``double``,
       a tap ring any but ``none``)
   * - ``pin_side``
     - all
     - ``left``, ``right``, ``top`` or ``bottom``, the side of the symbol's pins
   * - ``nmos``, ``pmos``
     - schmitt, starved_inverter
     - input devices, ``{w, l, fingers}``
   * - ``nfeedback``, ``pfeedback``
     - schmitt
     - feedback devices MN3 and MP3 (default: the input devices' sizes)
   * - ``starve``, ``nstarve``, ``pstarve``
     - schmitt, starved_inverter
     - starving devices; ``starve`` sets both where the others are not given
   * - ``diode``, ``aperture``
     - photodiode, pfm_pixel
     - ``{w, l}`` in um of D1 and of the opening in the shield
   * - ``inner``
     - tap_ring
     - ``[w, h]`` in um that the ring leaves clear inside it
   * - ``type``, ``device``, ``unit``, ``ratios``
     - pair, mirror
     - see below
   * - ``dummies``
     - pair, mirror
     - ``device`` (default) or ``poly``, the kind of dummy at each end of the strip
   * - ``pair``, ``load``, ``tail``, ``pullup``, ``output``
     - comparator
     - MI and MR, one unit of the loads, MT, MS and MO, each ``{w, l}`` with one finger
   * - ``ratio``, ``schematic``
     - comparator, pfm_bias
     - cross-coupled fingers for each diode finger (comparator) or the mirror ratio, which must
       be 1 (pfm_bias), and the xschem schematic that LVS compares with, named from the
       project's root
   * - ``mirror``, ``diode``, ``vbp_decap``, ``vbn_decap``
     - pfm_bias
     - MBP and MBC each and MBN, ``{w, l}`` with one finger, and the decaps MCP and MCN,
       ``{w, l, fingers}``
   * - ``reset``, ``inverter_p``, ``inverter_n``, ``pulldown``, ``select``
     - pfm_pixel
     - M1A and M1B, MP3, MN3, M2 and M3, each ``{w, l}`` with one finger; M2 and M3 share a width
   * - ``comparator``, ``keep_out``, ``schematic``
     - pfm_pixel
     - the comparator's description, the margin in um of the light-path keep-out around the
       aperture, and the pixel's xschem schematic

A device is given by the width of one finger ``w``, its length ``l`` and its finger count (default
1). Sizes must lie on the 5 nm grid and at or above the PDK minimum (0.15 um width and 0.13 um
length for the LV devices, 0.48 um for a side of the dantenna). Devices in a series stack are drawn
with one finger. A pitch too small for the drawn content is refused with the shortfall of its
width or height.

Matched pairs and current mirrors are placed on one strip of a single device type (``type: nmos``
or ``pmos``) with a common source S. A drain between two gates serves one device, and a dummy
gate stands on its own diffusion at each end, tied to VSS for NMOS and to VDD for PMOS. With
``dummies: poly`` the dummy is a poly line on field instead, Gat.d from each end of the strip and
as tall as its gates, which costs 0.20 um a side against a whole gate and contact (2.13 um at L of
1.75 um). It keeps the end gates' poly neighbourhood but not their diffusion length, and it adds no
device to the netlist. A pair
(``kind: pair``) gives ``device: {w, l, fingers}`` for each of its two devices. An even finger
count is drawn ABBA, common-centroid, and an odd count is interdigitated. A mirror
(``kind: mirror``) gives ``unit: {w, l}`` and ``ratios``, reference first, each ratio a whole
number of unit fingers. At most two devices may have an odd count, because a lone finger can only
sit at an end of the strip. Every net is brought out on Metal2 tracks beside the strip, with its
pin on the routing grid. The gate length must leave 0.405 um between a gate column and a
diffusion column (0.43 um at W of 0.30 um and more, 0.37 um below). NMOS cells have no n-well,
and a PMOS cell cannot be placed in a lone ``ptap`` ring, because its n-well would sit closer than
NW.b1 to the next cell's well.

.. list-table::
   :header-rows: 1

   * - Port
     - Pair
     - Mirror
   * - D_A, D_B
     - drains of MA and MB
     -
   * - G_A, G_B
     - gates of MA and MB
     -
   * - REF
     -
     - drain and gate of the reference MR
   * - OUT1 to OUTn
     -
     - drains of the outputs MO1 to MOn
   * - S
     - common source
     - common source
   * - VDD, VSS
     - supplies (body VSS for NMOS, VDD for PMOS)
     - the same

Cell frame
----------

The Schmitt trigger and the starved inverter share one frame. The VSS rail and the substrate tie
run along the bottom edge, the NMOS row sits above them, then three routing rows on the grid (the
NMOS gate contacts, the middle row and the PMOS gate contacts), the PMOS row in the n-well, and the
VDD rail with the well tie along the top edge. Rails, pSD and the n-well reach the cell's edges,
so that abutted cells merge them. Activ keeps 0.105 um from the left and right edges, PMOS Activ
keeps NW.c from them, and the well tie keeps NW.e, so that any 2x2 abutment meets Act.b and a lone
cell meets its enclosures.

Every pin centre lies on the routing grid (0.48 um in x, 0.42 um in y, from the cell's lower-left
corner). Gates that carry a pin get a grid column for their contact, and other contacts move along
their row where a neighbouring gate or wire needs room.

Rings
-----

A ring runs along the cell boundary. A ``ptap`` ring is p+ Activ with contacts under a Metal1 band
as wide as a VSS rail, and carries the VSS pin. An ``ntap`` ring is n+ Activ in an n-well band and
carries VDD. A ``double`` ring is a ``ptap`` ring outside an ``ntap`` ring. When a Schmitt trigger
or a starved inverter has a ring, it is drawn at a smaller pitch and placed inside the ring at a
grid-aligned offset (0.96 um x 0.84 um for ``ptap``, 1.44 um x 1.26 um for ``ntap``, 1.92 um x
1.68 um for ``double``). Its VSS rail is joined to a ``ptap`` ring and its VDD rail to an ``ntap``
ring, and its n-well is joined to an n-well ring. In a tile the supply that no ring carries (VDD
inside a ``ptap`` ring) is left for the level above to join, and the ``ntap`` rings of a ``double``
tile are joined in Metal2 across the ``ptap`` rings, so that their n-wells are one net.

Photodiode
----------

``photodiode`` holds the dantenna D1, centred in the cell, with its contacts in one column along
its left edge, so that no Metal1 lies over the rest of the diode. Metal5 covers the cell, inset
0.21 um from every edge so that neighbouring shields keep 0.42 um apart, and has exactly one
aperture of the described size, centred over D1. Each side of the aperture is a Metal5 space,
so a description whose aperture is narrower than M5.b in either direction is refused when it is
read, in the photodiode and in the pixel alike. The shield is tied to the ring's VSS through a
via stack. No other metal lies over the aperture, and the PDK's no-fill layers (NoMetFiller and
the nofill layer of Metal1 to Metal5, TopMetal1 and TopMetal2) cover it, so that fill added at
tape-out keeps out of the light path.

.. list-table::
   :header-rows: 1

   * - Port
     - Meaning
   * - PD
     - cathode of D1
   * - VSS
     - anode (the substrate) and shield
   * - VDD
     - the n-tap ring, with a ``double`` ring only

Photodiode card and simulator settings
--------------------------------------

ngspice 45 evaluates the PDK's darea card with IS scaled by the diode's area but IBV unscaled, so
the breakdown knee that it matches lies below zero bias, and every dantenna draws the card's
breakdown current at any reverse bias beyond 3 N kT/q. At 0.6 V that is tens of pA at 27 C and
hundreds of pA at 85 C, for any diode size. The locked rows are judged on the PDK's cards all the
same. Rows that this current defeats stay in ``signoff/pending`` with reasons that start with
``tool:``, and stand-in rows run the same decks on a derived card.

``make`` writes the derived card with

::

   python -m snopix.cards --out build/models/dantenna_no_breakdown.lib [--source FILE]

It copies the PDK's ``libs.tech/ngspice/models/diodes.lib`` with bv, ibv, nbv and tcv removed from
the darea card only, and adds a first comment line that names the generator and the source.
dperim and dcorner keep their parameters. The generator exits with 1 and a message naming the file
when the source is missing or unreadable, holds no darea card or two of them, gives darea's
breakdown under another name (vb, ib and their kin), gives one of the four twice or lacks one.

A stand-in bench is a signoff command bench with ``cell`` set, whose command is

::

   .venv/bin/python benches/standin.py DECK [--card FILE] [--post COMMAND]

It writes ``run.sp`` in ``$SIGNOFF_DIR`` from the deck's title line, the lines of
``$SIGNOFF_HEADER`` with its one ``cornerDIO.lib`` line replaced by an include of the derived
card, an include of ``$SIGNOFF_NETLIST`` and the rest of the deck, and runs ngspice on it in that
folder with the PDK's ``.spiceinit`` and one thread. The ``name = number`` lines that ngspice
prints are passed on as printed. ``--post`` runs a command in the project's root afterwards and
passes on its figures too. The runner exits with 1, printing no figure, when the header has no
``cornerDIO.lib`` line or more than one, when an environment variable, the card, the netlist or
the deck is missing, when the deck has no title or ``.end`` line or loads models or cells of its
own, when ngspice exits non-zero or its log holds an error, a failed measurement, ``timestep too
small`` or a singular matrix, and when a printed value is not a finite number. Its log is
``run.log`` in the run folder.

Picoampere figures need three simulator settings, which ``[spice] options`` of
``signoff/pfm.toml`` applies to every simulation.

.. list-table::
   :header-rows: 1

   * - Setting
     - Reason
   * - ``gmin=1e-15``
     - ngspice puts GMIN across every native diode. The default of 1e-12 S on the dantenna's
       three diodes is 3 pA at 1 V, more than the own row of 0.1 pA. With 1e-15 S it is 3 fA.
   * - ``abstol=1e-15``
     - Branch currents converge only to ABSTOL, whose default is 1 pA.
   * - ``method=gear reltol=1e-4 chgtol=1e-17 trtol=1``
     - With the default charge tolerance a reset edge was taken in steps of about 100 ns and PD
       overshot VR by 0.2 V in the front-end study, where a tenfold smaller step ceiling then
       moved f by less than 0.01 %.

DC sweeps on the PDK's card start above 0.1 V, because points a few mV above its breakdown knee
(66 mV to 93 mV) do not converge.

PFM pixel
---------

The pixel integrates the photocurrent on D1 and resets it whenever PD falls to the comparator's
lower threshold V-. D1 (a dantenna of 3.60 um x 3.60 um, see the section Pixel layout) is reset to VR through two NMOS in
series, M1A and M1B, whose gates are driven by RST. The comparator X1 compares PD with the
external threshold VTH. Its PMOS pair sits in the VDD n-well and is fed from a 200 nA tail, its
NMOS diode loads carry cross-coupled devices of three times their width, and its output NMOS MO
pulls REL low as soon as the latch flips. The starved PMOS MS (about 17 nA from VBP) pulls REL
back up slowly once PD has passed V+, which sets the reset time. X3 turns REL into RST, and M2
with the row select M3 pulls the open-drain column line low during each reset. X3 is a half
Schmitt trigger: MP3 pulls RST up, the stack MN3 and MN4 pulls it down, and MN5, gated by RST,
lifts the node N1 between MN3 and MN4 towards VDD. Once RST starts to rise, MN5 weakens the
stack, so RST goes to VDD in one step, and it falls again only when REL has risen well past the
point where it started.

A plain inverter turned REL into a partial RST in some mismatch samples. The latch releases as
soon as M1 has lifted PD past V+, which stops REL wherever it is, and an RST that had reached
only 0.9 V then let M1 charge PD no further than about 0.49 V. With the compact study's inverter
(MP3 0.30 um, MN3 0.15 um) this happened in one sample in 50 at ff and 85 C (PD reset to 0.39 V,
14 kHz), and with an inverter switching well below VDD/2 (MN3 0.90 um) in one sample in 200 at
ff and -20 C on the extracted pixel (0.49 V, 6.16 kHz). With X3 the same samples reset PD to VR.

The bias cell ``pfm_bias`` takes IREF out of VBP through a diode-connected PMOS and mirrors it
into a diode-connected NMOS for VBN. A MOS capacitor decouples each bias line to the supply that
its gates are referred to, MCP from VBP to VDD and MCN from VBN to VSS.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - PD
     - inout
     - cathode of D1, brought out for the benches
   * - VR
     - input
     - reset level, ``vdd/2``
   * - VTH
     - input
     - comparator threshold, ``vdd/4``
   * - VBP
     - input
     - bias from ``pfm_bias``
   * - ROW
     - input
     - row select, active high
   * - COL
     - output
     - open drain, pulled up in the column
   * - VDD, VSS
     - supply
     - 1.2 V and ground

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - Type
     - W x L (um), fingers
     - Connection
   * - comparator
     - MT
     - pmos
     - 0.30 x 0.5
     - tail from VBP
   * - comparator
     - MI, MR
     - pmos
     - 0.15 x 1.0 each
     - pair, gates IN (PD) and REF (VTH), bulk VDD
   * - comparator
     - MDA, MDB
     - nmos
     - 0.30 x 1.75 each
     - diode loads on nodes A and B
   * - comparator
     - MXA, MXB
     - nmos
     - 0.90 x 1.75, 3 fingers each
     - cross-coupled loads
   * - comparator
     - MO
     - nmos
     - 0.30 x 1.5
     - gate A, pulls OUT (REL) low
   * - comparator
     - MS
     - pmos
     - 0.15 x 3.0
     - starved pull-up of OUT from VBP
   * - pfm_pixel
     - M1A, M1B
     - nmos
     - 0.15 x 0.13 each
     - reset pair, VR to MID to PD
   * - pfm_pixel
     - MP3, MN3 and MN4, MN5
     - pmos, nmos, nmos
     - 0.15 x 0.13, 0.30 x 0.13 each, 0.15 x 0.13
     - X3, REL to RST: pull-up, pull-down stack, feedback from RST to N1
   * - pfm_pixel
     - M2, M3
     - nmos
     - 0.30 x 0.13 each
     - pull-down of COL through the row select
   * - pfm_bias
     - MBP, MBC, MBN
     - pmos, pmos, nmos
     - 0.30 x 1.0 each
     - VBP reference, mirror, VBN reference
   * - pfm_bias
     - MCP
     - pmos
     - 1.0 x 4.0
     - decap of VBP, source, drain and bulk on VDD
   * - pfm_bias
     - MCN
     - nmos
     - 2.0 x 2.5, 2 fingers
     - decap of VBN, source, drain and bulk on VSS

The three cells are drawn in xschem (``xschem/``) with the PDK's device symbols. ``make`` netlists
them with

::

   python -m snopix.schematic --out build/spice xschem/*.sch

which runs xschem without a display in a folder and HOME of its own, writes each cell as a
``.subckt`` with the port order of its symbol, and drops the comment lines that carry an
absolute path (``sch_path`` and the like), so that the netlist does not depend on where the
project lies. It exits with 1 when xschem is missing or prints anything beyond its start-up
lines, because xschem exits with 0 after a missing symbol. The netlists are committed in
``views/spice`` and compared on every sign-off run. Until the layouts exist, the sign-off holds
the pixel's rows to these schematics.

The pixel's benches instantiate ``pfm_pixel`` with ``pfm_bias``, fed from ``{vdd}`` with VR and
VTH set from it, an ideal IREF of 100 nA out of VBP and an ideal photocurrent from PD to VSS.

.. list-table::
   :header-rows: 1

   * - Bench
     - Card
     - Stimulus
     - Figures
   * - ``comparator_dc``
     - PDK
     - the comparator alone, VBP from the reference diode of ``pfm_bias`` (0.3 um x 1 um) carrying
       IREF, PD swept down from VDD/2 + 0.05 V and back up in
       steps of 0.5 mV (at 1.2 V)
     - ``v_low``, ``v_high`` (PD where OUT crosses VDD/2), ``hysteresis_mv``,
       ``threshold_offset_v`` (V- less VTH), ``reset_margin`` (VR less V+, VR = VDD/2)
   * - ``pd_leak``
     - derived
     - PD swept down from VR in the dark with the latch idle, post script ``benches/pd_leak.py``
     - ``icharge_pa``, ``idischarge_pa``, ``ileak_spread_pa`` from the currents at V- + 5 mV,
       mid-swing and VR - 0.01 V
   * - ``pixel_rate``, ``pixel_rate_standin``
     - PDK, derived
     - 20 pA, PD starting at VR, post script ``benches/pulse_rate.py``
     - ``f_khz``, 4 over the time from the first to the fifth rising edge of RST, and
       ``rst_ns`` and ``rst_max_ns``, the shortest and longest width of RST at half its swing
       over the first four resets (the fifth is cut by the stop)
   * - ``pixel_supply``
     - PDK
     - 50 pA, separate sources for the pixel's VDD, VR and the bias cell
     - ``idd_ua`` (all three), ``ivdd_na``, ``ivr_na``, ``ibias_na``, averaged from the first to
       the fifth reset
   * - ``pixel_sweep``, ``pixel_sweep_standin``
     - PDK, derived
     - 0.1, 0.2, 0.5, 1, 2, 5, 10, 20, 50 and 100 pA, one run a point stopped at its fifth reset,
       step ceiling 1/280 of the predicted period but at most 10 us, post script
       ``benches/linear_fit.py``
     - the rate at each point and ``range_db``, 20 log10(Imax/Imin) of the widest window of at
       least three consecutive points within 10 % of a fit f = a + b Iph on relative error and
       not below a/b; a tie takes the lower currents. When every point gives a rate and no
       window qualifies, the window is empty and ``range_db`` is 0. When no window qualifies and
       a point gave no rate, no ``range_db`` is printed, because that point might have closed a
       window
   * - ``pixel_dark``, ``pixel_dark_standin``
     - PDK, derived
     - 0 pA, PD starting at VR, stopped at the second reset or at 2 s, post script
       ``benches/dark_rate.py``
     - ``dark_hz`` from the first two resets, or 0 with ``hold_v`` (PD at 2 s) and
       ``hold_drift_mv`` (its change over the last 0.2 s); PD holds when it moved less than 1 mV

Every transient stops at the fifth rising edge of RST, which a digital counter in the bench
(XSPICE bridges and toggle flip-flops) marks for one ``stop`` command, and the figure takes those
five resets. The time limit of each run is ten periods predicted from 16 fF, a swing of 0.35 V and
the photocurrent, so that a rate down to half the predicted one is still measured. A run that ends
with fewer than five resets prints ``pixel_rate: N resets within the window, 5 needed; no figure``
and no figure, and its row fails for want of one. On the PDK's card the dark current raises the
rate four- to twelvefold, and the stop keeps those runs as short as the others (1.0 s instead of
9.5 s at ff and 85 C).

About one transient run in a thousand or two stops with ``Timestep too small``, and ngspice names
D1's area diode. The stops come where a slow phase ends in a fast event after the step has grown,
at the comparator's decision or as RST falls at the end of a reset. On the extracted pixel, mismatch
sample 183 at ss_cold stops at the end of its first reset (one stop in 1800 runs), and the upper
VDD rail of commit 1b36beb stopped the stand-in sweep at ss_cold at 164 ms. A stopped run gives no
figure and voids its row, so a change of the wiring or of the instance order, which draws other
values, can bring a stop into the sign-off's own runs. No simulator setting was found that removes
the stops. ``rshunt`` from 1e15 to 1e18, a tighter ``vntol``, the KLU solver and other options
either keep them or clear them and stop other runs at about the same rate, and a ``stop`` resumed
at every edge of RST stopped 2 samples of 400 (report "Timestep failures on D1").

The own rows of the pixel are written in ``signoff/pfm.toml``. The rows at 0.6 V are stretch rows.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - ``reset_margin``
     - ``comparator_dc.reset_margin``
     - at least 0.15 V (stretch at 0.6 V)
   * - ``threshold_offset``
     - ``comparator_dc.threshold_offset_v``
     - -0.08 V to 0 V (stretch at 0.6 V)
   * - ``hysteresis``
     - ``comparator_dc.hysteresis_mv``
     - at least 20 mV (stretch at 0.6 V)
   * - ``pd_leak_charge``
     - ``pd_leak.icharge_pa``
     - at most 0.3 pA into PD
   * - ``pd_leak_discharge``
     - ``pd_leak.idischarge_pa``
     - at most 0.5 pA out of PD
   * - ``pd_leak_spread``
     - ``pd_leak.ileak_spread_pa``
     - stretch, goal 0.1 pA

Comparator layout
~~~~~~~~~~~~~~~~~

The comparator X1 (``cells/comparator.yaml``, ``kind: comparator``) is drawn as its own cell of
9.60 um x 4.20 um, the width of the pixel frame, and LVS compares it with
``xschem/comparator.sch``. The build netlists that schematic for the cell's SPICE view, so the
layout and the schematic cannot drift apart without LVS failing. From the bottom edge up it holds
the VDD rail, the PMOS gate contacts, the PMOS row in the n-well band (MS and MT on one strip, the
pair MR and MI, the n-tap), load row a, the VSS line, load row b, and MO with the p-tap at the
left. The upper right of the cell above load row b is left empty for D1.

Each load row is a mirror of the primitive's strip order with ``ratios: [1, 3]``: row a holds MDA
and the three fingers of MXB (gates A), and row b, drawn in the reverse order, holds the three
fingers of MXA and MDB (gates B), so that both diodes sit above one another at the ends of the
rows. The gates of a row are joined by a poly bar on its outer side, and the bar's contact is
joined to the diode's drain. The pair is the pair primitive's strip with one finger each, drain B,
gate REF, TAIL, gate IN, drain A. The matched rows carry poly dummy lines
(``dummies: poly``), because full dummy gates of 1.75 um would not fit the 9.60 um width. The
nets run on Metal1 except TAIL and A, which cross other drains on Metal2, and OUT, which runs on
Metal3 from MS to MO at x 0.96 um.

.. list-table::
   :header-rows: 1

   * - Pin
     - Metal
     - Place (um)
   * - IN, REF
     - Metal1
     - poly contacts of MI and MR on the row y 0.42
   * - VBP
     - Metal1
     - poly contact of the bar under MS and MT, y 0.42
   * - OUT
     - Metal3
     - x 0.96
   * - VDD
     - Metal1
     - n-tap column, y 0.42, and the rail along the bottom edge
   * - VSS
     - Metal2
     - over the VSS line, y 2.10

``comparator_dc`` instantiates the comparator with the bias cell's reference diode and takes V- and V+ where X1's
output crosses VDD/2, so its rows ``reset_margin``, ``threshold_offset`` and ``hysteresis`` are
judged on the extracted comparator (``cell = "comparator"``).

Pixel layout
~~~~~~~~~~~~

The pixel (``cells/pfm_pixel.yaml``, ``kind: pfm_pixel``) is drawn in the frame of 20 x 23
routing tracks, 9.60 um x 9.66 um (92.74 um2), and LVS compares it with
``xschem/pfm_pixel.sch``. The comparator is placed as its own cell along the lower edge, drawn
from the description that the key ``comparator`` names. D1 sits in the upper right corner, half
of Act.b from both edges, with its contacts in one column along its left edge. A larger D1
grows to the left and downwards from that corner, so the doubled D1 of 5.09 um (the
``double_pd_area`` fault) fits the same frame. The upper left holds, from the comparator up, the
output pair M3 and M2 on one strip (COL, M3, M2, VSS), the reset pair M1A and M1B on one strip
(VR, M1A, M1B, PD), X3's stack on one strip (RST, MN4, N1, MN3, VSS) with MN5 above it (N1, MN5,
VDD), and MP3. MP3's gate runs down into MN4's as one poly line, and a poly bar below the stack
joins MN4 and MN3, where REL arrives on Metal3.

The comparator's PMOS row has no room for MP3, so MP3 sits in a second n-well on the upper edge
with its own n-tap. The array mirrors alternate rows, so that two pixels share each n-well at
either edge. VDD runs from the comparator's n-tap column to MP3's n-tap on Metal4, along the
right edge and across the top above the keep-out. REL runs from the comparator's output on
Metal3 up to the inverter's gate, RST on Metal2 from the inverter's drains down to the gate
contacts of the reset pair and M2, and PD on Metal2 from M1B to D1's contact column and on
Metal4 from the comparator's input, below the keep-out. The comparator's p-tap ties VSS, with
M2's and MN3's sources on one Metal1 tree. The Metal5 shield covers the whole cell to its edges,
with the one aperture of 1.5 um x 1.5 um centred on D1, and is tied to VSS. No Metal1 to
Metal4 lies within the keep-out (the aperture and ``keep_out``, 0.5 um, on each side), which
also carries NoMetFiller and the no-fill layer of every metal. D1 is 3.60 um square rather than
the 4.075 um of the schematic study. The wiring of the extracted pixel adds about 3 fF to PD, mostly
to VSS through the shield and to VDD, which brought f at 20 pA down to 3.30 kHz at tt with a D1 of
4.08 um, so D1 was shrunk until the extracted pixel gave 4.0 kHz at tt. Its side is a multiple of
10 nm, so that the aperture centres on it on the 5 nm grid.

.. list-table::
   :header-rows: 1

   * - Pin
     - Metal
     - Place (um)
   * - PD
     - Metal2
     - (1.44, 5.88), on the wire from M1B to D1
   * - VR
     - Metal2
     - (0.48, 5.88), over M1A's drain
   * - VTH, VBP
     - Metal1
     - (6.24, 0.42) and (2.40, 0.42), on the comparator's REF and VBP contacts
   * - ROW
     - Metal1
     - (0.48, 4.20), on M3's gate contact
   * - COL
     - Metal1
     - (0.48, 4.62), on M3's drain
   * - VDD
     - Metal1
     - (9.12, 0.42), the comparator's n-tap column, and the rail along the lower edge
   * - VSS
     - Metal1
     - (2.40, 6.30), on the VSS tree; the shield carries VSS to every neighbour

The tile ``pfm_pixel_2x2`` mirrors its upper row, so the two rows meet at their upper edges and
share MP3's well, and the VDD rails lie on the tile's outer edges. The generator refuses a D1
that comes within Act.b, Gat.d or pSD.d of another device or whose keep-out reaches its contact
column, and checks after drawing that no routing metal of the pixel or the comparator lies in
the keep-out.

The pixel was planned before it was drawn by a floorplan tool, ``snopix.floorplan``, which placed
the blocks as the library's device generators draw them in the frame of 20 x 23 tracks and
checked their spacing, the shared n-well edge, the light-path keep-out, the tie distances and the
room for a doubled D1. The report "Floorplan of the PFM pixel" is the record of that study. Its
sizes differ from the drawn pixel (D1 of 4.075 um against 3.60 um, MN3 of 0.90 um against
0.30 um), so the tool was removed from the package. The pixel generator's own checks and DRC
judge the drawn pixel.

Bias cell layout
~~~~~~~~~~~~~~~~

The bias cell (``cells/pfm_bias.yaml``, ``kind: pfm_bias``) is drawn in the frame of the Schmitt
trigger and the starved inverter at a pitch of 9.60 um x 5.04 um (48.38 um2), the width of the
pixel frame. As for the comparator, LVS compares it with ``xschem/pfm_bias.sch``, which the build
netlists for the cell's SPICE view, and no tile is built. The VSS rail with the substrate tie runs
along the bottom edge and the VDD rail with the well tie along the top edge, both across the whole
width, so that cells placed side by side share them.

The PMOS row in the n-well holds MCP at the left and the mirror at the right. The mirror is the
mirror primitive's strip with ``ratios: [1, 1]`` (drain VBP, MBP, the common source on VDD, MBC,
drain VBN) between two poly dummy lines, so that both devices see the same poly and diffusion
on either side. The NMOS row is one strip: the two fingers of MCN on VSS diffusions, then MBN,
whose drain at the right end lies right under MBC's drain. Every gate of a row is on one net, so
the gates of each row hang from one poly bar on the row's contact row. Each bar has one contact,
at the foot of its diode's drain column (MBP's drain for VBP, MBN's for VBN), where no pad of
another net is near. VBN is one Metal1 column from MBC's drain down to MBN's. Where the NMOS row
is longer than the PMOS row up to MBC's drain, the mirror moves right, so that MBN's drain still
lies under MBC's.

.. list-table::
   :header-rows: 1

   * - Pin
     - Metal
     - Place (um)
   * - VBP
     - Metal1
     - foot of MBP's drain column, (5.76, 2.94)
   * - VBN
     - Metal1
     - stub right of the VBN column on the NMOS contact row, (8.64, 2.10)
   * - VDD
     - Metal1
     - rail along the top edge, (4.80, 4.62)
   * - VSS
     - Metal1
     - rail along the bottom edge, (4.80, 0.42)

MCP is one finger of 1.0 um x 4.0 um and MCN two fingers of 1.0 um x 2.5 um. Each decap sits at
the gate voltage of its own line (VDD - VBP of 0.31 V to 0.48 V and VBN of 0.15 V to 0.35 V over
the five corners), where a MOS capacitor is in weak or moderate inversion and gives well under its
oxide capacitance, about 9 fF/um2 for the PMOS and 6 to 7 fF/um2 for the NMOS. The sizes give
about 35 fF on each line, which is about seven times the gate load that one pixel's MT and MS put
on VBP and so damps the charge that each REL edge couples into the line. With the reference
diode's 1.6 uS to 2.1 uS at 100 nA, VBP still settles with a time constant of 20 ns to 24 ns,
short against the period of about 250 us at 20 pA. A larger decap would lengthen the cell for
little gain.

With the layout in place, the sign-off takes the extracted bias cell into the pixel's rows, which
it judges on the extracted pixel (report "Pixel layout"). The report "Bias cell layout"
gives both decaps' capacitance at each corner and compares the pixel's rows before and after the
layout. Note that the extracted cell changes the pixel's random draws in the mismatch rows, so
sigma/mean of a corner can move by more than the decaps do.

CI budget
---------

CI must finish within 60 minutes on two cores. Each pixel bench was timed with
``taskset -c 6,7 signoff sim signoff/pfm.toml BENCH -j 2`` on the schematic at commit 26e1301 with
the sweep and dark benches added, over the five corners, the 0.6 V stretch points where a row asks
for them, and 40 mismatch samples at each corner for the rate benches.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Wall time on 2 cores (s)
   * - ``comparator_dc``
     - 5 corners at 1.2 V and 0.6 V
     - 3.8
   * - ``pd_leak``
     - 5 corners
     - 2.1
   * - ``pixel_rate``
     - 5 corners and 200 mismatch samples, PDK's card
     - 128.3
   * - ``pixel_rate_standin``
     - 5 corners and 200 mismatch samples, derived card
     - 157.2
   * - ``pixel_supply``
     - 5 corners
     - 4.2
   * - ``pixel_sweep``
     - 5 corners at 1.2 V and 0.6 V, 10 points each, PDK's card
     - 45.9
   * - ``pixel_sweep_standin``
     - the same on the derived card
     - 102.6
   * - ``pixel_dark``
     - 5 corners, PDK's card
     - 2.3
   * - ``pixel_dark_standin``
     - 5 corners, 2 s each, derived card
     - 12.6
   * - all pixel benches
     -
     - 459, against 15 min in the plan

The whole of ``.ci/run`` on a clean clone of commit 0400f6d with an empty HOME, pinned to two
cores (``taskset -c 0,1``), took 11.0 min (pytest 63 s). With the pixel and the bias cell laid out
and every pixel bench on the extracted pixel, the same run on commit d7870be took 12.7 min
(761 s). With the parasitic estimator, the CLI tests and the pixel with a one-space aperture in
the sweep, the same run on commit 78cbbe6 took 16.3 min (pytest 67 s, the sign-off's benches
824 s), while other runs loaded the machine's remaining cores. The times above were taken on
the schematic, and the benches were not timed one by one on the extracted pixel. The array's
``array_count`` is not built yet and must fit the remaining 43 min.

Layout checks
-------------

``snopix check [--cells FOLDER] GDS...`` judges built layouts against their descriptions, which it
finds by the top cell's name (a ``_2x2`` tile takes its cell's description). It prints one line
for each failure, ``FAIL <gds>: <rule>: <what>``, or ``ok <gds>``, and exits with 1 if anything
failed. A GDS file or a descriptions folder that does not exist stops the command before any
file is checked.

.. list-table::
   :header-rows: 1

   * - Rule
     - Fails when
   * - ``input``
     - the GDS is missing, unreadable, has no single top cell or a database unit other than
       1 nm, or the cell has no valid description
   * - ``grid``
     - a pin label of the top cell lies off the routing grid or off metal of its layer, or the
       cell has no pin
   * - ``pitch``
     - the bounding box differs from the pitch (twice the pitch for a tile)
   * - ``ring``
     - a described ring is not closed around the cell's centre, carries no contacts, has its
       contacts' Metal1 in more than one piece, or that Metal1 carries another label than its
       supply
   * - ``aperture``
     - the shield does not cover the cell, has other than one hole per cell, or the hole differs
       from the described size, from a rectangle, or from the diode's centre, or leaves the diode
   * - ``light path``
     - metal, GatPoly or fill other than the shield overlaps the aperture, or a no-fill layer
       misses it

Parasitic estimator
-------------------

``snopix extract GDS [--net NAME] [--magic FILE]`` estimates the wiring capacitance of every net
of a layout, or of the named net, and the resistance between its pins. ``snopix.extract`` does
the same for the sizing script (``estimate()`` returns the figures and ``table()`` formats them).
The layout is read with klayout.db and flattened. Nets are traced through GatPoly, Activ (split
by the gates), Cont, Metal1 to Metal5, TopMetal1 and TopMetal2 and their vias. An n-tap (Activ in
NWell without pSD) ties the n-well to its net, and a p-tap (Activ with pSD outside NWell) ties the
substrate. A label of the top cell names the net under it, a label of a sub-cell names a net that
has no top-level label as ``cell/label``, and any other net is named by its lower left corner in
um (``net_0.39_0.64``).

Every coefficient comes from the kit's Magic extraction file
(``$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech``), read when the command runs,
in its nominal variant ``()``: the plane order, ``sidehalo``, ``defaultareacap``,
``defaultperimeter``, ``defaultoverlap``, ``defaultsideoverlap``, ``defaultsidewall``, ``resist``
and ``contact``. The capacitance is counted as Magic's extractor counts it.

- Each part of a GatPoly or metal shape couples to the nearest conductor on a plane below it
  (``defaultoverlap``), or to the substrate (``defaultareacap``) where there is none.
- Each edge adds its ``defaultperimeter`` value to the substrate. The fringe field spreads out
  from the edge, and the share 2/pi atan(m d) of it ends within the distance d, where m is
  0.02/um times the area coefficient of the pair of layers in aF/um2. The nearest conductor of
  the same layer within ``sidehalo`` (8 um) stops the field, and conductors on other planes
  within it take their share at their ``defaultsideoverlap`` value, less the part that the
  planes between shield. What they take is removed from the edge's substrate capacitance.
- Two facing edges of one layer on different nets couple by value x length / (spacing + offset)
  of ``defaultsidewall``.
- Where a gate meets its source or drain, Magic sees a device terminal, so those edges have no
  perimeter.

The resistance between each pair of pins (the shapes of ``MetalN.pin`` under a top-level label)
is solved on a grid of cells at most 0.1 um long through the net's metals, with the ``resist``
sheet value of each metal and the ``contact`` value of each via polygon, taken as one cut. A
pin's cells are one node, so the figure runs from the pin's edge. The file gives no sheet value
for GatPoly or Activ, so pins that only those layers join are printed as ``no metal path``.

The table lists, for each net, the substrate, the other nets from the largest capacitance down,
and the total, in fF, then the pin pairs from the largest resistance down, in ohm. The
substrate is left out of the rows of the net that the p-taps tie it to, because the two are one
node. A layout whose database unit is not 1 nm is scaled to 1 nm.

An input that cannot be estimated is refused with one line on standard error,
``snopix extract: <file>: <reason>``, exit status 1, and no table.

.. list-table::
   :header-rows: 1

   * - Input
     - Refused when
   * - GDS
     - it does not exist, does not parse, or has other than one top cell
   * - ``--net``
     - no net of the layout has the name. The line lists the nets found.
   * - a layer
     - the Magic file has no value for it, such as MIM (``*mimcap`` has no ``defaultareacap`` in
       the nominal variant)
   * - Magic file
     - it cannot be read, has no extract section, gives its values in other units than microns,
       or lacks a coefficient that a layer of the layout needs. The line names the statement,
       the Magic type and the layer.

Each kind of figure is compared with a second source in ``tests/test_extract.py``, with the hand
figures and their layouts in ``tests/cases/extract/hand_figures.toml``. A case just past each
tolerance (a plate of 10.06 um, plates of 10.05 um, a wire of 20.21 um) must fail the
comparison. The figures below are from ``.venv/bin/pytest -q tests/test_extract.py`` and
``snopix extract build/gds/pfm_pixel.gds --net PD`` at commit 08dc291.

.. list-table::
   :header-rows: 1

   * - Figure
     - Second source
     - Tolerance
     - Estimate
     - Second source's figure
   * - 10 um x 10 um Metal1 plate to substrate
     - hand: 100 x 35.015 aF + 40 x 39.585 aF
     - 1 %
     - 5.0849 fF
     - 5.0849 fF
   * - Metal2 plate on a Metal1 plate of the same 10 um x 10 um outline
     - hand: 100 x 67.225 aF between the plates, 40 x 34.798 aF from Metal2 to substrate
     - 1 %
     - 6.7225 fF, 1.3919 fF
     - 6.7225 fF, 1.3919 fF
   * - GatPoly 1.0 um x 1.5 um across a 0.5 um Activ strip, to substrate
     - hand: 1.5 x 87.433 aF + 4.0 x 44.537 aF
     - 1 %
     - 0.3093 fF
     - 0.3093 fF
   * - Metal1 wire 0.2 um wide, 19.6 um between its pins
     - hand: 98 squares x 0.110 ohm
     - 1 %
     - 10.780 ohm
     - 10.78 ohm
   * - Wiring capacitance of PD in ``pfm_pixel``
     - the capacitors on PD in the netlist of ``signoff extract signoff/pfm.toml pfm_pixel``
     - 25 %
     - 3.011 fF (ratio 1.034)
     - 2.912 fF

On PD the estimate and Magic's netlist split as follows, in aF. The comparator's inner nets carry
no label, so the estimator names them by their corners, and they are matched to Magic's names by
the devices on them.

.. list-table::
   :header-rows: 1

   * - Other net (the estimator's name)
     - Estimate
     - Magic
   * - substrate and VSS
     - 705.7 + 1022.6
     - 1697.3
   * - VDD
     - 657.8
     - 606.4
   * - x1_a (``net_0.39_0.64``)
     - 243.5
     - 233.2
   * - x1_b (``net_0.73_0.64``)
     - 92.6
     - 92.3
   * - rel (``comparator/OUT``)
     - 88.1
     - 88.2
   * - rst (``net_0.7_4.28``)
     - 71.6
     - 70.3
   * - x1_tail (``net_4.715_0.64``)
     - 61.7
     - 61.2
   * - VTH, VR, VBP
     - 27.4, 15.4, 6.0
     - 27.3, 15.2, 6.0
   * - the rest
     - 18.3
     - 14.3

Most of the difference on VDD comes from the no-fill markers over the aperture. Magic reads
``MetalN.nofill`` (datatype 23) as obstruction types and lets them shield fringe fields, while
the estimator takes them as markers with no material. A copy of the pixel without the no-fill
layers, extracted by Magic 8.3.629 with the commands of the sign-off's extraction step, gave
3.004 fF on PD (652.7 aF to VDD) against the estimator's 3.011 fF (657.8 aF) at commit 08dc291.
Two smaller differences remain. Magic holds each sidewall offset on its 10 nm grid (-0.05 um for
Metal1, where the file gives -0.057 um), which makes its coupling of two Metal1 lines 0.3 um
apart 2.8 % lower than the estimate, and the sign-off's netlist leaves out couplings below about
1 aF. Diagonal edges take no fringe or sidewall part, as in Magic, and a non-Manhattan target is
taken as the boxes around its trapezoids.

Views
-----

``make`` writes, for each cell and tile, ``build/gds/<cell>.gds``, ``build/spice/<cell>.spice``
(rendered from the templates in ``snopix/views/templates``) and ``build/lef/<cell>.lef``, an
abstract with the cell's size, one PIN for each port on the metal that carries its label, and OBS
over every other metal. The SPICE and LEF views are committed in ``views/``, and the sign-off run
compares them with the freshly built ones. After a change to a generator, ``make views`` copies
the built views over the committed ones.

Make targets
------------

.. list-table::
   :header-rows: 1

   * - Target
     - Does
   * - ``make``
     - creates ``.venv`` and builds every cell of ``cells/``
   * - ``make test``
     - pytest, ``snopix check`` on every built cell, the sign-off run, and the sweep
   * - ``make sweep``
     - builds the library's descriptions, the size cases of ``tests/cases/sweep`` (which must
       build) and those of ``tests/cases/descriptions`` (which may be refused), the pixel of
       the fault ``double_pd_area`` and the pixel with an aperture of one M5.b space, checks
       them with ``snopix check``, and runs DRC on all and LVS on those with devices
   * - ``make bench``
     - the median of five build times of each description and of the library
   * - ``make views``
     - copies the built SPICE and LEF views into ``views/``
