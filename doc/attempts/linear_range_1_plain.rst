linear_range, attempt 1: the plain pixel
========================================

The pixel is run as drawn (manual, section PFM pixel), with D1, the PDK's dantenna of 4.075 um x
4.075 um, integrating from VR (0.6 V) down to V-. The testbench ``pixel_sweep`` drives PD with ten
photocurrents from 0.1 pA to 100 pA, and its post script ``linear_fit`` takes f at each point and
finds the widest run of consecutive points whose rates lie within 10 % of a straight-line fit
f = a + b Iph and whose lowest current is at least the dark-equivalent current a/b. ``range_db`` is
20 log10 of the ratio of the highest to the lowest current of that run. All runs use the PDK's
photodiode card as ngspice 45 evaluates it, at VDD 1.2 V.

Figures
-------

The figures were produced by

::

   PDK=ihp-sg13g2 .venv/bin/python benches/study/attempts/run_attempts.py --variants plain --benches sweep residual

which runs ``benches/pixel_sweep.sp`` and ``benches/linear_fit.py`` unchanged. The dark current
comes from the study deck ``benches/study/attempts/pd_residual.sp``.

.. list-table::
   :header-rows: 1

   * - Corner
     - range_db
     - Window (pA)
     - Dark current over the swing (pA)
   * - tt
     - none
     - none
     - 44.1 to 56.0
   * - ss_cold
     - 20.0
     - 10 to 100
     - 7.97 to 10.6
   * - ss_hot
     - none
     - none
     - 196 to 239
   * - ff_cold
     - 20.0
     - 10 to 100
     - 7.92 to 10.7
   * - ff_hot
     - none
     - none
     - 196 to 239

At tt and at both hot corners ``linear_fit`` finds no three consecutive points above a/b, so the
sweep gives no figure.

Result
------

The row (at least 40 dB) is unmet at every corner. The rate follows Iph plus the card's breakdown
current, so a/b comes out close to that current, 8 pA to 239 pA over the corners, and only the points at or
above it can count. The window therefore cannot reach down to 1 pA, which 40 dB below 100 pA
requires. No size of D1 changes this, because the card takes the breakdown current unscaled by
area.
