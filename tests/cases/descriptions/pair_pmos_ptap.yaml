cell: pair_pmos_ptap
kind: pair
type: pmos
device: {w: 0.30, l: 1.00}
pitch: [11.52, 6.72]
guard_ring: ptap
