cell: sweep_mirror_pmos
kind: mirror
type: pmos
unit: {w: 0.50, l: 1.00}
ratios: [2, 2, 4]
pitch: [15.84, 4.20]
guard_ring: none
