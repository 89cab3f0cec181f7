Sizing of the Schmitt trigger (X1) and the starved inverter (X2)
================================================================

X1 is the current-starved, inverting eight-transistor Schmitt trigger of the
PFM pixel, driven from the follower output PF. X2 is the pull-up starved
inverter that drives the reset gate RSTB. Both are sized here on the schematic,
and their own testbenches are ``benches/schmitt_levels.sp`` and
``benches/starved_delay.sp``. The figures below were produced with plain
ngspice 45 on 2026-12-22, schematic only, with the kit's ``cornerMOSlv.lib``
sections ``mos_tt``, ``mos_ss`` and ``mos_ff`` (``mos_tt_mismatch`` for the
mismatch samples), at VDD 1.2 V unless stated. A local wrapper added the model
section, ``.temp`` and hand-written subcircuits of the sizes below to each deck,
in the same order as signoff does.

The chosen X1 meets its own starving-current and hysteresis rows, but in the
pixel as planned it does not produce a falling threshold V- at PD at any
corner. The reasons and the figures are given under Limitations.

Device sizes
------------

Widths are the total over all fingers, as the kit's ``sg13_lv_nmos`` and
``sg13_lv_pmos`` subcircuits take them.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - Type
     - W (um)
     - L (um)
     - Fingers
   * - schmitt
     - XMPS
     - pmos
     - 0.50
     - 1.00
     - 1
   * - schmitt
     - XMP1
     - pmos
     - 0.60
     - 0.30
     - 1
   * - schmitt
     - XMP2
     - pmos
     - 0.60
     - 0.30
     - 1
   * - schmitt
     - XMP3
     - pmos
     - 0.15
     - 3.00
     - 1
   * - schmitt
     - XMN2
     - nmos
     - 0.60
     - 0.30
     - 1
   * - schmitt
     - XMN1
     - nmos
     - 0.60
     - 0.30
     - 1
   * - schmitt
     - XMNS
     - nmos
     - 0.50
     - 1.00
     - 1
   * - schmitt
     - XMN3
     - nmos
     - 0.15
     - 3.00
     - 1
   * - starved_inverter
     - XMPS
     - pmos
     - 0.15
     - 1.00
     - 1
   * - starved_inverter
     - XMP1
     - pmos
     - 0.30
     - 0.13
     - 1
   * - starved_inverter
     - XMN1
     - nmos
     - 0.30
     - 0.13
     - 1

The feedback devices XMP3 and XMN3 are long because they set the hysteresis,
which shrinks only slowly with their length (see Limitations). The starving
devices share the length of the bias references so that they mirror them.

Bias references and pixel devices
---------------------------------

VBN and VBP come from an ideal 100 nA source into a diode-connected device
each. These become the reference devices of ``pfm_bias``.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W (um)
     - L (um)
     - Role
   * - reference for VBN
     - nmos, diode
     - 0.30
     - 1.00
     - 100 nA, VBN 0.25 V at tt (0.14 V ff_hot, 0.35 V ss_cold)
   * - reference for VBP
     - pmos, diode
     - 0.30
     - 1.00
     - 100 nA, VDD - VBP 0.40 V at tt (0.31 V ff_hot, 0.48 V ss_cold)
   * - M4 follower
     - pmos
     - 0.30
     - 0.35
     - unchanged from the plan
   * - M5 follower load
     - pmos
     - 0.15
     - 1.00
     - 34.8 nA to 67.2 nA over the five corners (45 nA at tt)
   * - X3 inverter, proposed
     - nmos / pmos
     - 0.15 / 0.15
     - 0.13 / 0.13
     - input load of X2 in ``starved_delay``

Thresholds of X1
----------------

``benches/schmitt_levels.sp`` ramps IN from 0 V to VDD and back in 1 ms each
way and takes the input voltage where OUT crosses VDD/2. ``istarve_na`` is the
peak current into X1's own supply over both ramps, which the starving devices
bound, and is also the supply current of X1 while its input ramps.

.. list-table::
   :header-rows: 1

   * - Corner
     - v_low (V)
     - v_high (V)
     - hysteresis_v (V)
     - istarve_na (nA)
   * - tt, 27 C
     - 0.287
     - 0.957
     - 0.670
     - 217
   * - ss, -20 C
     - 0.329
     - 0.923
     - 0.593
     - 203
   * - ss, 85 C
     - 0.331
     - 0.917
     - 0.586
     - 207
   * - ff, -20 C
     - 0.235
     - 1.001
     - 0.767
     - 158
   * - ff, 85 C
     - 0.243
     - 0.998
     - 0.755
     - 209

With 40 mismatch samples at tt (``mos_tt_mismatch``, ``.option seed`` 1 to 40,
reference devices drawn as well) the sigma of v_low is 8.8 mV, of v_high
12.7 mV and of the hysteresis 13.9 mV. ``istarve_na`` has a mean of 212 nA and
a sigma of 30 nA, with a range of 155 nA to 269 nA. A DC sweep of the same cell
(``benches/study/schmitt_alone.sp``) agrees with the transient within 4 mV.

At a 0.6 V supply X1 alone gives v_low 0.220 V to 0.252 V and v_high
0.343 V to 0.412 V over the five corners.

Thresholds at PD
----------------

``benches/study/frontend_dc.sp`` sweeps PD up and down through M4 and M5 into
X1, with the loop open at S. PF sits one source-gate voltage of M4 above PD.

.. list-table::
   :header-rows: 1

   * - Corner
     - Vsg of M4 at PD 0.375 V (V)
     - PF at PD 0 V (V)
     - V+ at PD (V)
     - V+ at PF (V)
     - V- at PD
   * - tt, 27 C
     - 0.415
     - 0.463
     - 0.568
     - 0.956
     - none
   * - ss, -20 C
     - 0.482
     - 0.530
     - 0.446
     - 0.918
     - none
   * - ss, 85 C
     - 0.415
     - 0.464
     - 0.523
     - 0.917
     - none
   * - ff, -20 C
     - 0.402
     - 0.449
     - see note
     - see note
     - none
   * - ff, 85 C
     - 0.331
     - 0.381
     - 0.717
     - 0.998
     - none

The PD-referred threshold was checked at one point by a second simulation that composes the
pieces: at tt ``benches/study/follower_bias.sp`` with PD held at 0.568 V gives a source-gate
voltage of 0.388 V on M4, so PF sits at 0.956 V, against X1's own v_high of 0.957 V from
``schmitt_levels``. The two agree within 1 mV with the 0.568 V of the joined sweep (plain ngspice
45, mos_tt, 27 C).

PF never falls below X1's v_low, because PF at PD = 0 V is 0.38 V to 0.53 V
while v_low is 0.23 V to 0.33 V. The pixel as planned therefore has no V- and
would hold PD near ground after the first discharge. At ff, -20 C the upward
sweep started with S low, so the study deck found no V+ there. The same
happened in 12 of 40 mismatch samples at tt, and the other 28 gave V+ at PD
with a mean of 0.567 V and a sigma of 14.6 mV.

The PD targets translate into these limits at X1's input. The V- window
of 0.35 V to 0.40 V at tt needs v_low between 0.765 V and 0.815 V at tt. V+ at
most 0.70 V needs v_high at most 1.068 V (tt), 1.134 V (ss, -20 C), 1.066 V
(ss, 85 C), 1.056 V (ff, -20 C) and 0.984 V (ff, 85 C), from the Vsg of M4 at
PD 0.70 V. Together they allow at most about 0.33 V of hysteresis at X1's
input.

Starved inverter
----------------

The sizing runs drove X2 with 1 ns edges. ``benches/starved_delay.sp`` now
uses 20 ps edges, so that ``t_fast_ns`` is the cell's own delay, and the signed-off
figures are in the datasheet of ``starved_inverter``. The bench loads RSTB with
M1 (W 0.15 um, L 0.5 um, source at VR, drain on an 8 fF PD node), the proposed
X3 input and the M2 gate behind X3. ``t_rst_ns`` runs from the falling input at
VDD/2 to RSTB reaching 0.55 VDD, which stands for VR less one PMOS threshold
(0.66 V at 1.2 V, where M1 carries a few tens of nA against its on current).

.. list-table::
   :header-rows: 1

   * - Corner
     - t_slow_ns
     - t_fast_ns
     - t_rst_ns
   * - tt, 27 C
     - 29.6
     - 0.085
     - 32.7
   * - ss, -20 C
     - 36.0
     - 0.153
     - 40.0
   * - ss, 85 C
     - 35.5
     - 0.117
     - 39.1
   * - ff, -20 C
     - 20.6
     - 0.051
     - 23.0
   * - ff, 85 C
     - 23.7
     - 0.009
     - 26.4

The reset time exceeds 5 ns by at least a factor of 4.6 at every corner, so
XMPS could be widened if a shorter reset is preferred. In the loop, S comes from X1's starved devices and
rises more slowly, so the loop delay is set by X1 rather than by X2.

Reset level at the 0.6 V supply
-------------------------------

VR = (2 vdd + 0.6) / 3 gives VR = 1.0 V at 1.2 V (VDD - 0.2 V, as planned) and
VR = 0.6 V at 0.6 V. V+ at PD cannot exceed X1's own v_high, because the
follower only adds a positive source-gate voltage, so V+ is below 0.412 V at
0.6 V and below 0.717 V at 1.2 V at every corner. The margin VR - V+ is then at
least 0.19 V at 0.6 V and 0.28 V at 1.2 V. The price is that M1 loses its 0.2 V
of gate overdrive beyond cut-off at 0.6 V, which raises its off leakage at the
stretch supply. ``starved_delay`` uses this expression for VR.

Limitations
-----------

The following targets of the plan are not met.

.. list-table::
   :header-rows: 1

   * - Target
     - Best figure
     - Cause
   * - V- at PD 0.35 V to 0.40 V at tt
     - no crossing at any corner
     - PF at PD 0 V is 0.38 V to 0.53 V, and v_low is at most 0.33 V
   * - V- corner shift within +-0.09 V
     - not measurable
     - no V-
   * - sigma of V- under 20 mV
     - 8.8 mV for X1's v_low alone, 14.6 mV for V+ at PD
     - no V- at PD
   * - V+ at PD at most 0.70 V
     - 0.717 V at ff, 85 C
     - v_high of X1 rises at ff while the Vsg of M4 falls

The falling threshold of X1 is reached only when XMP2 conducts, which needs
node y above IN by one PMOS threshold, about 1.1 V for an input at 0.78 V.
XMP3 holds y near its own source-gate voltage above VSS with OUT low, and at
1.1 V it is in strong inversion. With XMPS near 300 nA, v_low was 0.35 V,
0.48 V and 0.62 V for XMP3 of L 2 um, 5 um and 10 um (W 0.15 um), so the
required 0.77 V is out of reach at any drawable size in this pixel.

The hysteresis of the starved 8-transistor trigger is 0.59 V to 0.77 V with
3 um feedback devices, against about 0.33 V allowed by the PD window. With
100 nA to 300 nA of starving current every device sits in weak inversion, where
a decade of W/L moves a gate voltage by only about 80 mV, so the feedback nodes
stay within one threshold of the far rail and the hysteresis stays near half
the supply. XMN3 of 0.15 um x 8 um still gave v_high of 0.88 V to 0.98 V.

A level shift was tried in ``benches/study/frontend_ls.sp``: an NMOS follower
from PF (0.3 um x 0.5 um, loaded by 0.15 um x 1 um from VBN) lowers X1's input
to PD + 0.16 V at tt. It places v_low inside the PD range, and its offset
tracks the corners, because the NMOS and PMOS reference voltages at 100 nA move
together (+0.098 V and +0.077 V at ss, -20 C, -0.107 V and -0.099 V at ff,
85 C). With PD at VR the shifted node reaches only 0.77 V to 0.92 V, below
v_high at every corner, so the loop would latch in reset instead.

Both findings point to a different front end. Its first stage should be
NMOS-referenced, so that its trip tracks the follower to within about 0.03 V
over the five corners (from the reference figures above). Its hysteresis should
be set by a current ratio rather than by feedback to the rails, so that it can
be held near 0.2 V to 0.3 V at 100 nA to 300 nA. Such a stage was not
simulated here, and the sizes above are delivered for the 8-transistor
trigger as specified.

Study decks
-----------

The decks in ``benches/study/`` are plain ngspice decks fed from ``{vdd}``,
which instantiate ``schmitt`` by name in the same way as the testbenches.

.. list-table::
   :header-rows: 1

   * - Deck
     - Prints
   * - ``schmitt_alone.sp``
     - X1's thresholds and peak supply current from DC sweeps up and down
   * - ``schmitt_probe.sp``
     - internal nodes a, y, x, b of X1 over a coarse sweep in both directions
   * - ``follower.sp``
     - Vsg of M4 fed by an ideal current, for trials of its size and current
   * - ``follower_bias.sp``
     - Vsg of M4 with M5 from VBP at PD 0.375 V and 0.70 V, and PF at PD 0 V
   * - ``frontend_dc.sp``
     - V- and V+ at PD and PF through M4, M5 and X1
   * - ``frontend_ls.sp``
     - the same with the NMOS level shifter between PF and X1
