pfm_pixel
=========

The cell is the pulse-frequency-modulation pixel. The photocurrent discharges D1 from VR until PD falls to V-, where the comparator X1 flips, REL falls, X3 raises RST and the NMOS pair M1A and M1B resets PD to VR. X1 releases at V+, and the starved pull-up MS sets the width of the reset. While RST is high, M2 pulls COL low through the row select M3. The rate is about 4 kHz at 20 pA and scales with the photocurrent.

Ports
-----

==== ========= =======================================================
Port Direction Meaning
==== ========= =======================================================
PD   inout     cathode of D1, the integrating node
VR   input     reset level, 0.6 V at 1.2 V
VTH  input     comparator threshold, 0.3 V at 1.2 V
VBP  input     bias from pfm_bias
ROW  input     row select, active high
COL  output    open drain, pulled up in the column, low during a reset
VDD  supply    1.2 V
VSS  supply    ground, substrate and shield
==== ========= =======================================================

Devices
-------

Widths are given for one finger, in um.

=============================== ==== ==== =======
Device                          W    L    Fingers
=============================== ==== ==== =======
reset pair M1A and M1B, each    0.15 0.13 1
X3 PMOS MP3                     0.15 0.13 1
X3 NMOS stack MN3 and MN4, each 0.3  0.13 1
X3 feedback NMOS MN5            0.15 0.13 1
column pull-down M2             0.3  0.13 1
row select M3                   0.3  0.13 1
=============================== ==== ==== =======

Sizes
-----

Sizes are given in um.

======== === ===
Shape    W   L
======== === ===
diode    3.6 3.6
aperture 1.5 1.5
======== === ===

The cell is 9.6 um x 9.66 um (92.74 um2). Its 2x2 tile ``pfm_pixel_2x2`` abuts four cells with the upper row mirrored.

Measured
--------

Figures on the extracted layout, from ``signoff run signoff/pfm.toml`` (signoff 1.6c), verdict OPEN, at commit 74f3486 on 2026-12-23.

=============================== ==== ========= ======== ========= ======== ========= ==========================
Row                             Unit tt        ss_cold  ss_hot    ff_cold  ff_hot    Limit
=============================== ==== ========= ======== ========= ======== ========= ==========================
pd_leak_charge                  pA   0.07704   0.03727  0.03561   0.08124  0.1616    <= 0.3
pd_leak_discharge               pA   0.02269   0.004774 0.02995   0.06035  0.1846    <= 0.5
pd_leak_spread                  pA   0.09973   0.04204  0.06556   0.1416   0.3463    <= 0.1 (stretch)
linear_range                    dB   no value  no value no value  no value no value  >= 40
f_20pa                          kHz  13.7      6.026    43.23     6.12     49.58     >= 3 and <= 5
f_20pa_mismatch                      0.03478   0.03427  0.0352    0.03358  0.03357   <= 0.05
supply_50pa                     uA   0.3612    0.3442   0.3819    0.3493   0.4413    <= 1
pixel_area                      um2  92.736    same     same      same     same      <= 100
linear_range_50db               dB   no value  no value no value  no value no value  >= 50 (stretch)
linear_range_low_supply         dB   no value  no value no value  no value no value  >= 40 (stretch) at vdd 0.6
dark_rate                       Hz   9685      1854     3.952e+04 1882     4.537e+04 none (stretch)
f_20pa_standin                  kHz  4.042     4.174    3.852     4.237    4.361     >= 3 and <= 5
f_20pa_mismatch_standin              0.03229   0.03287  0.03299   0.0323   0.0322    <= 0.05
linear_range_standin            dB   60        60       60        60       53.98     >= 40
linear_range_50db_standin       dB   60        60       60        60       53.98     >= 50 (stretch)
linear_range_low_supply_standin dB   no value  no value no value  no value no value  >= 40 (stretch) at vdd 0.6
dark_rate_standin               Hz   0         0        0         0        0         none (stretch)
pixel_sweep.range_db            dB   no figure 20       no figure 20       no figure none
=============================== ==== ========= ======== ========= ======== ========= ==========================

Limitations
-----------

Rows without the suffix ``_standin`` are simulated on the PDK's dantenna card, which ngspice 45 evaluates with an area-independent dark current of tens to hundreds of pA, so ``f_20pa`` and ``linear_range`` miss there and stay open as ``tool:`` rows. The ``_standin`` rows run the same benches on the card without its breakdown branch. Rows of the comparator alone are in its own datasheet.

D1 is silicided over its whole area, as the PDK's dantenna PCell draws it, because a salicide block would not be read as a dantenna. The PDK's Magic CIF input rules, which the sign-off's extraction uses, derive the layer ``schottkyarea`` from Recog.diode and SalBlock, and the PDK's KLayout LVS deck takes SalBlock out of the diode marker (``antenna_d_mk = recog_diode.not(antenna_d_exc)``, where ``antenna_d_exc`` holds ``salblock_drw``). In either reading only the silicided strip along D1's contacts, about 12 % of its area, would remain a dantenna. The silicide keeps part of the light from the junction. The benches drive PD with a current source, so no figure here includes that loss.

.. generated by python -m snopix.datasheet from the description and the run's values; edit the generator, not this file
