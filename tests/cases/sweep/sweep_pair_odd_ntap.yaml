cell: sweep_pair_odd_ntap
kind: pair
type: pmos
device: {w: 0.30, l: 0.43, fingers: 3}
pitch: [11.52, 6.72]
guard_ring: ntap
