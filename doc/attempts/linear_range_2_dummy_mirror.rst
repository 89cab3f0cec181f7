linear_range, attempt 2: dummy photodiode at a fixed bias with a PMOS mirror
============================================================================

The circuit is that of the record "f_20pa, attempt 2". A dummy dantenna of D1's size, XD2, is held
in the dark by the common-gate NMOS XMC at a fixed bias near the middle of PD's swing, and its
current is mirrored into PD by the thick-oxide PMOS pair XMA and XMB (2 um x 8 um each). XMC's
gate sits a fraction ``level`` of the way from VTH to VR, with 0.5 as the design value and 0.25
and 0.75 run as well. The subcircuit is ``dark_cancel_dummy`` in
``benches/study/attempts/dummy_mirror.spice``, added by the runner to a copy of ``pfm_pixel``.

Figures
-------

The figures were produced by

::

   PDK=ihp-sg13g2 .venv/bin/python benches/study/attempts/run_attempts.py --variants dummy dummy_low dummy_high --benches sweep

which runs ``benches/pixel_sweep.sp`` and ``benches/linear_fit.py`` unchanged, with ten
photocurrents from 0.1 pA to 100 pA.

.. list-table:: range_db (window in pA)
   :header-rows: 1

   * - Corner
     - 0.25
     - 0.5 (design)
     - 0.75
     - Best
   * - tt
     - 20.0 (5 to 50)
     - 20.0 (10 to 100)
     - 13.98 (20 to 100)
     - 20.0
   * - ss_cold
     - stopped
     - 33.98 (2 to 100)
     - 33.98 (2 to 100)
     - 33.98
   * - ss_hot
     - 13.98 (20 to 100)
     - none
     - none
     - 13.98
   * - ff_cold
     - 33.98 (2 to 100)
     - 33.98 (2 to 100)
     - 26.02 (5 to 100)
     - 33.98
   * - ff_hot
     - none
     - none
     - none
     - none

"none" means that ``linear_fit`` found no three consecutive points above the dark-equivalent
current, mostly because the low points gave no reset at all. At 0.25 and ss_cold ngspice stopped
the 2 pA point with ``Timestep too small`` on D1 (``d.xdut.xd1.d1``), which voids the sweep.
``linear_fit`` run on the points that completed gives 26.0 dB there.

The residual current at PD over the swing is listed in the record "f_20pa, attempt 2". It reaches
-4.9 pA at tt, -0.6 pA at ss_cold and -1.5 pA at ff_cold near V-, and -19 pA and -33 pA at the two
hot corners.

Result
------

The row (at least 40 dB) is unmet on the PDK's card at every corner and every level. The best
figure is 33.98 dB at both cold corners. A fixed bias cancels D1's current at one voltage, and the
rest of the card's voltage dependence, several pA at 27 C and tens of pA at 85 C, stays on PD.
Where it flows into PD near V-, a photocurrent below it holds PD above V- and gives no reset, and
where it flows out of PD it raises the dark-equivalent current of the fit. Either way the window
cannot reach the 1 pA that 40 dB below 100 pA requires.
