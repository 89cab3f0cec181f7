cell: mirror_two_odd
kind: mirror
type: nmos
unit: {w: 0.30, l: 1.75}
ratios: [1, 1, 2]
pitch: [19.20, 4.20]
guard_ring: none
