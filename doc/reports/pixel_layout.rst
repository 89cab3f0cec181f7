Pixel layout
============

The PFM pixel is drawn from ``cells/pfm_pixel.yaml`` in the frame of 20 x 23 routing tracks,
9.60 um x 9.66 um, with the comparator cell along its lower edge, D1 in the upper right corner
under the Metal5 shield and the inverter, the reset pair and the output pair in the upper left.
The manual's section "Pixel layout" describes the arrangement and the pins. This report gives the
figures of the extracted pixel, how D1 was re-sized for the wiring, and what the layout does not
yet do.

Unless a figure names another run, it comes from ``signoff run signoff/pfm.toml -j 6`` on the tree
of commit f1a9855, verdict ``SIGNOFF OPEN``, with every failure on ``signoff/pending``. Every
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

``signoff extract`` on the pixel gives 2.91 fF of wiring on PD: 1.70 fF to VSS, most of it to
the shield over the Metal4 and Metal2 runs of PD, 0.60 fF to VDD, 0.23 fF to the comparator's
node A, which the Metal4 run from the comparator's input crosses, and under 0.1 fF to each of REL,
RST, node B and the tail. Against the schematic's C_PD of about 16 fF this lowered f at 20 pA by
about a sixth.

D1 was therefore shrunk until the extracted pixel gave 4.0 kHz at tt.
``benches/study/d1_side.sh`` builds and extracts the pixel with another side of D1, in both the
description and the schematic, and runs the stand-in rate bench of the sign-off run on it. On the
extracted pixel of commit f1a9855 it gives:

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
     - 4.012
     - 4.150
     - 3.828
     - 4.200
     - 4.312
     - 3.0 to 5.0
   * - ``f_20pa_mismatch_standin`` (sigma/mean, 40 samples)
     - 0.0435
     - 0.0446
     - 0.0427
     - 0.0451
     - 0.0429
     - at most 0.05
   * - ``f_20pa`` on the PDK's card (kHz)
     - 13.61
     - 5.994
     - 43.05
     - 6.069
     - 49.10
     - 3.0 to 5.0, open as a ``tool:`` row
   * - ``f_20pa_mismatch`` on the PDK's card (sigma/mean)
     - 0.0471
     - 0.0465
     - 0.0460
     - 0.0469
     - 0.0454
     - at most 0.05
   * - ``supply_50pa`` (uA)
     - 0.3588
     - 0.3410
     - 0.3752
     - 0.3481
     - 0.4458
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
row is not measured. The faults ``double_pd_area`` (2.16 kHz to 2.42 kHz at the five corners,
caught by ``f_20pa_standin``), ``reset_drain_open`` (caught by LVS, the VR port lacking M1A's
drain), ``pixel_no_shield_aperture`` and ``pixel_no_fill_block`` (both caught by
``snopix check`` on ``pfm_pixel.gds``) are caught in the same run.

Weaknesses
----------

The mismatch rows hold with little margin. sigma/mean of f is 4.27 % to 4.51 % on the derived
card and 4.54 % to 4.71 % on the PDK's card, against 5 %, while the schematic gave 3.0 % to 3.6 %.
The samples hold no outlier (at tt on the derived card the 40 rates run from 3.656 kHz to
4.476 kHz). Over 200 samples at tt on the derived card (``benches/study/mismatch_samples.py
--corners tt --netlist`` with the extracted pixel and bias cell of the run), sigma/mean is 3.71 %
on the extracted pixel and 3.83 % on the schematic with the same D1, and the five blocks of 40
samples give 4.35 %, 3.60 %, 3.34 %, 3.28 % and 3.88 % on the extracted pixel. The first block
holds the seeds of the sign-off, so its 4.35 % lies at the top of the scatter of a 40-sample
estimate, and the layout itself does not widen the spread. A 40-sample row that holds 3.7 % on
average still comes within 15 % of its limit, and only a larger pair or a wider swing would add
margin; the comparator's PMOS row has no room for a larger pair in this frame.

MP3 sits in a second n-well on the upper edge with its own n-tap, so the pixel has two n-taps and
not one. The comparator's PMOS row fills the width of the frame and has no room for MP3. In the
array the mirrored rows share both wells.

VDD metal runs only along the lower edge and up the right edge to MP3's well. The two rows of the
tile meet at their upper edges, where their VDD is joined only through the shared n-well, so the
array must join the VDD rails at its edges.

D1 carries no salicide block (``brief:photodiode_salblock``). The kit's Magic rules, which the
sign-off's extraction uses, read Recog.diode under SalBlock as a Schottky diode, so a blocked D1
would not extract as a dantenna. The kit's KLayout LVS rules take a Schottky diode from
Recog.diode over ThickGateOx instead and derive a dantenna without looking at SalBlock, which was
read in the rule deck and not run.
