Timestep failures on D1
=======================

Now and then a transient bench of the pixel stops with ``Timestep too small``, and ngspice names
D1's area diode (``darea-instance d.xdut.x5.d1`` on the extracted pixel, ``d.xdut.xd1.d1`` on
the schematic). A stopped run gives no figure, so one stop voids a row: a mismatch row loses its
sample, and a sweep loses its corner. This report reproduces the recorded stops, tries simulator
settings on them and on further runs, and lists what remains open. No setting was found that
removes the stops. Every option that cleared the recorded ones and was run further stopped other
runs instead, and a step limit over the whole ``pixel_rate`` run, which stopped none, cannot be
given to the sweep. ``[spice] options`` in ``signoff/pfm.toml`` is therefore unchanged.

Every run uses the sign-off's options ``gmin=1e-15 abstol=1e-15 method=gear reltol=1e-4
chgtol=1e-17 trtol=1``, with the setting under test appended, ngspice 45 on one thread, and the
derived photodiode card. The extracted netlists are those of ``signoff extract signoff/pfm.toml
pfm_pixel pfm_bias``, joined bias cell first as the sign-off run joins them. The extracted pixel
and bias cell of commit 594e891 are the same, line for line, as those of commit 74f3486.

Where the runs stop
-------------------

.. list-table::
   :header-rows: 1

   * - Case
     - Run
     - Stop
   * - Extracted pixel, sample 183 at ss_cold
     - ``benches/study/mismatch_samples.py --netlist cells.spice --corners ss_cold --seeds 183``
       with the netlist of commit 594e891 (and 74f3486)
     - 240.973 us, step 1.25e-18 s, at the end of the first reset
   * - Upper VDD rail, nominal stand-in sweep at ss_cold
     - ``signoff sim signoff/pfm.toml pixel_sweep_standin --corner ss_cold`` on commit 1b36beb
     - 164.276 ms, step 1.25e-17 s, at the 0.1 pA point before its third reset
   * - Schematic, sample 150 at ss_cold (reset counter)
     - ``mismatch_samples.py --corners ss_cold --seeds 150`` on the schematic of commit 594e891
     - no stop, 4.961 kHz
   * - Schematic, sample 85 at ss_cold (fixed window)
     - the same with ``--seeds 85``, with the counter, since the fixed-window deck no longer exists
     - no stop, 5.395 kHz

Both stops on the extracted pixel come where a slow phase ends in a fast event, after the step
has grown. In sample 183 RST has been high for 165 ns, PD has settled at 0.6003 V, and REL has
risen past 0.72 V, so the half Schmitt trigger is about to pull RST down. The last accepted step
was 11.6 ns. In the sweep PD has fallen to 0.251 V, the comparator's node A is rising and REL
has begun to fall (1.1985 V), while the step has grown to 2.5 us. From that point every try fails
and the step is cut eightfold each time until it falls below 1e-17 s in ``pixel_rate`` and 1e-16 s
in the sweep, where ngspice gives up.

On today's schematic none of the 1000 samples (seeds 1 to 200 at each corner) stops. The
schematic has changed since those stops were recorded (X3 with MN4 and MN5, a smaller D1), which
changes both the circuit and the random draws. Note that the schematic carries none of the 2.9 fF
of PD's wiring, so its mean rates are 4.82 kHz to 5.48 kHz at the five corners and most of its
samples lie above 5.0 kHz, while those of the extracted pixel lie within 3.53 kHz to 4.82 kHz.

On the extracted pixel of commit 594e891, seeds 1 to 200 at every corner and seeds 201 to 1000
at ss_cold give one stop in 1800 runs, sample 183 at ss_cold, as at commit 74f3486.

ngspice's diode counts as converged when the change of its current over the last Newton step,
including the capacitive current, stays within reltol of that current plus abstol (read in the
simulator's source, not measured). The capacitive conductance grows as the step is cut, so at a
point where D1's own current is tiny each cut makes the test harder to pass. This is why D1 is
named even where the fast event is in the comparator or in X3.

Settings on the recorded stops
------------------------------

Each setting was appended to the options of the stopped run. The rate of sample 183 and the sweep
at ss_cold on the rail of commit 1b36beb are given where the run went through.

.. list-table::
   :header-rows: 1

   * - Setting
     - Sample 183 at ss_cold (kHz)
     - Sweep at ss_cold, commit 1b36beb
   * - none
     - stops at 240.973 us
     - stops at 164.276 ms
   * - ``rshunt=1e15``
     - 4.2779
     - 60 dB, 18.62 Hz at 0.1 pA
   * - ``rshunt=1e16``
     - 4.2778
     - stops at 272.375 ms
   * - ``rshunt=1e17``
     - 4.2777
     - 60 dB, 18.45 Hz at 0.1 pA
   * - ``rshunt=1e18``
     - 4.2777
     - 60 dB, 18.45 Hz at 0.1 pA
   * - ``vntol=1e-7``
     - 4.2777
     - 60 dB, 18.45 Hz at 0.1 pA
   * - ``vntol=1e-5``
     - 4.2777
     - 60 dB, 18.45 Hz at 0.1 pA
   * - ``klu``
     - 4.2777
     - 60 dB, 18.45 Hz at 0.1 pA
   * - ``itl4=100``
     - stops at 240.973 us
     - stops at 164.276 ms
   * - ``trtol=7``
     - stops at 240.973 us
     - stops at 164.276 ms
   * - ``reltol=1e-3``, ``abstol=1e-14``, ``gmin=1e-14``, ``chgtol=1e-16``, ``chgtol=1e-15``,
       ``itl4=20``, ``itl4=50``, ``method=trap``, ``sparse``
     - stops at 240.973 us
     - not run
   * - ``maxord=1``
     - ngspice crashes (exit 139)
     - not run

``rshunt`` puts a resistor from every node, internal nodes included, to ground. ``klu`` selects
the KLU matrix solver in place of Sparse 1.3, which these runs use by default because the kit's
``.spiceinit`` leaves ``option klu`` out with the remark that KLU does not yet work for every
simulation. With every setting that went through, sample 183 lies within 4.2776 kHz to 4.2779
kHz. The sweep figures at the other points agree within 0.02 % among those settings, except
``rshunt=1e15``, which raises the rate by 0.92 % at 0.1 pA, 0.43 % at 0.2 pA and 0.17 % at 0.5 pA,
as an added discharge of PD of about 0.9 fA would.

Settings on further runs
------------------------

A setting that clears the recorded stops must also not stop runs that passed before. The
settings that cleared both were run on these sets, as far as the table below shows:

- the extracted pixel of commit 594e891, seeds 1 to 200 at each corner (``mismatch_samples.py
  --netlist cells.spice --options SETTING``), and for ``rshunt=1e18`` seeds 201 to 1000 at ss_cold
  as well,
- the schematic of commit 594e891, seeds 1 to 200 at each corner (``mismatch_samples.py --options
  SETTING``),
- the nominal stand-in sweep at every corner and both supplies on the rail of commit 1b36beb
  (``signoff sim signoff/pfm.toml pixel_sweep_standin``, ten runs),
- the sign-off run of the tree (next section), which holds 400 mismatch runs of ``pixel_rate`` (40
  samples at each corner on both cards) and 20 sweeps.

The populations were run through the study's own ``sample`` function by a driver in the run
folder, before ``--seeds`` and ``--options`` were added at commit 7ca2d57. With those options the
script gives the same rate of sample 183 to the last digit for each setting.

.. list-table::
   :header-rows: 1

   * - Setting
     - Extracted pixel, 1000 samples
     - Schematic, 1000 samples
     - Sweeps on the rail, 10 runs
     - Sign-off run
   * - none
     - 1 stop (183 at ss_cold), and none of 800 more at ss_cold
     - none
     - 1 stop (ss_cold, 164.276 ms)
     - none
   * - ``rshunt=1e15``
     - not run
     - not run
     - 2 stops (ss_hot at 52.157 ms, ff_cold at 127.561 ms)
     - not run
   * - ``rshunt=1e17``
     - none
     - 2 stops (105 and 176 at ss_cold, at 807.056 us and 389.522 us)
     - none
     - none
   * - ``rshunt=1e18``
     - none, and none of 800 more at ss_cold
     - not run
     - 1 stop (ss_hot at 0.6 V, 105.955 ms)
     - none
   * - ``vntol=1e-7``
     - none
     - 1 stop (10 at ss_cold, 190.735 us, as REL begins to fall before the first reset)
     - none
     - none
   * - ``klu``
     - none
     - 1 stop (40 at ss_cold, 567.011 us)
     - none
     - none

Every stop names D1. Each setting clears the stops found with the sign-off's options and stops
other runs that passed with them. Over these sets the sign-off's options stop 1 of 2800 rate runs
and 1 of 10 sweeps, and the settings 0 to 2 of 1800 to 2000 rate runs and 0 to 2 of 10 sweeps, so
none of them shows a lower rate of stops. The rates of the samples that passed both ways move by at most 0.0004 %
with ``klu`` and ``rshunt``, and by at most 0.0042 % with ``vntol=1e-7``. A stand-in sweep with 40
mismatch samples at ss_cold (``signoff sim signoff/pfm.toml pixel_sweep_standin --corner ss_cold
--samples 40``) stopped in none of its runs, on commit 1b36beb and on commit b9a9198 alike, with
the sign-off's options.

Figures of the sign-off run
---------------------------

The sign-off run ``signoff run signoff/pfm.toml -j 4`` was made on commit b9a9198 with each
setting appended to ``[spice] options``, and compared with the run of commit 619c1a6 with the
sign-off's options, whose benches, options and netlists are the same, by
``benches/study/compare_runs.py``. The script compares 1456 figures: those of ``report.json``,
every row and corner of ``spec/values.csv`` and every number that a bench printed. Every run
ended ``SIGNOFF OPEN`` with the same open items as the base run. The table gives each figure that
moved by more than 0.1 %.

.. list-table::
   :header-rows: 1

   * - Setting
     - Figures that moved by more than 0.1 %
   * - ``rshunt=1e17``
     - ``photodiode_leak_standin`` +0.33 % at tt, ss_cold and ff_cold (1.800 fA to 1.806 fA at
       ss_cold), the bench's currents at 0.3 V and 1.0 V by +0.13 % to +0.33 %
   * - ``rshunt=1e18``
     - ``pd_leak``'s current at mid-swing at tt, -0.123 % (-10 aA), which moves
       ``pd_leak_spread`` by 0.005 %
   * - ``vntol=1e-7``
     - none beyond the hold drift below
   * - ``klu``
     - ``pd_leak_discharge`` at ss_cold -0.29 % (4.774 fA to 4.760 fA), ``pd_leak``'s current at
       mid-swing at tt and ss_hot, -0.123 % and +0.122 % (10 aA)

``rshunt`` adds exactly V/rshunt at each node, 6 aA at 0.6 V for 1e17. With ``rshunt=1e15``
(``signoff sim signoff/pfm.toml photodiode_leak_standin pd_leak`` on commit b9a9198)
``photodiode_leak_standin`` rises from 1.800 fA to 2.400 fA at ss_cold (+33 %) and from 6.525 fA to
7.125 fA at ss_hot (+9.2 %). ``pd_leak_discharge`` rises from 4.774 fA to 5.981 fA at ss_cold
(+25 %) and from 22.69 fA to 23.95 fA at tt (+5.6 %), because D1's and the devices' internal nodes
on PD add their own shunts, and the worst ``pd_leak_charge`` falls from 0.1616 pA to 0.1610 pA
(-0.42 %). ``hold_drift_mv`` of ``pixel_dark_standin``,
the change of PD over the last 0.2 s of a run in which PD holds, moves by more than 0.1 % with
every setting, because it is a difference of a few nanovolts to 0.1 uV. The largest change is
18 uV with ``klu`` at ss_cold, against the 1 mV under which PD is taken to hold. Every other row's
figure at every corner stays within 0.07 % with each setting, and within 0.01 % outside the
leakage rows.

A step limit at the reset edges
-------------------------------

ngspice holds the largest step fixed for a whole ``tran``, so a limit only at the reset edges needs
a stop and a resumed run at each edge, which was tried earlier and stopped 2 samples of 400. A
limit on the whole run of ``pixel_rate`` clears sample 183: with a largest step of 100 ns, 20 ns
and 5 ns it gives 4.2776 kHz, 4.2775 kHz and 4.2775 kHz, and at 100 ns the run takes 7.1 s of CPU
against 3.1 s without the limit. The sweep cannot take such a limit, since its 0.1 pA point runs
for up to 560 ms.

With a largest step of 100 ns in ``pixel_rate`` (``tran 1u $&limit 0 100n``, a copy of the deck
run through the same ``sample`` function), none of the 1000 samples of the extracted pixel and none
of the 1000 of the schematic stops, and the rates move by at most 0.005 %. Against one stop in 2800
with the sign-off's deck this shows no lower rate either, and it does not reach the sweep.

Open
----

No setting tried removes the stops, so ``signoff/pfm.toml`` keeps its options and these runs stay
listed as stopping with them:

.. list-table::
   :header-rows: 1

   * - Run
     - Netlist
     - Stop
   * - ``pixel_rate_standin``, sample 183 at ss_cold
     - extracted pixel of commit 594e891 (the same as at 74f3486)
     - 240.973 us, end of the first reset
   * - ``pixel_sweep_standin`` at ss_cold, nominal
     - extracted pixel of commit 1b36beb (upper VDD rail)
     - 164.276 ms, 0.1 pA point, before its third reset

The sign-off's own runs (seeds 1 to 40, the nominal corners) on the extracted pixel of commit
619c1a6 do not stop. A change of the wiring or of the instance order draws other values and can
bring a stop into them, as the rail did. Settings that were tried are listed above. Not tried are
changes of the model, such as a derived card without D1's series resistance, which carries only
femtoamperes in the pixel.

For the design review, case P2 of the pixel schematic: "Sample 183 at ss_cold on the extracted
pixel (one stop in 1800 runs) and the sweep on the rail of commit 1b36beb still stop with the
sign-off's options. ``rshunt`` from 1e15 to 1e18, ``vntol``, ``klu``, ``itl4``, ``trtol`` and other
options each either keep these stops or clear them and stop other runs at about the same rate,
and a step limit of 100 ns over the whole ``pixel_rate`` run cannot be given to the sweep (report
"Timestep failures"), so ``[spice] options`` is unchanged." Status: open.
