cell: sweep_pair_poly
kind: pair
type: pmos
device: {w: 0.15, l: 1.00}
dummies: poly
pitch: [5.28, 4.20]
guard_ring: none
