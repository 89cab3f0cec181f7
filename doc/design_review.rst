Design review findings
======================

The plan of the pixel was reviewed before design work started. Each finding below is kept with the
test or run that covers it. Where the covering part is not built yet, the finding names that part,
and the part stands as a ``brief:`` row in ``signoff/pending`` until it is built.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 20 8 30 30

   * - No.
     - Finding
     - Severity
     - Failing case and fix
     - Covered by
   * - 1
     - Gate tunnelling of the Schmitt trigger's input on PD
     - high
     - An NMOS input of 0.1 um2 on PD draws 7.6 pA at 0.85 V (tt, 27 C), which starts the linear
       window near 4.6 pA and leaves no room for the mismatch row. The fix is a PMOS source
       follower (M4) as the only gate on PD, with the net PD current budgeted at +-0.3 pA and
       a spread of at most 0.1 pA over the swing.
     - On the schematic: the compact front end puts only the PMOS pair's gate on PD, and
       ``pd_leak`` holds 0.039 pA to 0.183 pA into PD (``pd_leak_charge``) and 0.006 pA to
       0.262 pA out of it (``pd_leak_discharge``) over the five corners, with the spread as the
       stretch row ``pd_leak_spread`` (0.046 pA to 0.445 pA). ``f_20pa_mismatch_standin`` holds
       3.01 % to 3.45 % (report on the pixel schematic), and ``pixel_sweep_standin`` 46.0 dB
       to 60.0 dB. On the extracted pixel (``signoff run`` at commit 74f3486) ``pd_leak`` gives
       at most 0.162 pA into PD and 0.185 pA out of it, ``f_20pa_mismatch_standin`` 3.22 % to
       3.30 % and ``linear_range_standin`` 54.0 dB to 60.0 dB (report "Pixel layout").
   * - 2
     - Threshold shift over corners against the f_20pa window and the reset latch
     - high
     - At ss_cold V- moved to 0.556 V and V+ to 0.856 V in the first plan, which put f at 20 pA
       above 5.0 kHz and V+ above VR - 0.15 V. The fix moves V- at PD to 0.35 V to 0.40 V, caps
       V+ at 0.70 V and bounds the corner shift of V- to +-0.09 V.
     - On the schematic: ``comparator_dc`` at the five corners gives V- at PD 0.024 V to
       0.061 V below VTH (own row ``threshold_offset``) and VR - V+ of 0.239 V to 0.276 V (own
       row ``reset_margin``), and ``f_20pa_standin`` runs at 3.78 kHz to 4.27 kHz. ``f_20pa``
       on the PDK's card is defeated by the card (finding 14). At sf and fs at -20 C and 85 C
       V- lies 0.039 V to 0.056 V below VTH and f at 20 pA is 3.83 kHz to 4.20 kHz (report "PFM
       pixel at the crossings"). On the extracted pixel ``f_20pa_standin`` runs at 3.85 kHz to
       4.36 kHz with D1 of 3.60 um, and at the crossings f at 20 pA is 3.91 kHz to 4.22 kHz at sf
       and fs and 3.60 kHz to 4.75 kHz at 1.08 V and 1.32 V (report "Pixel layout"); the
       comparator's own crossings were not rerun.
   * - 3
     - Prediction without leakage or the real reset level
     - medium
     - With 3 pA of leakage the 20 pA transient ran 15.6 % to 22 % above Eq. (1). The fix takes
       the net PD leakage integrated over the ramp and the settled reset level, and tightens the
       C_PD cross-check to 5 %.
     - Later part: ``snopix size`` and the ``pixel_predict`` bench (``rate_prediction``). Not
       built yet.
   * - 4
     - Dark rate when the net leakage changes sign
     - medium
     - A net current that charges PD at V- stops the pixel above V-, so ``pixel_dark`` would
       print no figure. The fix prints ``dark_hz = 0`` with the hold voltage, and Eq. (2)
       predicts the stall.
     - ``pixel_dark_standin`` on the schematic prints ``dark_hz = 0`` at every corner with PD
       holding at 0.379 V to 0.467 V, within 0.4 mV of where the ``pd_leak`` current changes
       sign (``tests/test_dark_rate.py`` checks tt within 50 mV). On the PDK's card
       ``pixel_dark`` gives 1.85 kHz to 44.6 kHz. The tests of ``snopix size`` are not built
       yet.
   * - 5
     - Latch in reset at the 0.6 V stretch supply
     - medium
     - VR = vdd - 0.2 leaves 25 mV between VR and V+ at 0.6 V, which closes at ss_cold. The fix
       sets VR from ``{vdd}`` by one expression that keeps VR - V+ of at least 0.15 V at both
       supplies.
     - On the schematic: ``comparator_dc`` at 0.6 V gives VR - V+ of 0.106 V to 0.162 V, so the
       stretch row ``reset_margin_low_supply`` misses 0.15 V at four corners while the loop
       keeps more than 0.1 V. ``reset_margin`` at 1.2 V holds (0.239 V at worst). The transient
       at 0.6 V is not run yet.
   * - 6
     - The doubled-photodiode fault and the bias cell
     - medium
     - A patch that grows D1 only in the layout breaks LVS, which is a crash and no catch. The
       fix grows D1 in both the description and the schematic, and builds ``pfm_bias`` with the
       pixel.
     - In part: ``pfm_bias`` is drawn with the pixel, and every pixel bench runs with it. D1 is
       95 % of C_PD (``tests/test_rate_equation.py``), so a doubled D1 moves f far outside its
       row. The fault ``double_pd_area`` (``tests/faults/double_pd_area.patch``) grows D1 to
       5.09 um (from 3.60 um) in both the description and the schematic, and the same patch makes the sweep's
       case ``pfm_pixel_double_pd``, which must pass DRC and LVS. On the extracted pixel the
       fault gives 2.16 kHz to 2.44 kHz at the five corners and is caught by
       ``f_20pa_standin`` (``signoff run`` at commit 74f3486). An earlier run on the schematic
       gave no figure at ss_hot, because the bench's window then held only four resets, so the
       window was lengthened to 16 predicted periods.
   * - 7
     - Resistance extraction of cells that hold photodiodes
     - high
     - Magic's resistance extraction can fail on diodes, which would leave ``array_count``
       without a netlist. The fix keeps parasitics ``"c"`` for every cell with a photodiode.
     - Later part: ``pex`` on ``pfm_array`` and the photodiode cells. The cells built so far hold
       no photodiode and use the default ``"c"``.
   * - 8
     - Absolute paths in committed xschem netlists
     - high
     - xschem writes the schematic folder into ``sch_path`` lines, so a clone in another folder
       rebuilds a different netlist and ``rebuilt`` fails. The fix strips those lines before a
       netlist is written, with a test that netlists the pixel from two differently named
       copies of ``xschem/``.
     - ``snopix.schematic`` drops the path comment lines, ``tests/test_schematic.py`` netlists
       the three schematics from two copies of ``xschem/`` in differently named folders and
       finds them byte-identical, and ``rebuilt`` compares the committed views on every
       sign-off run.

The reset time was also re-estimated at 6 ns to 24 ns rather than 20 ns to 200 ns. The plan asks
for at least 5 ns at every corner, which ``starved_delay`` holds.

Cases of the second review
--------------------------

A second reading of the plan and the specification raised three cases. Each was checked by the
shortest run that shows it, and each rule below binds the part named, which carries a ``brief:``
row in ``signoff/pending`` until it is built.

.. list-table::
   :header-rows: 1
   :widths: 4 24 30 30 12

   * - No.
     - Case
     - Finding and rule
     - Covered by
     - Status
   * - 9
     - The array count passes when the wrong row is read out
     - Holds for the plan's bench. With every pixel lit at the same 100 pA and only ROW[0]
       selected, crossed ROW[0] and ROW[1] lines still give 32 counts within one, and dead
       rows 2 and 3 are never selected. Rule for ``array_count``: select each row in turn, light
       the selected row at 100 pA and every other row at a clearly different current, and
       compare each OUT count with the RSTB count of the addressed pixel.
     - Later part: ``array_count``. Not built yet; nothing was simulated, because the array
       does not exist.
     - not built yet
   * - 10
     - Nothing keeps other metal or fill out of the light path
     - Holds for the plan, which asks only for the Metal5 opening. Rule for every cell with a
       photodiode: no Metal1 to Metal4, TopMetal1 or TopMetal2 over the aperture, the diode's
       contacts along one edge outside it, and the kit's no-fill shapes (NoMetFiller and the
       nofill layer of each metal) over it. The layout check judges both.
     - ``photodiode`` draws the keep-out and the no-fill shapes, and ``snopix check`` judges
       them (rule ``light path``) on the photodiode and its tile. The planted fault
       ``no_fill_block`` leaves the no-fill shapes out and must be caught. The pixel draws the
       same shapes over its keep-out, and the faults ``pixel_no_shield_aperture`` and
       ``pixel_no_fill_block`` must be caught on ``pfm_pixel.gds``
       (``tests/test_pixel_layout.py`` adds a Metal3 line across the aperture and one 5 nm into
       it). The array is not built yet.
     - fixed for the photodiode and the pixel, not built yet for the array
   * - 11
     - The reset switch M1 alone breaks the leakage budget
     - Holds. ``benches/study/m1_off_leakage.sp`` (ff, 85 C, VR 1.0 V, RSTB 1.2 V, plain
       ngspice 45 with the kit's models) gives 1.00 pA into PD at 0.35 V, 0.71 pA at 0.6 V
       and 0.21 pA at 1.0 V for W 0.15 um and L 1 um, and 1.23 pA, 0.93 pA and 0.21 pA for
       L 0.5 um. The 0.71 pA at 0.6 V agrees with the plan's own table of single-device
       figures. Against +-0.3 pA and a 0.1 pA spread both rows fail on M1 alone, whatever
       follower is used. Rule for the pixel front end: the reset switch (device, well bias,
       off level) or a leakage compensation is chosen together with the follower, and both
       leakage rows must hold at ff_hot before the pixel is drawn.
     - ``pd_leak`` on the schematic with the NMOS reset pair (finding 13): at most 0.183 pA into
       PD at ff_hot, with M1's share included, against 0.3 pA.
     - fixed on the schematic

Findings of the revised plan's review
-------------------------------------

The pixel's front end was redesigned after the first sizing, and the revised plan was read twice
more, once for the area-reserve design and once for the compact front end. Their findings are
numbered from 12. The photodiode card (finding 14) rests on the study "Dark current of the
dantenna card", which found the same current for every diode area from 0.01 um2 to 100 um2.

.. list-table::
   :header-rows: 1
   :widths: 4 20 8 30 30

   * - No.
     - Finding
     - Severity
     - Failing case and fix
     - Covered by
   * - 12
     - The follower and the eight-transistor Schmitt trigger give no V- at PD
     - high
     - The follower's output at PD = 0 V lies above the trigger's low threshold at every corner,
       so PD is held near ground after the first discharge. X1 becomes a comparator with
       hysteresis against an external VTH.
     - ``comparator_dc`` at the five corners and ``f_20pa_standin`` on the schematic (report on
       the pixel schematic), and both at sf and fs (report "PFM pixel at the crossings"). The report on the sizing of X1 and
       X2 (section Limitations) shows the case on the first front end.
   * - 13
     - A PMOS reset switch charges PD past the bottom of the range
     - high
     - At ff and 85 C a PMOS M1 puts 1.0 pA into PD at 0.35 V. M1 becomes the paper's NMOS with
       its drain at VR, as two devices in series.
     - ``pd_leak`` with ``pd_leak_charge`` on the schematic (0.183 pA at worst).
       ``linear_range_standin`` holds 46.0 dB to 60.0 dB on the schematic. Case 11 above holds
       the single-device figures.
   * - 14
     - The PDK's photodiode card adds an area-independent dark current
     - high
     - ngspice 45 takes the darea card's IBV unscaled, so D1 draws tens to hundreds of pA at any
       reverse bias beyond about 0.1 V. ``f_20pa`` and ``linear_range`` stay pending on that
       card, and locked stand-in rows run the same benches on a derived card through command
       benches. The sign-off configuration loads no model file of the project's own.
     - ``photodiode_leak`` (PDK's card, stretch row) and ``photodiode_leak_standin`` (derived
       card, at most 0.1 pA) at the five corners in ``signoff run signoff/pfm.toml``; the
       photodiode datasheet gives both with their run. ``tests/test_photodiode_leak.py`` holds the
       PDK-card figure at 0.3 V and 27 C to IBV exp(-(BV - V)/(NBV kT/q)) within 1 % and the
       derived-card figure to the hand sum of the junction currents within 2 %.
       ``tests/test_cards.py`` and ``tests/test_standin.py`` cover the card generator and the
       stand-in runner. On the pixel schematic ``f_20pa_standin`` and
       ``f_20pa_mismatch_standin`` hold, while ``f_20pa`` misses at every corner on the PDK's
       card (6.03 kHz to 48.70 kHz). ``linear_range_standin`` holds 46.0 dB to 60.0 dB. The
       extracted pixel behaves alike: ``f_20pa`` gives 6.03 kHz to 49.58 kHz on the PDK's card
       and ``f_20pa_standin`` 3.85 kHz to 4.36 kHz (``signoff run`` at commit 74f3486).
   * - 15
     - GMIN and the tolerances swamp pA figures
     - high
     - The default GMIN of 1e-12 S adds 3 pA at 1 V across the card's three diodes, and the
       default charge tolerance let a reset edge overshoot VR by 0.2 V. ``[spice] options`` sets
       ``gmin=1e-15 abstol=1e-15 method=gear reltol=1e-4 chgtol=1e-17 trtol=1``.
     - ``photodiode_leak_standin`` below 0.1 pA at the five corners.
       ``tests/test_photodiode_leak.py`` shows the same bench at 1.8 pA with the default GMIN
       and at the hand value plus 3 x 1e-15 S x V with the setting. ``tests/test_rate_equation.py``
       halves the step ceiling of ``pixel_rate``, which moves f by 0.001 %. The existing transient ``starved_delay`` and the DC bench
       ``schmitt_levels`` pass with the new options.
   * - 16
     - ``array_count`` alone overruns the CI limit
     - high
     - One 32-period window of the array took 532 s of CPU at tt. The bench runs one deck per
       corner with the selected row rotated (finding 21).
     - Later part: the CI time of the array. Not built yet.
   * - 17
     - The area estimate leaves out the boundary ring and the wells
     - medium
     - A shared p-tap ring alone costs about 5.9 um2 of a 10 um pixel. A bottom-up estimate from
       the PDK's rules comes before the layout, on the sizes that the schematic benches prove.
     - The pre-layout block plan ``snopix.floorplan`` placed the blocks as the device generators
       drew them, ties and wells included, and found 38.38 um2 of the frame left for routing with
       the schematic's sizes (report "Floorplan of the PFM pixel"). The tool was removed from the
       package after commit 6776fc9, because the drawn pixel no longer has its sizes. The comparator's layout, ties and well band
       included, is 9.60 um x 4.20 um (``comparator.area_um2`` 40.32 um2 in the sign-off run).
       ``pixel_area`` on the layout is 92.736 um2 (``signoff run`` at commit 74f3486), the
       frame of 20 x 23 tracks, which ``tests/test_pixel_layout.py`` compares with the hand
       product 9.60 um x 9.66 um.
   * - 18
     - ``tool:`` rows block every release
     - medium
     - Only rows with three recorded attempts, named in ``out_of_reach``, may stand at a release.
     - Three attempts on the PDK's card for each of ``f_20pa`` and ``linear_range`` are recorded
       in ``doc/attempts/``, and the locked rows name them in ``out_of_reach``. A release run
       (``signoff run signoff/pfm.toml --release`` at commit 77cd256) marks both rows as unmet
       and recorded as out of reach, so both may stand. ``linear_range`` may stand only because
       ``benches/linear_fit.py`` now prints ``range_db = 0`` when every sweep point gives a rate
       and no window qualifies, which is the case at tt, ss_hot and ff_hot on the PDK's card;
       a row must be measured to stand. ``tests/test_linear_fit.py`` holds that case, the case
       just past the last window, and a sweep with a point without a rate, which still prints no
       figure. Both rows stay in ``signoff/pending`` as ``tool:`` rows, and no release is cut
       while that list holds a row.
   * - 19
     - The area reserve does not fit either
     - high
     - The reserve design needed 119 um2 with routing. The compact front end (pair in the VDD
       well, 200 nA tail, 15 transistors, single ties, a shared n-well band) fits 9.60 um x 7.27
       um of the 9.60 um x 9.66 um frame.
     - The schematic benches run on the compact sizes, with the loads at L 1.75 um and a
       low-switching inverter, and the retired block plan ``snopix.floorplan`` fitted them in the frame. The pixel layout
       fits the frame with them (``pixel_area`` 92.736 um2, ``signoff run`` at commit 74f3486),
       with MP3 in a second n-well on the upper edge, because the comparator's PMOS row has no
       room for it.
   * - 20
     - A symmetric leakage budget fails on a harmless current
     - medium
     - A current out of PD only adds to the photocurrent. The budget is split into at most
       0.3 pA into PD and at most 0.5 pA out of it.
     - ``pd_leak`` with ``pd_leak_charge`` (at most 0.3 pA) and ``pd_leak_discharge`` (at most
       0.5 pA) on the schematic: 0.183 pA and 0.262 pA at ff_hot. On the extracted pixel
       (``signoff run`` at commit 74f3486): 0.162 pA and 0.185 pA at ff_hot.
   * - 21
     - ``array_count`` still does not fit CI
     - high
     - One deck per row at five corners is 88.7 min on 2 cores. One deck per corner, with the
       selected row rotated over the corners, judges every row and every corner once.
     - Later part: the CI time of the array. Not built yet.
   * - 22
     - The PMOS end caps are missing from the floorplan
     - medium
     - The PMOS gate end cap reaches past the shared edge, so mirrored neighbours merge their
       gates. Only the n-well and the supply rail may reach that edge.
     - The ``frame`` check of the retired block plan ``snopix.floorplan`` placed the PMOS Activ at
       0.27 um with its end caps on the inner side, and only the VDD rail and the n-well at the
       shared edge.
       In the comparator's layout only the n-well, the VDD rail and the outline lie within
       0.09 um of that edge (``tests/test_comparator_layout.py``), and the PMOS gate contacts
       sit 0.27 um above it. The mirrored pixel tile ``pfm_pixel_2x2`` passes DRC on the full
       deck (``signoff run`` at commit 74f3486), with the rows meeting at their upper edges.
   * - 23
     - The keep-out covered the whole diode, so its cathode could not be contacted
     - medium
     - The keep-out is the aperture plus 0.5 um on each side, with D1's contacts in one row
       outside it.
     - The ``light path`` rule of ``snopix check`` on the photodiode and its tile, with the
       planted fault ``no_fill_block``. The ``keep-out`` check of the retired block plan found D1's
       nearest contact or Metal1 0.505 um outside the keep-out. The pixel generator refuses a
       keep-out that reaches D1's contact column, and its build fails if any Metal1 to Metal4
       of the pixel or the comparator lies in the keep-out; ``tests/test_pixel_layout.py``
       checks the built cell.
   * - 24
     - The floorplan had no room for the doubled photodiode
     - medium
     - A doubled D1 overlapped the reset pair. The reset pair moves beside the output pair, and
       the doubled description is a case that must build clean through DRC and LVS.
     - The ``doubled D1`` check of the retired block plan: a 5.765 um D1 fitted beside the other
       blocks (packed height 8.94 um). In the layout the reset pair sits above the output pair
       in the left column, and D1 grows from the upper right corner, so a 5.09 um D1 fits. The
       sweep builds ``pfm_pixel_double_pd`` from the fault's patch and judges it by DRC and LVS
       (``make sweep``), and the fault is caught by ``f_20pa_standin`` on the extracted pixel
       (report "Pixel layout").

Findings of the third plan review
---------------------------------

The third reading of the plan covered what the release still needs after the pixel layout: the
column, the tiler and the array, the sizing script and the estimator, the views and the 0.6 V
supply. Most of its findings bind parts that are not built yet, and those parts carry
``brief:`` rows in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 20 8 30 30

   * - No.
     - Finding
     - Severity
     - Failing case and fix
     - Covered by
   * - 25
     - A salicide block over D1 turns it into a Schottky diode for the sign-off
     - high
     - The kit's Magic CIF input rules build the layer ``schottkyarea`` from Recog.diode and
       SalBlock, so a blocked dantenna extracts as a Schottky device, and neither LVS nor the
       extracted benches would see a photodiode. D1 stays silicided, as the kit's PCell draws it.
     - The photodiode primitive has no SalBlock option, so D1 is the kit's silicided dantenna,
       and LVS of ``pfm_pixel`` against its schematic (Magic extraction) holds it. With SalBlock
       added over the photodiode cell right of its contacts, Magic extracted a dantenna of
       0.43 um x 2.9 um, the contact strip alone, and LVS failed (a DRC and LVS run on the cell of
       commit 594e891 with the block added, not committed). The pixel's datasheet states the
       silicided diode and its reason under Limitations.
   * - 26
     - The array bench's cost was a guess
     - high
     - A study array took 775 s of CPU at tt and 360 s at ff and 85 C on the kit's card for 32
       resets, about 26 minutes on 2 cores for five decks, and its operating point failed without
       an ``.ic`` on every PD. The budget gives the bench 26 minutes, every PD starts from ``.ic``
       at VR and the window ends at the 33rd reset counted in the deck.
     - Later part: ``array_count`` and the CI time of the array. Not built yet.
   * - 27
     - The pixel fails at 0.6 V at two corners
     - medium
     - At ss and -20 C the tail is in triode and the loop stalls in a partial reset, and at ff and
       85 C M1 puts 3.3 pA into PD near V-, so the range is 26 dB. Levels per supply (VR 0.35 V,
       VTH at VDD/4, IREF 50 nA below 0.9 V) fix the cold corner, and ff and 85 C gets three
       recorded attempts.
     - Later part: the low-supply levels and their attempt records. Not built yet. The stretch
       rows at 0.6 V are run at every sign-off.
   * - 28
     - A 4x4 array cannot meet the kit's global Metal5 density on its own
     - medium
     - The shield covers nearly all of the array, against at most 60 % Metal5 over a chip
       (M5.k). Density is judged only on a finished tile, and the array's datasheet gives each
       metal's density against the kit's global limits.
     - Later part: the array's datasheet. Not built yet.
   * - 29
     - The one-shot's pulse ends with the column pulse
     - high
     - A gate of S and not S_d gave no OUT for a 15 ns reset on a 10 fF line and 42.3 ns for a
       31 ns reset at ss and -20 C. The column uses a set-reset one-shot, and ``column_pulse``
       runs with 10 fF and 30 fF.
     - Later part: ``pfm_column`` and ``column_pulse``. Not built yet. ``pixel_rate`` now prints
       the width of RST (``rst_ns``), from which the pulse pattern of the column bench is set.
   * - 30
     - The signed-off Schmitt trigger does not fit the column, and the chain has no VBN
     - medium
     - A Schmitt trigger with the X1 sizes is refused at a 9.60 um pitch (1.68 um short), and
       ``starved_inverter`` starves its pull-up from VBP only. The column gets its own Schmitt
       description and a chain starved from VBP.
     - Later part: DRC, LVS and ``column_pulse`` of ``pfm_column``. Not built yet.
   * - 31
     - The array's straps have no room in the drawn pixel
     - medium
     - No full-width track is free on Metal2 to Metal4, and ROW, COL and VR share one 0.6 um
       corridor. The pixel declares array lines that join by abutment, and a 2x2 tile that joins
       by abutment is signed off before the array.
     - Later part: the re-routed pixel, its tile and ``snopix check``. Not built yet.
   * - 32
     - The count window always misses the last pulse
     - medium
     - OUT rises 24 ns to 33 ns after COL falls, so a window closed at the 32nd reset counts 31.
       The window ends at the 33rd reset and the OUT pulses that start before it are compared
       with 32.
     - Later part: ``array_count`` and its count script. Not built yet.
   * - 33
     - A salicide-blocked dantenna is not a dantenna in either of the kit's LVS readings
     - medium
     - The kit's KLayout LVS deck takes SalBlock out of the diode's marker
       (``antenna_d_mk = recog_diode.not(antenna_d_exc)``, with ``antenna_d_exc`` holding
       SalBlock), so only the silicided contact strip, about 12 % of D1, would count as the
       device. The photodiode draws no SalBlock, and the pixel's datasheet states the silicided
       diode.
     - Read in the kit's KLayout LVS deck and not run. Covered by the photodiode primitive having
       no SalBlock option and by the same line of the pixel's datasheet.
   * - 34
     - The tiled shield is one plate wider than Slt.i allows
     - medium
     - Sixteen pixels with Metal5 to their edges merge into a 38.40 um x 38.64 um plate. The array
       draws slits over the pixel boundaries with a lower metal under each, and ``snopix check``
       judges the widest unslit plate.
     - Later part: ``snopix check`` on the array. Not built yet.
   * - 35
     - The CI budget table added up to 61 minutes
     - medium
     - The table now takes the measured time of all that exists, 26 minutes for the array and 10
       for the rest, about 50 minutes, and an overrun is recorded as a miss.
     - The CI time of the array issue, when ``array_count`` is built. The whole of ``.ci/run``
       as built so far took 16.3 min on a clean clone of commit 78cbbe6 pinned to two cores,
       with other runs loading the machine's remaining cores (manual, section CI budget).

Cases found on the pixel schematic
----------------------------------

Three cases came out of runs of the pixel schematic beyond the sign-off's own samples. They are
numbered apart from the review findings.

.. list-table::
   :header-rows: 1
   :widths: 4 24 30 30 12

   * - No.
     - Case
     - Finding and rule
     - Covered by
     - Status
   * - P1
     - A reset stops short when RST rises before the latch has flipped
     - With the study's inverter (MP3 0.30 um, MN3 0.15 um), 4 of 200 mismatch samples at ff and
       85 C ran at 5.1 kHz to 14 kHz, because REL began to fall while the latch was still
       regenerating and M1 lifted PD past V+ before REL was low. The inverter now switches well
       below VDD/2 (MP3 0.15 um, MN3 0.90 um), and the same samples run at 4.0 kHz to 4.5 kHz.
     - ``tests/test_reset_race.py`` (sample 51 on both inverters), and 200 samples at each corner
       by ``benches/study/mismatch_samples.py`` with none outside 3.0 kHz to 5.0 kHz. On the
       extracted pixel the same race came back in one sample of 200 at ff_cold, and X3 is now a
       half Schmitt trigger (case P5 of the pixel layout).
     - fixed
   * - P2
     - ``Timestep too small`` on D1 in about one mismatch sample in a thousand
     - Sample 150 at ss_cold (with the reset counter) and sample 85 at ss_cold (with a fixed
       window) stop near the first reset on D1's internal node with the sign-off's options. A
       failed sample voids its mismatch row, so a netlist change can fail a row for no fault of
       the circuit. Resuming a run at every edge of RST failed 2 samples of 400.
     - The benches stop once, at the fifth reset (manual, section PFM pixel). Seeds 1 to 40 pass
       at every corner on both cards. On the extracted pixel, sample 183 of 200 at ss_cold stopped
       the same way, and a Metal4 VDD rail along the upper edge (commit 1b36beb) made the nominal
       stand-in sweep at ss_cold stop at 164 ms, which failed ``linear_range_standin``, so the
       rail was taken out again (report "Pixel layout"). Sample 183 at ss_cold on the extracted
       pixel (one stop in 1800 runs) and the sweep on the rail of commit 1b36beb still stop with
       the sign-off's options. ``rshunt`` from 1e15 to 1e18, ``vntol``, ``klu``, ``itl4``,
       ``trtol`` and other options each either keep these stops or clear them and stop other
       runs at about the same rate, and a step limit of 100 ns over the whole ``pixel_rate`` run
       cannot be given to the sweep, so ``[spice] options`` is unchanged (report "Timestep
       failures on D1", ``benches/study/compare_runs.py`` on five sign-off runs).
     - open, listed in the report "Timestep failures on D1"
   * - P3
     - Forty samples leave sigma/mean uncertain by about a point
     - The same circuit gave 3.0 % at tt with the xschem netlist's device order and 4.2 % with
       another order, and blocks of 40 samples out of 200 span 3.0 % to 4.6 %. Over 200 samples
       sigma/mean is 3.8 % to 4.0 % at every corner, about one point below the row.
     - ``benches/study/mismatch_samples.py``, report on the pixel schematic.
     - margin recorded

Cases found on the comparator layout
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 30 30 12

   * - No.
     - Case
     - Finding and rule
     - Covered by
     - Status
   * - C1
     - Dummy gates do not fit the load rows
     - Four load fingers of 1.75 um with their contacts take 8.82 um, and a dummy gate with its
       own contact at each end would bring a row to 13.08 um against the 9.60 um frame. The pair
       and mirror strips take ``dummies: poly``, a poly line on field Gat.d from each strip end,
       which keeps the poly pitch at the end fingers for 0.20 um a side.
     - ``tests/test_comparator_layout.py`` (six dummy lines), the sweep cases
       ``sweep_mirror_poly`` and ``sweep_pair_poly`` through DRC and LVS, and
       ``mirror_dummies_poly_narrow`` refused one grid step too narrow.
     - drawn; the diffusion length beyond the end fingers is not matched
   * - C2
     - Forty samples of V- disagree between the schematic and the extracted comparator
     - Seeds 1 to 40 give sigma of V- of 15.3 mV on the schematic and 8.93 mV on the extracted
       comparator. Over 1000 samples they give 12.11 mV and 11.42 mV, and the schematic with
       its ng=3 loads split into single fingers gives 12.49 mV. The 40-sample gap is the scatter
       of the estimate under a different assignment of draws to devices.
     - ``benches/study/finger_mismatch.py``, report "Comparator layout".
     - explained

Cases found on the pixel layout
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 30 30 12

   * - No.
     - Case
     - Finding and rule
     - Covered by
     - Status
   * - P1
     - The wiring on PD lowers the rate by a sixth
     - The extracted pixel puts 2.91 fF of wiring on PD, mostly to VSS under the shield and to
       VDD, and with D1 of 4.08 um gave 3.30 kHz at 20 pA at tt. D1 is shrunk to 3.60 um, which
       gives 4.01 kHz and still carries about 77 % of C_PD.
     - ``benches/study/d1_side.sh``, ``f_20pa_standin`` on the extracted pixel, report "Pixel
       layout".
     - fixed
   * - P2
     - The mismatch rows held with little margin
     - With the plain inverter, sigma/mean of f at 20 pA was 4.27 % to 4.51 % on the derived card
       and 4.54 % to 4.71 % on the PDK's card against 5 % (``signoff run`` at commit f1a9855),
       while the schematic gave 3.0 % to 3.6 %. Over 200 samples at tt that pixel gave 3.71 % and
       the schematic with the same D1 3.83 %, so the sign-off's 40 seeds sat at the top of the
       scatter. With X3 as a half Schmitt trigger the rows give 3.2 % to 3.5 %, and 200 samples
       at each corner 3.37 % to 3.53 %. A larger pair or a wider swing would add more margin, and
       neither fits the frame as drawn.
     - ``f_20pa_mismatch`` and ``f_20pa_mismatch_standin`` in ``signoff run`` at commit
       74f3486, ``benches/study/mismatch_samples.py --netlist`` (report "Pixel layout").
     - met
   * - P3
     - MP3 has no room in the comparator's n-well band
     - The comparator's PMOS row fills the frame's width, so MP3 sits in a second n-well on the
       upper edge with its own n-tap, which the mirrored row above shares.
     - ``tests/test_pixel_layout.py`` (two wells), DRC of ``pfm_pixel_2x2``.
     - drawn, two n-taps instead of one
   * - P4
     - The sign-off's extraction reads a salicide-blocked D1 as a Schottky diode
     - The kit's Magic rules take Recog.diode under SalBlock as a Schottky diode, so the blocked
       photodiode would not extract as a dantenna. The kit's KLayout LVS deck takes SalBlock out of
       the diode's marker, so only the silicided contact strip would count (findings 25 and 33 of
       the third review).
     - The photodiode primitive has no SalBlock option. Findings 25 and 33.
     - closed: D1 stays silicided, stated in the pixel's datasheet
   * - P5
     - A reset stops short when REL stalls as the latch releases
     - With X3 as a plain inverter (MN3 0.90 um), sample 57 of 200 at ff_cold on the extracted
       pixel ran at 6.16 kHz: REL fell to only 0.50 V before M1 had lifted PD past V+, RST reached
       0.91 V, and PD was reset to 0.49 V. A narrower MN3 brought back sample 51's race at
       ff_hot. X3 becomes a half Schmitt trigger (MP3, the stack MN3 and MN4, and MN5 from RST to
       the stack's midpoint), so RST goes to VDD once it starts to rise.
     - ``tests/test_reset_race.py`` (sample 51 on the schematic, with the new X3 and the study's
       inverter), 200 samples at each corner on the extracted pixel with every rate within
       3.53 kHz to 4.82 kHz (report "Pixel layout").
     - fixed; one sample of 1000 stopped with ``Timestep too small`` (schematic case P2)
