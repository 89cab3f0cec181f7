cell: pair_pitch_short
kind: pair
type: pmos
device: {w: 0.15, l: 1.00}
pitch: [7.68, 4.20]
guard_ring: none
