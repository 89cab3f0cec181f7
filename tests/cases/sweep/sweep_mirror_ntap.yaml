cell: sweep_mirror_ntap
kind: mirror
type: nmos
unit: {w: 0.30, l: 1.75}
ratios: [1, 2]
pitch: [15.36, 6.30]
guard_ring: ntap
