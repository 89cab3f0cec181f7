f_20pa, attempt 3: dummy photodiode that tracks PD
==================================================

The dummy photodiode XD2 is held at PD's own voltage instead of a fixed bias, so that its
breakdown current follows D1's over the whole swing and at every corner. A servo amplifier compares
the dummy's cathode DM with PD and drives the gate G of the common-gate NMOS XMC, whose source is
DM. The dummy's current flows through XMC into the diode-connected PMOS XMA and is mirrored into
PD by XMB, as in attempt 2.

The amplifier is a PMOS pair, XMIP on PD and XMIN on DM, in the VDD n-well with a tail XMT biased
from VBP and an NMOS mirror load, XMLA and XMLB. G rises when PD rises above DM, which raises DM
through XMC. In transients at ss_cold and ff_hot DM settled to PD within about 1 us after each
reset, and no compensation capacitor is needed, because DM carries only the small dummy.

XD2 is a dantenna of the minimum size (0.48 um x 0.48 um). The PDK's darea card, as ngspice 45
evaluates it, gives a dantenna of any size the same breakdown current, so the minimum dummy carries
D1's dark current with about a sixtieth of D1's capacitance. A dummy that follows PD passes its own
charging current through the mirror into PD, and for a dummy of D1's size that current is about as
large as the photocurrent. The same circuit with a dummy of D1's size (``tracking_full``) was run
for comparison.

.. list-table::
   :header-rows: 1

   * - Port of ``dark_cancel_tracking``
     - Meaning
   * - PD
     - cathode of D1, which XMB feeds and XMIP senses
   * - VBP
     - bias from ``pfm_bias`` for the tail XMT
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
     - 0.48 x 0.48 (``side``)
     - DM to VSS, dark
   * - XMC
     - sg13_lv_nmos
     - 1.0 x 1.0
     - gate G, source DM, drain CM
   * - XMT
     - sg13_lv_pmos
     - 0.15 x 6.0
     - tail from VBP
   * - XMIP, XMIN
     - sg13_lv_pmos
     - 0.15 x 2.0 each
     - pair, gates PD and DM, bulk VDD
   * - XMLA, XMLB
     - sg13_lv_nmos
     - 0.15 x 6.0 each
     - mirror load, XMLB drives G
   * - XMA, XMB
     - sg13_hv_pmos
     - 2.0 x 8.0 each
     - mirror from CM into PD

The subcircuit is ``dark_cancel_tracking`` in ``benches/study/attempts/tracking_dummy.spice``. As
in attempt 2, the runner appends one instance of it to a copy of ``pfm_pixel`` named
``pfm_pixel_tracking`` (``pfm_pixel_tracking_full`` with ``side=4.075u``), and the pixel's own
devices are unchanged. The thick-oxide mirror's DC error is small enough that its output was not
cascoded.

Figures
-------

The figures were produced by

::

   PDK=ihp-sg13g2 .venv/bin/python benches/study/attempts/run_attempts.py --variants tracking tracking_full --benches rate residual

which runs ``benches/pixel_rate.sp`` unchanged, the study deck
``benches/study/attempts/pd_residual.sp`` for the residual current and C_PD, and 20 mismatch
samples at tt (``mos_tt_mismatch``, seeds 1 to 20) for the minimum dummy. The residual is the net
current out of PD in the dark with PD held by a source, so a negative value flows into PD.

.. list-table:: Minimum dummy
   :header-rows: 1

   * - Corner
     - f at 20 pA (kHz)
     - Residual at 0.6 / 0.5 / 0.4 / 0.3 V (pA)
     - C_PD (fF)
   * - tt
     - 3.588
     - 0.175 / 0.083 / -0.019 / -0.141
     - 17.80
   * - ss_cold
     - 3.728
     - 0.035 / 0.018 / -0.003 / -0.036
     - 17.26
   * - ss_hot
     - 3.369
     - 0.396 / 0.136 / -0.110 / -0.351
     - 18.37
   * - ff_cold
     - 3.753
     - 0.168 / 0.067 / -0.056 / -0.217
     - 17.22
   * - ff_hot
     - 3.996
     - 2.39 / 1.66 / 0.852 / -0.132
     - 18.39

.. list-table:: Dummy of D1's size
   :header-rows: 1

   * - Corner
     - f at 20 pA (kHz)
     - C_PD (fF)
   * - tt
     - 3.575
     - 4.342
   * - ss_cold
     - 3.583
     - 4.207
   * - ss_hot
     - 3.840
     - 4.467
   * - ff_cold
     - 3.476
     - 4.220
   * - ff_hot
     - 4.472
     - 4.492

Over 20 mismatch samples at tt the minimum dummy gives a mean of 3.830 kHz and a sigma/mean of
9.87 %, from 2.956 kHz to 4.527 kHz, with one sample below 3.0 kHz.

With the dummy of D1's size the residual in DC equals that of the minimum dummy within 0.04 pA,
but C_PD at 10 Hz falls to 4.3 fF, because the mirror feeds the dummy's charging current back into
PD. In the transient the mirror lags that current, and at tt PD rose to 0.71 V after each reset in
a run that wrote PD beside RST. Its f lies in the window by that balance of errors, not by
cancellation.

Result
------

This attempt meets f_20pa at every corner on the PDK's card, with f from 3.37 kHz to 4.00 kHz for
the minimum dummy (and from 3.48 kHz to 4.47 kHz for the dummy of D1's size). The row of the pixel
stays unmet, because the pixel's schematic does not hold this circuit, and the circuit is not fit
to be added to it.

.. list-table::
   :header-rows: 1

   * - Cost
     - Figure
   * - Mismatch
     - 9.87 % sigma/mean at tt against the 5 % of f_20pa_mismatch, one sample in 20 below 3.0 kHz
   * - Capacitance
     - C_PD 17.2 fF to 18.4 fF against 14.1 fF to 15.1 fF, from XMB's drain and XMIP's gate
   * - Area
     - 32 um2 of thick-oxide gate in XMA and XMB alone, a third of the pixel's frame of 92.74 um2
   * - Residual at ff_hot
     - 2.39 pA near VR, from an offset of the servo that grows at 85 C

The cancellation also rests on the card's fault. The minimum dummy matches D1 only because the
card gives every dantenna the same breakdown current. A real junction leaks in proportion to its
area, so on silicon this dummy would cancel about a seventieth of D1's current, and the mirror's
offset would remain. f_20pa_mismatch fails already at tt, and the mirror's error scales with the
dark current it carries (50 pA at 27 C, 240 pA at 85 C), so it will be larger at the hot corners.
