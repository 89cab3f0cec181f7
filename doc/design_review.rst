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
