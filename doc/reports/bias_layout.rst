Bias cell layout
================

The bias cell ``pfm_bias`` is drawn from ``cells/pfm_bias.yaml`` as a cell of 9.60 um x 5.04 um
(48.38 um2) with the decaps MCP on VBP and MCN on VBN. The manual's section "Bias cell layout"
describes the arrangement and the choice of the decaps. This report gives the decaps'
capacitance, the sign-off of the cell and the pixel's benches with the cell's layout in place.

Decap capacitance
-----------------

The figures come from ngspice 45 runs on the PDK's corner models, each decap beside the
schematic's MBP, MBC and MBN with 100 nA into VBP, its gate driven by a 1 MHz source at the
operating point of its line. The transconductance of MBP and the time constant of VBP come from
the impedance of VBP with both decaps in place. These runs are not benches of the sign-off, and
their deck is not committed.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD - VBP (V)
     - VBN (V)
     - MCP (fF)
     - MCN (fF)
     - gm of MBP (uS)
     - VBP time constant (ns)
   * - tt
     - 0.405
     - 0.252
     - 36.0
     - 34.1
     - 1.83
     - 21.6
   * - ss_cold
     - 0.482
     - 0.349
     - 37.2
     - 39.4
     - 2.06
     - 19.8
   * - ss_hot
     - 0.427
     - 0.270
     - 34.5
     - 35.4
     - 1.58
     - 23.9
   * - ff_cold
     - 0.364
     - 0.224
     - 37.0
     - 31.7
     - 2.07
     - 19.6
   * - ff_hot
     - 0.306
     - 0.145
     - 34.1
     - 29.8
     - 1.60
     - 23.4

Sign-off of the cell
--------------------

``signoff run signoff/pfm.toml --only drc,lvs,pex,lef,rebuilt -j 2`` on the tree of commit
b6a4c6b found no DRC violation in ``pfm_bias``, matched its 5 devices and 4 ports in LVS,
extracted 4.77 fF of wiring, and passed the LEF (4 pins, 9.6 by 5.04 um, all metal covered) and
the comparison of the committed views. The open LVS items of that run are the tap rings', which
``signoff/pending`` gives.

LVS compares the decaps' sizes too: a layout with MCN's fingers at 2.0 um against the
schematic's 2.5 um failed with ``XMCN is sg13_lv_nmos W=2 L=2.5 in the schematic and W=2 L=2 in
the layout``. Two more checks ran in configurations of their own, which are not committed. DRC
found nothing in a block of six copies of the cell, two wide and three rows high, with the rows
mirrored so that both the VDD rails and the VSS rails meet. DRC and LVS found nothing in five
other size sets of the generator (every device at the kit minimum, a mirror of 1.5 um x 2.0 um,
a diode of 2.0 um x 0.5 um, a diode of 0.13 um length and a mirror of 0.13 um length), each
against a netlist written for its sizes.

Pixel benches
-------------

The pixel has no layout at this commit, so its rows are judged on the schematic, and the sign-off
now takes the bias cell's extracted netlist into them. The figures below come from
``signoff run signoff/pfm.toml --only spec -j 2`` on the tree of commit b6a4c6b, against the run
of the whole sign-off on the tree of commit 9814fb4, whose mismatch figures were read as their
range only.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - 9814fb4
     - b6a4c6b
   * - ``f_20pa_standin`` (kHz)
     - tt, ss_cold, ss_hot, ff_cold, ff_hot
     - 3.9920, 4.1712, 3.7816, 4.2078, 4.2716
     - 3.9920, 4.1712, 3.7817, 4.2079, 4.2717
   * - ``f_20pa`` (kHz)
     - the same
     - 13.558, 6.0294, 42.733, 6.0818, 48.698
     - 13.558, 6.0294, 42.733, 6.0819, 48.700
   * - ``supply_50pa`` (uA)
     - the same
     - 0.3570, 0.3407, 0.3720, 0.3465, 0.4300
     - 0.3570, 0.3407, 0.3720, 0.3465, 0.4299
   * - ``dark_rate`` (Hz)
     - the same
     - 9583.2, 1854.2, 39050, 1871.3, 44554
     - 9583.2, 1854.2, 39050, 1871.3, 44556
   * - ``linear_range_standin`` (dB)
     - the same
     - 60.0, 60.0, 60.0, 54.0, 46.0
     - 60.0, 60.0, 60.0, 54.0, 46.0
   * - ``pd_leak_charge``, ``pd_leak_discharge`` (pA)
     - worst
     - 0.1833, 0.2621
     - 0.1833, 0.2621
   * - ``f_20pa_mismatch_standin`` (sigma/mean)
     - tt, ss_cold, ss_hot, ff_cold, ff_hot
     - 0.0301 to 0.0345
     - 0.0366, 0.0385, 0.0370, 0.0855, 0.0396
   * - ``f_20pa_mismatch`` (sigma/mean)
     - the same
     - 0.0329 to 0.0357
     - 0.0397, 0.0401, 0.0401, 0.0829, 0.0406

The rates without mismatch moved by at most 0.005 % and the supply current by at most 0.03 %
(0.4300 uA to 0.4299 uA at ff_hot). The mismatch rows rose at every corner, and
at ff_cold over their limit of 0.05, so ``f_20pa_mismatch/schematic`` and
``f_20pa_mismatch_standin/schematic`` fail in this run. The cause is the netlist rather than the
decaps. The extracted bias cell holds six devices where the schematic held three, and every
device ahead of the pixel in the deck shifts the pixel's random draws, so each sample is another
pixel than before. Sample 7 at ff_cold then resets PD only to 0.49 V instead of VR (0.60 V) and
runs at 6.31 kHz on the derived card (8.98 kHz on the PDK's), against 4.22 kHz for the other 39
samples. That is the reset race that the manual describes under "PFM pixel". Without sample 7,
sigma/mean at ff_cold is 0.0378 on the derived card and 0.0393 on the PDK's.

To separate the decaps from the draws, every sample and corner of ``pixel_rate`` and
``pixel_rate_standin`` (410 runs) was run again from its own deck of the b6a4c6b run with the
decaps' gates tied to their own rails, which removes their capacitance and keeps the draws. No
rate moved by more than 0.29 % (sample 7 at ff_cold), and sigma/mean moved by at most 0.0006 at
any corner. In sample 7 the decaps hold VBP within 2.7 mV during a reset, against 4.7 mV
without them, and at tt with no mismatch within 2.2 mV against 3.9 mV.

Not run
-------

The whole sign-off (lock, faults) and ``make sweep`` were not run on this commit. The benches
hold one pixel on the bias lines, so the load of the 4x4 array on VBP and VBN was not simulated.
