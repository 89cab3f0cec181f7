cell: pair_length_short
kind: pair
type: nmos
device: {w: 0.30, l: 0.425}
pitch: [8.16, 4.20]
guard_ring: none
