cell: mirror_unit_fingers
kind: mirror
type: nmos
unit: {w: 0.30, l: 1.75, fingers: 2}
ratios: [1, 3]
pitch: [14.40, 4.20]
guard_ring: none
