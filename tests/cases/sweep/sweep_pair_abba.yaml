cell: sweep_pair_abba
kind: pair
type: nmos
device: {w: 0.50, l: 0.50, fingers: 2}
pitch: [7.20, 4.62]
guard_ring: none
