Pixel layout
============

The PFM pixel is drawn from ``cells/pfm_pixel.yaml`` in the frame of 20 x 23 routing tracks,
9.60 um x 9.66 um, with the comparator cell along its lower edge, D1 in the upper right corner
under the Metal5 shield and X3, the reset pair and the output pair in the upper left. The
manual's section "Pixel layout" describes the arrangement and the pins. This report gives the
figures of the extracted pixel, how D1 was re-sized for the wiring, why X3 became a half Schmitt
trigger, and what the layout does not yet do.

Unless a figure names another run, it comes from ``signoff run signoff/pfm.toml -j 5`` on the tree
of commit 74f3486, verdict ``SIGNOFF OPEN``, with every failure on ``signoff/pending``. Every
pixel row in that run is judged on the extracted pixel (parasitics ``"c"``) with the extracted
bias cell.

Sign-off of the cell
--------------------

``pfm_pixel`` and ``pfm_pixel_2x2`` pass DRC on the full deck, LVS against
``xschem/pfm_pixel.sch``, extraction, the LEF check and the rebuilt views. ``snopix check`` finds
nothing on either. ``pixel_area`` is 92.736 um2 against at most 100 um2, and the pixel is drawn
within the 95 um2 it was planned to. ``tests/test_pixel_layout.py`` compares that area with the
hand product 9.60 um x 9.66 um = 92.736 um2. The doubled D1 of the fault ``double_pd_area`` is
built by ``make sweep`` as the case ``pfm_pixel_double_pd`` from the fault's own patch, and passes
DRC and LVS with its tile.

Wiring on PD
------------

``signoff extract`` on the pixel (commit 74f3486) gives 2.91 fF of wiring on PD: 1.70 fF to VSS, most of it to
the shield over the Metal4 and Metal2 runs of PD, 0.60 fF to VDD, 0.23 fF to the comparator's
node A, which the Metal4 run from the comparator's input crosses, and under 0.1 fF to each of REL,
RST, node B and the tail. Against the schematic's C_PD of about 16 fF this lowered f at 20 pA by
about a sixth.

D1 was therefore shrunk until the extracted pixel gave 4.0 kHz at tt.
``benches/study/d1_side.sh`` builds and extracts the pixel with another side of D1, in both the
description and the schematic, and runs the stand-in rate bench of the sign-off run on it. On the
extracted pixel of commit f1a9855, which still had a plain inverter for X3, it gives:

.. list-table::
   :header-rows: 1

   * - Side of D1 (um)
     - f at 20 pA, tt (kHz)
     - f at 20 pA, ss_hot (kHz)
   * - 4.08
     - 3.298
     - 3.143
   * - 3.60
     - 4.012
     - 3.828
   * - 5.09 (the doubled D1)
     - 2.264
     - 2.155

A D1 of 3.50 um gave 4.186 kHz at tt. The side is a multiple of 10 nm, so that the aperture
centres on D1 on the 5 nm grid. The doubled D1 lowers f by 43.6 % at tt, so D1 carries about 77 %
of C_PD, above the 65 % that the plan asks for. As a hand check, 20 pA over 4.012 kHz and the swing
from a settled reset level of about 0.593 V to V- of 0.246 V give 14.4 fF for C_PD, of which
77 % is 11.1 fF for D1, while the photodiode cell's 7.30 fF to 7.76 fF at 0.7 V for a 2.90 um
diode scale by area to 11.2 fF to 12.0 fF for 3.60 um.

Rows on the extracted pixel
---------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Limit
   * - ``f_20pa_standin`` (kHz)
     - 4.042
     - 4.174
     - 3.852
     - 4.237
     - 4.361
     - 3.0 to 5.0
   * - ``f_20pa_mismatch_standin`` (sigma/mean, 40 samples)
     - 0.0323
     - 0.0329
     - 0.0330
     - 0.0323
     - 0.0322
     - at most 0.05
   * - ``f_20pa`` on the PDK's card (kHz)
     - 13.70
     - 6.026
     - 43.23
     - 6.120
     - 49.58
     - 3.0 to 5.0, open as a ``tool:`` row
   * - ``f_20pa_mismatch`` on the PDK's card (sigma/mean)
     - 0.0348
     - 0.0343
     - 0.0352
     - 0.0336
     - 0.0336
     - at most 0.05
   * - ``supply_50pa`` (uA)
     - 0.3612
     - 0.3442
     - 0.3819
     - 0.3493
     - 0.4413
     - at most 1.0
   * - ``linear_range_standin`` (dB)
     - 60.0
     - 60.0
     - 60.0
     - 60.0
     - 54.0
     - at least 40
   * - ``linear_range`` on the PDK's card (dB)
     - no figure
     - 20.0
     - no figure
     - 20.0
     - no figure
     - at least 40, open as a ``tool:`` row
   * - ``pd_leak_charge`` (pA)
     - 0.077
     - 0.037
     - 0.036
     - 0.081
     - 0.162
     - at most 0.3
   * - ``pd_leak_discharge`` (pA)
     - 0.023
     - 0.005
     - 0.030
     - 0.060
     - 0.185
     - at most 0.5
   * - ``pd_leak_spread`` (pA), stretch
     - 0.100
     - 0.042
     - 0.066
     - 0.142
     - 0.346
     - at most 0.1, missed at ff_cold and ff_hot
   * - ``dark_rate_standin`` (Hz), stretch
     - 0
     - 0
     - 0
     - 0
     - 0
     - no limit

``linear_range_low_supply_standin`` gives no figure at ss_cold, as on the schematic, so that stretch
row is not measured. The faults ``double_pd_area`` (2.16 kHz to 2.44 kHz at the five corners,
caught by ``f_20pa_standin``), ``reset_drain_open`` (caught by LVS, the VR port lacking M1A's
drain), ``pixel_no_shield_aperture`` and ``pixel_no_fill_block`` (both caught by
``snopix check`` on ``pfm_pixel.gds``) are caught in the same run.

X3 and the reset race
---------------------

With X3 as a plain inverter (MP3 0.15 um, MN3 0.90 um), 200 mismatch samples at each corner on
the extracted pixel of commit f1a9855 (``benches/study/mismatch_samples.py --netlist`` with the
run's extracted pixel and bias cell) held every rate within 3.0 kHz to 5.0 kHz except sample 57
at ff_cold, which ran at 6.16 kHz. Its waveforms show REL falling to only 0.50 V before the latch
released, because M1 had already lifted PD past V+, so RST reached 0.91 V and M1 could charge PD
only to 0.49 V. The second block of 40 samples at ff_cold gave 8.26 % for sigma/mean, so the row
passed only through the sign-off's choice of seeds. A narrower MN3 (0.30 um) brought that sample
to 4.50 kHz but brought back the race of the schematic's sample 51 at ff_hot (6.29 kHz with MN3 0.45 um and
10.6 kHz with MN3 0.30 um), which the wide MN3 had been chosen to stop.

X3 is therefore a half Schmitt trigger, MP3 with the stack MN3 and MN4 and the feedback MN5 from
RST to the stack's midpoint. Once RST begins to rise it goes to VDD, whatever REL does next, and
it falls only after MS has pulled REL well up. With X3 patched into the same netlists, so that
every other device keeps its draws, sample 57 at ff_cold resets PD to 0.600 V and runs at
4.29 kHz, and sample 51 at ff_hot on the schematic at 4.54 kHz. On the extracted
pixel of commit 74f3486, 200 samples at each corner give sigma/mean of 3.37 % (tt), 3.43 %
(ss_cold), 3.40 % (ss_hot), 3.43 % (ff_cold) and 3.53 % (ff_hot), with every rate within 3.53 kHz
to 4.82 kHz. One sample of the 1000 (183 at ss_cold) stopped with ``Timestep too small`` on D1,
the simulator failure that the design review lists as case P2 of the pixel schematic.

Crossings
---------

``benches/study/crossings.py --benches pixel_rate pixel_sweep --netlist`` with the extracted pixel
of commit 74f3486 and the run's extracted bias cell, on the derived card, gives f at 20 pA of
4.187 kHz and 3.911 kHz at sf (-20 C and 85 C), 4.216 kHz and 4.149 kHz at fs, and 4.370 kHz,
4.152 kHz and 4.749 kHz at 1.08 V against 3.763 kHz, 3.596 kHz and 4.034 kHz at 1.32 V (tt at
27 C, ss and ff at 85 C). The linear range is 60.0 dB at tt and ss at both supplies, and 46.0 dB
and 54.0 dB at ff and 85 C at 1.08 V and 1.32 V. The comparator's own crossings were not rerun.

Weaknesses
----------

The mismatch rows now hold 3.2 % to 3.5 % against 5 %. A sigma taken from 40 samples scatters
by about 11 %, and the five blocks of 40 samples at tt on the derived card give 3.23 %, 3.31 %,
3.65 %, 2.55 % and 3.92 %, so the worst block still keeps a fifth of the limit in hand. Only a
larger pair or a wider swing would add more margin, and the comparator's PMOS row has no room
for a larger pair in this frame.

MP3 sits in a second n-well on the upper edge with its own n-tap, so the pixel has two n-taps and
not one. The comparator's PMOS row fills the width of the frame and has no room for MP3. In the
array the mirrored rows share both wells.

VDD metal runs only along the lower edge and up the right edge to MP3's well. The two rows of the
tile meet at their upper edges, where their VDD is joined only through the shared n-well, so the
array must join the VDD rails at its edges. A Metal4 rail along the upper edge, side to side, was
drawn at commit 1b36beb and passed DRC, LVS and extraction with the tile, but the sign-off run on
it stopped the stand-in sweep at ss_cold with ``Timestep too small`` on D1 at 164 ms, which fails
``linear_range_standin``, so the rail was taken out again. The failure is the simulator's
(design review case P2 of the pixel schematic) and not the rail's, but with it a change of the
wiring alone can fail a row.

D1 carries no salicide block, as the PDK's dantenna PCell draws it, and the pixel's datasheet
states the silicided diode under Limitations. The kit's Magic CIF input rules, which the
sign-off's extraction uses, derive ``schottkyarea`` from Recog.diode and SalBlock. The kit's
KLayout LVS deck takes SalBlock out of the diode marker before it derives a dantenna
(``antenna_d_mk = recog_diode.not(antenna_d_exc)``, where ``antenna_d_exc`` holds
``salblock_drw``). The photodiode cell of commit 594e891 with SalBlock added over D1 from Sal.e
right of its contact column, run through ``signoff run --only lvs``, extracts a dantenna of
0.43 um x 2.9 um, the contact strip alone, with its anode on a substrate net of its own, and
fails LVS. The KLayout deck was read and not run.
