PFM pixel at the crossings
==========================

The sign-off judges the pixel at the five corners of the specification. The crossings that its
ranges also allow, the skewed process corners sf and fs and a supply 10 % off, were run once on
the schematic outside CI by ``benches/study/crossings.py`` (``--jobs 6``) on 2026-12-23, at the
tree of the sign-off run of the pixel sweep. Every run uses the derived photodiode card through
``benches/standin.py``, with VR and VTH following the supply as in the sign-off benches. The
pixel kept working and met the rows at every crossing, so no case was added to the sign-off.

Skewed corners
--------------

.. list-table::
   :header-rows: 1

   * - Corner
     - V- (V)
     - V+ (V)
     - Hysteresis (mV)
     - threshold_offset (V)
     - reset_margin (V)
     - f at 20 pA (kHz)
   * - sf, -20 C
     - 0.2513
     - 0.3488
     - 97.5
     - -0.0488
     - 0.2513
     - 4.175
   * - sf, 85 C
     - 0.2438
     - 0.3563
     - 112.5
     - -0.0563
     - 0.2438
     - 3.835
   * - fs, -20 C
     - 0.2518
     - 0.3483
     - 96.5
     - -0.0483
     - 0.2518
     - 4.195
   * - fs, 85 C
     - 0.2613
     - 0.3388
     - 77.5
     - -0.0388
     - 0.2613
     - 4.067

Every figure lies within the range that the five corners span (report on the pixel schematic),
and within the own rows and 3.0 kHz to 5.0 kHz.

Supply
------

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD (V)
     - f at 20 pA (kHz)
     - Linear range (dB)
     - Window (pA)
   * - tt, 27 C
     - 1.08
     - 4.311
     - 60.0
     - 0.1 to 100
   * - tt, 27 C
     - 1.32
     - 3.721
     - 54.0
     - 0.2 to 100
   * - ss, 85 C
     - 1.08
     - 4.069
     - 60.0
     - 0.1 to 100
   * - ss, 85 C
     - 1.32
     - 3.536
     - 60.0
     - 0.1 to 100
   * - ff, 85 C
     - 1.08
     - 4.642
     - 46.0
     - 0.5 to 100
   * - ff, 85 C
     - 1.32
     - 3.962
     - 54.0
     - 0.2 to 100

ss and 85 C is the slowest corner for the rate and ff and 85 C the worst for the range. Because VR
and VTH scale with the supply, the swing and so the rate follow VDD (4.64 kHz at 1.08 V and ff,
85 C, 3.54 kHz at 1.32 V and ss, 85 C). At 1.32 V and tt the 0.1 pA point gave only four resets
within its ten predicted periods, and at ff and 85 C the lowest points stall as at 1.2 V, because
the pixel's own current charges PD near V-.

Not run here: mismatch at the crossings, the supply crossings of ``comparator_dc`` and the
0.6 V supply, where the sign-off's stretch rows give the figures.
