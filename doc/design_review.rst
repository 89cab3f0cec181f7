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
     - Later part: the pixel front end (``pd_leak`` with the own rows ``pd_leak_range`` and
       ``pd_leak_spread``, ``pixel_sweep``, ``f_20pa_mismatch``). Not built yet.
   * - 2
     - Threshold shift over corners against the f_20pa window and the reset latch
     - high
     - At ss_cold V- moved to 0.556 V and V+ to 0.856 V in the first plan, which put f at 20 pA
       above 5.0 kHz and V+ above VR - 0.15 V. The fix moves V- at PD to 0.35 V to 0.40 V, caps
       V+ at 0.70 V and bounds the corner shift of V- to +-0.09 V.
     - In part: ``schmitt_levels`` holds the Schmitt trigger's own thresholds and hysteresis at
       the five corners. The PD-referred thresholds (``schmitt_dc``, own row ``reset_margin``)
       and ``f_20pa`` belong to the pixel and are not built yet.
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
     - Later part: ``pixel_dark`` and the tests of ``snopix size``. Not built yet.
   * - 5
     - Latch in reset at the 0.6 V stretch supply
     - medium
     - VR = vdd - 0.2 leaves 25 mV between VR and V+ at 0.6 V, which closes at ss_cold. The fix
       sets VR from ``{vdd}`` by one expression that keeps VR - V+ of at least 0.15 V at both
       supplies.
     - Later part: ``schmitt_dc`` at 1.2 V and 0.6 V with the own row ``reset_margin``. Not
       built yet.
   * - 6
     - The doubled-photodiode fault and the bias cell
     - medium
     - A patch that grows D1 only in the layout breaks LVS, which is a crash and no catch. The
       fix grows D1 in both the description and the schematic, and builds ``pfm_bias`` with the
       pixel.
     - Later part: the ``double_pd_area`` fault and ``pixel_rate``. Not built yet.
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
     - Later part: the xschem schematics. The SPICE views built so far come from templates and
       name their description by its path relative to the project, and ``rebuilt`` compares
       them on every sign-off run.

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
       ``no_fill_block`` leaves the no-fill shapes out and must be caught. The pixel and the
       array are not built yet.
     - fixed for the photodiode, not built yet for the pixel and the array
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
     - Later part: ``pd_leak`` with ``pd_leak_range`` and ``pd_leak_spread``. Not built yet.
     - still open, listed
