cell: mirror_odd_total
kind: mirror
type: nmos
unit: {w: 0.30, l: 1.75}
ratios: [1, 1, 1]
pitch: [14.40, 4.20]
guard_ring: none
