cell: bias_pitch_narrow
kind: pfm_bias
schematic: xschem/pfm_bias.sch
mirror: {w: 0.30, l: 1.00}
ratio: 1
diode: {w: 0.30, l: 1.00}
vbp_decap: {w: 1.00, l: 4.00}
vbn_decap: {w: 1.00, l: 2.50, fingers: 2}
pitch: [9.12, 5.04]
guard_ring: none
pin_side: left
