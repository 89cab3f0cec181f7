cell: mirror_height_short
kind: mirror
type: nmos
unit: {w: 0.30, l: 1.75}
ratios: [2, 2, 2, 2]
pitch: [38.40, 3.36]
guard_ring: none
