f_20pa, attempt 2: dummy photodiode at a fixed bias with a PMOS mirror
======================================================================

A second dantenna of D1's size, XD2, is placed under the shield beside D1 and kept in the dark at
a fixed reverse bias near the middle of PD's swing. Its current, which on the PDK's card is the
same breakdown current that D1 draws, is mirrored into PD, so that it cancels D1's dark current.
The common-gate NMOS XMC holds the dummy's cathode DM about one gate-source voltage below its gate
GDM, and passes the dummy's current to the diode-connected PMOS XMA. XMB mirrors it into PD.

The mirror is made of thick-oxide PMOS, because a thin-oxide PMOS conducts 10 pA to 240 pA at a
source-gate voltage of only about 0.1 V, where the drain voltage of the diode-connected device
still sets its current. The devices are matched, of equal size, and long for accuracy.

GDM is set a fraction ``level`` of the way from VTH to VR. The benches' instance line has no port
for another bias, so an ideal controlled source inside the subcircuit stands in for a bias line
from the periphery. The design value of ``level`` is 0.5 (0.45 V at VDD 1.2 V), and 0.25 and 0.75
were run as well.

.. list-table::
   :header-rows: 1

   * - Port of ``dark_cancel_dummy``
     - Meaning
   * - PD
     - cathode of D1, which XMB feeds
   * - VR, VTH
     - reset level and comparator threshold, which set GDM
   * - VDD, VSS
     - supply, and the dummy's anode (the substrate)

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W x L (um)
     - Connection
   * - XD2
     - dantenna
     - 4.075 x 4.075
     - DM to VSS, dark
   * - XMC
     - sg13_lv_nmos
     - 1.0 x 1.0
     - gate GDM, source DM, drain CM
   * - XMA
     - sg13_hv_pmos
     - 2.0 x 8.0
     - diode on CM
   * - XMB
     - sg13_hv_pmos
     - 2.0 x 8.0
     - gate CM, drain PD
   * - EMID
     - ideal source
     - none
     - GDM = VTH + level (VR - VTH)

The subcircuit is ``dark_cancel_dummy`` in ``benches/study/attempts/dummy_mirror.spice``. The
benches probe the reset line as ``xdut.rst``, so the runner does not wrap the pixel. It copies
``pfm_pixel`` from the built netlist under the name ``pfm_pixel_dummy`` (``_low`` and ``_high`` for
the other levels), appends one instance of the cancellation to its devices, and swaps the name on
the benches' instance line. The pixel's own devices are unchanged.

Figures
-------

The figures were produced by

::

   PDK=ihp-sg13g2 .venv/bin/python benches/study/attempts/run_attempts.py --variants dummy dummy_low dummy_high --benches rate residual

which runs ``benches/pixel_rate.sp`` unchanged, the study deck
``benches/study/attempts/pd_residual.sp`` for the residual current and C_PD, and 20 mismatch
samples at tt (``mos_tt_mismatch``, seeds 1 to 20) for the design level. The residual is the net
current out of PD in the dark with PD held by a source, so a negative value flows into PD.

.. list-table:: Design level 0.5
   :header-rows: 1

   * - Corner
     - f at 20 pA (kHz)
     - Residual at 0.6 / 0.5 / 0.4 / 0.3 V (pA)
     - C_PD (fF)
   * - tt
     - 3.493
     - 7.06 / 2.76 / -1.22 / -4.91
     - 15.82
   * - ss_cold
     - 3.991
     - 2.17 / 1.21 / 0.34 / -0.47
     - 15.34
   * - ss_hot
     - none
     - 26.6 / 11.2 / -3.28 / -16.8
     - 16.42
   * - ff_cold
     - 3.886
     - 1.46 / 0.46 / -0.46 / -1.32
     - 15.31
   * - ff_hot
     - none
     - 13.6 / -1.99 / -16.5 / -30.2
     - 16.39

.. list-table:: f at 20 pA (kHz) at each level
   :header-rows: 1

   * - Corner
     - 0.25 (GDM 0.375 V)
     - 0.5 (GDM 0.45 V)
     - 0.75 (GDM 0.525 V)
     - Best
   * - tt
     - 3.954
     - 3.493
     - 3.003
     - 3.954
   * - ss_cold
     - 4.086
     - 3.991
     - 3.891
     - 3.991
   * - ss_hot
     - 3.119
     - none
     - none
     - 3.119
   * - ff_cold
     - 3.985
     - 3.886
     - 3.780
     - 3.985
   * - ff_hot
     - none
     - none
     - none
     - none

The best figure is the one nearest the typical 4.0 kHz. A corner without a figure had no reset
within the window of ten predicted periods (``pixel_rate: 0 resets within the window``), because
the residual near V- flows into PD by more than the 20 pA and PD holds above V-.

Over 20 mismatch samples at tt the design level gives a mean of 3.498 kHz and a sigma/mean of
13.1 %, from 2.621 kHz to 4.435 kHz, with 3 samples outside 3.0 kHz to 5.0 kHz.

Result
------

The row is unmet on the PDK's card. The design level meets it at tt, ss_cold and ff_cold and gives
no figure at either hot corner. No single level meets it at all five corners, and at ff_hot none
gives a figure.

A dummy at a fixed bias matches D1's current at one voltage only. Between 0.3 V and 0.6 V the
card's current rises by 27 % at 27 C and by 22 % at 85 C (attempt 1), which at 85 C is 43 pA,
twice the photocurrent. A bias low enough to keep the net current out of PD near V- leaves the
pixel up to 43 pA too fast near VR, and a higher bias turns the current near V- into PD. At
ff_hot every level does the latter. The bias of DM also moves with the corner, because XMC's
gate-source voltage at a few pA is close to zero and changes with process and temperature.

The mismatch of the pA mirror costs matching as well. 13.1 % is far above the 5 % of
f_20pa_mismatch, and each sample's f moves with the mirror's error times the dark current, which
is four times larger at 85 C than at 27 C.
