cell: pair_fingers_zero
kind: pair
type: pmos
device: {w: 0.15, l: 1.00, fingers: 0}
pitch: [8.16, 4.20]
guard_ring: none
