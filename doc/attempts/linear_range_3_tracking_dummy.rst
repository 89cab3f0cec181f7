linear_range, attempt 3: dummy photodiode that tracks PD
========================================================

The circuit is that of the record "f_20pa, attempt 3". A minimum dantenna XD2 (0.48 um x 0.48 um)
is held at PD's voltage by a servo amplifier that drives the gate of the common-gate NMOS XMC, and
the dummy's current is mirrored into PD by the thick-oxide PMOS pair XMA and XMB. On the PDK's
card the minimum dummy draws the same breakdown current as D1, so the cancellation follows PD's
voltage and the corner. The same circuit with a dummy of D1's size (``tracking_full``) was run for
comparison. The subcircuit is ``dark_cancel_tracking`` in
``benches/study/attempts/tracking_dummy.spice``, added by the runner to a copy of ``pfm_pixel``.

Figures
-------

The figures were produced by

::

   PDK=ihp-sg13g2 .venv/bin/python benches/study/attempts/run_attempts.py --variants tracking tracking_full --benches sweep

which runs ``benches/pixel_sweep.sp`` and ``benches/linear_fit.py`` unchanged, with ten
photocurrents from 0.1 pA to 100 pA.

.. list-table:: range_db (window in pA)
   :header-rows: 1

   * - Corner
     - Minimum dummy
     - Dummy of D1's size
   * - tt
     - 46.02 (0.5 to 100)
     - 40.0 (1 to 100)
   * - ss_cold
     - 60.0 (0.1 to 100)
     - stopped
   * - ss_hot
     - 40.0 (1 to 100)
     - 27.96 (2 to 50)
   * - ff_cold
     - stopped
     - 46.02 (0.5 to 100)
   * - ff_hot
     - 40.0 (1 to 100)
     - 26.02 (5 to 100)

"stopped" means that ngspice stopped the 0.5 pA point with ``Timestep too small`` on D1
(``d.xdut.xd1.d1``), which voids the sweep. In both cases ``linear_fit`` run on the points that
completed gives 40.0 dB (1 pA to 100 pA), for example

::

   SIGNOFF_DIR=build/attempts/tracking/sweep/ff_cold .venv/bin/python benches/linear_fit.py sweep.txt

The lowest points are lost in two ways. Near V- the residual flows into PD at every corner
(-0.04 pA at ss_cold and -0.13 pA to -0.35 pA elsewhere, at 0.3 V), and a photocurrent below it
holds PD above V- with no reset. Except at ss_cold this removes the 0.1 pA and 0.2 pA points, and
at ss_hot it slows the 0.5 pA point to two resets within the window. At ff_hot the residual
changes from 2.39 pA near VR to -0.13 pA near V-, which bends the rate at the lowest currents, and
the 0.5 pA point lies more than 10 % off the fit.

Result
------

The row (at least 40 dB) is unmet on the PDK's card. The minimum dummy reaches 40 dB or more at
tt, ss_cold, ss_hot and ff_hot, and at ff_cold the sweep stopped before giving a figure. At ss_hot
and ff_hot the figure equals the limit, because the window begins at 1 pA on the sweep's grid. No
single circuit of this attempt has a valid figure of 40 dB at all five corners, although every
corner reaches 40 dB with one of the two dummies or from the completed points.

Beyond the figures, the circuit is a study outside the pixel's schematic. It relies on the card
giving a minimum dantenna D1's breakdown current, its mirror costs 9.87 % sigma/mean in f at tt,
and its thick-oxide pair alone takes a third of the pixel's frame (record "f_20pa, attempt 3").
