cell: sweep_pair_nmos_narrow
kind: pair
type: nmos
device: {w: 0.15, l: 0.37, fingers: 1}
pitch: [4.80, 4.20]
guard_ring: none
