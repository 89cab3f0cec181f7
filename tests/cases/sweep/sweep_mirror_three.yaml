cell: sweep_mirror_three
kind: mirror
type: nmos
unit: {w: 0.15, l: 0.50}
ratios: [1, 1, 2]
pitch: [9.12, 5.46]
guard_ring: ptap
