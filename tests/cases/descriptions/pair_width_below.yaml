cell: pair_width_below
kind: pair
type: pmos
device: {w: 0.145, l: 1.00}
pitch: [8.16, 4.20]
guard_ring: none
