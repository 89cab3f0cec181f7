PFM pixel on the schematic
==========================

The pixel of the plan's compact front end is drawn in xschem as ``comparator``, ``pfm_pixel``
and ``pfm_bias`` (the manual, section PFM pixel, lists its devices). Its rows are held to these
schematics until the layouts exist. The sizes are those of the compact front-end study with two
changes: the diode and cross-coupled loads take L 1.75 um, which the floorplan allows and which
lowers the spread of f, and the inverter that drives RST switches well below VDD/2, which stops
incomplete resets that 4 of 200 mismatch samples showed at ff and 85 C.

Unless a table says otherwise, the figures come from ``signoff run signoff/pfm.toml`` at commit
26e1301 on 2026-12-23 (signoff 1.6c, verdict OPEN), on the schematics, with the stand-in rows on
the derived photodiode card and all other rows on the PDK's cards.

Rates and supply
----------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ``f_20pa_standin`` (kHz)
     - 3.0 to 5.0
     - 3.992
     - 4.171
     - 3.782
     - 4.208
     - 4.272
   * - ``f_20pa_mismatch_standin`` (sigma/mean, 40 samples)
     - at most 0.05
     - 0.0301
     - 0.0345
     - 0.0303
     - 0.0323
     - 0.0335
   * - ``f_20pa`` on the PDK's card (kHz)
     - 3.0 to 5.0
     - 13.56
     - 6.029
     - 42.73
     - 6.082
     - 48.70
   * - ``f_20pa_mismatch`` on the PDK's card (sigma/mean)
     - at most 0.05
     - 0.0329
     - 0.0357
     - 0.0332
     - 0.0336
     - 0.0352
   * - ``supply_50pa`` (uA)
     - at most 1.0
     - 0.357
     - 0.341
     - 0.372
     - 0.347
     - 0.430

``f_20pa`` misses at every corner because the PDK's photodiode card, as ngspice 45 evaluates it,
adds 56.0 pA at 27 C, 10.6 pA at -20 C and 239.1 pA at 85 C to the 20 pA (the photodiode
datasheet gives these figures), and the row stays in ``signoff/pending`` as a ``tool:`` row. The
supply counts the pixel's VDD, VR and the whole bias cell, whose two branches draw 202 nA to
204 nA. The pixel's own VDD current runs from 138 nA (ss_cold) to 226 nA (ff_hot), the second
raised by the reset rate that the card's dark current adds at 85 C.

Comparator and PD leakage
-------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ``reset_margin`` (V)
     - at least 0.15
     - 0.246
     - 0.251
     - 0.239
     - 0.253
     - 0.276
   * - ``threshold_offset`` (V)
     - -0.08 to 0
     - -0.054
     - -0.049
     - -0.061
     - -0.048
     - -0.024
   * - ``hysteresis`` (mV)
     - at least 20
     - 108.0
     - 98.0
     - 121.5
     - 95.0
     - 47.5
   * - ``reset_margin_low_supply`` (V), stretch
     - at least 0.15
     - 0.107
     - 0.162
     - 0.109
     - 0.106
     - 0.129
   * - ``threshold_offset_low_supply`` (V), stretch
     - -0.08 to 0
     - -0.048
     - -0.034
     - -0.048
     - -0.046
     - -0.022
   * - ``hysteresis_low_supply`` (mV), stretch
     - at least 20
     - 91.5
     - 21.8
     - 89.5
     - 89.8
     - 42.5
   * - ``pd_leak_charge`` (pA)
     - at most 0.3
     - 0.088
     - 0.040
     - 0.039
     - 0.102
     - 0.183
   * - ``pd_leak_discharge`` (pA)
     - at most 0.5
     - 0.033
     - 0.006
     - 0.035
     - 0.089
     - 0.262
   * - ``pd_leak_spread`` (pA), stretch
     - goal 0.1
     - 0.121
     - 0.046
     - 0.074
     - 0.191
     - 0.445

At 0.6 V the margin between V+ and VR misses the stretch goal of 0.15 V at four corners, but stays
above 0.1 V, so the loop does not latch in reset there. The hysteresis at ss_cold and 0.6 V is
21.8 mV, close to its 20 mV. The spread of the PD current misses its goal at tt and at both ff
corners, as the plan expects from the pair's gate current.

Linear range and dark rate
--------------------------

These figures come from ``signoff run signoff/pfm.toml`` at commit 480185a on 2026-12-23
(signoff 1.6c, verdict OPEN), on the schematics.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ``linear_range_standin`` (dB)
     - at least 40
     - 60.0
     - 60.0
     - 60.0
     - 54.0
     - 46.0
   * - ``linear_range_low_supply_standin`` (dB), 0.6 V, stretch
     - at least 40
     - 60.0
     - no figure
     - 60.0
     - 54.0
     - 26.0
   * - ``linear_range`` on the PDK's card (dB)
     - at least 40
     - no figure
     - 20.0
     - no figure
     - 20.0
     - no figure
   * - ``dark_rate_standin`` (Hz), stretch
     - none
     - 0
     - 0
     - 0
     - 0
     - 0
   * - PD holds at (V), derived card
     -
     - 0.452
     - 0.467
     - 0.382
     - 0.415
     - 0.379
   * - ``dark_rate`` on the PDK's card (Hz), stretch
     - none
     - 9583
     - 1854
     - 39050
     - 1871
     - 44554

On the derived card the window runs from 0.1 pA to 100 pA at tt, ss_cold and ss_hot, from
0.2 pA at ff_cold and from 0.5 pA at ff and 85 C, where the pixel's own current charges PD near
V- and the two lowest points give no pulse. At tt the 0.2 pA point lies 9.8 % from the fit of the
full window, so 60 dB there holds by a small margin. In the dark no corner pulses, and PD holds
0.10 V to 0.22 V above V- where the net current at PD is zero, which the dark bench finds within
0.4 mV of the zero of the ``pd_leak`` sweep. On the PDK's card the dark-equivalent current lies
above every point but the top ones, so no window reaches 40 dB (the records in ``doc/attempts/``).

At 0.6 V and ss_cold the pixel stops after two resets with RST held between 0.31 V and 0.46 V, so
the stretch row has no figure there, and at ff and 85 C the range is 26 dB. Both miss the stretch
row, which the plan expects of the 0.6 V supply.

Mismatch over more samples
--------------------------

A sigma taken from 40 samples scatters widely, so ``benches/study/mismatch_samples.py`` ran 200
samples at each corner on the derived card with the same deck and the schematic's netlist
(``--samples 200``). Its seeds 1 to 40 are those of the sign-off run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples with a figure
     - Mean (kHz)
     - sigma/mean over 200
     - sigma/mean of each 40
     - Range (kHz)
   * - tt
     - 200
     - 3.999
     - 3.84 %
     - 3.01 % to 4.39 %
     - 3.585 to 4.473
   * - ss_cold
     - 199
     - 4.185
     - 4.04 %
     - 3.45 % to 4.58 %
     - 3.732 to 4.681
   * - ss_hot
     - 200
     - 3.787
     - 3.89 %
     - 3.03 % to 4.51 %
     - 3.385 to 4.246
   * - ff_cold
     - 200
     - 4.221
     - 3.91 %
     - 3.23 % to 4.34 %
     - 3.794 to 4.697
   * - ff_hot
     - 200
     - 4.279
     - 3.98 %
     - 3.35 % to 4.47 %
     - 3.830 to 4.787

Over 200 samples sigma/mean is 3.8 % to 4.0 % at every corner, so the 5 % row holds with about one
point to spare, and the sign-off's 40 samples happen to lie at the low end of the spread. No
sample left the 3.0 kHz to 5.0 kHz window. Sample 150 at ss_cold gave no figure, because ngspice
stopped with ``Timestep too small`` on D1 near the first reset (manual, section PFM pixel).

With the study's inverter (MP3 0.30 um, MN3 0.15 um, ``--study-inverter --corners ff_hot``)
sigma/mean at ff and 85 C was 17.5 % over 200 samples and 34.7 % over samples 41 to 80, and
samples 48, 51, 109 and 132 ran at 7.75 kHz, 13.98 kHz, 5.12 kHz and 6.67 kHz. In sample 51 REL
fell only to about 0.53 V while the latch was still regenerating, RST rose part of the way, M1
lifted PD past V+ before REL was low, and the reset stopped at 0.39 V, so the swing shrank to
0.1 V. The DC thresholds of that sample were normal (V- 0.290 V, V+ 0.321 V). An inverter that
switches well below VDD/2 makes RST wait until MO has pulled REL low, and the same four samples
then ran at 4.0 kHz to 4.5 kHz. ``tests/test_reset_race.py`` keeps sample 51 as a case on both
inverters. Note that the sample numbers belong to the instance order of the xschem netlist, which
assigns the random draws.

The mismatch figures of the study script ``benches/study/load_length.py``, whose netlist lists
the devices in another order, are 4.2 % to 4.4 % at tt on the same circuit, where the sign-off's
order gives 3.0 %. The difference is the draw of the 40 samples, not the circuit.

Second sources
--------------

``tests/test_rate_equation.py`` compares the stand-in rate at 20 pA and tt with Eq. (1) of the
paper (Low-voltage operation of a CMOS image sensor based on pulse frequency modulation,
Section 2), f = Iph / (C_PD (Vr - Vth)). C_PD comes from an AC run of the same netlist with PD
held at mid-swing (14.50 fF at 0.423 V), V- (0.246 V) and the reset level (0.600 V) from
``comparator_dc``. The prediction is 3.893 kHz against 3.996 kHz simulated, 2.7 % apart, and the
test allows 10 %. The same run gives D1 13.77 fF of the 14.50 fF, 95 % of C_PD against the 65 %
that the doubled-photodiode fault needs. Halving the step ceiling of ``pixel_rate`` moved f by
0.001 %, and a tenth of it by 0.003 %.

``tests/test_comparator_dc.py`` runs ``comparator_dc`` on a behavioural latch with set thresholds
and checks that levels just past each own row's limit come out past it.

Run time
--------

On this machine with eight cores the full ``signoff run signoff/pfm.toml`` took 82 s of wall time
and 9.0 min of CPU time, of which the 400 mismatch samples take the most. A pixel transient takes
1.0 s to 2.8 s of CPU time on either card, because the run stops at the fifth reset.
