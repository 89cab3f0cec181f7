f_20pa, attempt 1: the plain pixel
==================================

The pixel is run as drawn (manual, section PFM pixel). D1, the PDK's dantenna of 4.075 um x
4.075 um, integrates the photocurrent from VR (0.6 V) down to V- and is reset through M1A and M1B.
The testbench ``pixel_rate`` drives PD with 20 pA and takes f from the first five resets. All runs
use the PDK's photodiode card as ngspice 45 evaluates it, at VDD 1.2 V and the five corners of the
sign-off.

Figures
-------

The figures were produced by

::

   PDK=ihp-sg13g2 .venv/bin/python benches/study/attempts/run_attempts.py --variants plain --benches rate residual

which runs ``benches/pixel_rate.sp`` unchanged and the study deck
``benches/study/attempts/pd_residual.sp``. The latter holds PD with a source, sweeps it from 0.6 V
down to 0.28 V in the dark with the latch idle, and takes C_PD at 0.42 V from a 10 Hz signal. The
dark current is the net current out of PD in that sweep.

.. list-table::
   :header-rows: 1

   * - Corner
     - f at 20 pA (kHz)
     - Dark current at 0.6 V (pA)
     - Dark current at 0.3 V (pA)
     - C_PD (fF)
   * - tt
     - 13.56
     - 56.0
     - 44.1
     - 14.55
   * - ss_cold
     - 6.029
     - 10.6
     - 7.97
     - 14.05
   * - ss_hot
     - 42.73
     - 239
     - 196
     - 15.11
   * - ff_cold
     - 6.082
     - 10.7
     - 7.92
     - 14.06
   * - ff_hot
     - 48.70
     - 239
     - 196
     - 15.12

Result
------

The row is unmet at every corner. The limit is 3.0 kHz to 5.0 kHz, and f exceeds it by 21 % at
ss_cold and by a factor of 9.7 at ff_hot. D1 draws the card's breakdown current on top of the
20 pA, which is 0.4 to 12 times the photocurrent. Because the card takes that current unscaled by
area, no size of D1 lowers it, and the rate equation of the pixel holds only on the derived card
(f_20pa_standin, 3.78 kHz to 4.27 kHz).
