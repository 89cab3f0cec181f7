cell: sweep_pair_double
kind: pair
type: nmos
device: {w: 1.00, l: 1.00, fingers: 4}
pitch: [19.20, 8.40]
guard_ring: double
