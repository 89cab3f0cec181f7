Comparator layout
=================

The comparator X1 of the PFM pixel is drawn from ``cells/comparator.yaml`` as a cell of
9.60 um x 4.20 um (40.32 um2), within the 9.60 um x 7.27 um that the compact study's floorplan
gives the comparator with its loads. Its layout and the manual's section "Comparator layout"
describe the arrangement. This report gives the figures of the extracted cell and the matching
check against the schematic.

Switching levels
----------------

``comparator_dc`` on the extracted comparator, from ``signoff run signoff/pfm.toml`` on the tree
of commit 9814fb4 (verdict ``SIGNOFF OPEN``, every failure on ``signoff/pending``). VTH is
0.30 V and VR is 0.60 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - V- (V)
     - V+ (V)
     - threshold_offset (V)
     - hysteresis (mV)
     - reset_margin (V)
   * - tt
     - 0.2457
     - 0.3537
     - -0.0543
     - 108.0
     - 0.246
   * - ss_cold
     - 0.2507
     - 0.3487
     - -0.0493
     - 98.0
     - 0.251
   * - ss_hot
     - 0.2393
     - 0.3607
     - -0.0608
     - 121.5
     - 0.239
   * - ff_cold
     - 0.2522
     - 0.3472
     - -0.0478
     - 95.0
     - 0.253
   * - ff_hot
     - 0.2763
     - 0.3237
     - -0.0237
     - 47.5
     - 0.276

Every own row holds: the offset lies within -0.08 V to 0 V, the hysteresis is at least 20 mV and
the reset margin at least 0.15 V. The figures equal the schematic's to 0.1 mV, which is expected
of a DC bench, because the extracted netlist differs from the schematic only in the junction
areas and the wiring capacitance. At 0.6 V the stretch row ``reset_margin_low_supply`` misses
(0.106 V at ff_cold), as on the schematic.

Matching
--------

Forty samples at tt (``signoff sim signoff/pfm.toml comparator_dc --corner tt --samples 40``,
seeds 1 to 40) give a sigma of V- of 8.93 mV on the extracted comparator and 15.3 mV with
``--schematic``, 42 % apart. The difference does not come from the layout. Forty samples leave a
sigma uncertain by about 11 %, and the two netlists list their devices in different orders, so
the same seed gives each device another draw. The extracted netlist also holds each load of
three fingers as three devices, where the schematic holds one device with ``ng=3``.

``benches/study/finger_mismatch.py`` runs the same deck on the same seeds as signoff (its first
samples agree with signoff's to the printed digit) and separates the causes over 1000 samples:

.. list-table::
   :header-rows: 1

   * - Netlist
     - sigma of V- (mV)
     - sigma of V+ (mV)
   * - schematic, MXA and MXB as one device with ng=3
     - 12.11
     - 12.21
   * - schematic, MXA and MXB as three devices of one finger
     - 12.49
     - 12.15
   * - extracted layout
     - 11.42
     - 11.66

Over 1000 samples the extracted comparator is 5.7 % below the schematic, against an uncertainty
of about 2.2 % for each figure. The PDK's mismatch scales the threshold and mobility terms with
the total gate area, so splitting the loads into fingers does not change the spread. The
remaining few percent between the split schematic and the extracted netlist were not traced
further. The rate's mismatch rows are judged on the extracted pixel (report "Pixel layout").

Limitations
-----------

The matched rows carry poly dummy lines rather than dummy gates, because the load rows take
9.22 um of the 9.60 um width with them, and a dummy gate of 1.75 um at each end would need
13.08 um. The end fingers therefore see a shorter diffusion beyond their outer contact than the
inner fingers. The simulation models no such layout effect, so the figures above do not show it.
No mirrored placement of the comparator is checked here. The pixel's 2x2 tile, which mirrors
alternate rows about the shared n-well band, will check it.
