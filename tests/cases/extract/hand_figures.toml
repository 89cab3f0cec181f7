# Hand figures for the parasitic estimator, from the nominal values (variant "()") of the kit's
# Magic extraction file ihp-sg13g2-extract.tech: aF/um2 for areas, aF/um for edges, mohm per square.

[plate]
# a Metal1 plate over substrate: 100 um2 x 35.015 + 40 um x 39.585
side = 10.0
substrate_ff = 5.0849
tolerance = 0.01
# 10.06 um moves the hand figure by +1.02 %, 10.05 um by +0.85 %
past = 10.06
within = 10.05

[stack]
# a Metal2 plate on a Metal1 plate of the same outline: 100 um2 x 67.225 between the plates,
# 40 um x 34.798 from the Metal2 edges to substrate and the Metal1 plate as above. Neither
# plate's edges have the other plate beyond them, so no fringe couples them.
side = 10.0
coupling_ff = 6.7225
upper_substrate_ff = 1.39192
lower_substrate_ff = 5.0849
tolerance = 0.01
# the coupling grows with the square of the side: +1.00 % at 10.05 um, +0.90 % at 10.045 um
past = 10.05
within = 10.045

[wire]
# a Metal1 wire 0.2 um wide with a 0.2 um pin box at each end, 19.6 um apart: 98 squares x 0.110 ohm
width = 0.2
length = 20.0
pin = 0.2
resistance_ohm = 10.78
tolerance = 0.01
# 20.21 um long is 99.05 squares (+1.07 %), 20.18 um is 98.9 squares (+0.92 %)
past = 20.21
within = 20.18

[gate]
# a GatPoly strip 1.0 um x 1.5 um across an Activ strip 0.5 um wide: 1.5 um2 x 87.433 and, as Magic
# counts it, the perimeter less the two 0.5 um edges where the gate meets its source and drain,
# 4.0 um x 44.537
poly = [0.5, -0.5, 1.5, 1.0]
activ = [0.0, 0.0, 2.0, 0.5]
substrate_ff = 0.30930
tolerance = 0.01

[pixel]
# wiring capacitance of PD against the sum of the capacitors on PD in the netlist of
# signoff extract signoff/pfm.toml pfm_pixel
net = "PD"
tolerance = 0.25
