cell: mirror_width_below
kind: mirror
type: nmos
unit: {w: 0.145, l: 1.75}
ratios: [1, 3]
pitch: [14.40, 4.20]
guard_ring: none
