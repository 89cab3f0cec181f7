cell: pair_length_below
kind: pair
type: nmos
device: {w: 0.30, l: 0.125}
pitch: [8.16, 4.20]
guard_ring: none
